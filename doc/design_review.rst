Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who read only the
specification, the plan and the limits. They worked concrete cases by hand, with figures from the kit's
model files, and no simulation was run for the review. Each case below held for the plan, and the plan
was fixed before the circuits were drawn. No limit was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A fixed delay F in the replica path (trip inverter, SAE buffer) turns a raw cell-count step r into
       (rD + F)/(D + F), which is below r. A step of exactly 1.20 raw misses 1.2 at every corner.
     - Blocks code steps and sense ratio
     - 64 replica cells in groups with raw steps of 1.25 to 1.29, one word line gate per group, and a
       replica word line that leads the data word lines by a chain matched to F.
     - sense_timing rows code_step_min and code_step_max at every corner, with d0_over_f printed
   * - DR2
     - Without the word line lead, code 0 fires after the slowest cell has developed at ss, so it cannot fail.
     - Blocks fastest_code_fails
     - The word line lead of DR1 removes F from the sense delay.
     - macro row fastest_code_fails at every corner
   * - DR3
     - A replica cell with its read node tied to 0 V ignores M1, whose gate sits a threshold below vdd
       after a write of 1, so the cell-to-replica current ratio moves with the corner.
     - Risks sense ratio
     - The replica cell is the bitcell with QB and LCL at vdd, so X sits where the loop device leaves it.
       Bitline development is taken on reads right after a write of the same word.
     - macro rows sense_ratio and slowest_code_passes
   * - DR4
     - First pass at code 7 plus one wraps to code 0 in a 3-bit code.
     - Risks the pattern at a slow die
     - The kept code saturates at 7 and trim_fail is raised. The model returns a wrong word, never X,
       on a read that is too early.
     - trim_logic cases die_pass7, die_none, die_mid_word and reset_mid_search
   * - DR5
     - At ff, WBL fell two gates after the clock edge and LCL one gate, so with LCL closed and WWL still
       high a written 1 reverted.
     - Risks the pattern rows
     - WBL holds the din register until the next rising edge, and LCL is driven by its own row's WWL.
     - macro pattern at ff with each read right after its write
   * - DR6
     - With LCL low, X floats in a DC write sweep and settles by leakage, giving an optimistic margin.
     - Risks write_margin
     - Write margin is a 25 ns transient write at a reduced WWL level, followed by LCL closing.
     - cell_margins row write_margin
   * - DR7
     - A minimum M6 has about 55 mV of threshold sigma, so the worst of 12 samples falls 90 mV below
       a nominal design placed at 150 mV.
     - Blocks write_margin
     - M6 at least 0.84/0.15, with inverter 1's trip 220 mV below X's ceiling at the worst corner.
     - cell_margins, 12 samples at every corner and both temperatures
   * - DR8
     - The kit's sf section has the fast nfet and the slow pfet, so the write of a 1 is worst at fs and
       cold, where the plan had sized it at sf.
     - Blocks write_margin at fs
     - The write is sized at fs, 1.62 V, 0 C, and the corner list puts fs cold and sf hot.
     - write_margin at fs and 0 C, pattern_corners at fs
   * - DR9
     - Replica and dummy cells on vdda raised the retention leakage to 1.07 uA.
     - Risks retention_leakage
     - The replica runs from vdd and the dummy cells' supply is tied to vss. Leakage is taken with X at
       its settled level.
     - retention row retention_leakage at ff
   * - DR10
     - 190 cycles a die at 30 ms a time point gave 350 CPU-minutes for the sign-off.
     - Risks CI time
     - At most 140 cycles a die, seconds per cycle measured first, KLU for the macro's transients.
     - the macro bench's printed cycle count and the CI run's own time
   * - DR11
     - The park nfet pulls RBL low while RWL is still high when ret changes during a read, and a cell
       holding 0 flips through its read device.
     - Loses retained data
     - ret is registered with ce, blocks the access in its cycle and the next, and parks the bitlines
       only while no word line is up. ce must be low in the cycle on each side of a ret change.
     - a retention round trip with ret changed next to accesses (not built yet, listed as pending)

The reviewers could not break the hold SNM at 1.14 V, the supply current plan, read disturb right
after a write, or the limits file's encoding of every requirement.

Second review
-------------

