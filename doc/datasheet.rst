kolgmc datasheet
================

kolgmc is a second-order gm-C lowpass whose -3 dB frequency is trimmed to 10 MHz by a 5-bit code, the
channel-select and anti-alias filter in front of a receiver's baseband ADC. It is built on SKY130's 5 V
devices and runs from 3.0 to 3.6 V over -40 to 85 C. A biquad of three balanced-output transconductors (G1 of
seven unit slices, G2 and G3 of five) and two grounded MIM capacitors sets the response; a resistor-string
DAC, a buffer and a current copy set the transconductors' tuning current from the code; level-shifting
followers carry IN and the VDD/2 reference to the core, and a source follower drives OUT.

Each figure names its source: **extracted core** is the whole filter on transistors with the core (G1, G2,
G3, C1, C2) drawn and extracted by Magic, wiring and well junctions included, and the other blocks on their
schematics with junction areas and estimated wire loads; **extracted layout** is the core alone; **model** is
the behavioural model (kolgmc/model.py) with its parameters from the model bench's block simulations at the
same corner. Unless a line says otherwise, the figures come from the sign-off run, ``signoff run
signoff/kolgmc.toml`` and ``signoff run signoff/kolgmc_core.toml``, as ``.ci/run`` made it on a clean clone of
commit 41c157c (Run times note).
The records outside CI (``make records``, ``make mismatch100``) are in the Records note.

Ports and pin levels
--------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Level
   * - VDD, VSS
     - 3.0 to 3.6 V
   * - IN
     - VDD/2 plus signal, through 1 kOhm; the rows hold with the driver's DC level at the filter's own VDD/2
       (see Operating conditions)
   * - IBIAS
     - 10 uA into the pin, which sits about 1.0 V above VSS
   * - T0 to T4
     - 0 or VDD, static; T4 is the MSB, code 0 gives the lowest fo
   * - OUT
     - about 0.9 V DC at 3.3 V plus signal, into 500 Ohm in series with 1 pF

Operating conditions
--------------------

The specification's ranges are 3.0 to 3.6 V and -40 to 85 C, with every process skew and R and C high or low.
The rows are judged at five locked corners:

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

IN is driven through 1 kOhm from a source at VDD/2, IBIAS gets 10 uA from a noiseless bench source, each code
pin is driven through 1 kOhm, and OUT is loaded with 500 Ohm in series with 1 pF. Every bench finds its own
best code, the code whose -3 dB frequency lies nearest 10 MHz. fo is the -3 dB frequency against the gain at
100 kHz. Q is fitted to the response between fo/10 and 2 fo with a second-order lowpass and an excess delay.
Every simulation runs with reltol = 1e-4. The input's DC range is not yet given: with IN 50 mV above VDD/2,
THD at ss_hot is -37.45 dB, and 50 mV below, ff_cold gives -37.3 dB (design review, Review of the drawn
core, R14; signoff/pending, r14_input_dc_range). The crossings between the corners are in the Crossing runs
note, where THD at sf_hot misses (signoff/pending, corner_crossings).

Every row at every corner
-------------------------

