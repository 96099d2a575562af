* din hold time at the pins

.param vdd=1.8
.param hold=0
.param rising=0
.options klu method=gear trtol=1

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* clock, ce and we through the bench's 500 ohm, two write cycles at 20 MHz
vclk clk_source 0 pwl(0 0 24.95n 0 25.05n {vdd} 49.95n {vdd} 50.05n 0 74.95n 0 75.05n {vdd} 99.95n {vdd} 100.05n 0)
rclk clk_source clk 500
vce ce_source 0 pwl(0 0 1n 0 1.1n {vdd})
rce ce_source ce 500
vwe we_source 0 pwl(0 0 1n 0 1.1n {vdd})
rwe we_source we 500
rret ret 0 500
raddr0 addr0 0 500
raddr1 addr1 0 500
raddr2 addr2 0 500
raddr3 addr3 0 500
rsae sae 0 1k
rrde rde 0 1k

* din sets the flop to the old value in the first write, moves to the new value ahead of the second edge,
* and back to the old value hold after it
.param old={1 - rising}
vdin din_source 0 pwl(0 {vdd*old} 49.95n {vdd*old} 50.05n {vdd*(1-old)} {75n+hold-0.05n} {vdd*(1-old)} {75n+hold+0.05n} {vdd*old})
rdin din_source din 500

* control with its gated data clock, and one write driver
xcontrol clk ce we ret addr0 addr1 addr2 addr3 sae ra0 ra1 ra2 ra3 rder wre pre_b park rfe rde dclk vdd 0 control
xwrite din dclk park wbl vdd 0 write_driver
cwbl wbl 0 20f

* the other 15 din flops and the data clock wire of 16 extracted columns and the top level
xload1 dclk 0 0 0 vdd vdd q1 qb1 sky130_fd_sc_hd__dfxbp_1
xload2 dclk 0 0 0 vdd vdd q2 qb2 sky130_fd_sc_hd__dfxbp_1
xload3 dclk 0 0 0 vdd vdd q3 qb3 sky130_fd_sc_hd__dfxbp_1
xload4 dclk 0 0 0 vdd vdd q4 qb4 sky130_fd_sc_hd__dfxbp_1
xload5 dclk 0 0 0 vdd vdd q5 qb5 sky130_fd_sc_hd__dfxbp_1
xload6 dclk 0 0 0 vdd vdd q6 qb6 sky130_fd_sc_hd__dfxbp_1
xload7 dclk 0 0 0 vdd vdd q7 qb7 sky130_fd_sc_hd__dfxbp_1
xload8 dclk 0 0 0 vdd vdd q8 qb8 sky130_fd_sc_hd__dfxbp_1
xload9 dclk 0 0 0 vdd vdd q9 qb9 sky130_fd_sc_hd__dfxbp_1
xload10 dclk 0 0 0 vdd vdd q10 qb10 sky130_fd_sc_hd__dfxbp_1
xload11 dclk 0 0 0 vdd vdd q11 qb11 sky130_fd_sc_hd__dfxbp_1
xload12 dclk 0 0 0 vdd vdd q12 qb12 sky130_fd_sc_hd__dfxbp_1
xload13 dclk 0 0 0 vdd vdd q13 qb13 sky130_fd_sc_hd__dfxbp_1
xload14 dclk 0 0 0 vdd vdd q14 qb14 sky130_fd_sc_hd__dfxbp_1
xload15 dclk 0 0 0 vdd vdd q15 qb15 sky130_fd_sc_hd__dfxbp_1
cdclk dclk 0 37f

.control
set num_threads=1
save v(vdd) v(clk) v(dclk) v(wbl)
let worst = -1

* bisect the shortest hold that keeps the new value, for a rising and a falling din
foreach edge 1 0
  alterparam rising = $edge
  set short = -0.5e-9
  set long = 1.5e-9
  repeat 12
    let trial = ($short + $long) / 2
    set trial = "$&trial"
    alterparam hold = $trial
    reset
    tran 20p 95n 0 1n
    let level = v(wbl)[length(time) - 1]
    let half = v(vdd)[0] / 2
    let kept = level gt half
    if $edge = 0
      let kept = level lt half
    end
    if kept
      set long = "$trial"
    else
      set short = "$trial"
    end
    destroy all
  end
  echo "hold_ps_rising$edge = $long"
  let worst = max(worst, $long)
end

* clock to gated clock
alterparam hold = 1.5e-9
reset
tran 20p 95n 0 1n
let half = v(vdd)[0] / 2
meas tran clk_rise when v(clk)=$&half rise=2
meas tran dclk_rise when v(dclk)=$&half rise=2
let gate_ps = (dclk_rise - clk_rise) * 1e12
let hold_ns = worst * 1e9
echo "clk_to_dclk_ps = $&gate_ps"
echo "din_hold_ns = $&hold_ns"
.endc
.end