A second reading of the plan and the specification, with no simulation, raised four more cases. Each
was checked against the design as built. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The replica cell's X is never pulled down, so it creeps up to near vdd after milliseconds of
       reads. The replica then runs faster than a freshly written data cell, by more at 1.62 V than at
       1.98 V, and a die trimmed at the high end fires too early at the low end. A bench that starts a few
       microseconds after the supply ramp never sees it.
     - Risks sense_ratio on a product die
     - The replica's WWL and LCL are pulsed in every write cycle (refresh_wwl from the write pulse, and
       LCL from it through an inverter), so the replica's X is returned to the freshly written level and
       is never older than a data cell's: every cell was written at or before the last refresh. Hand
       runs of the sense timing deck at tt with the refresh held off and X at its DC level fired at 0.91
       times the delay after a refresh; after reads alone the cells rise too, and no run yet compares the
       two at their DC levels.
     - sense_timing keeps the 20 MHz timing, with the read 26 ns after the refresh. The long-term start
       is listed as replica_long_term in signoff/pending
   * - SR2
     - A die is trimmed once, at one supply and temperature, and then reads across 1.62 to 1.98 V and
       0 to 70 C. A slow cell's current falls faster with supply than the replica's average, so a code
       kept at a ratio of 1.25 at 1.98 V can leave 1.17 at 1.62 V.
     - Risks sense_ratio on a product die
     - The tester condition is fixed at the low end of the operating supply, 1.62 V (datasheet, Trim in
       production). A bench that carries one die's code from that condition to 1.98 V and to 0 and 70 C
       is not built yet.
     - listed as trim_carry in signoff/pending
   * - SR3
     - Subthreshold leakage is exponential in threshold, so random mismatch raises the array's mean
       leakage by exp(0.5 (sigma / n kT/q)^2), a factor of 1.6 to 2.4 at 70 C, and one run without
       mismatch reports about 0.75 uA while typical ff dies exceed 1 uA.
     - Risks retention_leakage
     - The retention bench draws every cell's mismatch separately, with fixed seeds, and a project row
       takes the worst of three samples at ff, 1.26 V, 70 C. The cell's off devices were lengthened for
       leakage (M4 at 0.25 um), so the margin to the limit does not rest on the mean.
     - project row retention_leakage_mismatch in signoff/newel_sram.toml, 3 samples at ff
   * - SR4
     - The trim march was left open. A usual march writes all words and then reads them, at least 16
       cycles after each write, when X has crept up and the cell is faster than in a read right after
       its write. Silicon could be trimmed to a code that a just-written word does not meet.
     - Risks sense_ratio on a product die
     - The search's march writes each word 0, reads it, writes it 1 and reads it, each read in the cycle
       right after its write (rtl/trim_search.sv, and the datasheet's tester program).
     - trim_logic row trim_bench: the bench counts a failure for any read of the march that is not in
       the cycle right after a write of the same word and value

Review of the revision after the first build
--------------------------------------------

The first build was measured in a sign-off run on schematic netlists, and the plan was revised: a model
per corner from block runs in place of the whole-macro characterisation of each die, one whole-macro run
per die, the sense ratio judged at both ends, and the replica's charge per read as the supply current
lever. One more reading of the revised plan against the specification and the first build's figures,
with cases worked by hand, raised five cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - The first build's code 0 still read the slowest word right at ss and fs, and a model that passes
       at code 0 kept code 1 with no flag.
     - Blocks fastest_code_fails
     - The code table moves at least one step faster, with fewer replica cells and less load, so that
       code 0 fires before the median cell of a die has developed. A first pass at code 0 keeps code 1
       and raises trim_fail.
     - macro row fastest_code_fails at every corner, a word of 1s read at code 0 on every die;
       trim_logic case die_pass0
   * - DR13
     - SAE clocks the output flops and also returns the precharge, so the sense node could fall inside
       the flop's capture window. The first build's waveforms showed the sense node high for 665 ps to
       1.2 ns after SAE, so there is no race. Capture was right only with a 1 fC charge tolerance, which
       costs CPU on every cycle.
     - Minor (CPU)
     - The circuit stays. Every die prints its smallest capture lead and hold window. Forcing time
       points around SAE's edges in place of the 1 fC tolerance was tried and saved no CPU time (design
       notes, Macro), so the die run keeps 1 fC.
     - macro figures capture_lead_ns and hold_window_ns on every die
   * - DR14
     - After retention exit the vdda ramp leaves every stored 1 at the freshly written level, while the
       replica on vdd has sat at its DC level and fires 0.81 to 0.91 times as late as after a refresh.
       Reads before any write then come too early for the slowest cell.
     - Risks sense_ratio in the product's main use
     - The control pulses the replica's refresh (rfe) in the blocked cycle after ret is released, as
       in every write.
     - round_trip row retention_round_trip at ss and fs, which reads every word before any write
   * - DR15
     - The CPU budget did not add up: 90 cycles at 12.6 to 15.8 s and 256 read paths gave 22 to 28
       CPU-minutes a die, and eight 2.9 GB runs fill a 24 GB machine.
     - Minor, CI's cut-off holds
     - At most 75 whole-macro cycles a die, budgeted at 20 CPU-minutes, with the read paths in batches
       of 64 and whole-macro runs in memory slots.
     - cycles and cpu_s printed by every die, and the CI run's own time
   * - DR16
     - Stopping the replica bitline near its trip cannot bring its charge to 1.5 pC a read, because SAE
       closes the group word lines a fixed delay and a gate after the trip.
     - Minor, the supply row passes near 60 uA
     - The replica's load and cell count come down together, and the code steps are rechecked at sf
       and ff.
     - supply_current at tt, code_step_min and code_step_max at every corner

