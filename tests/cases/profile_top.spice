* made-up macro top level

.include parts.spice

.subckt newel_sram clk sae vdd vdda vss
+ dout0
* control
xcontrol clk sae vdd vss control
* word line drivers
xrow0 sel0 rwl0 lcl0 vdd vdda vss wl_driver
xrow1 sel1 rwl1 lcl1 VDD vdda vss wl_driver
* array, its supplies on a continuation line
xarray clk sae
+ rwl0 lcl0 rwl1 lcl1
+ vdd vdda vss array
xreplica sae rde vdd vss replica
xkeeper sae vdda vss keeper
* wire estimate
csae sae vss 12f
.ends newel_sram

.subckt keeper sae vdda vss
xinverter sae held vdd vss inverter
.ends keeper
