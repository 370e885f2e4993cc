kolgmc datasheet
================

kolgmc is a second-order gm-C lowpass whose -3 dB frequency is trimmed to 10 MHz by a 5-bit code, the
channel-select and anti-alias filter in front of a receiver's baseband ADC. It is built on SKY130's 5 V
devices and runs from 3.0 to 3.6 V over -40 to 85 C. A biquad of three balanced-output transconductors (G1 of
eleven unit slices, G2 and G3 of seven) and two equal grounded MIM capacitors sets the response; a resistor-string
DAC, a buffer and a current copy set the transconductors' tuning current from the code; an NMOS level shift
carries IN to the core, a quarter-size replica of it carries the VDD/2 reference, and a source follower drives
OUT. With TRACK high a loop sets the tuning instead, against a tapped resistor string, so that one trim holds
fo over temperature and supply (Tracking mode).

Each figure names its source: **extracted core** is the whole filter on transistors with the core (G1, G2,
G3, C1, C2) drawn and extracted by Magic, wiring and well junctions included, and the other blocks on their
schematics with junction areas and estimated wire loads; **extracted layout** is the core alone; **model** is
the behavioural model (kolgmc/model.py) with its parameters from the model bench's block simulations at the
same corner. Unless a line says otherwise, the figures come from the sign-off run that ``.ci/run`` made on a
clean clone of commit f42ac7f (``signoff run signoff/kolgmc.toml`` and ``signoff run
signoff/kolgmc_core.toml``). The records outside CI (``make records``, ``make mismatch100``) are in the Records
note; they were made on the core before its redraw (commit 0822a5d) and have not been run since.

Ports and pin levels
--------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Level
   * - VDD, VSS
     - 3.0 to 3.6 V
   * - IN
     - VDD/2 within +-50 mV (the input DC range), plus signal, through 1 kOhm
   * - IBIAS
     - 10 uA into the pin, which sits about 1.0 V above VSS, from a PMOS mirror of a 10 uA reference
   * - T0 to T4
     - 0 or VDD, static; T4 is the MSB, code 0 gives the lowest fo
   * - TRACK
     - 0 or VDD, static; 0 sets VC from the code through the DAC, VDD lets the tracking loop set VC and the
       code trims the loop's reference (Tracking mode)
   * - OUT
     - about 1.1 V DC at 3.3 V (0.8 to 1.0 V at 3.0 V) plus signal, into 500 Ohm in series with 1 pF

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

Every locked row is judged with TRACK low, the mode that the specification describes, and the tracking mode
has project rows of its own at every locked corner. IN is driven through 1 kOhm from a source at VDD/2, and the project row thd_input_dc repeats the thd bench
with the source 50 mV below and 50 mV above it: the input DC range is VDD/2 +-50 mV. IBIAS is assumed to come
from a PMOS current mirror. The benches model it as a cascoded PMOS mirror (four devices of w = 20 um,
l = 2 um) of an ideal 10 uA reference, so the bias carries that source's device noise. Each code pin is driven
through 1 kOhm and, in the main bench, ramps with the supply; OUT is loaded with 500 Ohm in series with 1 pF. Every bench finds
its own best code, the code whose -3 dB frequency lies nearest 10 MHz. fo is the -3 dB frequency against the
gain at 100 kHz. Q is fitted to the response between fo/10 and 2 fo with a second-order lowpass and an excess
delay. Every simulation runs with reltol = 1e-4. The crossings between the corners are in the Crossing runs
note.

Every row at every corner
-------------------------