Review of the revision after the drawn core
-------------------------------------------

The drawn column and replica were extracted and simulated in the macro's benches, and the supply current
came out at 95.5 and 95.7 uA at tt against 70. The plan was revised to take the supply current on the
extracted netlists alone, with a budget per block, and the revision was read again against the
specification and the extracted dies' waveforms. It raised six cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR17
     - The replica bitline gives up C (vdd - trip) before any stop, 0.97 pF x 0.65 V = 0.63 pC at tt, and a
       stop 0.2 ns past the trip adds 0.21 pC. The 39 to 8 table is already the smallest with raw steps
       of 1.23 to 1.31 and no adjacent pair above 1.63, so a read cannot reach the first plan's 0.6 pC.
     - Risks supply_current
     - The read is budgeted at about 0.85 pC. The trip node itself closes the group word lines, one gate
       after the trip and with SAE's buffer out of the path.
     - supply_current at tt, and the replica's share in the supply profile (design notes, Supply current)
   * - DR18
     - Writing all 39 replica cells in every write moves about 72 fF of drawn refresh lines, 61 fF of
       gates and about 6 fC a cell, 0.6 to 0.75 pC a write.
     - Risks supply_current
     - The trim decoder gates each group's refresh lines by that group's enable, so a write refreshes
       only the cells that the code reads. The blocked cycle after ret is released refreshes them too.
     - supply_current, retention_round_trip at ss and fs, sense_ratio and replica_long_term at every corner
   * - DR19
     - The data read word lines fell 1.10 ns after SAE at tt through the word line lead's long nfet, while
       the precharge returned 0.2 ns after SAE, so every bitline reading 1 had its precharge pfet feeding
       an open cell for about 0.85 ns, about 0.55 pC a read.
     - Risks supply_current
     - The word line lead's last stage is an and2_4 whose second input is the stopped replica word line, so the
       data word lines fall one gate after the stop, and the precharge (or3_4) waits for rde to fall.
     - rwl_fall_after_sae_ns printed by every die, supply_current, the pattern rows at every corner
   * - DR20
     - A latch on SAE in place of the output flop keeps its input at SAE's fall, but SAE stays high for
       2.4 to 4.6 ns and the sense nodes fall 1.0 to 1.5 ns after its rise, so every 1 would be stored as 0.
     - Blocks the pattern rows if adopted
     - The capture stays an edge-triggered flop on SAE's rise.
     - pattern_typical, pattern_corners, slowest_code_passes
   * - DR21
     - Die runs took 19.6 to 22.7 s a cycle, so fifteen whole-macro runs cannot be packed into six memory
       slots in under about 61 minutes, and block runs made by each die add about 1,900 CPU-seconds.
     - Minor for the rows, keeps macro_cpu pending
     - The round trip's clocked cycles are cut, the block decks keep only what the model reads, and the
       CI budget is 60 minutes on 8 cores.
     - cycles and cpu_s printed by every die and round trip, and the CI run's own time
   * - DR22
     - The din flops followed din in every cycle, so a write bitline moved at the start of every read
       whose din differed from the last. At ff the slowest development grew from 0.238 to 0.268 ns and the
       sense ratio fell to 1.15 with din changing in many bits at each read's edge.
     - Risks sense_ratio and the pattern rows in use
     - The din flops are clocked through a kit clock gate (dlclkp_2) enabled by ce and we, so no write
       bitline moves in a read or an idle cycle. Every macro bench drives din with the complement of the
       word read in each read cycle.
     - sense_ratio and the pattern rows at every corner, with din moving in every read
   * - DR23
     - Runs outside CI, one extracted column, ss, 1.62 V, 0 C, code 3: clk to SAE 4.23 ns with the kit
       cells' layouts, 3.69 ns with their netlists.
     - Minor, access within 6 ns
     - The datasheet states it.
     - none
