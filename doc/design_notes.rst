Design notes
============

Each entry is a failure met while the circuits were designed, with its cause and the fix. Figures are
from schematic simulation with the kit's ngspice models. Entries under Macro name the runs that gave their
figures: "profile runs" are decks that the macro bench's own deck writer produced for one idle cycle and a
number of write and read pairs of the checkerboard at tt with no mismatch, run by hand with signoff's
ngspice start-up file.

Bitcell
-------

Inverter 2's pull-up leaked too much in retention.
   With M4 at 0.84/0.15 a cell storing 0 leaks 5.5 nA at ff, 1.26 V, 70 C, and the array leaked
   1.41 uA with every cell storing 0. M4 is now 0.25 um long, which brings it to about 1 pA, and
   inverter 2's trip moves only from about 0.81 to 0.72 V at 1.62 V. A copy of the old length is kept as
   a planted fault for the retention row.

The hold SNM is smallest at fs and 0 C.
   In DC, X settles where M5's subthreshold current, weakened by body effect, balances M6's leakage. In
   the worst sample that is 0.81 V of a 1.14 V supply, which shrinks the lobe with X high to 199 mV. It
   passes by 79 mV, so the sizes were kept.

A low-threshold pull-down does not move the retention leakage enough to be caught.
   A bitcell pull-down drawn as nfet_01v8_lvt raises one cell's leakage from 17 to 86 pA, about 27 nA for
   the array against a 1 uA limit. The planted fault for the retention row is therefore the
   minimum-length M4 above, which fails it.

The read current spread too widely at ss and fs for the sense ratio's window.
   In the CI run of commit de32c28 two dies read every word right but at sense ratios under 1.2: ss
   sample 1 at 1.175 and fs sample 1 at 1.135. In the run folder of the unfinished CI run of commit
   65253b4, whose circuits and seeds are the same, the ss die's slowest cell (word 12, bit 0) developed in
   1.198 ns against 0.99 ns for the slowest of the model's 256 read paths, and in 0.735 ns in a later read
   whose write had not flipped it. M1 carries the read current, and its gate X reaches only vdd less a
   threshold after a write of 1, so at ss and fs M1 runs at about 0.35 V of overdrive. Over the model's
   256 paths the inverse of the development then had a sigma of 11 % (ss) and 15 % (fs) of its mean,
   against 6 % at tt, and the ss die's own cells spread a little wider (13 %). A normal fit to the
   inverse developments at fs puts the worst of 256 cells anywhere from 1.5 to 2.0 times the median from
   one die to the next, more than the window from 1.2 to 2.0 leaves once the trim has kept its code. A
   larger mismatch run for the model would therefore move the misses to the ratio's upper limit rather
   than remove them. In one batch of 64 paths at ss and fs the bitline's fall to 0.8 V followed the
   development with a correlation of 0.99, so the sense stage added little.
   Hand runs of the read path deck (128 paths, block decks of the ss and fs sample 1 dies of that folder,
   schematic cells with the extracted column's wire loads) with devices widened in turn gave the spreads below (sigma of the inverse development over its mean):

   .. list-table::
      :header-rows: 1

      * - Change
        - Spread at ss
        - Spread at fs
        - Median development at ss
      * - none
        - 12.0 %
        - 16.4 %
        - 672 ps
      * - M1 1.68 um
        - 7.8 %
        - 8.8 %
        - 473 ps
      * - M1 and M7 doubled
        - 6.0 %
        - 7.5 %
        - 388 ps
      * - M5 0.84 um
        - 9.4 %
        - 11.4 %
        - 609 ps

   M1 is now 1.68 um wide (was 0.84). It is the one change that needs no new row in the cell, because the
   column's width is set by its periphery and the cell can grow sideways: the bitcell is 4.29 um wide (was
   3.45), with its pfets moved 0.84 um to the right. Every margin grew (signoff sim cell_margins at ss, fs
   and ff, 0 and 70 C, 12 samples, schematic): the hold SNM is at least 234.8 mV (fs, 0 C), the read SNM
   303.4 mV (ss, 0 C) and the write margin 232.6 mV (fs, 0 C). The replica cells share the drawing, so the
   replica discharges faster too, and the word line lead then outran the fast codes, the first code step
   reaching 1.357 at sf. Group 7 now holds six cells, so the table runs 37, 31, 25, 20, 16, 13, 10 and 8,
   and the sense timing bench gives steps of 1.2092 (ss) to 1.3282 (sf) at the five corners (extracted
   column and replica, hand runs of signoff sim). In the hand runs of the macro bench below, the model's
   slowest path (its block runs, schematic cells with the extracted wire loads) was 579 ps at ss, 540 ps at
   fs and 316 ps at tt, with spreads of 7.3 %, 8.0 % and 5.8 %. Hand runs of the macro bench at ss, fs
   and tt (both samples each, extracted column and replica) read every word right at sense ratios of 1.329
   to 1.429 (ss), 1.382 to 1.522 (fs) and 1.438 to 1.451 (tt). The dies' slowest cells developed in 0.574
   to 0.619 ns at ss and 0.542 to 0.595 ns at fs, within 7 % and 10 % of the model's. Read access at ss
   is 4.605 ns (was 5.174), code 0 read 11 to 16 bits wrong and code 7 none, and the model's error was at
   most 8.3 %. The faster replica raised the supply current at tt from 73.9 to 75.6 uA. The CI run of
   commit 52c36fd then met every row but the supply current at every corner: sense ratios of 1.329 (ss)
   to 1.814 (sf), read access 4.605 ns at ss, code steps of 1.2091 to 1.3282, retention leakage 0.0086 uA
   (0.0100 uA with mismatch) and every round trip read back right.


Sense stage and replica
-----------------------

