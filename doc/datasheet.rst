kolgmc datasheet
================

kolgmc is a second-order gm-C lowpass whose -3 dB frequency is trimmed to 10 MHz by a 5-bit code, the
channel-select and anti-alias filter in front of a receiver's baseband ADC. It is built on SKY130's 5 V
devices and runs from 3.0 to 3.6 V over -40 to 85 C. A biquad of three balanced-output transconductors (G1 of
eleven unit slices, G2 and G3 of seven) and two equal grounded MIM capacitors sets the response; a resistor-string
DAC, a buffer and a current copy set the transconductors' tuning current from the code; level-shifting
followers carry IN and the VDD/2 reference to the core, and a source follower drives OUT.

Each figure names its source: **extracted core** is the whole filter on transistors with the core (G1, G2,
G3, C1, C2) drawn and extracted by Magic, wiring and well junctions included, and the other blocks on their
schematics with junction areas and estimated wire loads; **extracted layout** is the core alone; **model** is
the behavioural model (kolgmc/model.py) with its parameters from the model bench's block simulations at the
same corner. Unless a line says otherwise, the figures come from the sign-off run, ``signoff run
signoff/kolgmc.toml`` and ``signoff run signoff/kolgmc_core.toml``, on the tree of commit 776d7ed, with the
core as redrawn after its review (design notes, Redrawn core); ``.ci/run`` on a clean clone of commit 894e71b
wrote the same values (Run times note).
The records outside CI (``make records``, ``make mismatch100``) are in the Records note; they were made on the
core before its redraw (commit 0822a5d) and have not been run on the redrawn core.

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
Every simulation runs with reltol = 1e-4. The input's DC range is not yet given: on the core before its
redraw, with IN 50 mV above VDD/2, THD at ss_hot was -37.45 dB, and 50 mV below, ff_cold gave -37.3 dB (design
review, Review of the drawn core, R14; signoff/pending, r14_input_dc_range). The redrawn core swings B 12 %
further and keeps 0.6 dB of THD to spare at ss_hot at VDD/2, and its offsets were not run. The crossings
between the corners are in the Crossing runs note, where THD misses at sf_hot and at ss with R and C low at
-40 C (signoff/pending, corner_crossings).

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
     - 9.96
     - 10.22
     - 10.04
     - 10.14
     - 10.21
     - extracted core
   * - trim_span_low: fo at code 0 (MHz)
     - 9.7 or less
     - 4.49
     - 2.48
     - 4.46
     - 9.23
     - 2.34
     - extracted core
   * - trim_span_high: fo at code 31 (MHz)
     - 10.3 or more
     - 18.80
     - 10.68
     - 20.13
     - 35.67
     - 10.73
     - extracted core
   * - q_low: lowest Q over 32 codes
     - 0.6363 or more
     - 0.703
     - 0.696
     - 0.692
     - 0.700
     - 0.696
     - extracted core
   * - q_high: highest Q over 32 codes
     - 0.7777 or less
     - 0.717
     - 0.704
     - 0.710
     - 0.733
     - 0.704
     - extracted core
   * - q_low_mismatch: lowest Q, 30 seeds, every code
     - 0.6363 or more
     - 0.697
     -
     -
     -
     -
     - extracted core
   * - q_high_mismatch: highest Q, 30 seeds, every code
     - 0.7777 or less
     - 0.764
     -
     -
     -
     -
     - extracted core
   * - thd: 400 mVpp at 2 MHz (dB)
     - -38 or less
     - -45.5
     - -38.6
     - -41.0
     - -39.4
     - -47.7
     - extracted core
   * - thd_stretch (stretch, dB)
     - -46 or less
     - -45.5 (missed)
     - -38.6 (missed)
     - -41.0 (missed)
     - -39.4 (missed)
     - -47.7
     - extracted core
   * - noise: 10 kHz to 20 MHz at OUT (uVrms)
     - 300 or less
     - 222
     - 237
     - 183
     - 195
     - 238
     - extracted core, .noise
   * - idd: supply current (mA)
     - 4 or less
     - 3.46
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
     - 93.3
     - 95.1
     - extracted core
   * - vs_loop_pm: G1 to G3, codes 0, 15, 31, best (deg)
     - 45 or more
     - 53.2
     - 54.3
     - 57.4
     - 52.4
     - 54.2
     - extracted core
   * - main_tt, main: gain at 1 MHz less gain at 30 MHz (dB)
     - 18 to 20.5 at tt, 17 to 21.5
     - 19.10
     - 18.42
     - 18.77
     - 19.28
     - 18.46
     - extracted core
   * - model_fo: model fo against transistors (%)
     - 3 or less
     - 0.22
     - 0.15
     - 0.08
     - 0.25
     - 0.28
     - model and extracted core
   * - span_stretch_low (stretch): fo at code 0 (MHz)
     - 7 or less at tt
     - 4.49
     -
     -
     -
     -
     - extracted core
   * - span_stretch_high (stretch): fo at code 31 (MHz)
     - 14 or more at tt
     - 18.80
     -
     -
     -
     -
     - extracted core
   * - core_q: the core's Q, B against INS (kolgmc_core)
     - 0.6363 to 0.7777
     - 0.713
     - 0.699
     - 0.705
     - 0.732
     - 0.701
     - extracted layout
   * - project: model_q, the model's Q
     - 0.6363 to 0.7777
     - 0.705
     - 0.695
     - 0.700
     - 0.720
     - 0.694
     - model
   * - project: fo_trimmed_mismatch_ends, 5 seeds (MHz)
     - 9.7 to 10.3
     -
     - 9.77 to 10.13
     -
     - 9.76 to 10.21
     -
     - extracted core
   * - project: q_low_mismatch_ends, 30 seeds, every code
     - 0.6363 or more
     -
     - 0.683
     -
     - 0.696
     -
     - extracted core
   * - project: q_high_mismatch_ends, 30 seeds, every code
     - 0.7777 or less
     -
     - 0.752
     -
     - 0.774
     -
     - extracted core
   * - project: buffer_flatness to 20 MHz (dB)
     - 0.1 or less
     - 0.095
     - 0.105 (missed)
     - 0.093
     - 0.179 (missed)
     - 0.114 (missed)
     - extracted core
   * - project: trim_step_max (%)
     - 5.5 or less
     - 4.93
     - 5.07
     - 5.25
     - 4.82
     - 5.23
     - extracted core
   * - project: trim_step_min (%)
     - 0.5 or more
     - 3.92
     - 4.31
     - 3.77
     - 2.75
     - 4.45
     - extracted core