The figures are rounded as printed. Every locked row is judged with TRACK low. A missed row is marked
by its status in the README, and stands on the pending list in signoff/pending.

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
     - 10.09
     - 9.90
     - 10.12
     - 10.21
     - 9.88
     - extracted core
   * - trim_span_low: fo at code 0 (MHz)
     - 9.7 or less
     - 4.30
     - 2.29
     - 4.20
     - 8.87
     - 2.23
     - extracted core
   * - trim_span_high: fo at code 31 (MHz)
     - 10.3 or more
     - 18.69
     - 10.40
     - 20.43
     - 36.50
     - 10.40
     - extracted core
   * - q_low: lowest Q over 32 codes
     - 0.6363 or more
     - 0.703
     - 0.693
     - 0.697
     - 0.709
     - 0.692
     - extracted core
   * - q_high: highest Q over 32 codes
     - 0.7777 or less
     - 0.711
     - 0.699
     - 0.711
     - 0.727
     - 0.698
     - extracted core
   * - q_low_mismatch: lowest Q, 30 seeds, every code
     - 0.6363 or more
     - 0.673 to 0.711
     -
     -
     -
     -
     - extracted core
   * - q_high_mismatch: highest Q, 30 seeds, every code
     - 0.7777 or less
     - 0.696 to 0.749
     -
     -
     -
     -
     - extracted core
   * - thd: 400 mVpp at 2 MHz (dB)
     - -38 or less
     - -48.6
     - -46.7
     - -46.2
     - -41.5
     - -48.7
     - extracted core
   * - thd_stretch (stretch, dB)
     - -46 or less
     - -48.6
     - -46.7
     - -46.2
     - -41.5
     - -48.7
     - extracted core
   * - noise: 10 kHz to 20 MHz at OUT (uVrms)
     - 300 or less
     - 186
     - 198
     - 154
     - 166
     - 201
     - extracted core
   * - idd: supply current (mA)
     - 4 or less
     - 3.85
     -
     -
     -
     -
     - extracted core
   * - vcbuf_pm: codes 0, 15, 31 (deg)
     - 55 or more
     - 65.8
     - 68.3
     - 74.0
     - 64.0
     - 68.0
     - extracted core
   * - vs_loop_pm: G1 to G3, codes 0, 15, 31, best (deg)
     - 45 or more
     - 53.9
     - 54.9
     - 57.9
     - 53.2
     - 54.6
     - extracted core
   * - main_tt, main: gain at 1 MHz less gain at 30 MHz (dB)
     - 18 to 20.5 at tt, 17 to 21.5
     - 18.60
     - 18.61
     - 18.40
     - 18.93
     - 18.59
     - extracted core
   * - model_fo: model fo against transistors (%)
     - 3 or less
     - 0.00
     - 0.18
     - 0.12
     - 0.62
     - 0.24
     - model
   * - span_stretch_low (stretch): fo at code 0 (MHz)
     - 7 or less
     - 4.30
     -
     -
     -
     -
     - extracted core
   * - span_stretch_high (stretch): fo at code 31 (MHz)
     - 14 or more
     - 18.69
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
     - 0.702
     - 0.691
     - 0.697
     - 0.716
     - 0.691
     - model
   * - project: fo_trimmed_mismatch_ends, 30 seeds (MHz)
     - 9.7 to 10.3
     -
     - 9.77 to 10.19
     -
     - 9.78 to 10.22
     -
     - extracted core
   * - project: q_low_mismatch_ends, 30 seeds, every code
     - 0.6363 or more
     -
     - 0.657 to 0.702
     -
     - 0.696 to 0.718
     -
     - extracted core
   * - project: q_high_mismatch_ends, 30 seeds, every code
     - 0.7777 or less
     -
     - 0.685 to 0.738
     -
     - 0.707 to 0.762
     -
     - extracted core
   * - project: thd_input_dc, IN 50 mV below and above VDD/2 (dB)
     - -38 or less
     - -47.1, -49.4
     - -47.3, -41.9
     - -43.6, -48.2
     - -38.8, -43.2
     - -49.3, -44.2
     - extracted core
   * - project: buffer_flatness to 20 MHz (dB)
     - 0.1 or less
     - 0.0779
     - 0.0698
     - 0.0708
     - 0.1005
     - 0.0853
     - extracted core
   * - project: trim_step_max (%)
     - 5.5 or less
     - 4.99
     - 5.24
     - 5.37
     - 4.87
     - 5.34
     - extracted core
   * - project: trim_step_min (%)
     - 0.5 or more
     - 4.69
     - 4.43
     - 5.07
     - 4.44
     - 4.46
     - extracted core

