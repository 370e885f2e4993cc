kolgmc datasheet
================

kolgmc is a second-order gm-C lowpass whose -3 dB frequency is trimmed to 10 MHz by a 5-bit code. It is built
on SKY130's 5 V devices and runs from 3.0 to 3.6 V over -40 to 85 C. Every figure below comes from the
sign-off run that CI made on commit 25afa1f (circuits of commit d3d2fd4), simulated on the schematic with the kit's models, junction areas and
estimated wire loads, unless its line says otherwise. No figure comes from the model or from an extracted
layout yet, since neither exists.

Conditions
----------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - R and C
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 3.0 V
     - 85 C
     - high
   * - ss_cold
     - ss
     - 3.0 V
     - -40 C
     - high
   * - ff_cold
     - ff
     - 3.6 V
     - -40 C
     - low

IN is driven through 1 kOhm from a source at VDD/2, IBIAS gets 10 uA, each code pin is driven through
1 kOhm, and OUT is loaded with 500 Ohm in series with 1 pF. Each bench searches all 32 codes by AC and uses
the code whose -3 dB frequency lies nearest 10 MHz. fo is the -3 dB frequency against the gain at 100 kHz.
Q is fitted to the response at OUT between fo/10 and 2 fo, with a second-order lowpass and an excess delay.

Frequency and Q
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - best code
     - 18
     - 29
     - 17
     - 4
   * - fo at the best code (MHz)
     - 9.92
     - 10.08
     - 9.90
     - 10.14
   * - fo at code 0 (MHz)
     - 4.21
     - 2.34
     - 4.15
     - 8.53
   * - fo at code 31 (MHz)
     - 20.16
     - 11.33
     - 19.99
     - 36.65
   * - lowest Q over 32 codes
     - 0.660
     - 0.663
     - 0.664
     - 0.672
   * - highest Q over 32 codes
     - 0.733
     - 0.745
     - 0.732
     - 0.764

Over 30 mismatch seeds at tt the lowest Q was 0.642 and the highest 0.792, which misses the 0.7777 limit in
4 seeds, always at the lowest codes. Over 5 seeds each at ss_hot and ff_cold, fo at the best code stayed
between 9.74 and 10.24 MHz. The 100-seed run has not been made.

.. image:: trim_map.png

.. image:: response.png

Linearity, noise and supply
---------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - THD, 400 mVpp at 2 MHz (dB)
     - -54.1
     - -39.2
     - -47.6
     - -49.5
   * - HD2 (dB)
     - -54.5
     - -40.3
     - -47.9
     - -49.9
   * - HD3 (dB)
     - -64.3
     - -46.0
     - -59.3
     - -60.1
   * - output noise, 10 kHz to 20 MHz (uVrms)
     - 233
     - 244
     - 189
     - 207
   * - flicker share of the noise power (%)
     - 12.1
     - 14.8
     - 13.7
     - 10.5
   * - supply current (mA)
     - 1.85
     - not run
     - not run
     - not run

The noise is an estimate from .noise at the best code. The shares come from ngspice's integrated
contributions per noise source up to 25 MHz. The DAC's fully-on switches and inverters have no valid noise in
the kit's model and are left out (2 to 32 devices, depending on the code).

Stability and main function
---------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - vcbuf phase margin, worst of codes 0, 15, 31 (deg)
     - 93.4
     - 94.5
     - 103.0
     - 93.3
   * - vcbuf unity-gain frequency at that code (MHz)
     - 4.7
     - 3.6
     - 5.0
     - 6.4
   * - V_S loop phase margin, worst of G1 to G3 and of codes best, 0, 15, 31 (deg)
     - 55.1
     - 59.6
     - 58.4
     - 53.5
   * - V_S loop unity-gain frequency at the best code, lowest of G1 to G3 (MHz)
     - 107.5
     - 90.8
     - 106.1
     - 97.5
   * - gain at 1 MHz (dB)
     - 2.77
     - 2.66
     - 2.75
     - 2.78
   * - gain at 30 MHz (dB)
     - -15.99
     - -15.83
     - -16.09
     - -15.92
   * - rejection, 1 MHz against 30 MHz (dB)
     - 18.76
     - 18.48
     - 18.84
     - 18.70

The main bench ramps the supply from 0 in 1 us, applies both tones after 2 us and takes the FFT over the last
4 us of a 16 us run, so the whole circuit starts up at every corner before it is measured. The V_S loop is
opened at the gates of its feedback pair, with nodes A and B held at AC ground by bench capacitors. The vcbuf
loop is opened at its feedback gates with its real load.

Headroom
--------

The headroom bench's operating points at tt, ss_hot and ss_cold are in the Operating points note. At ss_hot, with B swept 0.3 V either side of its mid value, the lowest VX is
0.17 V and the lowest V_S 0.26 V, above the 0.15 V target.
