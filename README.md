# newel-sram

newel-sram is a 256-bit synchronous single-port SRAM hard macro on SKY130, organised as 16 words of 16 bits,
for a wearable health-monitor chip. It keeps sensor samples on a 1.14 to 1.26 V retention supply between
bursts, and reads and writes at 1.62 to 1.98 V from 0 to 70 C. Every cell is a decoupled single-ended 7T
cell: a series low-threshold nfet opens the inverter loop for a write through one access device, and reads go
through another access device onto a read bitline. The read bitlines are sensed by skewed inverters, captured
when a replica bitline shows that the slowest cell has developed, and the replica's cell count is trimmed in
production test by a march on the timed model.

```
 addr[3:0] ce we -->[ input flops ]-->[ NAND-NOR row decoder ]-->[ row drivers: RWL WWL (vdd), LCL (vdda) ] x16
 clk -------------->[ control: access pulse, precharge, SAE ]        |
 din[15:0] -------->[ write drivers ] --WBL--> [ 16 x 16 bitcell array ] --RBL--> [ sense stages ]-->[ dout ]--> dout[15:0]
 trim[2:0] -------->[ trim decoder ]-->[ replica column: 37 replica cells, load, trip stage ]--SAE--^
 ret -------------->[ retention gating: no access, LCL high, bitlines parked low ]
```

## Results

The table below is from the CI run of commit 57c0445. Its verdict is OPEN because the supply current at tt is 74.3
uA, over the limit of 70, which stands in signoff/pending with its three recorded attempts. The run took 100.3
minutes on 8 cores with nothing else running, over the CI budget of 60 (macro_cpu in signoff/pending). Its
whole-macro runs took about 1.5 times the CPU time of the earlier CI runs', and hand runs of the previous cell's tt
dies on the same machine took as long as the redrawn cell's, so the slower run comes from the machine. The commits
after 57c0445 change only this README, the datasheet's table and figures, the design notes, signoff/pending and the
layout script's helpers, which write the same GDS geometry and extracted netlists. `make model-check` on that run's
dies gives a worst model error of 8.20 % (sf), and the datasheet has the electrical characteristics die by die. See
doc/design_notes.rst for how each figure was reached.

<!-- results: written by newel/datasheet.py from a signoff run; edit the script, not the table -->
Figures from signoff run signoff/newel_sram.toml in CI on a fresh clone of commit 57c0445 (2026-12-27), with the column and the replica extracted from their layout (capacitance, coupling under 0.5 fF grounded), the other cells from their schematics, whose kit cells carry no layout parasitics, and the trim from the model. The run's verdict: OPEN.

| Row | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|
| Hold SNM at 1.14 V, every corner, 0 and 70 C, minimum over mismatch (transistors) | at least 120 | 234.8 | mV | fs temp=0 vdd=1.62 vret=1.14 sample 6 | met | transistors (schematic) |
| Read SNM at 1.62 V, worst corner, minimum over mismatch (transistors) | at least 110 | 303.4 | mV | ss temp=0 vdd=1.62 vret=1.14 sample 1 | met | transistors (schematic) |
| Write margin at 1.62 V, worst corner, minimum over mismatch (transistors) | at least 150 | 232.6 | mV | fs temp=0 vdd=1.62 vret=1.14 sample 2 | met | transistors (schematic) |
| Read access, clock to data, after trim, ss, 1.62 V, 0 C (extracted column) | at most 6 | 4.585 | ns | ss sample 2 | met | transistors (extracted column and replica), model for trim |
| After trim, sense fire over the slowest cell's bitline development (extracted column) | at least 1.2, at most 2 | 1.26 |  | ss sample 1 | met | transistors (extracted column and replica), model for trim |
| Smallest ratio of sense delay between adjacent trim codes | at least 1.2 | 1.2136 |  | fs | met | transistors (extracted replica) |
| Largest ratio of sense delay between adjacent trim codes | at most 1.35 | 1.3388 |  | sf | met | transistors (extracted replica) |
| Bits read wrong at trim code 0 | at least 1 | 12 |  | ss sample 2 | met | transistors (extracted column and replica), model for trim |
| Bits read wrong at trim code 7 | at most 0 | 0 |  | tt sample 1 | met | transistors (extracted column and replica), model for trim |
| Array leakage in retention at ff, 1.26 V, 70 C (transistors) | at most 1 | 0.0086428 | uA | ff | met | transistors (extracted column) |
| Supply current at typical, 1.8 V, 25 C, alternating read and write at 20 MHz (transistors) | at most 70 | 74.28 | uA | tt sample 1 | missed | transistors (extracted column and replica), model for trim |
| Checkerboard and inverse written and read, whole macro at typical | at most 0 | 0 |  | tt sample 1 | met | transistors (extracted column and replica), model for trim |
| Checkerboard and inverse written and read, whole macro at every corner | at most 0 | 0 |  | tt sample 1 | met | transistors (extracted column and replica), model for trim |
| Model read access against the extracted column | at most 15 | 8.196 | % | sf sample 2 | met | transistors (extracted column and replica), model for trim |
| Self-checking bench of the trim search around the model | at most 0 | 0 |  | tt | met | model |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | met | model |
| Worst setup slack at the slow and fast Liberty corners, 5 % derate | at least 0 | 35.462 | ns | tt | met | routed netlist |
| Worst hold slack at the slow and fast Liberty corners, 5 % derate | at least 0 | 0.1004 | ns | tt | met | routed netlist |
| Violations after detailed routing | at most 0 | 0 |  | tt | met | routed netlist |
| Hold SNM at 1.0 V, typical | at least 60 | 352.9 | mV | tt vret=1.0 | met (stretch) | transistors (schematic) |
| Clean pattern at 1.5 V, typical | at most 0 | 0 |  | tt vdd=1.5 | met (stretch) | transistors (extracted column and replica), model for trim |
| After trim on the model, sense delay at the kept code over the slowest of the model's 256 read paths (model, block runs) | at least 1.2, at most 2 | 1.4437 |  | tt | met | model (block runs on the extracted column and replica) |
| Array leakage in retention at ff, 1.26 V, 70 C, every cell with its own mismatch draw (transistors) | at most 1 | 0.010141 | uA | ff sample 1 | met | transistors (extracted column) |
| Retained pattern read back after a retention round trip, before any write (transistors) | at most 0 | 0 |  | ss sample 1 | met | transistors (extracted column and replica), model for trim |
| Sense fire at the kept code over the slowest read path's development, replica and cells at their DC levels (transistors) | at least 1.2, at most 2 | 1.314 |  | ss sample 1 | met | transistors (extracted column and replica), model for trim |
<!-- end of results -->

