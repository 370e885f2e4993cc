Drift
=====

Written by doc/drift.py from the runs of ``make drift`` in build/drift, on commit 4f2641a. Every figure comes from transistors: the whole filter with the core drawn and extracted, and the other blocks on their schematics, on the tt process with R and C typical. We run it in both modes. In each, the same bench (drift, records/kolgmc_records.toml) first finds the best code at 3.3 V and 27 C, and then sweeps temperature and supply at that code. Each point is one AC run at the fixed code, fo is the -3 dB frequency against the gain at 100 kHz, and Q is fitted between fo/10 and 2 fo.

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
     - 18
     - 10.093
     - +48.28 % at -40 C
     - -14.73 % at 3.00 V
     - -0.555 %/K
     - +48.743 %/V
   * - Tracking mode
     - 16
     - 10.112
     - +0.12 % at -40 C
     - +0.18 % at 3.60 V
     - -0.00097 %/K
     - +0.512 %/V

.. image:: drift.png

DAC mode (TRACK low)
--------------------

The code sets VC through the DAC, as the filter runs with TRACK low. The code is 18, the best code at 3.3 V and 27 C in this mode. There it gives 10.093 MHz with Q 0.707, and the steps to the codes either side are 4.99 % and 4.98 %.

fo against temperature, at 3.3 V:

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - fo (MHz)
     - fo against 27 C, 3.3 V (%)
     - Q
   * - -40
     - 14.966
     - +48.28
     - 0.708
   * - -15
     - 12.780
     - +26.63
     - 0.708
   * - 10
     - 11.060
     - +9.58
     - 0.708
   * - 27
     - 10.093
     - +0.00
     - 0.707
   * - 50
     - 8.982
     - -11.01
     - 0.706
   * - 85
     - 7.628
     - -24.42
     - 0.704

fo against supply, at 27 C:

.. list-table::
   :header-rows: 1

   * - VDD (V)
     - fo (MHz)
     - fo against 27 C, 3.3 V (%)
     - Q
   * - 3.00
     - 8.606
     - -14.73
     - 0.708
   * - 3.15
     - 9.351
     - -7.35
     - 0.708
   * - 3.30
     - 10.093
     - +0.00
     - 0.707
   * - 3.45
     - 10.826
     - +7.26
     - 0.706
   * - 3.60
     - 11.557
     - +14.50
     - 0.706

fo's coefficients at the fixed code are the slope of a straight line through the points in the range, over the line's value at 27 C or 3.3 V:

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Fitted over
     - Value
   * - Temperature
     - 10 to 50 C
     - -0.510 %/K
   * - Temperature
     - -40 to 85 C
     - -0.555 %/K
   * - Supply
     - 3.15 to 3.45 V
     - +48.700 %/V
   * - Supply
     - 3.00 to 3.60 V
     - +48.743 %/V

fo leaves the +-3 % window after the temperature or supply has moved this far from where the code was found (the coefficients around 27 C and 3.3 V, fo drifting toward the nearer edge). The nearer end of the sweep is 58 K and 300 mV away. A distance past it is not extrapolated and reads 'beyond the sweep'.

.. list-table::
   :header-rows: 1

   * - fo where the code was found
     - Temperature
     - Supply
   * - at the window's centre (10 MHz)
     - 5.9 K
     - 62 mV
   * - at the edge of this code's half step (2.49 %)
     - 1.0 K
     - 10 mV
   * - at the edge of the largest half step that trim_step_max allows (2.75 %)
     - 0.5 K
     - 5.1 mV

Tracking mode (TRACK high)
--------------------------

The tracking loop sets VC against its resistor reference, with TRACK high (--at track=1). The code picks the tap of the reference string. The code is 16, the best code at 3.3 V and 27 C in this mode. There it gives 10.112 MHz with Q 0.707, and the steps to the codes either side are 2.76 % and 2.71 %.

fo against temperature, at 3.3 V:

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - fo (MHz)
     - fo against 27 C, 3.3 V (%)
     - Q
   * - -40
     - 10.123
     - +0.12
     - 0.711
   * - -15
     - 10.114
     - +0.02
     - 0.709
   * - 10
     - 10.111
     - -0.00
     - 0.708
   * - 27
     - 10.112
     - +0.00
     - 0.707
   * - 50
     - 10.112
     - +0.00
     - 0.705
   * - 85
     - 10.108
     - -0.03
     - 0.703

fo against supply, at 27 C:

.. list-table::
   :header-rows: 1

   * - VDD (V)
     - fo (MHz)
     - fo against 27 C, 3.3 V (%)
     - Q
   * - 3.00
     - 10.100
     - -0.12
     - 0.707
   * - 3.15
     - 10.103
     - -0.08
     - 0.707
   * - 3.30
     - 10.112
     - +0.00
     - 0.707
   * - 3.45
     - 10.121
     - +0.09
     - 0.707
   * - 3.60
     - 10.130
     - +0.18
     - 0.706

fo's coefficients at the fixed code are the slope of a straight line through the points in the range, over the line's value at 27 C or 3.3 V:

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Fitted over
     - Value
   * - Temperature
     - 10 to 50 C
     - +0.00012 %/K
   * - Temperature
     - -40 to 85 C
     - -0.00097 %/K
   * - Supply
     - 3.15 to 3.45 V
     - +0.574 %/V
   * - Supply
     - 3.00 to 3.60 V
     - +0.512 %/V

fo leaves the +-3 % window after the temperature or supply has moved this far from where the code was found (the coefficients around 27 C and 3.3 V, fo drifting toward the nearer edge). The nearer end of the sweep is 58 K and 300 mV away. A distance past it is not extrapolated and reads 'beyond the sweep'.

.. list-table::
   :header-rows: 1

   * - fo where the code was found
     - Temperature
     - Supply
   * - at the window's centre (10 MHz)
     - beyond the sweep
     - beyond the sweep
   * - at the edge of this code's half step (1.38 %)
     - beyond the sweep
     - beyond the sweep
   * - at the edge of the largest half step that trim_step_max allows (2.75 %)
     - beyond the sweep
     - beyond the sweep
