Crossing runs
=============

The five locked corners are run in CI. The corners below are the other crossings that the specification's
ranges allow, run with ``make crossings`` (crossings/kolgmc_crossings.toml) on commit 62251c4, with the core
drawn and extracted as in CI and the other blocks as schematics: the trim, thd, vcbuf and vsloop benches,
without mismatch. The rows repeat the specification's limits and the project's flatness row. The run took 13
minutes on 8 cores.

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
     - 9.85, 17
     - 4.38, 18.59
     - 0.702 to 0.706
     - 5.05
     - 0.075
     - -45.6
     - 93.7
     - 48.8, 50.9
   * - sf_hot
     - sf, 3.0 V, 85 C, high
     - 10.01, 29
     - 2.70, 10.59
     - 0.667 to 0.689
     - 4.98
     - 0.081
     - -34.1 (missed)
     - 95.2
     - 51.6, 66.1
   * - ff_hot
     - ff, 3.0 V, 85 C, high
     - 10.10, 28
     - 2.66, 11.65
     - 0.684 to 0.688
     - 5.16
     - 0.078
     - -45.3
     - 95.6
     - 51.1, 61.9
   * - ss_cold_rc_low
     - ss, 3.0 V, -40 C, low
     - 10.16, 11
     - 5.99, 24.57
     - 0.721 to 0.729
     - 5.04
     - 0.091
     - -39.0
     - 92.1
     - 46.9, 43.7
   * - ff_cold_rc_high
     - ff, 3.6 V, -40 C, high
     - 9.83, 8
     - 6.56, 28.01
     - 0.687 to 0.696
     - 5.27
     - 0.116 (missed)
     - -42.8
     - 105.5
     - 42.1 (missed, code 31, G3), 50.5

Every row holds at the crossings but three:

- THD at sf_hot (the kit's fast NMOS and slow PMOS for the 5 V devices) is -34.1 dB, almost all HD2 (-33.3 dB
  on the schematic of commit 2937963). The inshift's level shift D is largest where the PMOS is slow, so the
  common mode rises and the PMOS mirrors and cascodes lose the room that the swing needs. That is the opposite
  skew of fs_hot, where the same level shift is smallest and the NMOS stack needs it. A level shift that
  tracks the NMOS stack rather than the difference of the two thresholds would serve both.
- The V_S loop's margin at ff with R and C high at -40 C is 42.1 degrees at code 31 in G3, against 45: the
  zero resistor and the Miller capacitor both sit at their high ends there. The five locked corners hold 47.8
  degrees or more.
- Flatness at the same crossing is 0.116 dB, as at the locked corners where it misses (signoff/pending,
  buffer_flatness).

THD at ss with R and C low at -40 C, -37.6 dB on the schematic of 2937963, is now -39.0 dB. The three misses
stay on the pending list (corner_crossings).
