kolgmc datasheet
================

kolgmc is a second-order gm-C lowpass whose -3 dB frequency is trimmed to 10 MHz by a 5-bit code. It is built
on SKY130's 5 V devices and runs from 3.0 to 3.6 V over -40 to 85 C. Every figure below comes from the
sign-off run that ``.ci/run`` made on a clean clone of commit ab23e99. The whole filter is simulated with the
core (G1, G2, G3, C1, C2) drawn and extracted by Magic, its wiring and well junctions included, and the other
blocks on their schematics with junction areas and estimated wire loads. The README's results table sets
these figures beside those of the schematic core (the run of commit a072f40). No figure comes from the
behavioural model, which is not built.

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
     - 30
     - 17
     - 2
     - 30
   * - fo at the best code (MHz)
     - 9.87
     - 10.06
     - 10.10
     - 10.11
     - 10.18
   * - fo at code 0 (MHz)
     - 4.39
     - 2.37
     - 4.13
     - 9.20
     - 2.22
   * - fo at code 31 (MHz)
     - 18.66
     - 10.45
     - 19.39
     - 35.82
     - 10.73
   * - largest step between codes (%)
     - 5.06
     - 5.19
     - 5.47
     - 4.89
     - 5.45
   * - smallest step between codes (%)
     - 3.22
     - 3.92
     - 3.07
     - 2.34
     - 4.52
   * - lowest Q over 32 codes, at OUT
     - 0.731
     - 0.714
     - 0.720
     - 0.742
     - 0.717
   * - highest Q over 32 codes, at OUT
     - 0.742
     - 0.725
     - 0.733
     - 0.765
     - 0.724
   * - the biquad's own Q (B against INS), best code
     - 0.741
     - 0.721
     - 0.731
     - 0.767
     - 0.724
   * - OUT against B, worst over codes to 20 MHz (dB)
     - 0.038
     - 0.051
     - 0.028
     - 0.026
     - 0.056
   * - INS against IN, worst over codes to 20 MHz (dB)
     - 0.069
     - 0.122
     - 0.063
     - 0.131
     - 0.127

Over 30 mismatch seeds at tt, the lowest Q over all codes was 0.690 and the highest 0.797, so two seeds miss
q_high_mismatch (0.7777), both at code 0; the row is on the pending list. fo at the best code over the seeds
was 9.78 to 10.21 MHz at tt, 9.77 to 10.14 MHz over 5 seeds at ff_cold and 9.90 to 10.09 MHz over 5 at
ss_hot. The 100-seed run has not been made.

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
     - -44.2
     - -39.7
     - -40.4
     - -36.8
     - -48.2
   * - HD2 (dB)
     - -44.2
     - -40.1
     - -40.5
     - -37.1
     - -48.5
   * - HD3 (dB)
     - -63.8
     - -50.8
     - -60.0
     - -49.7
     - -61.0
   * - output noise, 10 kHz to 20 MHz (uVrms)
     - 241
     - 258
     - 200
     - 212
     - 259
   * - supply current at 3.3 V (mA)
     - 2.94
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
     - 95.0
     - 103.4
     - 93.4
     - 95.1
   * - vcbuf unity-gain frequency (MHz)
     - 4.75
     - 3.65
     - 5.03
     - 6.46
     - 3.75
   * - V_S loop phase margin, worst of G1 to G3 and four codes (deg)
     - 50.1
     - 50.7
     - 52.6
     - 48.9
     - 51.2
   * - V_S loop unity-gain frequency at the best code (MHz)
     - 36.8
     - 46.0
     - 38.9
     - 27.9
     - 44.6
   * - main: gain at 1 MHz less gain at 30 MHz (dB)
     - 19.80
     - 19.08
     - 19.15
     - 20.24
     - 18.96

The main bench ramps the supply from 0 and applies tones at 1 and 30 MHz through the 1 kOhm source. Each V_S
loop is opened at the gates of its feedback pair, with A and B held at AC ground by bench capacitors. The
vcbuf loop is opened at its feedback gates with its real load.

Drawn core
----------

The core (G1, G2, G3, C1 of six and C2 of eight 219 fF MIM units, the node-B trim and the dummy loads) is
drawn by layout/kolgmc_biquad.tcl from the kit's device generators. It measures 657 by 234 um (153,893 um2),
with zero DRC errors in Magic's rules and the kit's KLayout deck and an LVS match. Its extracted capacitance is
557 fF on A and 388 fF on B besides the MIM units, and 716 fF from each quad's p-well to VDD on V_S. Each V_S
loop has a 220 fF Miller capacitor.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - fs_hot
   * - core Q, B against INS, drawn core extracted
     - 0.733
     - 0.716
     - 0.724
     - 0.760
     - 0.718
   * - NLS current for fo nearest 10 MHz (uA)
     - 23.9
     - 45.0
     - 21.9
     - 11.1
     - 42.3

.. image:: layout.png

Crossings and headroom
----------------------

The crossing runs at sf, ff and ss outside the five corners are in the Crossing runs note. THD misses at two
of them. The headroom bench (``make headroom``) prints the levels and every device's margin at codes 0, the best
code and 31 at the five corners. No row judges it, so the sign-off run does not run it, and it was not run on
this commit.