The skewed inverter's trip was too low with a standard pfet.
   A pfet_01v8 reached only 0.52 to 0.60 of vdd even at 4 to 8 um. A low-threshold pfet of 1.5/0.35
   gives 0.64 of vdd at tt.

A lead made of a copy of the SAE buffer alone left the code steps at 1.14 to 1.20.
   The trip inverter lags the falling bitline by about 100 ps at code 0 and 170 ps at code 7 at tt, and a
   cell takes about 30 ps to turn on. The word line lead now has a NAND stage and a copy of the trip inverter ahead
   of its buffer.

A buf_4 as the word line lead's last stage left sf at 1.204 to 1.209.
   A clkbuf_4 moves the word line lead to the middle of its window at ff and sf (sf now 1.226).

The replica load was too small once the word line lead was added.
   Code 3 fell to about 0.9 times the bitline development at tt. The MIM load went from two 17 x 17 um
   plates (1.18 pF) to two 20 x 20 um plates (1.63 pF).

Four replica precharge cells were too slow.
   They took 8.5 ns at ss to restore the replica bitline after a code 7 read. Eight take 4.3 ns.

The replica's X is still rising a few nanoseconds after its refresh.
   6 ns after a refresh X sits at 1.22 V, against 1.54 V at DC, so the sense timing bench keeps the
   20 MHz timing, with the read 26 ns after the write ends.

The replica fires 9 % early once its X has reached its long-term level.
   The replica's X is refreshed in every write cycle, and a run of reads alone leaves it to rise to its DC
   level (1.54 V at tt). Hand runs of the sense timing deck at tt (schematic), one with the refresh write
   and one with the refresh held off and every replica X at its DC operating point, gave sense delays of
   205.6 and 187.6 ps at code 0, 407.6 and 371.5 ps at code 3 and 971.0 and 885.6 ps at code 7: 0.91 times
   in each case. Since every write refreshes the replica, no data cell is younger than the replica's last
   refresh, and its X has risen at least as far, so a cell written just before a read meets a freshly
   refreshed replica. After a long stretch of reads with no write, the replica and the cells both reach their
   DC level. The macro bench runs the replica at the kept code with the refresh held off, and the 256
   read paths with no write (every X at its DC operating point), and the row replica_long_term holds the
   ratio of the two to 1.2 to 2.0 at every corner.

The trim kept a code one step too slow at fs.
   In the sign-off run with the 1 fC charge tolerance, both fs dies kept code 5 and read at a sense ratio
   of 2.01 and 2.13, over the limit of 2. The first phase reads word 15 at codes 6 to 0 one after another,
   with no write between, while the pattern and the tester's march read each word in the cycle after its
   write. After a write the replica fires later: at the kept code, the pattern's earliest sense fire was
   1.24 times the first phase's at fs, 1.17 to 1.18 at ss and 1.13 at tt at 1.5 V, and within 1.5 % at
   ff, sf and tt. The model therefore took code 3 at fs as failing, and kept 5 where 4 would have served. The model now takes its sense
   delays from the sense timing deck at the die's corner, where every code is read in the cycle after a
   refresh write, as the march reads.

Code 0 still read the slowest word right at ss and fs.
   With 64 cells at code 0 on 1.63 pF, code 0 fired at 1.10 and 1.02 times a nominal cell's development at
   ss and fs (hand runs of the sense timing deck and of a development deck with one nominal column, schematic),
   so it could never fail there. The table then ran 37, 30, 24, 19, 15, 12, 9 and 7 cells with
   four precharge cells. The 12 to 9 step (codes 5 to 6) is the smallest whole-cell step there, 1.333 raw,
   so the largest step sits close to its limit.

The first plate for the new table left the trim no code to spare at ff.
   On an 18.6 x 18.6 um plate (0.70 pF), code 0 fired at 0.76 times a nominal cell's development at ss,
   which met the aim for code 0, but the nominal dies of a corner check kept codes 5 (ss), 6 (fs and sf)
   and 7 (ff), because the slowest of the 256 read paths sits 1.19 (ff) to 1.78 (fs) times beyond the
   median. The plate is now 20.8 x 20.8 um. In the sense timing bench (schematic) code 0 then fires at 0.83
   (fs) to 0.88 (ss) times the median read path's development of the corner check, and the steps lie
   between 1.224 (fs) and 1.329 (sf). Worked by hand with the corner check's slowest read paths and capture
   leads, the new delays keep codes 4 (ss), 5 (tt, fs and sf) and 6 (ff).

Scaling the load alone over-corrected the word line lead.
   In hand runs of the sense timing deck (schematic), the 44 to 8 table on a 19 x 19 um plate with the old
   word line lead made code 0 about twice as fast at tt, and the word line lead then over-compensated the
   replica's fixed delays: the first steps reached 1.42 at ff and code 7 fell to 2.06 times a cell's
   development there. The word line lead's inverter copy now has a standard pfet of 1.5/0.15 in place of
   the low-threshold 1.5/0.35, which shortens the word line lead by about 17 ps at every corner. A
   standard pfet of length 0.35 lengthened it by 50 to 65 ps (early steps to 1.63 at tt and 2.49 at ff), a
   3 x 3 um MIM ramp on its inner node made codes 0 and 1 fire before the data word line, and a buf_4 as
   its last stage squeezed the ss step to 1.217.

The replica drew 41 uA of the supply current.
   In a deck with the replica on its own supply, one refresh write and one read at code 4 took 4.26 pC per
   100 ns with the old table, and 2.35 pC with the new one on its 20.8 um plate (23.5 uA at 20 MHz with
   reads and writes alternating, tt, schematic). The precharge restores the plate to 95 % of vdd in 4.3 ns
   at ss after a code 7 read.

Benches
-------

The sense timing bench took 60 s per code with a 5 ps step.
   trtol=1 with a 250 ps maximum step takes about 13 s per code, and the figures move by less than 1 ps.

