Operating points
================

The headroom bench (``make headroom``) sweeps IN at DC over the thd bench's 0.2 V peak and the input's DC
range of 50 mV either side of VDD/2, so that B moves about 0.38 V either side of its mid level, and prints the
levels of the signal nodes and every device's margin, VDS less VDSAT at the worst point of the sweep, at codes
0, the best code and 31, at the five corners. The run below is of the tree of commit 8b2656a, with the core
drawn and extracted. An extracted device is named by its channel nets and its gate: ``xg2_s6 / B, gate PC``
is G2's output cascode (xm6c), ``VDD / xg3_s8, gate D4`` and ``VDD / xg3_s7, gate D4`` are G3's mirror units
xm8 and xm7. Dummies, the triode device of the cascode bias (xm27) and the mirrors whose output drives only a
dummy load are left out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode at the best code (V)
     - Code 0: tightest device, margin
     - Best code: tightest device, margin
     - Code 31: tightest device, margin
     - Lowest V_S of G3 at code 0, best, 31 (V)
   * - tt
     - 1.978
     - G3 xm7, -0.148 V
     - 17: G3 xm7, 0.038 V
     - G2 xm6c, -0.211 V
     - 0.842, 0.634, 0.276
   * - ss_hot
     - 1.895
     - G3 xm8, -0.152 V
     - 30: G2 xm6c, -0.182 V
     - G2 xm6c, -0.232 V
     - 0.842, 0.373, 0.343
   * - ss_cold
     - 1.784
     - G3 xm8, -0.188 V
     - 16: G3 xm8, -0.002 V
     - G2 xm6c, -0.163 V
     - 0.579, 0.415, 0.156
   * - ff_cold
     - 2.053
     - G3 xm7, -0.119 V
     - 2: G3 xm7, -0.097 V
     - G2 xm6c, -0.209 V
     - 0.819, 0.799, 0.202
   * - fs_hot
     - 1.913
     - G3 xm7, -0.173 V
     - 30: G2 xm6c, -0.131 V
     - G2 xm6c, -0.180 V
     - 0.844, 0.381, 0.348

Over the thd bench's swing with IN 50 mV off VDD/2, not every signal-path device keeps VDS above the model's
VDSAT. G2's output cascode, which drives B, runs out first at the top codes, where the quad current is
largest: at ss_hot's best code (code 30) it is 0.18 V short at the top of the sweep, against 0.18 V short over
a sweep of B of 0.3 V either side before the level shift was reworked, when the common mode sat 0.14 V higher.
At the low codes G3's mirror units xm7 and xm8 are the tightest, at B's trough and crest; their VSD is set by
the cascode bias's replica at one quad unit's current, and VDSAT near weak inversion is the model's. THD meets
its rows at every corner and input offset, but the margin that R5 asked of every code is not there
(signoff/pending, headroom_swing).

The run took about 15 minutes on 8 cores beside other runs.
