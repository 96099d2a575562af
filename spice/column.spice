* newel-sram column

.subckt column din clk pre_b park sae dout
+ rwl0 wwl0 lcl0 rwl1 wwl1 lcl1 rwl2 wwl2 lcl2 rwl3 wwl3 lcl3
+ rwl4 wwl4 lcl4 rwl5 wwl5 lcl5 rwl6 wwl6 lcl6 rwl7 wwl7 lcl7
+ rwl8 wwl8 lcl8 rwl9 wwl9 lcl9 rwl10 wwl10 lcl10 rwl11 wwl11 lcl11
+ rwl12 wwl12 lcl12 rwl13 wwl13 lcl13 rwl14 wwl14 lcl14 rwl15 wwl15 lcl15
+ vdd vdda vss

* cells
xcell0 wbl rbl wwl0 rwl0 lcl0 vdda vss bitcell
xcell1 wbl rbl wwl1 rwl1 lcl1 vdda vss bitcell
xcell2 wbl rbl wwl2 rwl2 lcl2 vdda vss bitcell
xcell3 wbl rbl wwl3 rwl3 lcl3 vdda vss bitcell
xcell4 wbl rbl wwl4 rwl4 lcl4 vdda vss bitcell
xcell5 wbl rbl wwl5 rwl5 lcl5 vdda vss bitcell
xcell6 wbl rbl wwl6 rwl6 lcl6 vdda vss bitcell
xcell7 wbl rbl wwl7 rwl7 lcl7 vdda vss bitcell
xcell8 wbl rbl wwl8 rwl8 lcl8 vdda vss bitcell
xcell9 wbl rbl wwl9 rwl9 lcl9 vdda vss bitcell
xcell10 wbl rbl wwl10 rwl10 lcl10 vdda vss bitcell
xcell11 wbl rbl wwl11 rwl11 lcl11 vdda vss bitcell
xcell12 wbl rbl wwl12 rwl12 lcl12 vdda vss bitcell
xcell13 wbl rbl wwl13 rwl13 lcl13 vdda vss bitcell
xcell14 wbl rbl wwl14 rwl14 lcl14 vdda vss bitcell
xcell15 wbl rbl wwl15 rwl15 lcl15 vdda vss bitcell

* periphery
xprecharge pre_b park rbl vdd vss precharge
xwrite din clk park wbl vdd vss write_driver
xsense rbl sae dout vdd vss sense_stage

.ends column