ngspice hides a loop's vectors after each analysis.
   The write margin search keeps its values in control-language variables, and measures that print
   stray figures were replaced by vecmax and mean over a time window.

The capture deck first measured a lead of 257 ps.
   The capture lead is the smallest lead of SAE over the sense node's rise at which the output flop still
   takes a 1. In the first version of the deck the precharge returned 0.4 ns before SAE, so it fought the
   cell during the read and slowed its development from 276 to 390 ps. The precharge now returns a gate
   after SAE, as in the control, and the capture lead is 29 ps at tt (hand run of the capture deck, schematic).

Block runs inherited the deck's own supply.
   The block decks carry a .param vdd line for use on their own, and the block runs put the corner's header
   ahead of them, so the deck's 1.8 V overrode the corner's supply (a first run at tt and 1.5 V gave the same
   development as at 1.8 V). The block runs now drop every parameter that the corner's header sets.

The control's SAE latch flipped in the periphery deck at ss and fs.
   With a truncation error factor of 15, the latch that ends the read pulse at SAE changed state between
   two far-apart time points at ss while SAE and the delayed clock sat at 0 V, so the read of 0s ended
   3.7 ns after the edge with no SAE. A factor of 7 passed at ss, but in the CI run of commit d63c726 the
   same failure stopped both fs dies and both fs round trips. The periphery deck then used a factor of 1,
   with which hand runs at all five corners passed (77 to 88 CPU seconds each, against 34 at tt with 15).
   The same failure in a die run shows as a read with no SAE, which stops the bench. The deck now uses
   a factor of 3: hand runs of the periphery decks of the trim searches of the 39 to 8 table at all five
   corners (signoff's start-up file, six side by side) gave clk to RWL and SAE to dout within 3.3 ps of
   factor 1 in 59 to 90 CPU seconds against 94 to 123.

The march on the model counted bits wrong that it had read right.
   The bench that runs the trim search's march at one code (tb/march_run.sv) first added $countones of
   dout against the written word to an int, and gave 128 wrong bits at code 7 of the tt model (block runs
   of signoff sim trim_search at tt), where a print of every word read showed none wrong (Icarus 13.0). It
   now counts bit by bit, and gives 256 wrong bits at codes 0 to 2 and none at codes 3 to 7 of that
   model, whose slowest path with the capture lead needs 345 ps and whose code 3 fires at 345 ps.

Macro
-----

The model let the trim keep a code that the transistors read wrong.
   In the first whole-macro run at tt (trapezoidal integration), sample 2 read word 7 bit 7 as 0 at the
   kept code 3, where sense fire was 1.28 times that cell's development. The model counted a cell as read
   once its development was shorter than sense fire, but the output flop needs the sense node to lead SAE.
   The bench now measures that lead on each die: the last word of the pattern is read at every code, and
   the capture lead is the smallest slack of sense fire over a cell's own development in the same read, above
   every slack at which a bit was read wrong. It goes into the die file as capture_ps, and the model reads
   a 1 only where development plus the capture lead is within sense fire.

Output flops fell back to the old bit after a correct read, or missed SAE's rise.
   With trapezoidal integration and a truncation error factor of 15, three reads at code 7 at tt (sample 1)
   showed dout at 1.8 V after SAE and then back at 0 V with a decaying ringing, which is the trapezoidal
   rule ringing after a large step. Gear integration removed the ringing, but with the default charge
   tolerance of 10 fC a flop still fell back at SAE's fall now and then (a first whole CI run read words
   such as aaae for aaaa at code 7). The same D and CLK waveforms replayed into a lone
   sky130_fd_sc_hd__dfxtp_1 held the bit, so the fault was the step, not the flop. With 3 fC a second whole
   CI run still read words wrong at codes where sense fire led every cell of the word by a third or more:
   at tt (sample 2, code 4, 3 bits) and sf (sample 2, code 3, 11 bits) dout took the new bit at SAE's rise
   and fell back to the old one at its fall, and at fs (sample 1) six bits at code 7 kept their old value
   through SAE's rise, with D steady for nanoseconds. In the tt sample 1 run the step went from 1.8 V to 0.14 V on SAE in two points
   of about 200 ps, across the flop's clock edge, where the master and slave gates then both conducted for
   a whole step. Reruns of that die's first phase (tt, sample 1, 72 cycles, which had read two words
   wrong at codes 4 and 3) read every bit that its codes allow with 1 fC (978 CPU seconds), with a
   truncation error factor of 7 at 3 fC (1000 s), and with 3 fC and forced time points every 30 ps over
   SAE's fall (1105 s), against 840 s for 3 fC alone. The bench uses gear, factor 15, 1 fC.

A flop fell back to its old bit at SAE's fall with a truncation error factor of 15.
   In the CI run of commit d63c726, tt sample 1 read word 12 as 5557 for 5555 at its kept code. Its
   waveform showed dout1 falling to 0 V at SAE's rise and going back to 1.8 V at SAE's fall, which took
   three time points 70 to 170 ps apart, while the flop's data input sat at 0 V throughout. Reruns of that
   die's deck by hand read every word right with a factor of 10 (928 CPU seconds) and 7 (1019), against
   850 with 15, so the die run now uses 10. A run with bypass off took longer than either and was stopped.