## Tools

The project needs the `signoff` command, which judges every row of the specification over corners and
mismatch. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in signoff/pending, which CI prints. CI runs `signoff run` on each configuration in signoff/
side by side and repeats their verdicts, and its own last line is SIGNOFF PASS only when every one passed.
The other tools are ngspice, xschem, Magic, KLayout, Icarus
Verilog, Yosys, OpenROAD with its flow scripts ($FLOW_HOME) and the SKY130 kit ($PDK_ROOT, sky130A).

On a fresh machine of this kind, this sets up the Python packages (numpy, pytest, matplotlib), builds
everything and runs every check:

    bash .ci/run

The unit tests and the build alone:

    make test

## Make targets

| Target | What it does |
|---|---|
| `make sim-typ` | The macro bench at typical: block runs, the trim search on the model, and one whole-macro die run that writes and reads checkerboard and inverse on transistors |
| `make corners` | `signoff run` on the whole specification: margins, access, leakage, trim, retention round trip, with fixed-seed mismatch |
| `make trim-search CORNER=ss` | The block runs at that corner (replica path, 256 mismatch read paths, capture lead, periphery, leakage), then the trim search on the model; prints the kept code and trim_fail (about 4 CPU-minutes) |
| `make profile CODE=4` | One whole-macro run at tt with each block on its own supply (replica, column periphery, control and decoder, row drivers, vdda); prints each block's charge per read and per write cycle and its average current (about 5 CPU-minutes at a given code; without CODE it first runs the trim search) |
| `make trim-logic` | The self-checking bench of the trim search around the timed model, in Icarus |
| `make trim-flow` | The trim search through the stock OpenROAD flow, with slack at the slow and fast corners |
| `make test` | Netlists and unit tests |
| `make column-lvs` | Draws the column and runs `signoff run signoff/column.toml`: Magic and KLayout DRC, netgen LVS, extraction and a read of a 1 on the extracted column at tt, ss and ff; fails unless the verdict is SIGNOFF PASS |
| `make layout` | Draws the column and the replica from layout/core.tcl into build/layout |
| `make extract` | Extracts both through `signoff extract` and writes the reduced netlists that the macro's benches simulate (coupling under 0.5 fF grounded) |
| `make model-check` | The model's read access against the extracted column's for every die of the last `make corners` (which it runs first if there is none), each die's model from its own block runs; prints each die's error, the worst per corner and the worst of all, and fails unless that run met the model agreement row (15 %) |
| `make trim-carry` | Trims one die of each process corner on its model at 1.62 V and 25 C, carries the code to 1.98 V and to 0 and 70 C with block runs there, runs the march on the model and checks the sense ratio at each condition, and writes doc/trim_carry.rst; fails where any condition fails (about 15 CPU-minutes a corner, the five corners side by side) |
| `make datasheet` | The datasheet's electrical characteristics and curves, the README's table of results and the layout pictures, from the last `make corners` (which it runs first if there is none) |

## Planted faults

Each fault is a patch in tests/faults that `signoff run` applies to a copy of the project, rebuilds, and
reruns the row that must catch it.

| Fault | Slip | Caught by |
|---|---|---|
| bitcell_short_pullup | Inverter 2's pull-up drawn at minimum length in the bitcell | retention_leakage |
| replica_code_order | Two trim decoder group outputs swapped in the replica | code_step_min (sense timing bench) |
| trim_pin_order | The replica's trim decoder wired to the trim pins in reverse bit order | model_sense_ratio (in hand runs of signoff sim trim_search at tt, the model's ratio at the kept code fell from 1.40 to 0.87) |
| trim_keeps_first_pass | The trim search keeps the first passing code, not the one above it | trim_bench |
| column_bitline_via | The read bitline's via to the precharge and sense stage left out of the column's layout | the column's LVS |

## Repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells as xschem schematics |
| spice/ | Macro levels in SPICE: column, array (generated by spice/gen_array.py), replica, top. The column and the replica are also the schematics of their layouts |
| layout/ | Magic Tcl script that draws the column and the replica, and a KLayout script for their pictures |
| rtl/ | Trim search and timed model in SystemVerilog |
| tb/ | ngspice benches and SystemVerilog benches |
| newel/ | Python: butterfly SNM extractor, block runs and model parameters, the macro die, retention round trip and supply profile benches |
| flow/ | OpenROAD flow configuration and script for the trim search |
| signoff/ | Sign-off configurations (the macro, the drawn column, the drawn replica), the locked limits and the pending list |
| doc/ | Design review and design notes |
| tests/ | pytest, test cases and planted faults |
