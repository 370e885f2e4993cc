Drift
=====

Written by doc/drift.py from the runs of ``make drift`` in build/drift, on commit 8b2656a. Every figure comes from transistors: the whole filter with the core drawn and extracted, and the other blocks on their schematics, on the tt process with R and C typical. The code is 17, tt's best code at 3.3 V and 27 C, which the same bench (drift, records/kolgmc_records.toml) finds before the sweeps. There it gives 9.903 MHz with Q 0.708, and the steps to the codes either side are 4.83 % and 4.87 %. Each point is one AC run at the fixed code, fo is the -3 dB frequency against the gain at 100 kHz, and Q is fitted between fo/10 and 2 fo.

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
     - 7.510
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
     - -7.42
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
     - +49.447 %/V
   * - Supply
     - 3.00 to 3.60 V
     - +49.210 %/V

fo leaves the +-3 % window after the temperature or supply has moved this far from where the code was found (the coefficients around 27 C and 3.3 V, fo drifting toward the nearer edge):

.. list-table::
   :header-rows: 1

   * - fo where the code was found
     - Temperature
     - Supply
   * - at the window's centre (10 MHz)
     - 5.9 K
     - 61 mV
   * - at the edge of tt's half step (2.43 %)
     - 1.1 K
     - 11 mV
   * - at the edge of the largest half step that trim_step_max allows (2.75 %)
     - 0.5 K
     - 5.1 mV

.. image:: drift.png