The figures are rounded as printed. A missed row is marked, and stands on the pending list in
signoff/pending.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - fs_hot
     - Source
   * - fo_trimmed: fo at the best code (MHz)
     - 9.7 to 10.3
     - 9.85
     - 10.02
     - 10.06
     - 10.11
     - 10.14
     - extracted core
   * - trim_span_low: fo at code 0 (MHz)
     - 9.7 or less
     - 4.38
     - 2.36
     - 4.12
     - 9.20
     - 2.21
     - extracted core
   * - trim_span_high: fo at code 31 (MHz)
     - 10.3 or more
     - 18.59
     - 10.42
     - 19.29
     - 35.64
     - 10.69
     - extracted core
   * - q_low: lowest Q over 32 codes
     - 0.6363 or more
     - 0.702
     - 0.683
     - 0.691
     - 0.715
     - 0.684
     - extracted core
   * - q_high: highest Q over 32 codes
     - 0.7777 or less
     - 0.706
     - 0.686
     - 0.695
     - 0.729
     - 0.688
     - extracted core
   * - q_low_mismatch: lowest Q, 30 seeds, every code
     - 0.6363 or more
     - 0.630 (missed)
     -
     -
     -
     -
     - extracted core
   * - q_high_mismatch: highest Q, 30 seeds, every code
     - 0.7777 or less
     - 0.776
     -
     -
     -
     -
     - extracted core
   * - thd: 400 mVpp at 2 MHz (dB)
     - -38 or less
     - -45.6
     - -40.1
     - -41.7
     - -39.5
     - -49.1
     - extracted core
   * - thd_stretch (stretch, dB)
     - -46 or less
     - -45.6
     - -40.1
     - -41.7
     - -39.5
     - -49.1
     - extracted core
   * - noise: 10 kHz to 20 MHz at OUT (uVrms)
     - 300 or less
     - 239
     - 256
     - 198
     - 209
     - 256
     - extracted core, .noise
   * - idd: supply current (mA)
     - 4 or less
     - 3.08
     -
     -
     -
     -
     - extracted core
   * - vcbuf_pm: codes 0, 15, 31 (deg)
     - 55 or more
     - 93.7
     - 95.0
     - 103.4
     - 93.4
     - 95.1
     - extracted core
   * - vs_loop_pm: G1 to G3, codes 0, 15, 31, best (deg)
     - 45 or more
     - 48.8
     - 48.7
     - 50.8
     - 47.9
     - 47.8
     - extracted core
   * - main_tt, main: gain at 1 MHz less gain at 30 MHz (dB)
     - 18 to 20.5 at tt, 17 to 21.5
     - 19.26
     - 18.65
     - 18.65
     - 19.36
     - 18.51
     - extracted core
   * - model_fo: model fo against transistors (%)
     - 3 or less
     - 0.23
     - 0.33
     - 0.26
     - 0.31
     - 0.37
     - model and extracted core
   * - span_stretch_low (stretch): fo at code 0 (MHz)
     - 7 or less at tt
     - 4.38
     -
     -
     -
     -
     - extracted core
   * - span_stretch_high (stretch): fo at code 31 (MHz)
     - 14 or more at tt
     - 18.59
     -
     -
     -
     -
     - extracted core
   * - core_q: the core's Q, B against INS (kolgmc_core)
     - 0.6363 to 0.7777
     - 0.701
     - 0.685
     - 0.691
     - 0.724
     - 0.687
     - extracted layout
   * - project: model_q, the model's Q
     - 0.6363 to 0.7777
     - 0.691
     - 0.677
     - 0.683
     - 0.711
     - 0.678
     - model
   * - project: fo_trimmed_mismatch_ends, 5 seeds (MHz)
     - 9.7 to 10.3
     -
     - 9.90 to 10.11
     -
     - 9.79 to 10.14
     -
     - extracted core
   * - project: buffer_flatness to 20 MHz (dB)
     - 0.1 or less
     - 0.075
     - 0.117 (missed)
     - 0.069
     - 0.137 (missed)
     - 0.124 (missed)
     - extracted core
   * - project: trim_step_max (%)
     - 5.5 or less
     - 5.05
     - 5.19
     - 5.45
     - 4.86
     - 5.45
     - extracted core
   * - project: trim_step_min (%)
     - 0.5 or more
     - 3.24
     - 3.95
     - 3.14
     - 2.39
     - 4.58
     - extracted core

The mismatch rows run 30 fixed seeds at tt and 5 each at ss_hot and ff_cold. Over the 30 seeds the lowest Q
is 0.630 at code 0 (one seed under 0.6363) and the highest 0.776; Q's sigma over the seeds is 0.030 at code 0
and 0.013 at the best code, and fo at the best code ran 9.78 to 10.23 MHz. The core is 678 by 234 um
(158,789 um2), with zero DRC errors in Magic's rules and the kit's KLayout deck and an LVS match (extracted
layout). The supply current is the whole filter's at tt and its best code, from a transient; the bias
current IBIAS is not counted.

Trim over 100 mismatch seeds
----------------------------

The trim bench at tt with 100 fixed seeds (``make mismatch100``, extracted core; every seed is listed in the
Records note). Seeds 1 to 30 are the sign-off run's 30.