The model's read paths developed more slowly than the die's cells.
   Against the dies of the CI run of commit d63c726, the median of the 256 block read paths was 7 to 12 %
   above the median of the die's own 256 cells at ff, tt and ss, and a reread of the ff sample 1 deck with
   a truncation error factor of 7 gave the same cells and fires, so the gap is in the deck, not the step.
   Standing the 15 idle cells' read devices in as one wide device in place of an estimated 5 fF closed
   less than a third of it (tt median 286 to 280 ps against the die's 256). The rest was the sense node's
   load. The deck stood the output flop in as 2 fF, while the flop's data input is one small inverter.
   With the flop's input inverter on each sense node, a nominal path at fs developed in 545 ps, against
   543 with the whole flop and 575 with 2 fF (hand runs of one read path batch of the CI run of commit
   796669f, 11 against 79 CPU seconds with the whole flop). In the trim searches of the 39 to 8 table
   (schematic, fixed seeds) the median path is now 184, 264, 294, 536 and 538 ps at ff, tt, sf, ss and fs,
   within 2 % of the die medians of the CI run of commit 796669f, and the slowest path 210, 308, 346, 779
   and 914 ps against the dies' slowest of 210 to 214, 311 to 316, 348 to 355, 736 to 753 and 850 to 867 ps.
   Reads in the checkerboard half of a die at ss and fs develop faster than those of the inverse half
   (fs median 404 against 547 ps), because cells that powered up holding 1 keep their full X. The inverse
   half writes every 1 over a 0, as the read paths do.

The trim kept code 6 at ff, where the sense ratio reached 2.04.
   The trim keeps the code above the first that passes on the model, so the latest fire can reach the
   capture lead's share (1.13 at ff) times the two steps around the first pass. With the 37 to 7 table
   those were 1.24 and 1.32 at ff, where code 4 missed the model's need by 4 %, and the model kept 6. The
   die's own replica then fired 8 % later than the nominal deck, as the replica of sample 1 did at every
   corner (8 to 10 %, against 0 to 4 % for sample 2), which left 2.044 (CI run of commit 796669f). Hand runs of the ff sense timing deck at code 6 with
   mismatch and seeds 1 to 6 fired at 390 to 420 ps (397 nominal, sample deviation 11 ps). Of that
   spread, the SAE buffer took 4.5 ps and the word line lead 3 ps, and the rest lies in the replica cells
   and the trip. A trip inverter and word line lead copy of four times the area left the spread as it was
   (464 to 491 ps) and lengthened the word line lead by 80 ps, so it was not kept. The table now runs 39, 31,
   25, 20, 16, 13, 10 and 8 cells on the same plate, whose raw steps are 1.23 to 1.30 and whose adjacent
   pairs multiply to at most 1.63 (1.71 before). In the sense timing bench (schematic) its steps lie
   between 1.221 (fs) and 1.314 (ff), and code 0 fires at 0.47 (ff) to 0.90 (ss) of the median read path.
   The trim searches keep codes 4 (ss), 5 (tt, fs and sf) and 6 (ff), where the model's own ratio is
   1.47 to 1.72. In the CI run of commit 631eb3f (schematic, model for the trim) the ten dies read at
   sense ratios of 1.473 (sf sample 2) to 1.859 (ff sample 1), every pattern read right, code 0 read 14
   to 16 bits wrong and code 7 none, and the model's read access was within 3.1 % of the dies'. The CI
   run of commit d6fe985 gave the same figures. Its stretch die at tt and 1.5 V, below the operating
   range, read its pattern right at a sense ratio of 2.082, which no row judges.

A whole-macro run took 7 minutes to start when ngspice ran without signoff's start-up file.
   The kit's models sit inside a subcircuit per device, so every one of the macro's 4,200 devices gets
   its own model cards. Without the compatibility mode that signoff's start-up file sets (hsa), the
   expansion took 410 s and 3.8 GB, and with it 16 s and 2.9 GB (profile runs). The bench runs ngspice in the
   environment that signoff gives it, which names that file.

Resolving SAE's edges alone did not save CPU time.
   The die run keeps its 1 fC charge tolerance. On the tt sample 1 die deck (73 cycles, schematic, run by
   hand), the default 10 fC took 459 CPU seconds where 1 fC took 871, but the output flops again read one
   bit of word 3 wrong (4555 for 5555). Forcing time points every 25 ps around each read's predicted SAE
   rise and fall, with 10 fC, read every word right but took 837 seconds, no saving over 1 fC.

Eight dies side by side do not fit in the machine's memory.
   A run holds 2.9 GB, and signoff starts up to one run per core. The bench takes one of a fixed number of
   memory slots for each ngspice run, and waits for a free one. With slots of 3.2 GB and 3 GB left for the
   rest, the machine's 23.5 GiB gave six slots, and in the CI run of commit 631eb3f the whole-macro runs
   held the machine to a load of 6.3 to 6.7 while six ran and 6.8 GB stayed available; that run took 54.3
   minutes. The largest run held 2.72 GiB, so slots of 2.9 GiB give seven, but in a CI run of commit
   51dbd89 (stopped after its first wave) seven dies side by side took 1,045 to 1,223 CPU-seconds each
   against 908 to 1,105 for six. The whole-macro runs are bound by the machine's memory traffic more than by
   its cores, so the slots stay at 3.2 GiB, six of them.

Block runs of dies that waited for a slot ran the machine out of memory.
   Each die now runs its own block decks, and a die waiting for a memory slot runs its later decks
   meanwhile. In two CI runs of this revision the kernel ended a whole-macro run for lack of memory: six
   whole-macro runs (2.79 GiB each) stood beside two or three retention decks (2.07 GiB each) of waiting
   dies and a whole-macro run outside the project's slots. Every ngspice run of the benches now reserves
   its memory in units of 0.1 GiB from one set of lock files (newel/memory.py): 2.9 GiB for a whole-macro
   run, which also takes one of the six slots, and 2.2 GiB for a block run, out of the machine's memory less
   2 GiB. The units are taken all or none, and a die keeps working through its later decks while it waits.

The two samples of a corner made the same block runs.
   The block runs set their own mismatch (none, or the fixed seeds of the read paths), so a corner's two
   samples ran the same decks with the same cells, about 240 CPU-seconds each, and with the four round
   trips 15 whole sets took 3,600 of the CI run's 18,500 CPU-seconds. A bench's samples now share them:
   each block run is keyed by its header, cells and deck less their comment lines, the first sample to
   reach a key runs it under a lock in the bench's folder, and the other reads its log once it has passed.
   A sample passes over a deck that the other is running, so the two make different decks side by side:
   the ff block runs of two samples took 162 s of wall time with 92 and 149 CPU-seconds (hand run beside
   a CI run, the parameter file equal to that of the ff trim search). Nothing is shared between benches,
   so the round trips make their own.

A die took more than its budget of CPU time.
   In the first build's sign-off run in CI (schematic, six runs side by side), a die's 139 cycles took
   12.6 to 15.8 CPU-seconds each, 30 to 36 CPU-minutes a die, and the whole CI run about 75 minutes. The
   first 72 cycles characterised the die on the whole macro. The model now takes its figures from block
   runs at the die's corner, and the die is one whole-macro run of 69 cycles. In the CI run of commit
   796669f (schematic, six whole-macro runs side by side), the block runs took 241 to 289 CPU-seconds, the
   die run 851 to 1066 (12.3 to 15.4 s a cycle, with the truncation error factor of 10 that the output
   flops need), 18.6 to 22.3 CPU-minutes a die against a budget of 20, and the whole CI run 50.4 minutes
   against 50. The four round trips took 740 to 803 CPU-seconds each. The periphery deck's truncation
   factor of 3, the leakage and long-term runs after the die, and the block runs shared by the samples
   of a corner cut the wait before a die's run from 4.5 to 2.5 minutes. In the CI run of commit d6fe985
   (schematic, six whole-macro runs side by side) the die runs took 1,008 to 1,250 CPU-seconds, 12 to
   26 % more than in the run of commit 796669f, whose die deck differed by two replica cells, and with 94
   to 213 s of block runs a die took 19.0 to 24.1 CPU-minutes. The whole CI run took 55.8 minutes against 50. Its 15 whole-macro
   runs of 16 to 18 minutes each hold the six slots for about 45 minutes, so the budget needs fewer or
   cheaper whole-macro runs. In the CI run of commit 2cf68fc, with the column and the replica extracted and
   reduced, the die runs took 1,236 to 1,462 CPU-seconds and the block runs 104 to 345 s, 21.9 to 27.4
   CPU-minutes a die, and the whole CI run, with the drawn cells' configurations beside the macro's, took
   66.0 minutes. With every die making its own block runs and the bitcell's M1 at 1.68 um, the CI run of
   commit 3f5f4b5 (machine otherwise idle) took 61.9 minutes and 369 CPU-minutes: dies of 1,625 to 1,805
   CPU-seconds (whole-macro runs of 1,380 to 1,560, 20.0 to 22.6 s a cycle) and round trips of 500 to 538.
   The CI run of commit 20596f0, on the same circuits, took 65.5 minutes, with dies of 1,674 to 1,849
   CPU-seconds (whole-macro runs of 1,387 to 1,592) and round trips of 529 to 567. The CI run of commit
   57c0445, with the redrawn bitcell, took 100.3 minutes on a machine that ran every deck slower: dies of
   2,528 to 3,025 CPU-seconds (whole-macro runs of 2,101 to 2,600, 30.5 to 37.7 s a cycle) and round trips
   of 862 to 961. On that machine the tt dies of the previous cell (hand run of signoff sim macro at tt on
   commit df2d73a, three dies side by side, extracted column and replica) took 2,367 and 2,482 CPU-seconds in 89,773 and 94,449 Newton
   iterations, and those of the redrawn cell 2,348 and 2,353 in 95,051, so the redraw did not add to the
   work. Listed in signoff/pending as macro_cpu.

The replica bitline ran on far past its trip.
   The group word lines stayed on until the control's done latch ended the read, so at code 3 the replica
   bitline fell to 0.19 V, not to its trip near 1.17 V, and its 1.63 pF drew 2.6 pC a read. Average
   supply current over 8 pairs at code 3 was 76.9 uA against a limit of 70 uA (profile run). SAE now closes
   the group word lines through a gate in the replica, which the word line lead shares. The bitline now stops at 0.31 V
   and the current fell to 73.1 uA, still over. A profile run of 4 pairs at code 3 with a separate supply
   source for each block drew 70.4 uA in all, of which the replica took 40.9 uA (3.2 pC a read and 0.9 pC a
   write for its refresh), the array's periphery 20.2 uA, the control 7.2 uA, the word line drivers
   1.2 uA, vdda 0.6 uA and the decoder 0.2 uA. The replica's load, three to five times the plan's 300 to
   500 fF, and its refresh lines are the levers left. Listed in signoff/pending.

Supply current
--------------

The figures below come from profile runs: make profile (newel/profile.py) runs the macro's own deck at tt,
1.8 V, 25 C with no mismatch, on the extracted column and replica, with each block on a supply of its own
(replica, column periphery, control and decoder, row drivers, vdda). It writes and reads six checkerboard
words after an idle cycle, drives din with the complement of the word read in each read cycle, and
averages the last four pairs. Each block has a supply source of its own: with a 0 V source in series
between vdd and each block, KLU stopped with a time step too small at 15.5 to 21.6 ns on this revision's
circuit, and the sparse solver took two to three times as long.

Before this revision, a hand run of the build of commit 2cf68fc (tt, code 5, four write and read pairs, the
array periphery, the replica and the row drivers on supplies of their own) drew 46.8 uA in the replica,
37.9 uA in the array periphery, 9.1 uA in the control and decoder, 2.7 uA in the row drivers and 1.2 uA on
vdda, 95.7 uA in all. The profile script, copied into a tree of commit ca702b5 (the same circuits) and run
there at code 5 with ngspice's sparse solver and a 0 V source in series with each block, gave:

.. list-table::
   :header-rows: 1

   * - Block
     - Read (pC)
     - Write (pC)
     - Average (uA)
   * - replica
     - 2.196
     - 2.253
     - 44.49
   * - column periphery
     - 3.115
     - 0.690
     - 38.05
   * - control and decoder
     - 0.462
     - 0.449
     - 9.11
   * - row drivers
     - 0.118
     - 0.165
     - 2.83
   * - vdda
     - 0.001
     - 0.120
     - 1.21
   * - total
     - 5.892
     - 3.677
     - 95.69

In that build the din flops took the complement of the read word at every read's edge, so the column
periphery's read charge holds the write bitlines' moves too.

The replica bitline ran from vdd to 0.3 V in every read.
   The group word lines closed through SAE's buffer and the control's done latch, and every write rewrote
   all 39 replica cells through 72 fF refresh lines. The trip node now closes the group word lines through
   the read stop (nor2b_2), and the trim decoder gates each group's refresh lines by that group's enable.

The data word lines held the precharge against open cells.
   The word line lead's long nfet let the data read word lines fall 1.10 ns after SAE, and the precharge came
   back 0.2 ns after SAE. The word line lead's last stage is now an and2_4 whose second input is the stopped replica
   word line, and the precharge (or3_4 in the control) waits for rde to fall. In the tt die on the schematic
   replica (hand run of signoff sim on a configuration without the replica's layout) the read word lines
   fell 0.25 to 0.26 ns after SAE, and in the first tt dies on the drawn replica 0.37 to 0.39 ns after SAE.

The din flops moved the write bitlines in every read.
   The din flops are now clocked through a kit clock gate (dlclkp_2 in the control, enabled by ce and we
   at the pins), so din is a don't-care in reads. The din hold time at the pins grew to 0.52 ns at ss
   (tb/din_hold.sp, schematic control and write driver, run by hand with signoff sim at ss, tt and ff).

The drawn replica's first code step reached 1.36 at ff and 1.37 at sf.
   The extracted lead and replica paths slowed the slow codes more than code 0, and the 39 to 31 cell step
   widened. Group 7 now holds seven cells, so the table runs 38, 31, 25, 20, 16, 13, 10 and 8, and the
   sense timing bench on the extracted replica gives steps of 1.214 (fs) to 1.327 (sf) at the five corners
   (hand runs of signoff sim, commit of the non-overlapping refresh below).

The first drawn replica with the new stop still drew 77.7 uA.
   The tt dies (hand run of signoff sim macro at tt, both samples at code 4) drew 77.6 and 78.0 uA, and
   every other figure held (0 errors, sense ratio 1.445 and 1.555, 16 bits wrong at code 0, none at
   code 7). The profile run at code 4 gave:

   .. list-table::
      :header-rows: 1

      * - Block
        - Read (pC)
        - Write (pC)
        - Average (uA)
      * - replica
        - 2.114
        - 1.090
        - 32.03
      * - column periphery
        - 1.531
        - 1.485
        - 30.15
      * - control and decoder
        - 0.465
        - 0.623
        - 10.88
      * - row drivers
        - 0.119
        - 0.165
        - 2.84
      * - vdda
        - 0.002
        - 0.119
        - 1.21
      * - total
        - 4.230
        - 3.481
        - 77.11

   Waveforms of the refresh showed each group's WWL at 1.24 V while its LCL, driven by an inverter from the
   WWL, was still at 1.55 V. With both high, the replica cell's QB (vdd) reaches WBL (vss) through M5, X
   and M6, and the replica drew 1.8 mA for about 0.4 ns at the start of every write. The trim decoder now
   makes a non-overlapping pair for all groups from rfe and a delayed copy (dlygate4sd3_1): rfe_early
   (or2) opens each enabled group's loop through a nand2 before rfe_late (and2) raises its WWL, and the loop
   closes only after the WWL has fallen. The replica's write charge fell from 1.09 to 0.79 pC and the total
   to 73.6 uA:

   .. list-table::
      :header-rows: 1

      * - Block
        - Read (pC)
        - Write (pC)
        - Average (uA)
      * - replica
        - 2.118
        - 0.787
        - 29.05
      * - column periphery
        - 1.532
        - 1.482
        - 30.14
      * - control and decoder
        - 0.465
        - 0.569
        - 10.34
      * - row drivers
        - 0.119
        - 0.165
        - 2.84
      * - vdda
        - 0.002
        - 0.120
        - 1.22
      * - total
        - 4.236
        - 3.122
        - 73.58

The replica bitline still runs to 0.2 V in a read.
   At code 4 at tt the replica bitline falls at about 1.8 V/ns. It crosses the trip inverter's switching
   point (1.17 V) 1.77 ns after the clock edge, but the trip node reaches vdd/2 only 0.31 ns later, at a
   bitline of 0.63 V, the read stop falls 0.15 ns after that and the group word lines 0.2 to 0.25 ns later
   again, by when the bitline is at 0.2 V (waveforms of a five-cycle hand run of the profile deck). Its
   restore then takes about 1.4 of the read's 2.1 pC. A copy of the trip inverter driving the read stop
   alone (hand runs of the sense timing bench on the extracted replica with the copy added to both the
   schematic and the extracted netlist) lightened the trip node by the stop's gate and widened the code
   steps to 1.364 at ff and 1.382 at sf, so it was not kept. It also saved little: the profile run at code 4
   with the copy drew 2.05 pC a read in the replica, against 2.12 pC, and 73.0 uA in all, so most of the
   swing comes after the stop, while the group word lines fall and the cells turn off. A faster stop must
   leave the trip node's load as it is. A pull-down nfet on the read stop, driven by such a copy in the replica's device row, passed
   DRC but not LVS, because the read stop's track lies next to the kit row and the new stub from the
   device row crossed the whole channel onto other nets' stubs. A nor3b in place of the read stop's nor2b
   would take the copy without that stub, but it is 1.38 um wider and its three-high pull-up slows the
   group word lines' rise, so the kit row and the code steps would need redoing. Neither is built.

Layout
------

Neighbouring replica group lines coupled their delays.
   The replica's group word lines first ran at minimum metal 3 pitch in the bus beside each column of replica
   cells. On the extracted replica the code steps then reached 1.382 at tt and 1.411 at ff (replica alone),
   because each group line coupled 7 to 8 fF to its neighbours, so a line's delay hung on whether they rose
   with it. vss shields between the lines over-corrected, and the smallest step fell to 1.156 at ff. The group
   lines now stand 1.3 um apart with no shield, and signoff run signoff/replica.toml (extracted replica)
   gives steps of 1.221 to 1.299 at tt, ss and ff.

The extracted column made each whole-macro time point cost 56 % more.
   signoff's extraction of the column holds 953 capacitors, 680 of them between two signal nets, and the
   macro holds 16 columns. The first 12 cycles of the ff sample 1 die deck took 157 CPU seconds with the
   schematic column and its estimated loads, and 245 s with the extracted column, in the same number of
   Newton iterations (13,967 and 13,895), so the cost is in each iteration and not in the step. With every
   coupling capacitor under 0.5 fF grounded on both of its nets, the run took 183 s, and with all of them
   grounded 174 s (hand runs, one at a time). The macro's benches therefore simulate the extraction reduced
   by newel/extraction.py, which grounds the coupling capacitors under 0.5 fF and keeps every capacitor to a
   supply and every coupling of 0.5 fF or more (bitline to bitline 5.8 fF, neighbouring word lines 1.2 fF,
   the replica's group lines). Each net keeps its whole capacitance. The sense timing bench at ff gave code
   steps of 1.2217 to 1.3015 on the full extraction and 1.2246 to 1.3035 on the reduced one. The column's and
   the replica's own configurations keep signoff's full extraction.

The model's read paths developed faster than the extracted column's cells.
   The first die on the extracted column and replica (tt, hand run of the macro bench) read 21 and 124 bits
   wrong at its kept code 4, at sense ratios of 0.91 and 1.00. Its slowest cell developed in 427 to 434 ps
   where the model's slowest read path took 308 ps, and its model error reached 16.4 %. The block decks still
   carried the schematic's wire estimates, 10 fF on a read bitline and 12 fF on a word line, while the
   extracted column puts 18 fF on its read bitline (7.2 fF to vss and 5.8 fF to the write bitline beside it)
   and 2.0 to 2.8 fF of each word line in every column, 35 to 46 fF over 16 columns. The read path,
   periphery, capture and sense timing decks now carry the extracted figures, which newel/extraction.py
   holds in one table and a test compares with the extraction at hand. A second tt die then kept code 6, the
   model's slowest path (433 ps) lay within 2 % of the die's slowest cell (427 ps), every word read right at
   a sense ratio of 1.80, and the model's error was 5.0 % (hand run of the macro bench).

The data word lines lagged the replica once their wire was extracted.
   With the extracted word line load the data word line reaches its 50 % point later after the replica's
   group lines than the word line lead allows for, so the fastest codes fire sooner after RWL and the first
   code steps widen. The tt sense timing block run of that second die gave steps of 1.236 to 1.346. The
   row driver's output inverter is now 6 um and 3 um in place of 2 um and 1 um, and the sense timing bench
   gives 1.2185 (fs) to 1.3113 (sf) at the five corners (extracted column and replica, reduced). Inverters of
   8, 10 and 12 um loaded the row driver's NAND so much that the steps widened again (1.39 to 1.47 at ff on
   the redrawn cell below), and a NAND of twice the width loaded rde and widened them at ss.
   Hand runs of the macro bench at tt, ss and ff on this design (extracted column and replica, reduced, both
   samples) read every word right at sense ratios of 1.32 (ff) to 1.70 (tt), the model's access lay within
   6.8 % of the dies', code 0 read 9 to 16 bits wrong and code 7 none. Read access at ss was 5.36 to 5.44 ns,
   against 3.86 ns on the schematic and the limit of 6 ns, and a die took 1,189 to 1,375 CPU-seconds with six
   side by side.

A bitcell redrawn with its inverters side by side widened the first code steps.
   A redraw of the cell at 6.6 by 1.56 um, with its inverters side by side and mirrored rows sharing the vss
   row and the rbl, vdda and wbl row, passed DRC and LVS in both drawn configurations and cut the column's
   height from 59 to 36 um and the replica's area from 3965 to 2578 um2. Its word lines carry
   2.8 to 2.9 fF a column against 2.0 to 2.8, and the replica's trip node lost 2 fF of wire, so
   the replica alone reached a step of 1.348 at ff and the macro's sense timing bench 1.39 at sf and fs even
   with the 6 um row driver. It is not kept, and the cell below keeps its inverters stacked.

The extracted macro draws 94 uA at typical.
   The dies on the extracted column and replica drew 93 to 96 uA at tt against the specification's 70 uA,
   where the schematic drew 54 uA (CI run of commit d6fe985). A profile run (tt, code 5, four write and
   read pairs after the start-up, the array periphery, the replica and the row drivers each on a supply of
   its own) drew 46.8 uA in the replica, 37.9 uA in the array periphery, 9.1 uA in the control and decoder,
   2.7 uA in the row drivers and 1.2 uA on vdda. The extraction adds the kit cells' junctions, which their
   schematic netlists leave out, the wire of the long word lines and of the replica's refresh lines (72 fF
   each against 19 fF estimated), and a slower read stop in the replica. Listed in signoff/pending as
   supply_current.

The column is as wide as its kit flops.
   The write driver's dfxbp_1 and nor2_2 with their taps make the column 11.96 um wide, against the bitcell's
   4.29 um, so 16 columns span 191 um where their cells need 69 um. Each column runs its word lines across
   its whole width, so that columns abut. Placing the flops of neighbouring columns in staggered rows would
   bring the pitch down, and is not done yet.

The bitcell shared only its bitline contact rows.
   The first drawn cell, 4.29 by 3.025 um with its two inverters stacked, shared its read and write bitline
   contacts with its mirrored neighbours and nothing else. M1 and M2 each had a vss contact of their own
   with a diffusion break between them, and the nwell tap sat above the pfets. The cell is now 4.29 by
   2.545 um. M2 stands on M1's vss contacts, so the nfet column is one diffusion from rbl to wbl, and the
   nwell tap straddles the wbl row, where one tap serves two cells. In a single diffusion column the two
   ends of the chain are the bitlines, so they take the rows that the neighbours share, which halves their
   junctions. vss is therefore shared by the cell's two pull-downs rather than with a neighbour, and each
   cell keeps its own substrate tap beside its word line contacts.

   The replica cell shares the drawing, so its M2 now sits on M1's vss too. Its QB is tied to vdd, and with
   Q on M2's gate the refresh, which pulls X low, would short vdd to vss through M2 while Q is high. The
   replica cell's M2 and M4 gates are therefore tied to vss, in the schematic and the layout. The dummy
   cell, whose every node but rbl is on vss, keeps its circuit.

   The column is 51.3 um tall (was 59.0) and the replica 71.1 um (was 81.2). The column's read bitline carries
   16 fF of wire (was 18), and the replica's group and refresh lines 0.2 to 1.8 fF less each (make extract,
   extracted layout). Both drawn configurations pass DRC and LVS, the column's read row gives 0.424 ns at
   worst (signoff run signoff/column.toml, tt, ss and ff, extracted column) and the replica alone gives code
   steps of 1.211 to 1.287 (signoff run signoff/replica.toml, extracted replica). The sense timing bench gives
   1.2136 (fs) to 1.3388 (sf) at the five corners (hand runs of signoff sim, extracted column and replica).
   The tt dies (hand run of signoff sim macro at tt, both samples, extracted column and replica, trim on the
   model) kept code 4 and read every word right at sense ratios of 1.315 and 1.456, with read access 2.72 and
   2.74 ns, the model within 7.6 %, code 0 reading 16 bits wrong and code 7 none, and drew 74.18 and 74.28 uA
   (was 75.47 and 75.64). The CI run of commit 57c0445 (extracted column and replica, trim on the model) met
   every row but the supply current at every corner: sense ratios of 1.260 (ss) to 1.806 (sf), read access
   4.585 ns at ss, code steps of 1.2136 to 1.3388, code 0 reading 12 to 16 bits wrong and code 7 none, and the
   model within 8.20 %. make trim-carry on commit 5cf6005 (model, block runs on the extracted column and
   replica) kept the same codes as before at every process corner, and the spare code is now used up only at
   ss with 1.98 V and 70 C together. The profile run at code 4 on these circuits (signoff sim profile at tt,
   extracted column and replica) gave 29.47 uA in the replica (2.189 pC a read, 0.758 pC a write), 29.65 uA in
   the column periphery, 10.35 uA in the control and decoder, 2.87 uA in the row drivers and 1.30 uA on vdda,
   73.64 uA in all.