The mismatch rows run 30 fixed seeds at tt, and 30 each at ss_hot and ff_cold. The sigma of the highest Q over
the seeds is 0.012 to 0.013. fo at the best code runs 9.75 to 10.23 MHz over all 90 seeds. With the larger VC
buffer pair and tuning mirror (design notes, Room at both ends of the code map), code 0 at ff_cold lies below
the window on every seed (8.83 MHz mean, sigma 0.25 MHz, at most 9.38 MHz) and code 31 at ss_hot above it
(10.39 MHz mean, sigma 0.085 MHz, at least 10.19 MHz), from the drift bench at those codes over the same
seeds. INS - VCM, the input's own offset, is within 0.3 mV of zero at every corner with no mismatch, and runs
-8.0 to 9.0 mV over the 90 seeds (sigma 4.1 mV). The core is 712 by 229 um (162,780 um2), with zero DRC errors
in Magic's rules and the kit's KLayout deck and an LVS match (extracted layout). The supply current is the
whole filter's at tt and its best code, from a transient, counting the fixture's IBIAS mirror; the bias
current IBIAS itself is not counted.

Tracking mode
-------------

With TRACK high, kolgmc_track sets VC and the code trims the loop's reference instead of the DAC. A master of
two of G's unit slices sees a tapped res_high_po string's voltage, I_R times R(code), across its inputs, and an
integrator holds its output current at I_CMP, so the loop holds G = I_CMP / (I_R R) = 1 / R(code). fo then
follows 1 / (R C), so the code trims the product of R and C, which the process sets, and the loop holds it
over temperature and supply. The taps are 2.8 % apart, so the best code lies within 1.4 % of 10 MHz. The string's
pieces have a temperature coefficient of +0.23e-3/K in the kit's model, and the filter's Q falls slightly
with temperature. A beta multiplier adds to I_CMP a current that rises with temperature and cancels both
(design notes, Tracking mode). The loop's unity gain lies between 0.2 and 0.8 MHz.

Trim once, at any temperature and supply in the range, with TRACK high. fo_track_drift gives the largest error
from 10 MHz over -40 to 85 C and 3.0 to 3.6 V at the code found at 27 C and 3.3 V, for each corner's process,
R and C. TRACK is static. After TRACK rises or falls, or after a step of four codes, VC settles within a tenth
of a code's step in the time that vc_settling gives. That bench also holds TRACK halfway between the rails for
30 us twice, and each mode then settles as from a rail, so nothing latches. The same bench starts the beta
multiplier from rest at every TRACK rise.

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
   * - track_fo_trimmed, track_fo_fine: fo at the best code (MHz)
     - 9.7 to 10.3; 9.85 to 10.15
     - 10.11
     - 9.88
     - 9.97
     - 10.12
     - 10.02
     - extracted core
   * - track_spare_codes: best code
     - 2 to 29
     - 16
     - 24
     - 24
     - 6
     - 25
     - extracted core
   * - fo_track_drift: largest error from 10 MHz, -40 to 85 C and 3.0 to 3.6 V (%)
     - 3 or less
     - 1.35
     - 1.53
     - 1.53
     - 1.56
     - 0.70
     - extracted core
   * - fo's drift from its value at 27 C and 3.3 V (%)
     -
     - -0.25 to +0.24
     - -0.31 to +0.94
     - -0.31 to +0.94
     - -0.21 to +0.45
     - -0.17 to +0.32
     - extracted core
   * - track_q_low: lowest Q over 32 codes
     - 0.6363 or more
     - 0.704
     - 0.693
     - 0.699
     - 0.720
     - 0.691
     - extracted core
   * - track_q_high: highest Q over 32 codes
     - 0.7777 or less
     - 0.709
     - 0.699
     - 0.704
     - 0.727
     - 0.694
     - extracted core
   * - track_step_min: smallest code step (%)
     - 0.5 or more
     - 2.61
     - 2.53
     - 2.66
     - 2.61
     - 2.61
     - extracted core
   * - largest code step (%)
     -
     - 2.84
     - 3.09
     - 4.51
     - 2.90
     - 3.19
     - extracted core
   * - track_thd: THD, 400 mVpp at 2 MHz (dB)
     - -38 or less
     - -48.7
     - -46.8
     - -45.8
     - -41.2
     - -48.2
     - extracted core
   * - track_noise: output noise (uVrms)
     - 300 or less
     - 186
     - 198
     - 154
     - 166
     - 201
     - extracted core
   * - track_loop_pm: loop phase margin, codes 0, 15, 31 (deg)
     - 60 or more
     - 71.9
     - 72.3
     - 68.7
     - 70.6
     - 73.0
     - extracted core
   * - loop unity gain at the worst code (kHz)
     -
     - 570
     - 453
     - 556
     - 756
     - 455
     - extracted core
   * - track_idd_rise: supply current above TRACK low, each trimmed (mA)
     - 0.3 or less
     - 0.228
     -
     -
     -
     -
     - extracted core
   * - vc_settling: VC within a tenth of a step (us)
     - 20 or less
     - 6.7
     - 7.8
     -
     -
     -
     - extracted core
   * - track_fo_mismatch: fo at the best code, 30 seeds (MHz)
     - 9.7 to 10.3
     - 9.88 to 10.12
     -
     -
     - 9.86 to 10.10
     -
     - extracted core
   * - track_code_mismatch: best code, 30 seeds
     - 1 to 30
     - 13 to 20
     -
     -
     - 3 to 9
     -
     - extracted core

