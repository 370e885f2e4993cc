Bench run times
===============

Wall time of each bench run in the sign-off run on commit d3d2fd4 (schematic, 8 cores, benches side by
side, one ngspice thread each), from the first to the last file that the run wrote. The whole run took 9.7
minutes of wall time and 68 CPU-minutes. Every bench but vcbuf starts with its own 32-code AC search, which
takes about 60 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ss_cold (s)
     - ff_cold (s)
   * - trim
     - 47
     - 44
     - 62
     - 52
   * - thd
     - 104
     - 96
     - 123
     - 108
   * - noise
     - 77
     - 69
     - 88
     - 76
   * - idd
     - 70
     - not run
     - not run
     - not run
   * - main
     - 121
     - 124
     - 141
     - 128
   * - vcbuf
     - 11
     - 10
     - 10
     - 10
   * - vsloop
     - 85
     - 78
     - 102
     - 90

The 30 mismatch samples of trim at tt took 72 s each on average, and the 5 samples at each of ff_cold and
ss_hot take about the same. idd runs at tt alone, as its row asks.