.. list-table::
   :header-rows: 1

   * - Figure, over 100 seeds
     - Mean
     - Sigma
     - Worst
     - Outside the limits
   * - fo at the best code (MHz)
     - 9.994
     - 0.147
     - 9.759 (seed 87)
     - 0 of 100
   * - lowest Q over 32 codes
     - 0.693
     - 0.017
     - 0.630 (seed 14)
     - 1 of 100
   * - highest Q over 32 codes
     - 0.711
     - 0.018
     - 0.786 (seed 32)
     - 1 of 100

Two seeds of the hundred miss Q's limits, one on each side, both at the lowest codes, where the quads run at
their lowest overdrive (signoff/pending, q_low_mismatch).

The behavioural model beside the transistors
--------------------------------------------

The model bench (bench model, in the sign-off run) simulates each transconductor of the extracted core alone
at the whole filter's levels and best code (its transconductance, phase at 10 MHz, noise, DC transfer and
second harmonic under a 2 MHz sine), the nodes' admittances, and the blocks around the core with the core's
loads in its place; the model then computes the figures from the biquad's node equations. The transistors'
figures are the same bench's runs of the whole filter at the same code (extracted core).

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
   * - fo, model / transistors (MHz)
     - 9.82 / 9.85
     - 9.99 / 10.02
     - 10.04 / 10.06
     - 10.15 / 10.11
     - 10.11 / 10.14
   * - Q, model / transistors
     - 0.691 / 0.703
     - 0.677 / 0.685
     - 0.683 / 0.693
     - 0.711 / 0.726
     - 0.678 / 0.687
   * - gain at 100 kHz, model / transistors (dB)
     - 2.68 / 2.68
     - 2.44 / 2.44
     - 2.58 / 2.58
     - 2.73 / 2.73
     - 2.61 / 2.61
   * - noise, model / transistors (uVrms)
     - 242.6 / 239.4
     - 260.9 / 256.3
     - 202.4 / 198.0
     - 211.5 / 209.8
     - 261.6 / 256.9
   * - THD, model / transistors (dB)
     - -48.0 / -45.6
     - -41.1 / -40.1
     - -43.1 / -41.7
     - -42.2 / -39.5
     - -54.3 / -49.1
   * - HD2, model / transistors (dB)
     - -48.1 / -45.7
     - -41.3 / -40.4
     - -43.1 / -41.7
     - -42.2 / -39.8
     - -54.4 / -49.5
   * - HD3, model / transistors (dB)
     - -67.3 / -64.7
     - -55.4 / -51.0
     - -64.9 / -60.7
     - -62.5 / -53.1
     - -73.0 / -60.2
   * - G1, G2, G3 (uS)
     - 181.6, 129.7, 129.8
     - 209.8, 149.8, 150.2
     - 205.9, 147.0, 147.3
     - 164.5, 117.5, 117.4
     - 210.3, 150.2, 150.2
   * - C on A, C on B, all of it (fF)
     - 1860, 2441
     - 2069, 2699
     - 2031, 2685
     - 1702, 2213
     - 2030, 2692

