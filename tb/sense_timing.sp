* Sense timing over the trim codes


.param vdd=1.8
.param code=0
.param trim_bit0={code - 2*floor(code/2)}
.param trim_bit1={floor(code/2) - 2*floor(code/4)}
.param trim_bit2={floor(code/4)}
* A tight truncation error resolves the read edges, and bypass skips the devices that are idle. Steps
* of up to 2 ns while idle kept every delay within 14 ps of a run with 50 ps steps, trtol=0.5 and
* reltol=1e-4 at ss, fs and tt, nearer to it than steps of up to 250 ps.
* The operating point goes straight to gmin stepping, because plain Newton did not converge in 400
* iterations at tt and trying it first cost about 2 s at every code.
.options klu trtol=1 bypass=1 noopiter

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* static pins through a source impedance
vtrim0 trim0_source 0 {vdd*trim_bit0}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {vdd*trim_bit1}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {vdd*trim_bit2}
rtrim2 trim2_source trim2 1k
rpark park 0 1k
rsel vbench sel 1k
runsel unsel 0 1k

* one refresh write in the clock's high phase at 20 MHz, then a read in the next cycle
* With refresh=0 the replica's X stays at its DC level, as after a long run of reads
.param refresh=1
vwre wre_source 0 pwl(0 0 1n 0 1.1n {vdd*refresh} 26n {vdd*refresh} 26.1n 0)
xwre_drive wre_source 0 0 vbench vbench wre sky130_fd_sc_hd__buf_2
vpre pre_source 0 pwl(0 0 51.5n 0 51.6n {vdd} 56.5n {vdd} 56.6n 0)
xpre_drive pre_source 0 0 vbench vbench pre_b sky130_fd_sc_hd__buf_4
vrder rder_source 0 pwl(0 0 52n 0 52.1n {vdd} 56n {vdd} 56.1n 0)
xrder_drive rder_source 0 0 vbench vbench rder sky130_fd_sc_hd__buf_2

* replica column
xrep rder wre trim0 trim1 trim2 pre_b park sae rde vdd 0 replica

* rde reaches 16 row drivers, about 50 um of metal (estimate)
crde rde 0 8f
* sae's wire over 16 extracted columns and the top level
csae sae 0 31f

* accessed row
xrow sel rde 0 rwl wwl lcl vdd vdda 0 wl_driver
* word line wire of 16 extracted columns and the row driver's span
crwl rwl 0 35f
cwwl wwl 0 46f
clcl lcl 0 36f

* idle rows, their word lines as the extracted wire and lumped loads of 16 cells (estimate)
xidle1 unsel rde 0 rwl1 wwl1 lcl1 vdd vdda 0 wl_driver
xidle2 unsel rde 0 rwl2 wwl2 lcl2 vdd vdda 0 wl_driver
xidle3 unsel rde 0 rwl3 wwl3 lcl3 vdd vdda 0 wl_driver
xidle4 unsel rde 0 rwl4 wwl4 lcl4 vdd vdda 0 wl_driver
xidle5 unsel rde 0 rwl5 wwl5 lcl5 vdd vdda 0 wl_driver
xidle6 unsel rde 0 rwl6 wwl6 lcl6 vdd vdda 0 wl_driver
xidle7 unsel rde 0 rwl7 wwl7 lcl7 vdd vdda 0 wl_driver
xidle8 unsel rde 0 rwl8 wwl8 lcl8 vdd vdda 0 wl_driver
xidle9 unsel rde 0 rwl9 wwl9 lcl9 vdd vdda 0 wl_driver
xidle10 unsel rde 0 rwl10 wwl10 lcl10 vdd vdda 0 wl_driver
xidle11 unsel rde 0 rwl11 wwl11 lcl11 vdd vdda 0 wl_driver
xidle12 unsel rde 0 rwl12 wwl12 lcl12 vdd vdda 0 wl_driver
xidle13 unsel rde 0 rwl13 wwl13 lcl13 vdd vdda 0 wl_driver
xidle14 unsel rde 0 rwl14 wwl14 lcl14 vdd vdda 0 wl_driver
xidle15 unsel rde 0 rwl15 wwl15 lcl15 vdd vdda 0 wl_driver
crwl1 rwl1 0 45f
crwl2 rwl2 0 45f
crwl3 rwl3 0 45f
crwl4 rwl4 0 45f
crwl5 rwl5 0 45f
crwl6 rwl6 0 45f
crwl7 rwl7 0 45f
crwl8 rwl8 0 45f
crwl9 rwl9 0 45f
crwl10 rwl10 0 45f
crwl11 rwl11 0 45f
crwl12 rwl12 0 45f
crwl13 rwl13 0 45f
crwl14 rwl14 0 45f
crwl15 rwl15 0 45f
cwwl1 wwl1 0 64f
cwwl2 wwl2 0 64f
cwwl3 wwl3 0 64f
cwwl4 wwl4 0 64f
cwwl5 wwl5 0 64f
cwwl6 wwl6 0 64f
cwwl7 wwl7 0 64f
cwwl8 wwl8 0 64f
cwwl9 wwl9 0 64f
cwwl10 wwl10 0 64f
cwwl11 wwl11 0 64f
cwwl12 wwl12 0 64f
cwwl13 wwl13 0 64f
cwwl14 wwl14 0 64f
cwwl15 wwl15 0 64f
clcl1 lcl1 0 44f
clcl2 lcl2 0 44f
clcl3 lcl3 0 44f
clcl4 lcl4 0 44f
clcl5 lcl5 0 44f
clcl6 lcl6 0 44f
clcl7 lcl7 0 44f
clcl8 lcl8 0 44f
clcl9 lcl9 0 44f
clcl10 lcl10 0 44f
clcl11 lcl11 0 44f
clcl12 lcl12 0 44f
clcl13 lcl13 0 44f
clcl14 lcl14 0 44f
clcl15 lcl15 0 44f