Crossings
---------

Each block's shortest bench was run once, outside CI, at six crossings of the specification's ranges, with
the configuration tb/crossings.toml (`signoff sim tb/crossings.toml BENCH --corner NAME`, schematic
netlists). The first four are slow and cold, fast and hot at low supply, and the passives against the
transistors. E and F put the replica's MIM load against the cells, which have no MIM. The cell margins and
the leakage are from the circuits of commit 445768f, and the code steps and trim searches from commit
5acb656, with the 39 to 8 table on the 20.8 um plate and the read paths loaded by the flop's input
inverter.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Hold / read / write SNM (mV)
     - Code steps
     - Leakage (uA)
     - First pass, kept code
   * - A: ss, 1.62 V, 0 C, res and cap low
     - 269 / 235 / 285
     - 1.227 to 1.289
     - 0.0013
     - 4, 5
   * - B: ff, 1.62 V, 70 C, res and cap low
     - 385 / 274 / 413
     - 1.235 to 1.319
     - 0.0043
     - 5, 6
   * - C: ff, 1.62 V, 70 C, res and cap high
     - as B
     - 1.225 to 1.297
     - 0.0043
     - 4, 5
   * - D: ss, 1.98 V, 70 C, res and cap high
     - 438 / 429 / 596
     - 1.224 to 1.286
     - 0.0019
     - 3, 4
   * - E: ff, 1.98 V, 70 C, res and cap high
     - 435 / 350 / 731
     - 1.220 to 1.290
     - 0.0048
     - 4, 5
   * - F: fs, 1.62 V, 0 C, res and cap low
     - 199 / 254 / 196
     - 1.223 to 1.293
     - 0.0010
     - 5, 6

The margins are the minimum over 12 mismatch samples at 0 and 70 C (1.62 V, vret 1.14 V), and for D and
E at their own 1.98 V, vret 1.26 V and 70 C. No block stopped working and no row was missed. Every trim
search kept a code with trim_fail low, failed code 0 and left a code to spare above the kept one. Code 0
fired at 0.35 (B) to 0.57 (D) of the model's need, and the model's own sense ratio at the kept code was
1.45 (A) to 1.70 (F). With the first 18.6 um plate, B and F had kept code 7, with no code to spare, which
led to the larger plate.