G2 and G3 lag by 3.4 to 5.2 degrees at 10 MHz; G1, measured from INS into the held node A, by under 0.4
degrees. Each transconductor's input noise is 17 to 25 nV/rtHz thermal with a
flicker corner of 170 to 360 kHz. At tt the model's noise sources at OUT are G2 129, G1 100, G3 84, the
tuning chain (DAC, vcbuf, itune) 104, the input chain 90, the output buffer 70 and the VCM chain 37 uVrms.
The model's THD is 1.1 to 5.2 dB better than the transistors': it carries each harmonic to first order and
has no dynamic third-order term (design notes, The model's THD from DC sweeps alone). THD at 2 MHz comes
mostly from the V_S loop's lag behind the quad's common mode in G3, which takes B's whole swing
single-ended (the model's dynamic HD2 of G3 is -46.0 dB of its current at tt and -39.5 dB at ff_cold).

THD against amplitude and frequency
-----------------------------------

From the model at each corner's best code, with six transistor points a corner (make records, Records note).
At 400 mVpp and 2 MHz, the row's condition, every corner meets -38 dB; at 800 mVpp no corner does (-27.1 to
-37.4 dB on transistors), and at 5 MHz and 400 mVpp tt, ss_cold and ff_cold miss it (-36.3, -34.8 and -29.3
dB). No row of the specification judges these points.

.. image:: thd_records.png

fo against temperature and supply
---------------------------------

The model bench at code 17, tt's best code at 3.3 V and 27 C (``make records``, Records note; model, with the
whole filter's fo on transistors beside it, which agrees within 0.7 %). fo falls as the quads' mobility falls
with temperature, and rises with VDD, because the DAC's string divides VDD.

.. list-table::
   :header-rows: 1

   * - Condition at code 17
     - fo's coefficient (model)
     - fo at the ends, model (MHz)
   * - tt, 3.3 V, R and C typical, -40 to 85 C
     - -0.565 %/K
     - 14.48 at -40 C, 7.48 at 85 C
   * - ss, 3.0 V, R and C high, -40 to 85 C
     - -0.557 %/K
     - 10.04 at -40 C, 5.23 at 85 C
   * - tt, 27 C, R and C typical, 3.0 to 3.6 V
     - +50.5 %/V
     - 8.34 at 3.0 V, 11.31 at 3.6 V

Q stays within 0.672 to 0.700 on the model and 0.684 to 0.710 on transistors over all of these. The trim is
found at the operating temperature and supply, and must be found again when either moves: from a code that
put fo at exactly 10 MHz, the 3 % window is left after about 5 K or 60 mV, and from a code at the edge of its
half step (up to 2.7 % from 10 MHz) after well under 1 K or 10 mV. A receiver that trims once at start-up
therefore needs a new search after any such change; a tuning that tracks temperature and supply is not part
of this design (design review, Review of the drawn core, R17).

.. image:: drift_records.png

Noise density
-------------

.. image:: noise_density.png

Response and trim
-----------------

.. image:: response.png

.. image:: trim_map.png

Stability and main function
---------------------------

The main bench ramps the supply from 0 and applies tones at 1 and 30 MHz through the 1 kOhm source. Each V_S
loop is opened at the gates of its feedback pair, with A and B held at AC ground by bench capacitors; its
unity-gain frequency at the best code is 50.9, 65.5, 56.3, 39.8 and 63.5 MHz (tt, ss_hot, ss_cold, ff_cold,
fs_hot), below the 100 MHz that the design review's DR7 asks (signoff/pending, dr7_vs_ugf). The vcbuf loop is
opened at its feedback gates with its real load; its unity-gain frequency is 3.65 to 6.46 MHz.

Drawn core
----------

The core (G1, G2, G3, C1 of five and C2 of eight 219 fF MIM units, a 60 fF trim on each node and the dummy
loads) is drawn by layout/kolgmc_biquad.tcl from the kit's device generators. Its extracted capacitance is
545 fF on A and 387 fF on B besides the MIM units and trims, and 760 fF in all on G2's V_S, 508 fF of it to
VDD, mostly the quad's p-well junction. Q therefore rests partly on wiring (design review, Review of the
drawn core, R11; signoff/pending, r11_equal_capacitors). Each V_S loop has a 220 fF Miller capacitor behind a
5 kOhm poly resistor, and tails of 2 I11. The NLS current for fo nearest 10 MHz is 24.0, 45.2, 22.2, 11.2 and
42.7 uA (tt, ss_hot, ss_cold, ff_cold, fs_hot).

.. image:: layout.png

Crossings and headroom
----------------------

The crossing runs at sf, ff and ss outside the five corners are in the Crossing runs note (``make crossings``
on commit 62251c4, extracted core). THD misses at sf_hot (-34.1 dB), and the V_S loop's margin (42.1 degrees)
and the flatness (0.116 dB) at ff_cold with R and C high. The headroom bench (``make headroom``, commit
be04255) is in the Operating points note: over 0.3 V at B, G2's output cascode is short of VDSAT at the top
codes and at ss_hot's best code. No row judges it, so the sign-off run does not run it.
