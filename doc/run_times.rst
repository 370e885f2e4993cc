Bench run times
===============

Wall time of each bench run in the sign-off run on commit fd86273 (schematic, 8 cores, benches side by
side, one ngspice thread each), from the first to the last file that the run wrote. The whole run took 10
minutes of wall time and 75 CPU-minutes. Every bench but vcbuf starts with its own 32-code AC search, which
takes about 60 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ss_cold (s)
     - ff_cold (s)
   * - trim
     - 63
     - 57
     - 80
     - 65
   * - thd
     - 98
     - 91
     - 111
     - 92
   * - noise
     - 71
     - 67
     - 79
     - 61
   * - idd
     - 64
     - not run
     - not run
     - not run
   * - main
     - 127
     - 123
     - 140
     - 129
   * - vcbuf
     - 8
     - 7
     - 10
     - 8
   * - vsloop
     - 78
     - 71
     - 108
     - 77

The 30 mismatch samples of trim at tt took 72 s each on average, and the 5 samples at each of ff_cold and
ss_hot take about the same. idd runs at tt alone, as its row asks.
