Trim carried over supply and temperature
========================================

.. Written by newel/trim_carry.py from make trim-carry run on commit 5cf6005. Run it again rather than edit this page.

Each process corner was trimmed on its model at 1.62 V and 25 C, the tester's condition. The kept code was then carried, unchanged, to the other supplies and temperatures, where the corner's block runs were made again on the extracted column and replica (256 read paths with fixed-seed mismatch, replica path at every code, capture lead, periphery). At each condition the march of the trim search ran on the model at the kept code, and the sense ratio is the replica's sense delay at that code over the slowest of the 256 paths. A condition holds where the march reads no bit wrong and the ratio is 1.2 to 2.0. The first passing code is the lowest code at which the march on the model reads every bit right.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kept code
     - Supply (V)
     - Temperature (C)
     - First passing code
     - Bits wrong
     - Sense ratio
     - Model access (ns)
     - Holds
   * - tt
     - 4
     - 1.62
     - 25
     - 3
     - 0
     - 1.435
     - 3.180
     - yes
   * - tt
     - 
     - 1.98
     - 25
     - 3
     - 0
     - 1.463
     - 2.144
     - yes
   * - tt
     - 
     - 1.62
     - 0
     - 3
     - 0
     - 1.451
     - 3.242
     - yes
   * - tt
     - 
     - 1.62
     - 70
     - 3
     - 0
     - 1.410
     - 3.093
     - yes
   * - tt
     - 
     - 1.98
     - 0
     - 3
     - 0
     - 1.478
     - 2.137
     - yes
   * - tt
     - 
     - 1.98
     - 70
     - 3
     - 0
     - 1.447
     - 2.162
     - yes
   * - ss
     - 3
     - 1.62
     - 25
     - 2
     - 0
     - 1.399
     - 4.098
     - yes
   * - ss
     - 
     - 1.98
     - 25
     - 2
     - 0
     - 1.372
     - 2.604
     - yes
   * - ss
     - 
     - 1.62
     - 0
     - 2
     - 0
     - 1.417
     - 4.210
     - yes
   * - ss
     - 
     - 1.62
     - 70
     - 2
     - 0
     - 1.355
     - 3.951
     - yes
   * - ss
     - 
     - 1.98
     - 0
     - 2
     - 0
     - 1.381
     - 2.587
     - yes
   * - ss
     - 
     - 1.98
     - 70
     - 3
     - 0
     - 1.360
     - 2.631
     - yes
   * - ff
     - 5
     - 1.62
     - 25
     - 4
     - 0
     - 1.549
     - 2.599
     - yes
   * - ff
     - 
     - 1.98
     - 25
     - 4
     - 0
     - 1.624
     - 1.852
     - yes
   * - ff
     - 
     - 1.62
     - 0
     - 4
     - 0
     - 1.560
     - 2.625
     - yes
   * - ff
     - 
     - 1.62
     - 70
     - 4
     - 0
     - 1.536
     - 2.569
     - yes
   * - ff
     - 
     - 1.98
     - 0
     - 4
     - 0
     - 1.624
     - 1.836
     - yes
   * - ff
     - 
     - 1.98
     - 70
     - 4
     - 0
     - 1.624
     - 1.889
     - yes
   * - sf
     - 5
     - 1.62
     - 25
     - 4
     - 0
     - 1.751
     - 3.378
     - yes
   * - sf
     - 
     - 1.98
     - 25
     - 3
     - 0
     - 1.841
     - 2.259
     - yes
   * - sf
     - 
     - 1.62
     - 0
     - 4
     - 0
     - 1.760
     - 3.490
     - yes
   * - sf
     - 
     - 1.62
     - 70
     - 4
     - 0
     - 1.723
     - 3.218
     - yes
   * - sf
     - 
     - 1.98
     - 0
     - 3
     - 0
     - 1.859
     - 2.268
     - yes
   * - sf
     - 
     - 1.98
     - 70
     - 3
     - 0
     - 1.821
     - 2.250
     - yes
   * - fs
     - 4
     - 1.62
     - 25
     - 3
     - 0
     - 1.571
     - 3.285
     - yes
   * - fs
     - 
     - 1.98
     - 25
     - 3
     - 0
     - 1.487
     - 2.152
     - yes
   * - fs
     - 
     - 1.62
     - 0
     - 3
     - 0
     - 1.576
     - 3.393
     - yes
   * - fs
     - 
     - 1.62
     - 70
     - 3
     - 0
     - 1.499
     - 3.192
     - yes
   * - fs
     - 
     - 1.98
     - 0
     - 3
     - 0
     - 1.489
     - 2.126
     - yes
   * - fs
     - 
     - 1.98
     - 70
     - 3
     - 0
     - 1.468
     - 2.191
     - yes

Every condition held: yes.
