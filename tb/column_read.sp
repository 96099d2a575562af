* Column read after write

.include ../spice/column.spice

.param vdd=1.8
* Resolve the sense node's edge with gear and a tight truncation error
.options klu method=gear trtol=1

* Power the column and the bench drivers apart
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}

* Clock at 20 MHz, rising at 1, 51 and 101 ns
vclk clk_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 24.9n 50n)
xclk_drive clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4

* Write 0, write 1, then read; din is set up before each edge
vdin din_source 0 pwl(0 0 30n 0 30.1n {vdd})
xdin_drive din_source 0 0 vbench vbench din sky130_fd_sc_hd__buf_2
vwre wre_source 0 pwl(0 0 2n 0 2.1n {vdd} 26n {vdd} 26.1n 0 52n 0 52.1n {vdd} 76n {vdd} 76.1n 0)
xwre_drive wre_source 0 0 vbench vbench wre sky130_fd_sc_hd__buf_2
vrde rde_source 0 pwl(0 0 102n 0 102.1n {vdd} 106n {vdd} 106.1n 0)
xrde_drive rde_source 0 0 vbench vbench rde sky130_fd_sc_hd__buf_2
vpre pre_source 0 pwl(0 0 101.5n 0 101.6n {vdd} 106.5n {vdd} 106.6n 0)
xpre_drive pre_source 0 0 vbench vbench pre_b sky130_fd_sc_hd__buf_4

* Capture the precharged (0) sense node in the second cycle, then the read.
* The read's SAE comes at least 1.2 ns after RWL, the earliest fire that the sense ratio allows
* for the 1.0 ns development of the read budget.
vsae sae_source 0 pwl(0 0 60n 0 60.1n {vdd} 62n {vdd} 62.1n 0 103.75n 0 103.85n {vdd} 106n {vdd} 106.1n 0)
xsae_drive sae_source 0 0 vbench vbench sae sky130_fd_sc_hd__buf_4
rpark park 0 1k

* Drive the word lines: row 15 is accessed, the others stay idle. The row driver is no part
* of the column, so its schematic netlist is wrapped here as the bench's own fixture.
.subckt wl_driver sel rde wre rwl wwl lcl vdd vdda vss
.include ../build/xschem/wl_driver.spice
.ends wl_driver
rsel vbench sel 1k
runsel unsel 0 1k
xrow15 sel rde wre rwl15 wwl15 lcl15 vdd vdda 0 wl_driver
xrow0 unsel rde wre rwl0 wwl0 lcl0 vdd vdda 0 wl_driver
xrow1 unsel rde wre rwl1 wwl1 lcl1 vdd vdda 0 wl_driver
xrow2 unsel rde wre rwl2 wwl2 lcl2 vdd vdda 0 wl_driver
xrow3 unsel rde wre rwl3 wwl3 lcl3 vdd vdda 0 wl_driver
xrow4 unsel rde wre rwl4 wwl4 lcl4 vdd vdda 0 wl_driver
xrow5 unsel rde wre rwl5 wwl5 lcl5 vdd vdda 0 wl_driver
xrow6 unsel rde wre rwl6 wwl6 lcl6 vdd vdda 0 wl_driver
xrow7 unsel rde wre rwl7 wwl7 lcl7 vdd vdda 0 wl_driver
xrow8 unsel rde wre rwl8 wwl8 lcl8 vdd vdda 0 wl_driver
xrow9 unsel rde wre rwl9 wwl9 lcl9 vdd vdda 0 wl_driver
xrow10 unsel rde wre rwl10 wwl10 lcl10 vdd vdda 0 wl_driver
xrow11 unsel rde wre rwl11 wwl11 lcl11 vdd vdda 0 wl_driver
xrow12 unsel rde wre rwl12 wwl12 lcl12 vdd vdda 0 wl_driver
xrow13 unsel rde wre rwl13 wwl13 lcl13 vdd vdda 0 wl_driver
xrow14 unsel rde wre rwl14 wwl14 lcl14 vdd vdda 0 wl_driver

* Load the accessed row with the other 15 columns. Per column that is the wire of the
* extracted column (0.73, 1.16 and 0.98 fF on rwl, wwl and lcl) and the gate of M7, M6 or M5.
crwl15 rwl15 0 23f
cwwl15 wwl15 0 41f
clcl15 lcl15 0 26f

* Column under test
xcol din clk pre_b park sae dout
+ rwl0 wwl0 lcl0 rwl1 wwl1 lcl1 rwl2 wwl2 lcl2 rwl3 wwl3 lcl3
+ rwl4 wwl4 lcl4 rwl5 wwl5 lcl5 rwl6 wwl6 lcl6 rwl7 wwl7 lcl7
+ rwl8 wwl8 lcl8 rwl9 wwl9 lcl9 rwl10 wwl10 lcl10 rwl11 wwl11 lcl11
+ rwl12 wwl12 lcl12 rwl13 wwl13 lcl13 rwl14 wwl14 lcl14 rwl15 wwl15 lcl15
+ vdd vdda 0 column

* Load dout with a kit buffer and 10 fF of wire
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__buf_2
cdout dout 0 10f

.control
set num_threads=1
save v(vdd) v(rwl15) v(xcol.xsense.sense) v(dout) v(sae)
tran 10p 110n 0 250p
let half = v(vdd)[0]/2
meas tran rwl_rise when v(rwl15)=$&half rise=1 from=101n
meas tran sense_rise when v(xcol.xsense.sense)=$&half rise=1 from=101n
meas tran sae_rise when v(sae)=$&half rise=1 from=101n
meas tran dout_before find v(dout) at=100n
meas tran dout_after find v(dout) at=110n
let bit_before = dout_before gt half
let bit_read = dout_after gt half
echo "bit_before = $&bit_before"
echo "bit_read = $&bit_read"

* Print the development only when dout went from 0 to the written 1
if (bit_before eq 0) and (bit_read eq 1)
  let development_ns = (sense_rise - rwl_rise)*1e9
  echo "development_ns = $&development_ns"
else
  echo "column_read: dout did not read the written 1, no development printed"
end
.endc
.end
