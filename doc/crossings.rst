Crossing runs
=============

The five locked corners are run in CI. The corners below are the other crossings that the specification's
ranges allow, run with ``make crossings`` (crossings/kolgmc_crossings.toml) on the tree of commit 776d7ed,
with the core as redrawn after its review, drawn and extracted as in CI, and the other blocks as schematics:
the trim, thd, vcbuf and vsloop benches, without mismatch. The rows repeat the specification's limits and the
project's flatness row. The run took 21 minutes on 8 cores, beside a sign-off run.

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
     - 9.96, 17
     - 4.49, 18.80
     - 0.703 to 0.717
     - 4.93
     - 0.095
     - -45.5
     - 93.7
     - 53.2, 56.8
   * - sf_hot
     - sf, 3.0 V, 85 C, high
     - 10.06, 29
     - 2.64, 10.56
     - 0.690 to 0.705
     - 4.98
     - 0.090
     - -33.1 (missed)
     - 95.1
     - 55.1, 70.7
   * - ff_hot
     - ff, 3.0 V, 85 C, high
     - 9.88, 28
     - 2.61, 11.40
     - 0.693 to 0.704
     - 5.09
     - 0.088
     - -45.2
     - 95.6
     - 55.1, 66.7
   * - ss_cold_rc_low
     - ss, 3.0 V, -40 C, low
     - 9.80, 9
     - 6.45, 25.82
     - 0.719 to 0.738
     - 4.82
     - 0.117 (missed)
     - -37.5 (missed)
     - 92.1
     - 52.0, 44.2
   * - ff_cold_rc_high
     - ff, 3.6 V, -40 C, high
     - 9.80, 8
     - 6.57, 27.80
     - 0.676 to 0.706
     - 5.24
     - 0.150 (missed)
     - -42.6
     - 105.4
     - 55.4, 55.4

Every row holds at the crossings but these:

- THD at sf_hot (the kit's fast NMOS and slow PMOS for the 5 V devices) is -33.1 dB, almost all HD2 (-34.1 dB
  on the core before its redraw). The inshift's level shift D is largest where the PMOS is slow, so the
  common mode rises and the PMOS mirrors and cascodes lose the room that the swing needs, and the redrawn
  core's DC gain of 3.9 dB swings B 12 % further. That is the opposite skew of fs_hot, where the same level
  shift is smallest and the NMOS stack needs it. A level shift that tracks the NMOS stack rather than the
  difference of the two thresholds would serve both.
- THD at ss with R and C low at -40 C is -37.5 dB (-39.0 dB before the redraw). Low C puts the best code at
  9, where the quads run at low overdrive in the cold, against B's larger swing.
- Flatness at ff with R and C high at -40 C is 0.150 dB, as at the locked corners where it misses
  (signoff/pending, buffer_flatness).

The V_S loop's margin at ff with R and C high at -40 C, 42.1 degrees at code 31 before the redraw, is now
55.4 degrees, and every crossing holds 52 degrees or more. The misses stay on the pending list
(corner_crossings).
