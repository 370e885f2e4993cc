kolgmc datasheet
================

kolgmc is a second-order gm-C lowpass whose -3 dB frequency is trimmed to 10 MHz by a 5-bit code. It is built
on SKY130's 5 V devices and runs from 3.0 to 3.6 V over -40 to 85 C. Every figure below comes from the
sign-off runs ``signoff run signoff/kolgmc.toml`` and ``signoff run signoff/kolgmc_core.toml`` on commit
62251c4, which ``.ci/run`` on clean clones of commits 2956d90 and 90c9127 repeated to every printed digit. The whole filter is simulated with the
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
     - 9.85
     - 10.02
     - 10.06
     - 10.11
     - 10.14
   * - fo at code 0 (MHz)
     - 4.38
     - 2.36
     - 4.12
     - 9.20
     - 2.21
   * - fo at code 31 (MHz)
     - 18.59
     - 10.42
     - 19.29
     - 35.64
     - 10.69
   * - largest step between codes (%)
     - 5.05
     - 5.19
     - 5.45
     - 4.86
     - 5.45
   * - smallest step between codes (%)
     - 3.24
     - 3.95
     - 3.14
     - 2.39
     - 4.58
   * - lowest Q over 32 codes, at OUT
     - 0.702
     - 0.683
     - 0.691
     - 0.715
     - 0.684
   * - highest Q over 32 codes, at OUT
     - 0.706
     - 0.686
     - 0.695
     - 0.729
     - 0.688
   * - the biquad's own Q (B against INS), best code
     - 0.708
     - 0.690
     - 0.697
     - 0.730
     - 0.693
   * - OUT against B, worst over codes to 20 MHz (dB)
     - 0.038
     - 0.052
     - 0.028
     - 0.026
     - 0.058
   * - INS against IN, worst over codes to 20 MHz (dB)
     - 0.075
     - 0.117
     - 0.069
     - 0.137
     - 0.124

Over 30 mismatch seeds at tt, the lowest Q over all codes was 0.630 and the highest 0.776, both at code 0,
so one seed misses q_low_mismatch (0.6363); the row is on the pending list. Q's sigma over the seeds is 0.030
at code 0 and 0.013 at the best code. fo at the best code over the seeds was 9.78 to 10.23 MHz at tt, 9.79 to
10.14 MHz over 5 seeds at ff_cold and 9.90 to 10.11 MHz over 5 at ss_hot. The 100-seed run has not been
made.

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
     - -45.6
     - -40.1
     - -41.7
     - -39.5
     - -49.1
   * - HD2 (dB)
     - -45.7
     - -40.4
     - -41.7
     - -39.8
     - -49.5
   * - HD3 (dB)
     - -64.7
     - -51.0
     - -60.7
     - -53.1
     - -60.2
   * - output noise, 10 kHz to 20 MHz (uVrms)
     - 239
     - 256
     - 198
     - 209
     - 256
   * - supply current at 3.3 V (mA)
     - 3.08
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
     - 48.8
     - 48.7
     - 50.8
     - 47.9
     - 47.8
   * - V_S loop unity-gain frequency at the best code (MHz)
     - 50.9
     - 65.5
     - 56.3
     - 39.8
     - 63.5
   * - main: gain at 1 MHz less gain at 30 MHz (dB)
     - 19.26
     - 18.65
     - 18.65
     - 19.36
     - 18.51

The main bench ramps the supply from 0 and applies tones at 1 and 30 MHz through the 1 kOhm source. Each V_S
loop is opened at the gates of its feedback pair, with A and B held at AC ground by bench capacitors. The
vcbuf loop is opened at its feedback gates with its real load.

Drawn core
----------

The core (G1, G2, G3, C1 of five and C2 of eight 219 fF MIM units, a 60 fF trim on each node and the dummy
loads) is drawn by layout/kolgmc_biquad.tcl from the kit's device generators. It measures 678 by 234 um
(158,789 um2), with zero DRC errors in Magic's rules and the kit's KLayout deck and an LVS match. Its extracted
capacitance is 545 fF on A and 387 fF on B besides the MIM units and trims, and 760 fF in all on G2's V_S,
508 fF of it to VDD, mostly the quad's p-well junction. Each V_S loop has a 220 fF Miller capacitor behind a 5 kOhm poly resistor, and
tails of 2 I11.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - fs_hot
   * - core Q, B against INS, drawn core extracted
     - 0.701
     - 0.685
     - 0.691
     - 0.724
     - 0.687
   * - NLS current for fo nearest 10 MHz (uA)
     - 24.0
     - 45.2
     - 22.2
     - 11.2
     - 42.7

.. image:: layout.png

Crossings and headroom
----------------------

The crossing runs at sf, ff and ss outside the five corners are in the Crossing runs note (``make crossings``
on commit 62251c4, extracted core). THD misses at sf_hot (-34.1 dB), and the V_S loop's margin (42.1 degrees)
and the flatness (0.116 dB) at ff_cold with R and C high. The headroom bench (``make headroom``, commit
be04255) is in the Operating points note: over 0.3 V at B, G2's output cascode is short of VDSAT at the top
codes and at ss_hot's best code. No row judges it, so the sign-off run does not run it.
