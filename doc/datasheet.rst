kolgmc datasheet
================

kolgmc is a second-order gm-C lowpass whose -3 dB frequency is trimmed to 10 MHz by a 5-bit code. It is built
on SKY130's 5 V devices and runs from 3.0 to 3.6 V over -40 to 85 C. Every figure below comes from the
sign-off run that ``.ci/run`` made on a clean clone of commit a072f40. The whole-filter figures are simulated
on the schematic core, with its well junction estimates and with the drawn core's extracted wiring on A and B
(570 and 390 fF) as wire loads, and the other blocks on their schematics with junction areas and estimated
wire loads. The core's Q is simulated on the drawn and extracted core. No figure comes from the behavioural
model, which is not built.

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
   * - fs_hot
     - fs (slow NMOS, fast PMOS for the 5 V devices)
     - 3.0 V
     - 85 C
     - high

IN is driven through 1 kOhm from a source at VDD/2, IBIAS gets 10 uA, each code pin is driven through
1 kOhm, and OUT is loaded with 500 Ohm in series with 1 pF. Every bench finds its own best code, the code
whose -3 dB frequency lies nearest 10 MHz. fo is the -3 dB frequency against the gain at 100 kHz. Q is fitted
to the response between fo/10 and 2 fo with a second-order lowpass and an excess delay. Every simulation runs
with reltol = 1e-4.

Frequency and Q
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - fs_hot
   * - best code
     - 17
     - 29
     - 16
     - 3
     - 29
   * - fo at the best code (MHz)
     - 10.08
     - 10.13
     - 10.20
     - 9.96
     - 10.16
   * - fo at code 0 (MHz)
     - 4.43
     - 2.46
     - 4.39
     - 9.04
     - 2.32
   * - fo at code 31 (MHz)
     - 19.17
     - 10.96
     - 20.64
     - 36.35
     - 11.28
   * - largest step between codes (%)
     - 5.11
     - 5.24
     - 5.49
     - 4.96
     - 5.47
   * - smallest step between codes (%)
     - 3.28
     - 3.71
     - 3.14
     - 2.72
     - 4.56
   * - lowest Q over 32 codes, at OUT
     - 0.703
     - 0.692
     - 0.692
     - 0.712
     - 0.703
   * - highest Q over 32 codes, at OUT
     - 0.720
     - 0.707
     - 0.712
     - 0.734
     - 0.706
   * - the biquad's own Q (B against INS), best code
     - 0.720
     - 0.703
     - 0.711
     - 0.737
     - 0.707
   * - OUT against B, worst over codes to 20 MHz (dB)
     - 0.038
     - 0.050
     - 0.028
     - 0.026
     - 0.053
   * - INS against IN, worst over codes to 20 MHz (dB)
     - 0.064
     - 0.118
     - 0.061
     - 0.111
     - 0.122

Over 30 mismatch seeds at tt, the lowest Q over all codes was 0.674 and the highest 0.775. The 100-seed run
has not been made.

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
     - fs_hot
   * - THD, 400 mVpp at 2 MHz (dB)
     - -46.6
     - -40.8
     - -41.0
     - -39.8
     - -50.8
   * - HD2 (dB)
     - -46.7
     - -41.1
     - -41.1
     - -40.0
     - -51.1
   * - HD3 (dB)
     - -64.4
     - -52.5
     - -58.8
     - -54.3
     - -62.7
   * - output noise, 10 kHz to 20 MHz (uVrms)
     - 227
     - 243
     - 188
     - 201
     - 244
   * - supply current at 3.3 V (mA)
     - 3.02
     - 
     - 
     - 
     - 

The noise is an estimate from .noise at the best code. THD is taken at OUT from a 3 us transient with a
0.25 ns step.

Stability and main function
---------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - fs_hot
   * - vcbuf phase margin, worst of codes 0, 15, 31 (deg)
     - 93.7
     - 94.9
     - 103.3
     - 93.3
     - 95.0
   * - vcbuf unity-gain frequency (MHz)
     - 4.75
     - 3.64
     - 5.02
     - 6.44
     - 3.74
   * - V_S loop phase margin, worst of G1 to G3 and four codes (deg)
     - 51.4
     - 51.4
     - 53.5
     - 51.4
     - 51.8
   * - V_S loop unity-gain frequency at the best code (MHz)
     - 50.4
     - 61.0
     - 50.3
     - 37.0
     - 58.9
   * - main: gain at 1 MHz less gain at 30 MHz (dB)
     - 19.21
     - 18.83
     - 18.79
     - 19.86
     - 18.88

The main bench ramps the supply from 0 and applies tones at 1 and 30 MHz through the 1 kOhm source. Each V_S
loop is opened at the gates of its feedback pair, with A and B held at AC ground by bench capacitors. The
vcbuf loop is opened at its feedback gates with its real load.

Drawn core
----------

The core (G1, G2, G3, C1 of six and C2 of eight 219 fF MIM units, the node-B trim and the dummy loads) is
drawn by layout/kolgmc_biquad.tcl from the kit's device generators. It measures 654 by 234 um (153,260 um2),
with zero DRC errors in Magic's rules and the kit's KLayout deck and an LVS match. Its extracted wiring is
569 fF on A and 387 fF on B.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - fs_hot
   * - core Q, B against INS, drawn core extracted
     - 0.732
     - 0.716
     - 0.723
     - 0.758
     - 0.717
   * - NLS current for fo nearest 10 MHz (uA)
     - 24.2
     - 45.5
     - 22.2
     - 11.3
     - 42.8

.. image:: layout.png

Crossings and headroom
----------------------

The crossing runs at sf, ff and ss outside the five corners are in the Crossing runs note. THD misses at two
of them. The headroom bench (``make headroom``) prints the levels and every device's margin at codes 0, the best
code and 31 at the five corners. No row judges it, so the sign-off run does not run it, and it was not run on
this commit.
