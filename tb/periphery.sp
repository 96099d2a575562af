* Periphery timing of a read
* typed out by tb/gen_periphery.py

.include ../spice/replica.spice

.param vdd=1.8
* Gear and 1 fC for the flops, as in the macro bench. A truncation error factor of 15 let the control's
* SAE latch flip between two far-apart time points at ss, and 7 at fs, which ended a read with no SAE.
* A factor of 3 gives the figures of factor 1 to within 4 ps at every corner in two thirds of the time.
* Bypass skips the devices that are idle, most of the rows in every cycle.
.options klu method=gear chgtol=1e-15 trtol=3 bypass=1

* supplies, bench drivers on their own
vdd vdd 0 pwl(0 0 10n {vdd})
vdda vdda 0 pwl(0 0 10n {vdd})
vbench vbench 0 pwl(0 0 10n {vdd})

* inputs: idle, then write a checkerboard, read, write its inverse, read on one row
vclk clk_source 0 pwl(0 0 24.95n 0 25.05n {vdd} 49.95n {vdd} 50.05n 0 74.95n 0 75.05n {vdd} 99.95n {vdd} 100.05n 0 124.95n 0 125.05n {vdd} 149.95n {vdd} 150.05n 0 174.95n 0 175.05n {vdd} 199.95n {vdd} 200.05n 0 224.95n 0 225.05n {vdd} 249.95n {vdd} 250.05n 0)
rclk clk_source clk 500
vce ce_source 0 pwl(0 0 10n {vdd*0} 49.95n {vdd*0} 50.05n {vdd*1})
rce ce_source ce 500
vwe we_source 0 pwl(0 0 10n {vdd*0} 49.95n {vdd*0} 50.05n {vdd*1} 99.95n {vdd*1} 100.05n {vdd*0} 149.95n {vdd*0} 150.05n {vdd*1} 199.95n {vdd*1} 200.05n {vdd*0})
rwe we_source we 500
vdata_even data_even_source 0 pwl(0 0 10n {vdd*0} 49.95n {vdd*0} 50.05n {vdd*1} 149.95n {vdd*1} 150.05n {vdd*0})
rdata_even data_even_source data_even 500
vdata_odd data_odd_source 0 pwl(0 0 10n {vdd*0} 149.95n {vdd*0} 150.05n {vdd*1})
rdata_odd data_odd_source data_odd 500
rret ret 0 500
raddr0 vbench addr0 500
raddr1 0 addr1 500
raddr2 vbench addr2 500
raddr3 0 addr3 500
* the slowest code, so that every read develops at every corner
rtrim0 vbench trim0 1k
rtrim1 vbench trim1 1k
rtrim2 vbench trim2 1k

* control, decoder and word line drivers
xcontrol clk ce we ret addr0 addr1 addr2 addr3 sae ra0 ra1 ra2 ra3 rder wre pre_b park rfe rde dclk vdd 0 control
xdecoder ra0 ra1 ra2 ra3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 row_decoder
xrow0 sel0 rde wre rwl0 wwl0 lcl0 vdd vdda 0 wl_driver
xrow1 sel1 rde wre rwl1 wwl1 lcl1 vdd vdda 0 wl_driver
xrow2 sel2 rde wre rwl2 wwl2 lcl2 vdd vdda 0 wl_driver
xrow3 sel3 rde wre rwl3 wwl3 lcl3 vdd vdda 0 wl_driver
xrow4 sel4 rde wre rwl4 wwl4 lcl4 vdd vdda 0 wl_driver
xrow5 sel5 rde wre rwl5 wwl5 lcl5 vdd vdda 0 wl_driver
xrow6 sel6 rde wre rwl6 wwl6 lcl6 vdd vdda 0 wl_driver
xrow7 sel7 rde wre rwl7 wwl7 lcl7 vdd vdda 0 wl_driver
xrow8 sel8 rde wre rwl8 wwl8 lcl8 vdd vdda 0 wl_driver
xrow9 sel9 rde wre rwl9 wwl9 lcl9 vdd vdda 0 wl_driver
xrow10 sel10 rde wre rwl10 wwl10 lcl10 vdd vdda 0 wl_driver
xrow11 sel11 rde wre rwl11 wwl11 lcl11 vdd vdda 0 wl_driver
xrow12 sel12 rde wre rwl12 wwl12 lcl12 vdd vdda 0 wl_driver
xrow13 sel13 rde wre rwl13 wwl13 lcl13 vdd vdda 0 wl_driver
xrow14 sel14 rde wre rwl14 wwl14 lcl14 vdd vdda 0 wl_driver
xrow15 sel15 rde wre rwl15 wwl15 lcl15 vdd vdda 0 wl_driver
* word line wire of 16 extracted columns, and on idle rows their 16 cells as lumped loads (estimate)
crwl0 rwl0 0 45f
cwwl0 wwl0 0 64f
clcl0 lcl0 0 44f
crwl1 rwl1 0 45f
cwwl1 wwl1 0 64f
clcl1 lcl1 0 44f
crwl2 rwl2 0 45f
cwwl2 wwl2 0 64f
clcl2 lcl2 0 44f
crwl3 rwl3 0 45f
cwwl3 wwl3 0 64f
clcl3 lcl3 0 44f
crwl4 rwl4 0 45f
cwwl4 wwl4 0 64f
clcl4 lcl4 0 44f
crwl5 rwl5 0 35f
cwwl5 wwl5 0 46f
clcl5 lcl5 0 36f
crwl6 rwl6 0 45f
cwwl6 wwl6 0 64f
clcl6 lcl6 0 44f
crwl7 rwl7 0 45f
cwwl7 wwl7 0 64f
clcl7 lcl7 0 44f
crwl8 rwl8 0 45f
cwwl8 wwl8 0 64f
clcl8 lcl8 0 44f
crwl9 rwl9 0 45f
cwwl9 wwl9 0 64f
clcl9 lcl9 0 44f
crwl10 rwl10 0 45f
cwwl10 wwl10 0 64f
clcl10 lcl10 0 44f
crwl11 rwl11 0 45f
cwwl11 wwl11 0 64f
clcl11 lcl11 0 44f
crwl12 rwl12 0 45f
cwwl12 wwl12 0 64f
clcl12 lcl12 0 44f
crwl13 rwl13 0 45f
cwwl13 wwl13 0 64f
clcl13 lcl13 0 44f
crwl14 rwl14 0 45f
cwwl14 wwl14 0 64f
clcl14 lcl14 0 44f
crwl15 rwl15 0 45f
cwwl15 wwl15 0 64f
clcl15 lcl15 0 44f
* control wire of 16 extracted columns and the top level, the columns' clock wire on the gated write clock
cpre_b pre_b 0 32f
cpark park 0 44f
csae sae 0 31f
cdclk dclk 0 25f
crde rde 0 8f
cwre wre 0 8f

