Drift
=====

Written by doc/drift.py from the runs of ``make drift`` in build/drift, on commit b143ee5. Every figure comes from transistors: the whole filter with the core drawn and extracted, and the other blocks on their schematics, on the tt process with R and C typical. We run it in both modes. In each, the same bench (drift, records/kolgmc_records.toml) first finds the best code at 3.3 V and 27 C, and then sweeps temperature and supply at that code. Each point is one AC run at the fixed code, fo is the -3 dB frequency against the gain at 100 kHz, and Q is fitted between fo/10 and 2 fo.

The largest change is fo's farthest point from its value at 27 C and 3.3 V, and the coefficients are fitted over the whole sweep:

.. list-table::
   :header-rows: 1

   * - Mode
     - Code
     - fo at 27 C, 3.3 V (MHz)
     - Largest change over -40 to 85 C
     - Largest change over 3.00 to 3.60 V
     - Coefficient over -40 to 85 C
     - Coefficient over 3.00 to 3.60 V
   * - DAC mode
     - 17
     - 9.903
     - +47.87 % at -40 C
     - -14.78 % at 3.00 V
     - -0.550 %/K
     - +49.210 %/V
   * - Tracking mode
     - 16
     - 9.933
     - +0.04 % at -40 C
     - +0.20 % at 3.60 V
     - +0.000029 %/K
     - +0.601 %/V

.. image:: drift.png

DAC mode (TRACK low)
--------------------

The code sets VC through the DAC, as the filter runs with TRACK low. The code is 17, the best code at 3.3 V and 27 C in this mode. There it gives 9.903 MHz with Q 0.708, and the steps to the codes either side are 4.83 % and 4.87 %.

fo against temperature, at 3.3 V:

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - fo (MHz)
     - fo against 27 C, 3.3 V (%)
     - Q
   * - -40
     - 14.644
     - +47.87
     - 0.709
   * - -15
     - 12.526
     - +26.48
     - 0.709
   * - 10
     - 10.845
     - +9.51
     - 0.708
   * - 27
     - 9.903
     - +0.00
     - 0.708
   * - 50
     - 8.821
     - -10.93
     - 0.706
   * - 85
     - 7.509
     - -24.17
     - 0.704

fo against supply, at 27 C:

.. list-table::
   :header-rows: 1

   * - VDD (V)
     - fo (MHz)
     - fo against 27 C, 3.3 V (%)
     - Q
   * - 3.00
     - 8.439
     - -14.78
     - 0.708
   * - 3.15
     - 9.168
     - -7.43
     - 0.708
   * - 3.30
     - 9.903
     - +0.00
     - 0.708
   * - 3.45
     - 10.637
     - +7.41
     - 0.706
   * - 3.60
     - 11.359
     - +14.70
     - 0.706

fo's coefficients at the fixed code are the slope of a straight line through the points in the range, over the line's value at 27 C or 3.3 V:

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Fitted over
     - Value
   * - Temperature
     - 10 to 50 C
     - -0.506 %/K
   * - Temperature
     - -40 to 85 C
     - -0.550 %/K
   * - Supply
     - 3.15 to 3.45 V
     - +49.446 %/V
   * - Supply
     - 3.00 to 3.60 V
     - +49.210 %/V

fo leaves the +-3 % window after the temperature or supply has moved this far from where the code was found (the coefficients around 27 C and 3.3 V, fo drifting toward the nearer edge). The nearer end of the sweep is 58 K and 300 mV away. A distance past it is not extrapolated and reads 'beyond the sweep'.

.. list-table::
   :header-rows: 1

   * - fo where the code was found
     - Temperature
     - Supply
   * - at the window's centre (10 MHz)
     - 5.9 K
     - 61 mV
   * - at the edge of this code's half step (2.43 %)
     - 1.1 K
     - 11 mV
   * - at the edge of the largest half step that trim_step_max allows (2.75 %)
     - 0.5 K
     - 5.1 mV

Tracking mode (TRACK high)
--------------------------

The tracking loop sets VC against its resistor reference, with TRACK high (--at track=1). The code picks the tap of the reference string. The code is 16, the best code at 3.3 V and 27 C in this mode. There it gives 9.933 MHz with Q 0.708, and the steps to the codes either side are 2.20 % and 2.15 %.

fo against temperature, at 3.3 V:

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - fo (MHz)
     - fo against 27 C, 3.3 V (%)
     - Q
   * - -40
     - 9.937
     - +0.04
     - 0.712
   * - -15
     - 9.930
     - -0.02
     - 0.710
   * - 10
     - 9.931
     - -0.02
     - 0.709
   * - 27
     - 9.933
     - +0.00
     - 0.708
   * - 50
     - 9.935
     - +0.02
     - 0.706
   * - 85
     - 9.934
     - +0.02
     - 0.704

fo against supply, at 27 C:

.. list-table::
   :header-rows: 1

   * - VDD (V)
     - fo (MHz)
     - fo against 27 C, 3.3 V (%)
     - Q
   * - 3.00
     - 9.917
     - -0.16
     - 0.708
   * - 3.15
     - 9.923
     - -0.10
     - 0.708
   * - 3.30
     - 9.933
     - +0.00
     - 0.708
   * - 3.45
     - 9.943
     - +0.10
     - 0.707
   * - 3.60
     - 9.952
     - +0.20
     - 0.707

fo's coefficients at the fixed code are the slope of a straight line through the points in the range, over the line's value at 27 C or 3.3 V:

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Fitted over
     - Value
   * - Temperature
     - 10 to 50 C
     - +0.0011 %/K
   * - Temperature
     - -40 to 85 C
     - +0.000029 %/K
   * - Supply
     - 3.15 to 3.45 V
     - +0.651 %/V
   * - Supply
     - 3.00 to 3.60 V
     - +0.601 %/V

fo leaves the +-3 % window after the temperature or supply has moved this far from where the code was found (the coefficients around 27 C and 3.3 V, fo drifting toward the nearer edge). The nearer end of the sweep is 58 K and 300 mV away. A distance past it is not extrapolated and reads 'beyond the sweep'.

.. list-table::
   :header-rows: 1

   * - fo where the code was found
     - Temperature
     - Supply
   * - at the window's centre (10 MHz)
     - beyond the sweep
     - beyond the sweep
   * - at the edge of this code's half step (1.10 %)
     - beyond the sweep
     - beyond the sweep
   * - at the edge of the largest half step that trim_step_max allows (2.75 %)
     - beyond the sweep
     - beyond the sweep
