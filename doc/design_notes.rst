Design notes
============

Each entry is a failure met while the circuits were designed, with its cause and the fix. Figures are
from schematic simulation with the kit's ngspice models.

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

Sense stage and replica
-----------------------

The skewed inverter's trip was too low with a standard pfet.
   A pfet_01v8 reached only 0.52 to 0.60 of vdd even at 4 to 8 um. A low-threshold pfet of 1.5/0.35
   gives 0.64 of vdd at tt.

A lead made of a copy of the SAE buffer alone left the code steps at 1.14 to 1.20.
   The trip inverter lags the falling bitline by about 100 ps at code 0 and 170 ps at code 7 at tt, and a
   cell takes about 30 ps to turn on. The lead now has a NAND stage and a copy of the trip inverter ahead
   of its buffer.

A buf_4 as the lead's last stage left sf at 1.204 to 1.209.
   A clkbuf_4 moves the lead to the middle of its window at ff and sf (sf now 1.226).

The replica load was too small once the lead was added.
   Code 3 fell to about 0.9 times the bitline development at tt. The MIM load went from two 17 x 17 um
   plates (1.18 pF) to two 20 x 20 um plates (1.63 pF).

Four replica precharge cells were too slow.
   They took 8.5 ns at ss to restore the replica bitline after a code 7 read. Eight take 4.3 ns.

The replica's X is still rising a few nanoseconds after its refresh.
   6 ns after a refresh X sits at 1.22 V, against 1.54 V at DC, so the sense timing bench keeps the
   20 MHz timing, with the read 26 ns after the write ends.

Benches
-------

The sense timing bench took 60 s per code with a 5 ps step.
   trtol=1 with a 250 ps maximum step takes about 13 s per code, and the figures move by less than 1 ps.

ngspice hides a loop's vectors after each analysis.
   The write margin search keeps its values in control-language variables, and measures that print
   stray figures were replaced by vecmax and mean over a time window.