* replica
xreplica rder rfe trim0 trim1 trim2 pre_b park sae rde vdd 0 replica

* accessed cells, each on its own bitline with the extracted column's wire and 5 fF of idle junctions (estimate)
xdata_drive_even data_even 0 0 vbench vbench wbl_even sky130_fd_sc_hd__buf_4
xdata_drive_odd data_odd 0 0 vbench vbench wbl_odd sky130_fd_sc_hd__buf_4
xcell0 wbl_even rbl0 wwl5 rwl5 lcl5 vdda 0 bitcell
xpre0 pre_b park rbl0 vdd 0 precharge
xsense0 rbl0 sae dout0 vdd 0 sense_stage
crbl0 rbl0 0 21f
xnext0 dout0 0 0 vbench vbench next0 sky130_fd_sc_hd__buf_1
cdout0 dout0 0 10f
xcell1 wbl_odd rbl1 wwl5 rwl5 lcl5 vdda 0 bitcell
xpre1 pre_b park rbl1 vdd 0 precharge
xsense1 rbl1 sae dout1 vdd 0 sense_stage
crbl1 rbl1 0 21f
xnext1 dout1 0 0 vbench vbench next1 sky130_fd_sc_hd__buf_1
cdout1 dout1 0 10f
xcell2 wbl_even rbl2 wwl5 rwl5 lcl5 vdda 0 bitcell
xpre2 pre_b park rbl2 vdd 0 precharge
xsense2 rbl2 sae dout2 vdd 0 sense_stage
crbl2 rbl2 0 21f
xnext2 dout2 0 0 vbench vbench next2 sky130_fd_sc_hd__buf_1
cdout2 dout2 0 10f
xcell3 wbl_odd rbl3 wwl5 rwl5 lcl5 vdda 0 bitcell
xpre3 pre_b park rbl3 vdd 0 precharge
xsense3 rbl3 sae dout3 vdd 0 sense_stage
crbl3 rbl3 0 21f
xnext3 dout3 0 0 vbench vbench next3 sky130_fd_sc_hd__buf_1
cdout3 dout3 0 10f
xcell4 wbl_even rbl4 wwl5 rwl5 lcl5 vdda 0 bitcell
xpre4 pre_b park rbl4 vdd 0 precharge
xsense4 rbl4 sae dout4 vdd 0 sense_stage
crbl4 rbl4 0 21f
xnext4 dout4 0 0 vbench vbench next4 sky130_fd_sc_hd__buf_1
cdout4 dout4 0 10f
xcell5 wbl_odd rbl5 wwl5 rwl5 lcl5 vdda 0 bitcell
xpre5 pre_b park rbl5 vdd 0 precharge
xsense5 rbl5 sae dout5 vdd 0 sense_stage
crbl5 rbl5 0 21f
xnext5 dout5 0 0 vbench vbench next5 sky130_fd_sc_hd__buf_1
cdout5 dout5 0 10f
xcell6 wbl_even rbl6 wwl5 rwl5 lcl5 vdda 0 bitcell
xpre6 pre_b park rbl6 vdd 0 precharge
xsense6 rbl6 sae dout6 vdd 0 sense_stage
crbl6 rbl6 0 21f
xnext6 dout6 0 0 vbench vbench next6 sky130_fd_sc_hd__buf_1
cdout6 dout6 0 10f
xcell7 wbl_odd rbl7 wwl5 rwl5 lcl5 vdda 0 bitcell
xpre7 pre_b park rbl7 vdd 0 precharge
xsense7 rbl7 sae dout7 vdd 0 sense_stage
crbl7 rbl7 0 21f
xnext7 dout7 0 0 vbench vbench next7 sky130_fd_sc_hd__buf_1
cdout7 dout7 0 10f
xcell8 wbl_even rbl8 wwl5 rwl5 lcl5 vdda 0 bitcell
xpre8 pre_b park rbl8 vdd 0 precharge
xsense8 rbl8 sae dout8 vdd 0 sense_stage
crbl8 rbl8 0 21f
xnext8 dout8 0 0 vbench vbench next8 sky130_fd_sc_hd__buf_1
cdout8 dout8 0 10f
xcell9 wbl_odd rbl9 wwl5 rwl5 lcl5 vdda 0 bitcell
xpre9 pre_b park rbl9 vdd 0 precharge
xsense9 rbl9 sae dout9 vdd 0 sense_stage
crbl9 rbl9 0 21f
xnext9 dout9 0 0 vbench vbench next9 sky130_fd_sc_hd__buf_1
cdout9 dout9 0 10f
xcell10 wbl_even rbl10 wwl5 rwl5 lcl5 vdda 0 bitcell
xpre10 pre_b park rbl10 vdd 0 precharge
xsense10 rbl10 sae dout10 vdd 0 sense_stage
crbl10 rbl10 0 21f
xnext10 dout10 0 0 vbench vbench next10 sky130_fd_sc_hd__buf_1
cdout10 dout10 0 10f
xcell11 wbl_odd rbl11 wwl5 rwl5 lcl5 vdda 0 bitcell
xpre11 pre_b park rbl11 vdd 0 precharge
xsense11 rbl11 sae dout11 vdd 0 sense_stage
crbl11 rbl11 0 21f
xnext11 dout11 0 0 vbench vbench next11 sky130_fd_sc_hd__buf_1
cdout11 dout11 0 10f
xcell12 wbl_even rbl12 wwl5 rwl5 lcl5 vdda 0 bitcell
xpre12 pre_b park rbl12 vdd 0 precharge
xsense12 rbl12 sae dout12 vdd 0 sense_stage
crbl12 rbl12 0 21f
xnext12 dout12 0 0 vbench vbench next12 sky130_fd_sc_hd__buf_1
cdout12 dout12 0 10f
xcell13 wbl_odd rbl13 wwl5 rwl5 lcl5 vdda 0 bitcell
xpre13 pre_b park rbl13 vdd 0 precharge
xsense13 rbl13 sae dout13 vdd 0 sense_stage
crbl13 rbl13 0 21f
xnext13 dout13 0 0 vbench vbench next13 sky130_fd_sc_hd__buf_1
cdout13 dout13 0 10f
xcell14 wbl_even rbl14 wwl5 rwl5 lcl5 vdda 0 bitcell
xpre14 pre_b park rbl14 vdd 0 precharge
xsense14 rbl14 sae dout14 vdd 0 sense_stage
crbl14 rbl14 0 21f
xnext14 dout14 0 0 vbench vbench next14 sky130_fd_sc_hd__buf_1
cdout14 dout14 0 10f
xcell15 wbl_odd rbl15 wwl5 rwl5 lcl5 vdda 0 bitcell
xpre15 pre_b park rbl15 vdd 0 precharge
xsense15 rbl15 sae dout15 vdd 0 sense_stage
crbl15 rbl15 0 21f
xnext15 dout15 0 0 vbench vbench next15 sky130_fd_sc_hd__buf_1
cdout15 dout15 0 10f

