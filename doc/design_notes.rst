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

Benches
-------

ngspice hides a loop's vectors after each analysis.
   The write margin search keeps its values in control-language variables, and measures that print
   stray figures were replaced by vecmax and mean over a time window.