The supply current at tt, each mode at its own best code (idd bench): 3.85 mA with TRACK low and
4.07 mA with TRACK high. The crossing runs (``make crossings``) and the headroom bench have not been
run with TRACK high, and the crossing runs in their note predate the tracking block.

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

G2 and G3 lag by 2.5 to 4.6 degrees at 10 MHz; G1, measured from INS into the held node A, by under 0.3
degrees. At tt the model's noise sources at OUT are G2 120, G1 87, G3 70, the input chain 71, the tuning chain
(DAC, vcbuf, itune) 34, the output buffer 34 and the VCM chain 29 uVrms. The model's Q lies 0.1 to 1.4 %
below the transistors', its noise 0.4 to 0.7 % above, and its THD 5.7 to 7.6 dB better: it carries each
harmonic to first order and has no dynamic third-order term (design notes, The model's THD from DC sweeps
alone). THD at 2 MHz comes mostly from the V_S loop's lag behind the quad's common mode in G3, which takes B's
whole swing single-ended, and at ff_cold from G3's mirror at B's trough.

THD against amplitude and frequency
-----------------------------------

From the model at each corner's best code, with six transistor points a corner (make records, Records note,
on the core before its redraw and the level shift of R14; not run since).
At 400 mVpp and 2 MHz, the row's condition, every corner met -38 dB; at 800 mVpp no corner did (-27.1 to
-37.4 dB on transistors), and at 5 MHz and 400 mVpp tt, ss_cold and ff_cold missed it (-36.3, -34.8 and -29.3
dB). No row of the specification judges these points.

.. image:: thd_records.png

fo against temperature and supply
---------------------------------

With TRACK low, fo at a fixed code falls as the quads' mobility falls with temperature, and rises with VDD,
because the DAC's string divides VDD. With TRACK high the loop holds G at the string's conductance and fo
stays put. The figures below come from ``make drift`` on commit 4f2641a (Drift note): the whole filter on
transistors with the extracted core, on the tt process with R and C typical, each mode at its own best code at
3.3 V and 27 C, one AC run a point.

.. list-table::
   :header-rows: 1

   * - Mode, code
     - fo at 27 C, 3.3 V (MHz)
     - -40 C, 85 C (MHz)
     - 3.0 V, 3.6 V (MHz)
     - Coefficients over -40 to 85 C and 3.0 to 3.6 V
   * - TRACK low, code 18
     - 10.093
     - 14.966, 7.628
     - 8.606, 11.557
     - -0.555 %/K, +48.7 %/V
   * - TRACK high, code 16
     - 10.112
     - 10.123, 10.108
     - 10.100, 10.130
     - -0.001 %/K, +0.51 %/V