The mismatch rows run 30 fixed seeds at tt, and 30 each at ss_hot and ff_cold, of which the fo row over
mismatch judges the first five. Over every code and seed Q runs 0.697 to 0.764 at tt, 0.683 to 0.752 at ss_hot
and 0.696 to 0.774 at ff_cold; the sigma of the highest Q over the seeds is 0.013 to 0.015. fo at the best code
runs 9.76 to 10.23 MHz, except seed 30 at ff_cold, whose whole map moves 13 % up and whose best code gives
10.43 MHz (signoff/pending, fo_spare_mismatch). The core is 712 by 229 um (162,780 um2), with zero DRC errors
in Magic's rules and the kit's KLayout deck and an LVS match (extracted layout). The supply current is the
whole filter's at tt and its best code, from a transient; the bias current IBIAS is not counted.

Trim over 100 mismatch seeds
----------------------------

The trim bench at tt with 100 fixed seeds (``make mismatch100``, extracted core; every seed is listed in the
Records note), on the core before its redraw (commit 0822a5d); it has not been run on the redrawn core, whose
30 seeds at tt run 0.697 to 0.764.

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

On that core two seeds of the hundred missed Q's limits, one on each side, both at the lowest codes, where the
quads run at their lowest overdrive; the redraw's larger G1 devices and centred Q are what closed that row.

The behavioural model beside the transistors
--------------------------------------------

The model bench (bench model, in the sign-off run) simulates each transconductor of the extracted core alone
at the whole filter's levels and best code (its transconductance, phase at 10 MHz, noise, DC transfer and
second harmonic under a 2 MHz sine), the nodes' admittances, and the blocks around the core with the core's
loads in its place; the model then computes the figures from the biquad's node equations. The transistors'
figures are the same bench's runs of the whole filter at the same code (extracted core).

.. list-table::
   :header-rows: 1

G2 and G3 lag by 2.5 to 4.7 degrees at 10 MHz; G1, measured from INS into the held node A, by under 0.4
degrees. Each transconductor's input noise is 13 to 20 nV/rtHz thermal with a flicker corner of 180 to
390 kHz. At tt the model's noise sources at OUT are G2 120, G1 87, G3 70, the tuning chain (DAC, vcbuf, itune)
95, the input chain 102, the output buffer 70 and the VCM chain 48 uVrms. The model's Q lies 0.1 to 1.5 %
below the transistors', its noise 4.0 to 5.7 % above, and its THD 2.6 to 7.1 dB better: it carries each
harmonic to first order and has no dynamic third-order term (design notes, The model's THD from DC sweeps
alone). THD at 2 MHz comes mostly from the V_S loop's lag behind the quad's common mode in G3, which takes B's
whole swing single-ended (the model's dynamic HD2 of G3 is -46.5 dB of its current at tt and -40.2 dB at
ff_cold).

THD against amplitude and frequency
-----------------------------------

