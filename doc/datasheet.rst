newel-sram datasheet
====================

newel-sram is a 256-bit synchronous single-port SRAM hard macro on SKY130, organised as 16 words of 16
bits with no column multiplexer. Every cell is a decoupled single-ended 7T cell. The array runs from its
own supply (vdda), which you lower to the retention level between bursts, while the periphery stays on
vdd. Reads are sensed by skewed inverters and captured when a replica bitline shows that the slowest cell
has had time to develop. You set the replica's cell count once per die with the static trim pins, using
the production test procedure below.

Block diagram
-------------

::

   addr[3:0] ce we ->[ input flops ]->[ NAND-NOR row decoder ]->[ row drivers: RWL, WWL on vdd; LCL on vdda ] x16
   clk ------------->[ control: access pulse, precharge, SAE, gated data clock ]          |
   din[15:0] ------->[ din flops ]->[ write drivers ]--WBL-->[ 16 x 16 bitcell array ]--RBL-->[ sense stages ]
   trim[2:0] ------->[ replica column: trim decoder, 37 replica cells, load, trip ]--SAE--->[ output flops ]--> dout[15:0]
   ret ------------->[ retention gating: no access, LCL high, bitlines parked at 0 V ]

The row decoder drives one word's read word line (RWL) in a read, and in a write its write word line
(WWL) while its loop control line (LCL) falls to open the cells' inverter loop. In a read the selected cells pull their precharged read bitlines (RBL)
down, and the skewed inverter of each column flips when its bitline falls past its trip. The replica
column starts with the data word lines and pulls its own bitline down through the cells that the trim
code enables. When that bitline trips, the replica stops its own word lines and ends the data word lines
within a few gate delays, and fires SAE through a buffer. SAE captures the sense outputs in the output
flops, and the precharge returns after the word lines have fallen.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - Clock. An access starts on the rising edge.
   * - ce
     - input
     - 1
     - Chip enable, active high, sampled on the rising edge.
   * - we
     - input
     - 1
     - Write enable, sampled on the rising edge. 1 writes and 0 reads.
   * - addr
     - input
     - 4
     - Word address, sampled on the rising edge.
   * - din
     - input
     - 16
     - Write data, sampled on the rising edge.
   * - dout
     - output
     - 16
     - Read data. Valid one access time after the edge and held until the next read.
   * - trim
     - input
     - 3
     - Static sense timing code. 0 is the fastest, 7 the slowest.
   * - ret
     - input
     - 1
     - Static retention. 1 blocks every access, holds the cells' loop closed and parks both bitlines at 0 V.
   * - vdd
     - supply
     -
     - Periphery, 1.62 to 1.98 V. It stays up in retention.
   * - vdda
     - supply
     -
     - Array and LCL drivers. Equal to vdd while you access the macro, 1.14 to 1.26 V in retention.
   * - vss
     - ground
     -
     -

Operation
---------

An access starts on the rising edge of clk when ce is high. A write (we high) lasts the clock's high
phase, so the clock must be high for at least 25 ns at 20 MHz. A read drives dout one access time after
the edge, and dout holds until the next read. Every figure of the specification is given at 20 MHz.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Condition and source
   * - Clock period
     - 50 ns
     - 20 MHz, the rate at which every row is judged
   * - Clock high time
     - at least 25 ns
     - a write lasts the high phase
   * - Read access, clk to dout
     - at most 6 ns
     - ss, 1.62 V, 0 C, after trim. The figure of each die is in the table of electrical characteristics
   * - din hold after the rising edge of a write
     - 0.6 ns
     - din hold bench at ss, tt and ff (schematic), see below
   * - addr, ce, we and din setup before the rising edge
     - the kit cells' setup times
     - the input and din flops (sky130_fd_sc_hd__dfxtp_1 and dfxbp_1) and the data clock gate (dlclkp_2), as
       the kit's Liberty gives them plus the wire to each pin. Not simulated on this macro