.control
set num_threads=1
save v(vdd) v(clk) v(sae) v(rwl5) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
tran 20p 250n 0 2n uic
let half = v(vdd)[length(time) - 1] / 2

* clock to word line on both reads
meas tran clk_2 when v(clk)=$&half rise=1 from=124n
meas tran rwl_2 when v(rwl5)=$&half rise=1 from=124n
meas tran clk_4 when v(clk)=$&half rise=1 from=224n
meas tran rwl_4 when v(rwl5)=$&half rise=1 from=224n
let clk_to_rwl_ps = max(rwl_2 - clk_2, rwl_4 - clk_4) * 1e12
echo "clk_to_rwl_ps = $&clk_to_rwl_ps"

* SAE to dout on the last read, falling on the even bits and rising on the odd ones
meas tran sae_last when v(sae)=$&half rise=1 from=224n
set worst = 0
foreach bit 0 2 4 6 8 10 12 14
  meas tran dout_$bit when v(dout$bit)=$&half fall=1 from=225n
  let larger = max($worst, (dout_$bit - sae_last) * 1e12)
  set worst = "$&larger"
end
foreach bit 1 3 5 7 9 11 13 15
  meas tran dout_$bit when v(dout$bit)=$&half rise=1 from=225n
  let larger = max($worst, (dout_$bit - sae_last) * 1e12)
  set worst = "$&larger"
end
echo "sae_to_dout_ps = $worst"
.endc
.end
