Operating points
================

The headroom bench (``make headroom``) sweeps IN so that B moves 0.3 V either side of its mid level (more than
the thd bench's swing) and prints the levels of the signal nodes and every device's margin, VDS less VDSAT at
the worst point of the sweep, at codes 0, the best code and 31, at the five corners. The run below is of commit
be04255 (the circuit of commit 62251c4, the bench's labels mended), with the core drawn and extracted. An
extracted device is named by its channel nets and its gate: ``xg2_s6 / B, gate PC`` is G2's output cascode
(xm6c), ``VDD / xg3_s8, gate D4`` G3's mirror unit xm8, and ``VDD / xg3_s5, gate D1`` G3's mirror unit xm5.
Dummies, the triode device of the cascode bias (xm27) and the legs that drive only a dummy load are left out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0: tightest device, margin
     - Best code: tightest device, margin
     - Code 31: tightest device, margin
     - Lowest V_S of G3 at code 0, best, 31 (V)
   * - tt
     - G3 xm8, -0.147 V
     - 17: G3 xm8, 0.014 V
     - G2 xm6c, -0.312 V
     - 1.083, 0.896, 0.504
   * - ss_hot
     - G3 xm8, -0.140 V
     - 30: G2 xm6c, -0.250 V
     - G2 xm6c, -0.296 V
     - 1.023, 0.564, 0.530
   * - ss_cold
     - G3 xm8, -0.179 V
     - 17: G3 xm8, 0.001 V
     - G2 xm6c, -0.302 V
     - 0.870, 0.713, 0.387
   * - ff_cold
     - G3 xm5, -0.109 V
     - 2: G3 xm5, -0.092 V
     - G2 xm6c, -0.322 V
     - 1.130, 1.111, 0.455
   * - fs_hot
     - G3 xm5, -0.159 V
     - 30: G2 xm6c, -0.055 V
     - G2 xm6c, -0.104 V
     - 0.854, 0.407, 0.374

Over 0.3 V either side at B, not every signal-path device keeps VDS above VDSAT. G2's output cascode, which
drives B, runs out first at the top codes, where the quad current is largest, and at ss_hot's best code
(code 30) it is 0.25 V short at the top of the sweep; at the low codes G3's PMOS mirror units are the
tightest (their VSD is set by the cascode bias's replica at one quad unit's current, and VDSAT near weak
inversion is the model's). THD, at 400 mVpp into IN, meets its row at every corner; the margins over that
smaller swing were not printed. The margin that R5 asked of the top codes is not there. The item is on
the pending list (headroom_swing).

The run took 11 minutes on 8 cores. The first cut's table no longer applies.