* 16 columns on the accessed row
xcell0 0 rbl0 wwl rwl lcl vdda 0 bitcell
xcell1 0 rbl1 wwl rwl lcl vdda 0 bitcell
xcell2 0 rbl2 wwl rwl lcl vdda 0 bitcell
xcell3 0 rbl3 wwl rwl lcl vdda 0 bitcell
xcell4 0 rbl4 wwl rwl lcl vdda 0 bitcell
xcell5 0 rbl5 wwl rwl lcl vdda 0 bitcell
xcell6 0 rbl6 wwl rwl lcl vdda 0 bitcell
xcell7 0 rbl7 wwl rwl lcl vdda 0 bitcell
xcell8 0 rbl8 wwl rwl lcl vdda 0 bitcell
xcell9 0 rbl9 wwl rwl lcl vdda 0 bitcell
xcell10 0 rbl10 wwl rwl lcl vdda 0 bitcell
xcell11 0 rbl11 wwl rwl lcl vdda 0 bitcell
xcell12 0 rbl12 wwl rwl lcl vdda 0 bitcell
xcell13 0 rbl13 wwl rwl lcl vdda 0 bitcell
xcell14 0 rbl14 wwl rwl lcl vdda 0 bitcell
xcell15 0 rbl15 wwl rwl lcl vdda 0 bitcell
xpre0 pre_b park rbl0 vdd 0 precharge
xpre1 pre_b park rbl1 vdd 0 precharge
xpre2 pre_b park rbl2 vdd 0 precharge
xpre3 pre_b park rbl3 vdd 0 precharge
xpre4 pre_b park rbl4 vdd 0 precharge
xpre5 pre_b park rbl5 vdd 0 precharge
xpre6 pre_b park rbl6 vdd 0 precharge
xpre7 pre_b park rbl7 vdd 0 precharge
xpre8 pre_b park rbl8 vdd 0 precharge
xpre9 pre_b park rbl9 vdd 0 precharge
xpre10 pre_b park rbl10 vdd 0 precharge
xpre11 pre_b park rbl11 vdd 0 precharge
xpre12 pre_b park rbl12 vdd 0 precharge
xpre13 pre_b park rbl13 vdd 0 precharge
xpre14 pre_b park rbl14 vdd 0 precharge
xpre15 pre_b park rbl15 vdd 0 precharge
xsense0 rbl0 sae dout0 vdd 0 sense_stage
xsense1 rbl1 sae dout1 vdd 0 sense_stage
xsense2 rbl2 sae dout2 vdd 0 sense_stage
xsense3 rbl3 sae dout3 vdd 0 sense_stage
xsense4 rbl4 sae dout4 vdd 0 sense_stage
xsense5 rbl5 sae dout5 vdd 0 sense_stage
xsense6 rbl6 sae dout6 vdd 0 sense_stage
xsense7 rbl7 sae dout7 vdd 0 sense_stage
xsense8 rbl8 sae dout8 vdd 0 sense_stage
xsense9 rbl9 sae dout9 vdd 0 sense_stage
xsense10 rbl10 sae dout10 vdd 0 sense_stage
xsense11 rbl11 sae dout11 vdd 0 sense_stage
xsense12 rbl12 sae dout12 vdd 0 sense_stage
xsense13 rbl13 sae dout13 vdd 0 sense_stage
xsense14 rbl14 sae dout14 vdd 0 sense_stage
xsense15 rbl15 sae dout15 vdd 0 sense_stage

* read bitline wire of the extracted column
* The idle cells of each column are left out, since this bench judges timing alone.
crbl0 rbl0 0 16f
crbl1 rbl1 0 16f
crbl2 rbl2 0 16f
crbl3 rbl3 0 16f
crbl4 rbl4 0 16f
crbl5 rbl5 0 16f
crbl6 rbl6 0 16f
crbl7 rbl7 0 16f
crbl8 rbl8 0 16f
crbl9 rbl9 0 16f
crbl10 rbl10 0 16f
crbl11 rbl11 0 16f
crbl12 rbl12 0 16f
crbl13 rbl13 0 16f
crbl14 rbl14 0 16f
crbl15 rbl15 0 16f