From the model at each corner's best code, with six transistor points a corner (make records, Records note,
on the core before its redraw).
At 400 mVpp and 2 MHz, the row's condition, every corner meets -38 dB; at 800 mVpp no corner does (-27.1 to
-37.4 dB on transistors), and at 5 MHz and 400 mVpp tt, ss_cold and ff_cold miss it (-36.3, -34.8 and -29.3
dB). No row of the specification judges these points.

.. image:: thd_records.png

fo against temperature and supply
---------------------------------

At a fixed code fo falls as the quads' mobility falls with temperature, and rises with VDD, because the DAC's
string divides VDD. The figures below come from ``make drift`` on commit ea4f268 (Drift note): the whole
filter on transistors with the extracted core, on the tt process with R and C typical, at code 17. That is the
best code which the same bench finds at 3.3 V and 27 C, where it gives 9.957 MHz, and each point is one AC run
at that code.

.. list-table::
   :header-rows: 1

   * - fo's coefficient at code 17, tt
     - Fitted over
     - Value (transistors, extracted core)
     - fo at the ends (MHz)
   * - Temperature, at 3.3 V
     - 10 to 50 C
     - -0.503 %/K
     -
   * - Temperature, at 3.3 V
     - -40 to 85 C
     - -0.547 %/K
     - 14.69 at -40 C, 7.56 at 85 C
   * - Supply, at 27 C
     - 3.15 to 3.45 V
     - +49.3 %/V
     -
   * - Supply, at 27 C
     - 3.00 to 3.60 V
     - +49.1 %/V
     - 8.48 at 3.0 V, 11.41 at 3.6 V

Each coefficient is the slope of a straight line through the points in its range, over the line's value at
27 C or 3.3 V. Q stays within 0.709 to 0.713 over all of these points.

The trim is found at the operating temperature and supply, and must be found again when either has moved far
enough to take fo out of the 9.7 to 10.3 MHz window. With the coefficients around 27 C and 3.3 V, and fo
drifting toward the nearer edge, that happens after:

.. list-table::
   :header-rows: 1

   * - fo where the code was found
     - Temperature
     - Supply
   * - 10 MHz, the window's centre
     - 6.0 K
     - 61 mV
   * - 2.41 % off 10 MHz, the edge of tt's half step (the steps either side of code 17 are 4.83 % and 4.81 %)
     - 1.2 K
     - 12 mV
   * - 2.75 % off 10 MHz, the edge of the largest half step that trim_step_max (5.5 %) allows
     - 0.5 K
     - 5.1 mV

A receiver that trims once at start-up therefore needs a new search after a change of a few kelvin or a few
tens of millivolts. A tuning that tracks temperature and supply is not part of this design (design review,
Review of the drawn core, R17).

.. image:: drift.png

The model bench gave the same picture at code 17 on the core before its redraw (``make records`` on commit
0822a5d, Records note), and has not been rerun on the redrawn core. It also covers the ss process, which the
transistor record above does not. The transistors of that run agree with the model within 0.7 %.

.. list-table::
   :header-rows: 1

   * - Condition at code 17, core before its redraw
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

On that record Q stays within 0.672 to 0.700 on the model and 0.684 to 0.710 on transistors.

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

The core (G1 of eleven and G2, G3 of seven slices, C1 and C2 of twelve 190 fF MIM units each, a 171 fF trim
on B and the dummy loads) is drawn by layout/kolgmc_biquad.tcl from the kit's device generators, with the
capacitor array between the transconductors. Its extracted capacitance is 608 fF on A and 403 fF on B besides
the MIM units and trim (127 fF of each is the units' own fringe), and 441 fF on G2's and G3's V_S and 706 fF
on G1's, mostly the quads' p-well junctions. Q is set by the slice ratio, with the trim for node A's extra
load (design review, Review of the drawn core, R11; signoff/pending, r11_node_wiring). Each V_S loop of G has
a 150 fF Miller capacitor behind a 4.6 kOhm poly resistor, and G1's about 520 fF behind 1.5 kOhm, with tails
of 2 I11 in G and 4 I11 in G1. The NLS current for fo nearest 10 MHz on the core alone is 24.7, 45.8, 21.2,
11.7 and 44.2 uA (tt, ss_hot, ss_cold, ff_cold, fs_hot).

.. image:: layout.png

Crossings and headroom
----------------------

The crossing runs at sf, ff and ss outside the five corners are in the Crossing runs note (``make crossings``
on the tree of commit 776d7ed, extracted core). THD misses at sf_hot (-33.1 dB) and at ss with R and C low at
-40 C (-37.5 dB), and the flatness at ff_cold with R and C high (0.150 dB); every V_S loop there keeps 52
degrees or more. The headroom bench (``make headroom``) is in the Operating points note. No row judges it, so
the sign-off run does not run it.
