* newel-sram macro

.include array.spice

.subckt newel_sram clk ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15
+ trim0 trim1 trim2 ret vdd vdda vss

* control and row decoder
xcontrol clk ce we ret addr0 addr1 addr2 addr3 sae ra0 ra1 ra2 ra3 rder wre pre_b park rfe rde dclk vdd vss control
xdecoder ra0 ra1 ra2 ra3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15
+ vdd vss row_decoder

* word line drivers
xrow0 sel0 rde wre rwl0 wwl0 lcl0 vdd vdda vss wl_driver
xrow1 sel1 rde wre rwl1 wwl1 lcl1 vdd vdda vss wl_driver
xrow2 sel2 rde wre rwl2 wwl2 lcl2 vdd vdda vss wl_driver
xrow3 sel3 rde wre rwl3 wwl3 lcl3 vdd vdda vss wl_driver
xrow4 sel4 rde wre rwl4 wwl4 lcl4 vdd vdda vss wl_driver
xrow5 sel5 rde wre rwl5 wwl5 lcl5 vdd vdda vss wl_driver
xrow6 sel6 rde wre rwl6 wwl6 lcl6 vdd vdda vss wl_driver
xrow7 sel7 rde wre rwl7 wwl7 lcl7 vdd vdda vss wl_driver
xrow8 sel8 rde wre rwl8 wwl8 lcl8 vdd vdda vss wl_driver
xrow9 sel9 rde wre rwl9 wwl9 lcl9 vdd vdda vss wl_driver
xrow10 sel10 rde wre rwl10 wwl10 lcl10 vdd vdda vss wl_driver
xrow11 sel11 rde wre rwl11 wwl11 lcl11 vdd vdda vss wl_driver
xrow12 sel12 rde wre rwl12 wwl12 lcl12 vdd vdda vss wl_driver
xrow13 sel13 rde wre rwl13 wwl13 lcl13 vdd vdda vss wl_driver
xrow14 sel14 rde wre rwl14 wwl14 lcl14 vdd vdda vss wl_driver
xrow15 sel15 rde wre rwl15 wwl15 lcl15 vdd vdda vss wl_driver

* array and replica
xarray dclk pre_b park sae
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15
+ rwl0 wwl0 lcl0 rwl1 wwl1 lcl1 rwl2 wwl2 lcl2 rwl3 wwl3 lcl3
+ rwl4 wwl4 lcl4 rwl5 wwl5 lcl5 rwl6 wwl6 lcl6 rwl7 wwl7 lcl7
+ rwl8 wwl8 lcl8 rwl9 wwl9 lcl9 rwl10 wwl10 lcl10 rwl11 wwl11 lcl11
+ rwl12 wwl12 lcl12 rwl13 wwl13 lcl13 rwl14 wwl14 lcl14 rwl15 wwl15 lcl15
+ vdd vdda vss array
* The replica is refreshed by rfe, which pulses in every write and in the blocked cycle after retention,
* because vdda's return lifts every stored 1 to the freshly written level.
xreplica rder rfe trim0 trim1 trim2 pre_b park sae rde vdd vss replica

* control wire estimates, 75 um across the columns or 50 um along the rows at 0.16 fF/um
cdclk dclk vss 12f
cpre_b pre_b vss 12f
cpark park vss 12f
csae sae vss 12f
crde rde vss 8f
cwre wre vss 8f
crfe rfe vss 8f
.ends newel_sram
