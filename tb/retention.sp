* newel-sram array leakage in retention

.include ../spice/array.spice

* supplies
* The array supply holds vdd while the pattern is written, then falls to vret.
vsupply vdd 0 {vdd}
varray vdda 0 pwl(0 {vdd} 60n {vdd} 1u {vret})

* pattern, all zeros or all ones
.param stored = 0
vdata data_source 0 {stored * vdd}
rdata data_source data 1k

* write every row at once, then park the bitlines
vclock clock_source 0 pwl(0 0 5n 0 5.1n {vdd} 20n {vdd} 20.1n 0)
rclock clock_source clk 200
vselect select_source 0 pwl(0 0 8n 0 8.1n {vdd} 45n {vdd} 45.1n 0)
rselect select_source select 200
vwrite write_source 0 pwl(0 0 10n 0 10.1n {vdd} 35n {vdd} 35.1n 0)
rwrite write_source write 200
vread read 0 0
vpark park_source 0 pwl(0 0 50n 0 50.1n {vdd})
rpark park_source park 1k
vprecharge precharge_source 0 {vdd}
rprecharge precharge_source pre_b 1k
vsense sense_source 0 0
rsense sense_source sae 1k

* row drivers
xrow0 select read write rwl0 wwl0 lcl0 vdd vdda 0 wl_driver
xrow1 select read write rwl1 wwl1 lcl1 vdd vdda 0 wl_driver
xrow2 select read write rwl2 wwl2 lcl2 vdd vdda 0 wl_driver
xrow3 select read write rwl3 wwl3 lcl3 vdd vdda 0 wl_driver
xrow4 select read write rwl4 wwl4 lcl4 vdd vdda 0 wl_driver
xrow5 select read write rwl5 wwl5 lcl5 vdd vdda 0 wl_driver
xrow6 select read write rwl6 wwl6 lcl6 vdd vdda 0 wl_driver
xrow7 select read write rwl7 wwl7 lcl7 vdd vdda 0 wl_driver
xrow8 select read write rwl8 wwl8 lcl8 vdd vdda 0 wl_driver
xrow9 select read write rwl9 wwl9 lcl9 vdd vdda 0 wl_driver
xrow10 select read write rwl10 wwl10 lcl10 vdd vdda 0 wl_driver
xrow11 select read write rwl11 wwl11 lcl11 vdd vdda 0 wl_driver
xrow12 select read write rwl12 wwl12 lcl12 vdd vdda 0 wl_driver
xrow13 select read write rwl13 wwl13 lcl13 vdd vdda 0 wl_driver
xrow14 select read write rwl14 wwl14 lcl14 vdd vdda 0 wl_driver
xrow15 select read write rwl15 wwl15 lcl15 vdd vdda 0 wl_driver

* array
xarray clk pre_b park sae
+ data data data data data data data data data data data data data data data data
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15
+ rwl0 wwl0 lcl0 rwl1 wwl1 lcl1 rwl2 wwl2 lcl2 rwl3 wwl3 lcl3
+ rwl4 wwl4 lcl4 rwl5 wwl5 lcl5 rwl6 wwl6 lcl6 rwl7 wwl7 lcl7
+ rwl8 wwl8 lcl8 rwl9 wwl9 lcl9 rwl10 wwl10 lcl10 rwl11 wwl11 lcl11
+ rwl12 wwl12 lcl12 rwl13 wwl13 lcl13 rwl14 wwl14 lcl14 rwl15 wwl15 lcl15
+ vdd vdda 0 array

* output loads, a kit buffer and 10 fF of wire on each dout
xload0 dout0 0 0 vdd vdd load0 sky130_fd_sc_hd__buf_2
xload1 dout1 0 0 vdd vdd load1 sky130_fd_sc_hd__buf_2
xload2 dout2 0 0 vdd vdd load2 sky130_fd_sc_hd__buf_2
xload3 dout3 0 0 vdd vdd load3 sky130_fd_sc_hd__buf_2
xload4 dout4 0 0 vdd vdd load4 sky130_fd_sc_hd__buf_2
xload5 dout5 0 0 vdd vdd load5 sky130_fd_sc_hd__buf_2
xload6 dout6 0 0 vdd vdd load6 sky130_fd_sc_hd__buf_2
xload7 dout7 0 0 vdd vdd load7 sky130_fd_sc_hd__buf_2
xload8 dout8 0 0 vdd vdd load8 sky130_fd_sc_hd__buf_2
xload9 dout9 0 0 vdd vdd load9 sky130_fd_sc_hd__buf_2
xload10 dout10 0 0 vdd vdd load10 sky130_fd_sc_hd__buf_2
xload11 dout11 0 0 vdd vdd load11 sky130_fd_sc_hd__buf_2
xload12 dout12 0 0 vdd vdd load12 sky130_fd_sc_hd__buf_2
xload13 dout13 0 0 vdd vdd load13 sky130_fd_sc_hd__buf_2
xload14 dout14 0 0 vdd vdd load14 sky130_fd_sc_hd__buf_2
xload15 dout15 0 0 vdd vdd load15 sky130_fd_sc_hd__buf_2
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

.control
set num_threads=1
option numdgt=7

* save the array supply and every cell's write node
* The column is the extracted one, flat inside, so a cell's node x is named xcellN_x.
save v(vdda) i(varray)
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xarray.xcol{$column}.xcell{$row}_x)
  end
end

* run both patterns and keep the worse current
* X settles within about 200 us at ff and 70 C, so the current is taken over the last 50 us.
set worst = 0
foreach pattern 0 1
  alterparam stored = $pattern
  reset
  tran 1n 300u 0 10u
  let window = time ge 250u
  let current = -mean(i(varray) * window) / mean(window) * 1e6
  set current = "$&current"

  * count the cells whose write node disagrees with the pattern
  let last = length(time) - 1
  set last = "$&last"
  let half = v(vdda)[$last] / 2
  set half = "$&half"
  set wrong = 0
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let node = v(xarray.xcol{$column}.xcell{$row}_x)[$last]
      let miss = $wrong + ((node gt $half) ne $pattern)
      set wrong = "$&miss"
    end
  end
  echo pattern $pattern: array supply current $current uA with $wrong cells in the wrong state
  if $wrong > 0
    echo the pattern was not held, so the leakage is not valid
    set current = 1e3
  end
  let larger = max($worst, $current)
  set worst = "$&larger"
  destroy all
end
echo leakage_ua = $worst
.endc
.end
