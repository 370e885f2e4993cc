Operating points
================

The headroom bench (``make headroom``) sweeps IN so that B moves 0.3 V either side of its mid level (more than
the thd bench's swing) and prints the levels of the signal nodes and every device's margin, VDS less VDSAT at
the worst point of the sweep, at codes 0, the best code and 31, at the five corners. The run below is of the
tree of commit 776d7ed, with the core as redrawn after its review, drawn and extracted. An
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
     - G3 xm8, -0.097 V
     - 17: G3 xm8, 0.048 V
     - G2 xm6c, -0.248 V
     - 1.091, 0.885, 0.498
   * - ss_hot
     - G3 xm8, -0.119 V
     - 30: G2 xm6c, -0.181 V
     - G2 xm6c, -0.227 V
     - 1.017, 0.559, 0.525
   * - ss_cold
     - G3 xm8, -0.150 V
     - 16: G3 xm8, 0.014 V
     - G2 xm6c, -0.245 V
     - 0.864, 0.719, 0.384
   * - ff_cold
     - G3 xm5, -0.075 V
     - 2: G3 xm5, -0.058 V
     - G2 xm6c, -0.273 V
     - 1.123, 1.103, 0.448
   * - fs_hot
     - G3 xm5, -0.139 V
     - 30: G2 xm6c, 0.046 V
     - G2 xm6c, -0.000 V
     - 0.848, 0.402, 0.368

Over 0.3 V either side at B, not every signal-path device keeps VDS above VDSAT. G2's output cascode, which
drives B, runs out first at the top codes, where the quad current is largest, and at ss_hot's best code
(code 30) it is 0.18 V short at the top of the sweep (0.25 V before the redraw's 15 um cascodes); at the low
codes G3's PMOS mirror units are the tightest (their VSD is set by the cascode bias's replica at one quad
unit's current, and VDSAT near weak inversion is the model's). B's real swing at 400 mVpp into IN is about
+-0.31 V at the redrawn core's gain, and THD meets its row at every corner; the margins over that swing were
not printed. The margin that R5 asked of the top codes is not there. The item is on the pending list
(headroom_swing).

The run took about 20 minutes on 8 cores beside other runs. The first cut's table no longer applies.