Each coefficient is the slope of a straight line through the points, over the line's value at 27 C or 3.3 V.
Q stays within 0.703 to 0.711 over all of these points. The fo_track_drift rows (Tracking mode) cover the
other process, R and C corners in the tracking mode.

With TRACK low the trim is found at the operating temperature and supply, and must be found again when either
has moved far enough to take fo out of the 9.7 to 10.3 MHz window. With the coefficients around 27 C and
3.3 V (-0.510 %/K over 10 to 50 C, +48.7 %/V over 3.15 to 3.45 V), and fo drifting toward the nearer edge,
that happens after:

.. list-table::
   :header-rows: 1

   * - fo where the code was found
     - Temperature
     - Supply
   * - 10 MHz, the window's centre
     - 5.9 K
     - 62 mV
   * - 2.49 % off 10 MHz, the edge of this code's half step
     - 1.0 K
     - 10 mV
   * - 2.75 % off 10 MHz, the edge of the largest half step that trim_step_max (5.5 %) allows
     - 0.5 K
     - 5.1 mV

A receiver that trims once at start-up with TRACK low therefore needs a new search after a change of a few
kelvin or a few tens of millivolts. With TRACK high, one trim holds over the whole range.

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

The noise bench gives each block's share of the output noise, 10 kHz to 20 MHz, with the fixture's transistor
bias source (uVrms, extracted core):

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - fs_hot
   * - biquad (G1, G2, G3)
     - 165
     - 173
     - 136
     - 149
     - 174
   * - kolgmc_inshift
     - 51
     - 59
     - 45
     - 41
     - 67
   * - kolgmc_bias
     - 37
     - 40
     - 31
     - 34
     - 38
   * - kolgmc_itune
     - 35
     - 38
     - 28
     - 29
     - 38
   * - kolgmc_outbuf
     - 34
     - 38
     - 28
     - 29
     - 39
   * - kolgmc_vcm
     - 25
     - 26
     - 22
     - 23
     - 27
   * - bias source (fixture)
     - 22
     - 23
     - 19
     - 20
     - 23
   * - kolgmc_dac and kolgmc_vcbuf
     - 2
     - 2
     - 2
     - 2
     - 2
   * - total
     - 186
     - 198
     - 154
     - 166
     - 201

The design aim of 200 uVrms is held at four corners and missed at fs_hot by 1.4 uVrms (signoff/pending,
r16_noise_aim); the row's limit is 300. The density plot below is the model's, from ``make records`` on the
core before its redraw (Records note), and has not been made again since.

.. image:: noise_density.png

Response and trim
-----------------

.. image:: response.png

.. image:: trim_map.png

Stability and main function
---------------------------

The main bench ramps the supply from 0 and applies tones at 1 and 30 MHz through the 1 kOhm source. Each V_S
loop is opened at the gates of its feedback pair, with A and B held at AC ground by bench capacitors; its
unity-gain frequency at the best code is 56.2, 69.4, 57.2, 45.1 and 68.9 MHz (tt, ss_hot, ss_cold, ff_cold,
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
of 2 I11 in G and 4 I11 in G1. The cascode bias's triode device (xm27) is 0.8 um wide. The NLS current for fo nearest 10 MHz on the core alone is 24.7, 45.8, 21.2,
11.7 and 44.2 uA (tt, ss_hot, ss_cold, ff_cold, fs_hot).

.. image:: layout.png

Crossings and headroom
----------------------

The crossing runs at sf, ff and ss outside the five corners are in the Crossing runs note (``make crossings``
on the tree of commit 8b2656a, extracted core). Every row holds there: THD is -42.6 dB or better, the flatness
0.084 dB or less, and every V_S loop keeps 52.7 degrees or more. The headroom bench (``make headroom``) is in
the Operating points note. No row judges it, so the sign-off run does not run it.
