Operating points
================

The headroom bench (``make headroom``) prints the levels of the signal nodes and every device's margin over
the THD swing at codes 0, the best code and 31, at the five corners. It was not run on this revision's final
commit, so no table is recorded here. The first cut's table no longer applies, because the level shift, the
sinks, the cascode bias and the code map have changed since.

Levels recorded while designing, with ``signoff sim`` on the schematic, at fs_hot and the tap at ratio 0.16 of
VDD - V_R (above the best code), with IN at VDD/2:

.. list-table::
   :header-rows: 1

   * - Node or device
     - Level or margin
   * - INS = VCM
     - 1.814 V
   * - VC
     - 1.109 V
   * - G2's VX and V_S
     - 0.335 V and 0.278 V
   * - G2's quad sink, VDS over Vdsat
     - 0.067 V (w = 24 um then, 40 um now)
   * - G2's follower sink, VDS over Vdsat
     - 0.163 V
   * - G2's output mirror and cascode, VSD over Vdsat
     - 0.122 V and 0.304 V
