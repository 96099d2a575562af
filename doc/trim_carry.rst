Trim carried over supply and temperature
========================================

.. Written by newel/trim_carry.py from make trim-carry run on commit 7f27275. Run it again rather than edit this page.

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
     - 1.388
     - 3.186
     - yes
   * - tt
     - 
     - 1.98
     - 25
     - 3
     - 0
     - 1.416
     - 2.149
     - yes
   * - tt
     - 
     - 1.62
     - 0
     - 3
     - 0
     - 1.409
     - 3.250
     - yes
   * - tt
     - 
     - 1.62
     - 70
     - 4
     - 0
     - 1.363
     - 3.100
     - yes
   * - tt
     - 
     - 1.98
     - 0
     - 3
     - 0
     - 1.430
     - 2.142
     - yes
   * - tt
     - 
     - 1.98
     - 70
     - 4
     - 0
     - 1.402
     - 2.167
     - yes
   * - ss
     - 3
     - 1.62
     - 25
     - 2
     - 0
     - 1.348
     - 4.106
     - yes
   * - ss
     - 
     - 1.98
     - 25
     - 3
     - 0
     - 1.323
     - 2.609
     - yes
   * - ss
     - 
     - 1.62
     - 0
     - 2
     - 0
     - 1.368
     - 4.221
     - yes
   * - ss
     - 
     - 1.62
     - 70
     - 3
     - 0
     - 1.309
     - 3.958
     - yes
   * - ss
     - 
     - 1.98
     - 0
     - 3
     - 0
     - 1.328
     - 2.590
     - yes
   * - ss
     - 
     - 1.98
     - 70
     - 3
     - 0
     - 1.307
     - 2.634
     - yes
   * - ff
     - 5
     - 1.62
     - 25
     - 4
     - 0
     - 1.510
     - 2.605
     - yes
   * - ff
     - 
     - 1.98
     - 25
     - 4
     - 0
     - 1.572
     - 1.857
     - yes
   * - ff
     - 
     - 1.62
     - 0
     - 4
     - 0
     - 1.515
     - 2.632
     - yes
   * - ff
     - 
     - 1.62
     - 70
     - 4
     - 0
     - 1.493
     - 2.576
     - yes
   * - ff
     - 
     - 1.98
     - 0
     - 4
     - 0
     - 1.583
     - 1.842
     - yes
   * - ff
     - 
     - 1.98
     - 70
     - 4
     - 0
     - 1.573
     - 1.894
     - yes
   * - sf
     - 5
     - 1.62
     - 25
     - 4
     - 0
     - 1.695
     - 3.386
     - yes
   * - sf
     - 
     - 1.98
     - 25
     - 3
     - 0
     - 1.782
     - 2.265
     - yes
   * - sf
     - 
     - 1.62
     - 0
     - 4
     - 0
     - 1.710
     - 3.499
     - yes
   * - sf
     - 
     - 1.62
     - 70
     - 4
     - 0
     - 1.677
     - 3.230
     - yes
   * - sf
     - 
     - 1.98
     - 0
     - 3
     - 0
     - 1.798
     - 2.275
     - yes
   * - sf
     - 
     - 1.98
     - 70
     - 4
     - 0
     - 1.760
     - 2.256
     - yes
   * - fs
     - 4
     - 1.62
     - 25
     - 3
     - 0
     - 1.514
     - 3.291
     - yes
   * - fs
     - 
     - 1.98
     - 25
     - 3
     - 0
     - 1.439
     - 2.156
     - yes
   * - fs
     - 
     - 1.62
     - 0
     - 3
     - 0
     - 1.515
     - 3.402
     - yes
   * - fs
     - 
     - 1.62
     - 70
     - 3
     - 0
     - 1.451
     - 3.198
     - yes
   * - fs
     - 
     - 1.98
     - 0
     - 3
     - 0
     - 1.440
     - 2.130
     - yes
   * - fs
     - 
     - 1.98
     - 70
     - 3
     - 0
     - 1.425
     - 2.196
     - yes

Every condition held: yes.
