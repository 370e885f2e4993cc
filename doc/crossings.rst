Crossing runs
=============

The five locked corners are run in CI. The corners below are the other crossings that the specification's
ranges allow, run with ``make crossings`` (crossings/kolgmc_crossings.toml) on the tree of commit 8b2656a,
with the core drawn and extracted as in CI, and the other blocks as schematics:
the trim, thd, vcbuf and vsloop benches, without mismatch. The rows repeat the specification's limits and the
project's flatness row. The run took about 25 minutes on 8 cores, beside a sign-off run and the headroom bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, VDD, temperature, R and C
     - fo best (MHz), code
     - fo code 0 and 31 (MHz)
     - Q over codes
     - Largest step (%)
     - Flatness (dB)
     - THD (dB)
     - vcbuf PM (deg)
     - V_S loop PM (deg), unity gain at the best code (MHz)
   * - tt
     - tt, 3.3 V, 27 C, typical
     - 9.90, 17
     - 4.45, 19.07
     - 0.703 to 0.711
     - 4.98
     - 0.078
     - -48.2
     - 93.7
     - 53.8, 56.2
   * - sf_hot
     - sf, 3.0 V, 85 C, high
     - 9.86, 28
     - 2.63, 11.38
     - 0.692 to 0.699
     - 5.06
     - 0.075
     - -47.3
     - 95.2
     - 55.7, 65.4
   * - ff_hot
     - ff, 3.0 V, 85 C, high
     - 9.86, 28
     - 2.58, 11.41
     - 0.692 to 0.699
     - 5.12
     - 0.074
     - -49.3
     - 95.6
     - 55.6, 65.7
   * - ss_cold_rc_low
     - ss, 3.0 V, -40 C, low
     - 10.20, 10
     - 6.40, 27.05
     - 0.723 to 0.754
     - 4.91
     - 0.078
     - -42.6
     - 92.3
     - 52.7, 46.9
   * - ff_cold_rc_high
     - ff, 3.6 V, -40 C, high
     - 10.24, 9
     - 6.51, 28.59
     - 0.685 to 0.701
     - 5.28
     - 0.084
     - -45.7
     - 105.5
     - 58.4, 58.7

Every row holds at every crossing. At the last run (commit 776d7ed, before the level shift of two NMOS
overdrives) THD missed at sf_hot with -33.1 dB and at ss with R and C low at -40 C with -37.5 dB, and the
flatness at ff with R and C high at -40 C with 0.150 dB. The old level shift D = VSG(p) - VGS(n) was largest
where the PMOS is slow, so the common mode rose at sf_hot until the PMOS mirrors and cascodes lost the room
that B's swing needs; D now holds no threshold (design notes, A level shift of two NMOS overdrives), and THD at
sf_hot is -47.3 dB. The worst crossing for THD is now ss with R and C low at -40 C (-42.6 dB at code 10), and
every V_S loop holds 52.7 degrees or more.
