Crossing runs
=============

The five locked corners are run in CI. The corners below are the other crossings that the specification's
ranges allow, run with ``make crossings`` (crossings/kolgmc_crossings.toml) on the schematic of commit
2937963: the trim, thd, vcbuf and vsloop benches, without mismatch. The rows repeat the specification's
limits and the project's flatness row. The core was not yet drawn at that commit, so these runs carry the
estimated well junctions and wire loads.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, VDD, temperature, R and C
     - fo best (MHz)
     - fo code 0 and 31 (MHz)
     - Q over codes
     - Largest step (%)
     - Flatness (dB)
     - THD (dB)
     - vcbuf PM (deg)
     - V_S loop PM (deg)
   * - tt
     - tt, 3.3 V, 27 C, typical
     - 9.83
     - 4.32, 18.71
     - 0.714 to 0.732
     - 5.08
     - 0.061
     - -46.5
     - 93.7
     - 51.4
   * - sf_hot
     - sf, 3.0 V, 85 C, high
     - 9.99
     - 2.55, 10.63
     - 0.681 to 0.723
     - 5.19
     - 0.092
     - -33.3 (missed)
     - 95.1
     - 53.2
   * - ff_hot
     - ff, 3.0 V, 85 C, high
     - 10.03
     - 2.54, 11.54
     - 0.709 to 0.722
     - 5.30
     - 0.090
     - -45.2
     - 95.5
     - 53.5
   * - ss_cold_rc_low
     - ss, 3.0 V, -40 C, low
     - 9.88
     - 6.10, 25.41
     - 0.725 to 0.749
     - 5.04
     - 0.079
     - -37.6 (missed)
     - 92.1
     - 49.7
   * - ff_cold_rc_high
     - ff, 3.6 V, -40 C, high
     - 10.14
     - 6.39, 28.25
     - 0.701 to 0.723
     - 5.37
     - 0.091
     - -45.0
     - 105.4
     - 55.2

Every row holds at the crossings but THD at two of them. At sf_hot (the kit's fast NMOS and slow PMOS for the
5 V devices) THD is -33.3 dB, almost all HD2. The inshift's level shift D is largest where the PMOS is slow,
so the common mode rises and the PMOS mirrors and cascodes lose the room that the swing needs. That is the
opposite skew of fs_hot, where the same level shift is smallest and the NMOS stack needs it. A level shift
that tracks the NMOS stack rather than the difference of the two thresholds would serve both. At ss with R
and C low at -40 C, THD is -37.6 dB, 0.4 dB short. Both stay on the pending list.
