* newel-sram bitcell margins

* supplies
vsupply vdd 0 {vdd}
vretain vret 0 {vret}

* sweep fraction for the open-loop curves
vsweep fraction 0 0

* hold butterfly at vret, both bitlines parked at 0 V
* Each half curve comes from its own instance, X forced in xhq and Q forced in
* xhx, so the pair has the mismatch of one random cell.
xhq hold_wbl hold_rbl 0 0 0 vret 0 bitcell
xhx hold_wbl hold_rbl 0 0 vret vret 0 bitcell
bhq xhq.x 0 v = v(fraction) * v(vret)
bhx xhx.q 0 v = v(fraction) * v(vret)
vhold_wbl hold_wbl 0 0
vhold_rbl hold_rbl 0 0

* read butterfly at vdd, RWL up and RBL held at vdd
xrq read_wbl vdd 0 vdd 0 vdd 0 bitcell
xrx read_wbl vdd 0 vdd vdd vdd 0 bitcell
brq xrq.x 0 v = v(fraction) * v(vdd)
brx xrx.q 0 v = v(fraction) * v(vdd)
vread_wbl read_wbl 0 0

* write cell with its bitline and word line loads
* Each 50 ns slot is one write: WBL moves at the clock edge, LCL falls, WWL is
* high for 25 ns and LCL rises after WWL has fallen. Slots 0 and 2 write 0 and 1
* at full level to set the opposite state, and slots 1 and 3 write 1 and 0 at
* the levels under test.
.param level_one = {vdd}
.param level_zero = {vdd}
xw wbl rbl wwl 0 lcl vdd 0 bitcell
* 16 cells of junction and 80 um of wire on each bitline, about 20 fF
cwbl wbl 0 20f
crbl rbl 0 20f
* 16 gates and 80 um of wire on WWL and LCL, about 8 fF
cwwl wwl 0 8f
clcl lcl 0 8f
vrbl rbl_source 0 {vdd}
rrbl rbl_source rbl 1k
vwbl wbl_source 0 pwl(0 0 50.5n 0 50.6n {vdd} 150.5n {vdd} 150.6n 0)
rwbl wbl_source wbl 200
vwwl wwl_source 0 pwl(0 0 1.5n 0 1.6n {vdd} 26.5n {vdd} 26.6n 0
+ 51.5n 0 51.6n {level_one} 76.5n {level_one} 76.6n 0
+ 101.5n 0 101.6n {vdd} 126.5n {vdd} 126.6n 0
+ 151.5n 0 151.6n {level_zero} 176.5n {level_zero} 176.6n 0)
rwwl wwl_source wwl 200
vlcl lcl_source 0 pwl(0 {vdd} 1.0n {vdd} 1.1n 0 27.5n 0 27.6n {vdd}
+ 51.0n {vdd} 51.1n 0 77.5n 0 77.6n {vdd}
+ 101.0n {vdd} 101.1n 0 127.5n 0 127.6n {vdd}
+ 151.0n {vdd} 151.1n 0 177.5n 0 177.6n {vdd})
rlcl lcl_source lcl 200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* sweep both butterflies
dc vsweep 0 1 0.005
wrdata butterfly.txt v(xhq.x) v(xhq.q) v(xhx.q) v(xhx.x) v(xrq.x) v(xrq.q) v(xrx.q) v(xrx.x)

* search the lowest WWL level that writes each value
* Shell variables carry the search, because each analysis starts a new plot
* and hides the vectors of the last one.
op
let supply = v(vdd)
set supply = "$&supply"
let half = supply / 2
set half = "$&half"
set one_low = 0
set one_high = "$supply"
set zero_low = 0
set zero_high = "$supply"
set step = 0
destroy all
repeat 10
  let one_try = ($one_low + $one_high) / 2
  let zero_try = ($zero_low + $zero_high) / 2
  set one_try = "$&one_try"
  set zero_try = "$&zero_try"
  alterparam level_one = $one_try
  alterparam level_zero = $zero_try
  reset
  tran 20p 200n 0 100p
  let x_after_one = vecmax(v(xw.x) * (time gt 90n) * (time lt 98n))
  let x_after_zero = vecmax(v(xw.x) * (time gt 190n) * (time lt 198n))
  if x_after_one > $half
    set one_high = "$one_try"
  else
    set one_low = "$one_try"
  end
  if x_after_zero < $half
    set zero_high = "$zero_try"
  else
    set zero_low = "$zero_try"
  end
  let step = $step + 1
  set step = "$&step"
  echo search step $step: write 1 at $one_try V and write 0 at $zero_try V
  destroy all
end
let supply_level = $supply
let lowest_one = $one_high
let lowest_zero = $zero_high
unset wr_singlescale
wrdata write_levels.txt supply_level lowest_one lowest_zero
echo lowest writing WWL is $one_high V for a 1 and $zero_high V for a 0 at $supply V
.endc
.end
