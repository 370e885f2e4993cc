Operating points
================

These levels come from the headroom bench (``make headroom``) on commit d3d2fd4, on the schematic, at each
corner's own best code, with IN at VDD/2. The bench then sweeps IN by 0.3 V either side and reports the
extremes over the part of the sweep where B stays within 0.3 V of its mid value. That is a little more than
the 0.28 V that B swings for 400 mVpp at IN. The quad of each transconductor sits at V_S, and its
followers at VX and VY. G1 to G3 have nearly equal levels, so G3's are given.

Levels at mid-rail
------------------

.. list-table::
   :header-rows: 1

   * - Node (V)
     - tt, 3.3 V, code 18
     - ss_hot, 3.0 V, code 29
     - ss_cold, 3.0 V, code 17
   * - INS = VCM (VDD/2 + D)
     - 1.972
     - 1.815
     - 1.863
   * - A
     - 1.972
     - 1.816
     - 1.864
   * - B
     - 1.974
     - 1.811
     - 1.860
   * - OUT
     - 0.967
     - 0.809
     - 0.772
   * - V_R
     - 0.764
     - 0.684
     - 0.873
   * - VCRAW
     - 0.991
     - 1.066
     - 1.053
   * - VC
     - 0.991
     - 1.066
     - 1.053
   * - NLS
     - 0.960
     - 1.026
     - 1.029
   * - VX (G3)
     - 0.757
     - 0.389
     - 0.634
   * - V_S (G3)
     - 0.753
     - 0.377
     - 0.634
   * - V_S amplifier output Y (G3)
     - 0.978
     - 1.066
     - 1.051
   * - mirror cascode bias PC
     - 1.471
     - 0.753
     - 1.171

Extremes over the sweep
-----------------------

.. list-table::
   :header-rows: 1

   * - Figure (V)
     - tt
     - ss_hot
     - ss_cold
   * - lowest VX or VY, G3 (target 0.15 or more)
     - 0.469
     - 0.166
     - 0.348
   * - lowest V_S, G3 (target 0.15 or more)
     - 0.610
     - 0.258
     - 0.491
   * - smallest margin of the follower sinks, G3
     - 0.324
     - -0.060
     - 0.237
   * - margin of the quad sink, G3
     - 0.443
     - -0.002
     - 0.362
   * - smallest margin of G2's output cascode (drives B)
     - 0.33
     - -0.21
     - 0.30
   * - smallest margin of a mirror device at an unused output
     - 0.10
     - -0.45
     - 0.04

The margin is abs(VDS) - abs(VDSAT). The DR1 targets for VX and V_S hold at every 3.0 V corner. At ss_hot,
where the best code is 29 and the overdrive is largest, G2's output cascode and G3's follower sink leave
saturation at the ends of the sweep. The unused outputs swing further, because their dummy loads are 12 kOhm.
This corner sets the THD row (-39.2 dB at 2 MHz against -38 dB).