The din flops are clocked only in write cycles, through a kit clock gate that latches ce and we while clk
is low, so din is a don't-care in reads and idle cycles and the write bitlines stay still there. Because
the gate delays the flops' clock, din must stay stable for 0.6 ns after the rising edge of a write. The
din hold bench (tb/din_hold.sp, schematic control and write driver with the other 15 flops and the data
clock's wire as load, run by hand with signoff sim) needed 0.52 ns at ss, 0.31 ns at tt and 0.25 ns at
ff, where clk to the gated clock took 498, 319 and 267 ps. ce and we need the input flops' setup time
ahead of the edge, as addr does.

Retention
---------

To enter retention, set ret to 1 and then lower vdda to 1.14 to 1.26 V. To leave it, restore vdda to vdd,
wait for the wake-up time, and set ret to 0. Keep ce low in the cycle on each side of every change of
ret, because ret is registered with ce and a change next to a read can disturb a cell. The clock may keep
running in retention. The access in the cycle in which ret is sampled high, and the first one after it is
released, are blocked. In that blocked cycle after release the macro refreshes its replica column, because
the return of vdda leaves every stored 1 in its slowest read state, so you can read straight after it.

The wake-up time follows vdda. The retention round trip bench writes six words that hold both values in
every bit, enters retention, lowers vdda to 1.14 V, ramps it back to vdd over 500 ns, releases ret 575 ns
after the ramp starts, and reads each word back before any write (ss and fs, 1.62 V, 0 C, extracted
column and replica). Its wake-up time runs from the start of the ramp until every cell's high storage
node is within 5 % of vdd. Release ret no sooner than that after vdda starts to rise. The wake-up of
each round trip is in the table of electrical characteristics.

Production trim
---------------

The sense stage fires when the replica bitline trips, and trim[2:0] sets how many of the 37 replica cells
pull it down: codes 0 to 7 enable 37, 31, 25, 20, 16, 13, 10 and 8 cells. Adjacent codes differ in sense
delay by 1.2 to 1.35 times. You trim each die once, at test, with the trim search logic or an equivalent
tester program:

1. Power vdd and vdda at 1.62 V, the low end of the operating range, at 25 C.
2. Run at 20 MHz. For each code from 0 upwards, set the code while the macro is idle, then write every
   word with 0x0000, read it in the very next cycle, write it with 0xffff and read it in the very next
   cycle. Each read must follow its write directly, because a cell that was just written is in its
   slowest read state.
3. The first code at which every read returns what was written is the first passing code. Keep that
   code plus one.
4. If the first passing code is 7, or no code passes, the search keeps 7 and raises trim_fail. If code 0
   passes, the search keeps code 1 and raises trim_fail too, because the fastest code must fail on every
   good die and a pass there means that the replica does not track the cells. Reject a die that raises
   trim_fail.

Program the kept code on the trim pins of the die in the application. The trim search logic
(rtl/trim_search.sv) carries out steps 2 to 4 and takes 66 cycles per code tried.

The code kept at 1.62 V and 25 C must hold over the whole operating range. ``make trim-carry`` trims one
die of each process corner on its model at that condition and carries the code to 1.98 V and to 0 and
70 C, where it runs the march on the model again and checks the sense ratio. Its results, failures
included, are in the page "Trim carried over supply and temperature".

In the run of ``make trim-carry`` that the page records (model, with block runs on the extracted column and
replica at each condition, commit named on the page), the trim kept codes 4 (tt and fs), 3 (ss) and 5 (ff and sf), and every
condition held. The march read every bit right at the kept code, and the model's sense ratio stayed
between 1.355 (ss, 1.62 V, 70 C) and 1.859 (sf, 1.98 V, 0 C). At ss with 1.98 V and 70 C together, the
kept code is also the first passing code there, so the spare code that the search keeps above the first
pass at test is used up at that condition, although the march still passes.

Electrical characteristics
--------------------------

The macro, sense timing, retention and round trip benches simulate the drawn column and replica as
extracted from their layout (capacitance only, with coupling capacitors under 0.5 fF grounded on both
nets), with the other blocks from their schematics. Their kit cells are the kit's netlists, without
junction areas or the wiring inside each cell, so the control and decoder as laid out make the access
longer than the figures below. The cell margins come from the bitcell's schematic. Each figure below is
the worst over the corners and mismatch samples that its row names, with the point where it was found.

.. results: written by newel/datasheet.py from a signoff run; edit the script, not the table

Figures from signoff run signoff/newel_sram.toml in CI on a fresh clone of commit 57c0445 (2026-12-27), with the column and the replica extracted from their layout (capacitance, coupling under 0.5 fF grounded), the other cells from their schematics, whose kit cells carry no layout parasitics, and the trim from the model. The run's verdict: OPEN.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
     - Source
   * - Hold SNM at 1.14 V, every corner, 0 and 70 C, minimum over mismatch (transistors)
     - at least 120
     - 234.8
     - mV
     - fs temp=0 vdd=1.62 vret=1.14 sample 6
     - met
     - transistors (schematic)
   * - Read SNM at 1.62 V, worst corner, minimum over mismatch (transistors)
     - at least 110
     - 303.4
     - mV
     - ss temp=0 vdd=1.62 vret=1.14 sample 1
     - met
     - transistors (schematic)
   * - Write margin at 1.62 V, worst corner, minimum over mismatch (transistors)
     - at least 150
     - 232.6
     - mV
     - fs temp=0 vdd=1.62 vret=1.14 sample 2
     - met
     - transistors (schematic)
   * - Read access, clock to data, after trim, ss, 1.62 V, 0 C (extracted column)
     - at most 6
     - 4.585
     - ns
     - ss sample 2
     - met
     - transistors (extracted column and replica), model for trim
   * - After trim, sense fire over the slowest cell's bitline development (extracted column)
     - at least 1.2, at most 2
     - 1.26
     - 
     - ss sample 1
     - met
     - transistors (extracted column and replica), model for trim
   * - Smallest ratio of sense delay between adjacent trim codes
     - at least 1.2
     - 1.2136
     - 
     - fs
     - met
     - transistors (extracted replica)
   * - Largest ratio of sense delay between adjacent trim codes
     - at most 1.35
     - 1.3388
     - 
     - sf
     - met
     - transistors (extracted replica)
   * - Bits read wrong at trim code 0
     - at least 1
     - 12
     - 
     - ss sample 2
     - met
     - transistors (extracted column and replica), model for trim
   * - Bits read wrong at trim code 7
     - at most 0
     - 0
     - 
     - tt sample 1
     - met
     - transistors (extracted column and replica), model for trim
   * - Array leakage in retention at ff, 1.26 V, 70 C (transistors)
     - at most 1
     - 0.0086428
     - uA
     - ff
     - met
     - transistors (extracted column)
   * - Supply current at typical, 1.8 V, 25 C, alternating read and write at 20 MHz (transistors)
     - at most 70
     - 74.28
     - uA
     - tt sample 1
     - missed
     - transistors (extracted column and replica), model for trim
   * - Checkerboard and inverse written and read, whole macro at typical
     - at most 0
     - 0
     - 
     - tt sample 1
     - met
     - transistors (extracted column and replica), model for trim
   * - Checkerboard and inverse written and read, whole macro at every corner
     - at most 0
     - 0
     - 
     - tt sample 1
     - met
     - transistors (extracted column and replica), model for trim
   * - Model read access against the extracted column
     - at most 15
     - 8.196
     - %
     - sf sample 2
     - met
     - transistors (extracted column and replica), model for trim
   * - Self-checking bench of the trim search around the model
     - at most 0
     - 0
     - 
     - tt
     - met
     - model
   * - Outputs unknown after reset in Icarus
     - at most 0
     - 0
     - 
     - tt
     - met
     - model
   * - Worst setup slack at the slow and fast Liberty corners, 5 % derate
     - at least 0
     - 35.462
     - ns
     - tt
     - met
     - routed netlist
   * - Worst hold slack at the slow and fast Liberty corners, 5 % derate
     - at least 0
     - 0.1004
     - ns
     - tt
     - met
     - routed netlist
   * - Violations after detailed routing
     - at most 0
     - 0
     - 
     - tt
     - met
     - routed netlist
   * - Hold SNM at 1.0 V, typical
     - at least 60
     - 352.9
     - mV
     - tt vret=1.0
     - met (stretch)
     - transistors (schematic)
   * - Clean pattern at 1.5 V, typical
     - at most 0
     - 0
     - 
     - tt vdd=1.5
     - met (stretch)
     - transistors (extracted column and replica), model for trim
   * - After trim on the model, sense delay at the kept code over the slowest of the model's 256 read paths (model, block runs)
     - at least 1.2, at most 2
     - 1.4437
     - 
     - tt
     - met
     - model (block runs on the extracted column and replica)
   * - Array leakage in retention at ff, 1.26 V, 70 C, every cell with its own mismatch draw (transistors)
     - at most 1
     - 0.010141
     - uA
     - ff sample 1
     - met
     - transistors (extracted column)
   * - Retained pattern read back after a retention round trip, before any write (transistors)
     - at most 0
     - 0
     - 
     - ss sample 1
     - met
     - transistors (extracted column and replica), model for trim
   * - Sense fire at the kept code over the slowest read path's development, replica and cells at their DC levels (transistors)
     - at least 1.2, at most 2
     - 1.314
     - 
     - ss sample 1
     - met
     - transistors (extracted column and replica), model for trim

Each die of the macro bench at its corner's own supply and temperature, after its trim search on its own model. Access and supply current are from the whole-macro run on the extracted column and replica, the model's access from the die's own block runs.

.. list-table::
   :header-rows: 1

   * - Die
     - Kept code
     - Access (ns)
     - Model access (ns)
     - Model error (%)
     - Sense ratio
     - Supply current (uA)
     - Cycles
     - CPU (s)
   * - ff sample 1
     - 5
     - 2.002
     - 1.889
     - 5.7
     - 1.471
     - 90.11
     - 69
     - 2532
   * - ff sample 2
     - 5
     - 2.031
     - 1.889
     - 7.0
     - 1.689
     - 90.58
     - 69
     - 2528
   * - fs sample 1
     - 4
     - 3.623
     - 3.393
     - 6.3
     - 1.493
     - 65.49
     - 69
     - 2835
   * - fs sample 2
     - 4
     - 3.647
     - 3.393
     - 7.0
     - 1.561
     - 65.48
     - 69
     - 2892
   * - sf sample 1
     - 5
     - 3.475
     - 3.218
     - 7.4
     - 1.525
     - 65.39
     - 69
     - 2639
   * - sf sample 2
     - 5
     - 3.505
     - 3.218
     - 8.2
     - 1.806
     - 65.27
     - 69
     - 2548
   * - ss sample 1
     - 3
     - 4.547
     - 4.210
     - 7.4
     - 1.260
     - 68.52
     - 69
     - 2741
   * - ss sample 2
     - 3
     - 4.585
     - 4.210
     - 8.2
     - 1.459
     - 68.32
     - 69
     - 3025
   * - tt sample 1
     - 4
     - 2.719
     - 2.533
     - 6.8
     - 1.315
     - 74.28
     - 69
     - 2831
   * - tt sample 2
     - 4
     - 2.741
     - 2.533
     - 7.6
     - 1.456
     - 74.18
     - 69
     - 2702

Each retention round trip (1.62 V, 0 C, vret 1.14 V, extracted column and replica): the wake-up from the start of vdda's rise until every high storage node is within 5 % of vdd, and the release of ret after that start.

.. list-table::
   :header-rows: 1

   * - Round trip
     - Bits wrong
     - Wake-up (ns)
     - ret released (ns)
     - Clocked cycles
     - CPU (s)
   * - fs sample 1
     - 0
     - 415.7
     - 575.0
     - 19
     - 862
   * - fs sample 2
     - 0
     - 415.7
     - 575.0
     - 19
     - 869
   * - ss sample 1
     - 0
     - 415.8
     - 575.0
     - 19
     - 961
   * - ss sample 2
     - 0
     - 415.7
     - 575.0
     - 19
     - 951

.. end of results

Curves
------

The butterflies at the points where the hold and read SNM are least:

.. image:: figures/butterfly.png
   :width: 80%

Sense delay from the data read word line to SAE at every trim code and corner (sense timing bench,
extracted replica). Adjacent codes differ by 1.2 to 1.35 times:

.. image:: figures/sense_delay.png
   :width: 60%

Read access and supply current of every die, each at its corner's own supply and temperature (macro
bench, extracted column and replica):

.. image:: figures/access_current.png
   :width: 80%

Layout
------

The column and the replica are drawn by one Magic script (layout/core.tcl) and pass the kit's DRC and an
LVS match in their own sign-off configurations. The bitcell is 4.29 by 2.545 um. Mirrored neighbours
share its read and write bitline contacts and its nwell tap, and its two pull-downs share one vss contact.
The column (12.3 by 51.3 um) stacks its 16 cells above three rows of periphery: the write driver, the output flop, and the
precharge, park and sense devices. Its word lines run across its whole width on metal 2, so columns abut,
and its other ports are at its bottom edge. The replica (85.9 by 71.1 um) holds its 37 cells in two
columns with a dummy row at each end, the bitline load (one 20.8 by 20.8 um MIM capacitor), the precharge,
trip and lead devices, and a row of kit cells for the trim decoder with its group word line and
non-overlapping refresh gates, the read stop, the SAE buffer and the word line lead's last stage, joined on fixed channel tracks.
Its ports are labelled where their wires start inside the cell.

.. image:: figures/column_layout.png
   :width: 20%

.. image:: figures/replica_layout.png
   :width: 50%