* dout loads, a kit buffer and 10 fF of wire each
xnext0 dout0 0 0 vbench vbench next0 sky130_fd_sc_hd__buf_1
xnext1 dout1 0 0 vbench vbench next1 sky130_fd_sc_hd__buf_1
xnext2 dout2 0 0 vbench vbench next2 sky130_fd_sc_hd__buf_1
xnext3 dout3 0 0 vbench vbench next3 sky130_fd_sc_hd__buf_1
xnext4 dout4 0 0 vbench vbench next4 sky130_fd_sc_hd__buf_1
xnext5 dout5 0 0 vbench vbench next5 sky130_fd_sc_hd__buf_1
xnext6 dout6 0 0 vbench vbench next6 sky130_fd_sc_hd__buf_1
xnext7 dout7 0 0 vbench vbench next7 sky130_fd_sc_hd__buf_1
xnext8 dout8 0 0 vbench vbench next8 sky130_fd_sc_hd__buf_1
xnext9 dout9 0 0 vbench vbench next9 sky130_fd_sc_hd__buf_1
xnext10 dout10 0 0 vbench vbench next10 sky130_fd_sc_hd__buf_1
xnext11 dout11 0 0 vbench vbench next11 sky130_fd_sc_hd__buf_1
xnext12 dout12 0 0 vbench vbench next12 sky130_fd_sc_hd__buf_1
xnext13 dout13 0 0 vbench vbench next13 sky130_fd_sc_hd__buf_1
xnext14 dout14 0 0 vbench vbench next14 sky130_fd_sc_hd__buf_1
xnext15 dout15 0 0 vbench vbench next15 sky130_fd_sc_hd__buf_1
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f
cdout8 dout8 0 10f
cdout9 dout9 0 10f
cdout10 dout10 0 10f
cdout11 dout11 0 10f
cdout12 dout12 0 10f
cdout13 dout13 0 10f
cdout14 dout14 0 10f
cdout15 dout15 0 10f

* start the accessed cells from a stored checkerboard
.ic v(xcell0.x)=0 v(xcell0.q)={vdd} v(xcell0.qb)=0
.ic v(xcell1.x)={vdd} v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.x)=0 v(xcell2.q)={vdd} v(xcell2.qb)=0
.ic v(xcell3.x)={vdd} v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.x)=0 v(xcell4.q)={vdd} v(xcell4.qb)=0
.ic v(xcell5.x)={vdd} v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.x)=0 v(xcell6.q)={vdd} v(xcell6.qb)=0
.ic v(xcell7.x)={vdd} v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.x)=0 v(xcell8.q)={vdd} v(xcell8.qb)=0
.ic v(xcell9.x)={vdd} v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.x)=0 v(xcell10.q)={vdd} v(xcell10.qb)=0
.ic v(xcell11.x)={vdd} v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.x)=0 v(xcell12.q)={vdd} v(xcell12.qb)=0
.ic v(xcell13.x)={vdd} v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.x)=0 v(xcell14.q)={vdd} v(xcell14.qb)=0
.ic v(xcell15.x)={vdd} v(xcell15.q)=0 v(xcell15.qb)={vdd}

.control
save v(vdd) v(rwl) v(sae) v(xrep.g0) v(xrep.trip) v(xrep.rbl)
let delay = vector(8)
let ratio = vector(1)
let code = 0

* read once at each code, and stop once SAE is past its 50 % point
while code < 8
  alterparam code = $&code
  reset
  let stop_level = 0.8 * @vdd[dc]
  stop when v(sae) > $&stop_level
  tran 20p 57n 0 2n
  delete all
  let half = v(vdd)[0]/2
  meas tran rwl_rise when v(rwl)=$&half rise=1
  meas tran sae_rise when v(sae)=$&half rise=1
  meas tran replica_rise when v(xrep.g0)=$&half rise=1
  meas tran trip_rise when v(xrep.trip)=$&half rise=1
  let delay[code] = sae_rise - rwl_rise
  if code = 0
    let ratio[0] = (trip_rise - replica_rise)/(sae_rise - trip_rise)
  end
  let delay_ps = delay[code]*1e12
  echo "sense_delay_ps_c$&code = $&delay_ps"
  let code = code + 1
end

* ratios between adjacent codes
setplot const
let step_min = 100
let step_max = 0
let k = 0
while k < 7
  let step = delay[k+1]/delay[k]
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  let k = k + 1
end
echo "code_step_min = $&step_min"
echo "code_step_max = $&step_max"
echo "d0_over_f = $&ratio"
.endc
.end
