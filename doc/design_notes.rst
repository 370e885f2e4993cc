Design notes
============

Each note records a failure met while bringing up the first cut, its cause and its fix. Figures are from
schematic simulations with the kit's models, run with ``signoff sim`` on one bench at one corner unless a
note says otherwise.

V_R replica sat far below VT
----------------------------

The plan asked for a diode replica of M11 at least 30 times as wide, run at 5 uA or less, so that V_R sits
within 30 mV of VT. In simulation such a replica carries only 15 to 25 nA per unit of W/L and sits in weak
inversion, 62 to 127 mV below VT over the four corners. Code 0 then lands at or below VT and the low end of
the code map collapses. Meeting 30 mV at 30 times the width would need about 11 uA in the string.

We kept the current and narrowed the replica to 10 units of M11's own device (w = 15 um, l = 4 um), which
puts the string current near the VT current density. A 6x trial with the earlier unit gave -24 to +6 mV over
the corners.

Cascode bias starved the mirror
-------------------------------

The first cascode bias diode (w = 4 um, l = 1 um) set VDD - PC to 1.57 V, which left the mirror input
device with 0.29 V across it against about 0.25 V of saturation voltage. The diode was lengthened to
l = 2 um, which gives about 0.6 V of VSD at every code, because the diode carries a copy of I11 and tracks
the mirror's overdrive.

Excess phase of the transconductors
-----------------------------------

The core alone, with ideal VC, INS and VCM, gave Q = 0.78 at the 7:5 ratio (nominal 0.714). Each
transconductor lags by about 2.5 degrees at 10 MHz. About half of that is the long quad devices themselves
(L = 4 um, so fT is near 160 MHz at the best code), and half is the PMOS mirror pole near 220 MHz.
Narrower mirror units barely changed it. Because the quad's lag is set by its gate capacitance against the
node capacitance, it is nearly the same at every code and corner. In the whole circuit the buffers' poles
pull the measured Q back to 0.70 at the best code, so the 7:5 ratio was kept.

Code map too narrow for the corners
-----------------------------------

With the planned map, code 0 at ff_cold gave 9.51 MHz and code 31 at ss_hot only 9.98 MHz. The spread at a
fixed code is about 3.7x, against 2.9x in the plan and 3.3x in the second review. We widened the map to
R0 = 0.0326 and R31 = 0.185 of VDD - V_R (about 4.3 to 20.6 MHz at tt), which leaves three spare codes at
each end at every corner. The steps are now about 5.1 %, so half a step takes 2.6 % of the 3 % window.

A filtered bias line moved Q by 8 %
-----------------------------------

To cut the noise that NB carries into the 300 uA output sink, NB and PB were given 0.5 MOhm and 4 pF
filters. DC was unchanged, but Q rose from 0.70 to 0.78 at tt and the code map shifted. Below its corner the
filtered line is a high-impedance node, and OUT, INS and VCM couple into it through the sinks' gate-drain
capacitance, which changes the gain at the 100 kHz reference and the shape of the response. The filters
were removed. The bias lines stay low-impedance, and the noise is met without them (226 to 244 uVrms at tt).

VCM carried the signal
----------------------

At ff_cold the biquad alone (B against INS) showed Q = 0.85 at code 31, and VCM carried 7 % of the signal at
30 MHz. The quads of G2 and G3 drive their source nodes with half the signal, and their gate-source
capacitance pushes that current into VCM, which only the inshift follower (about 2.5 kOhm) holds. An 8 pF
MIM decoupling capacitor on VCM cut the VCM signal to about 2 % and Q at code 31 from 0.83 to 0.78.

Loop gain of the V_S loop read as unity
---------------------------------------

The first vsloop bench opened the V_S loop inside the running filter and read |T| near 1 at 10 kHz. The
injected signal went round the filter's own integrator loop and came back through the transconductor's
inputs, and the input source's AC drive also reached IN. The bench now holds nodes A and B at AC ground with
bench capacitors (the operating point is untouched) and turns the input's AC off.

Noise of the DAC switches
-------------------------

In .noise the kit gives the fully-on NMOS of the DAC's inverters (VDS = 0) an undefined noise value. Their
outputs only drive transmission-gate gates and carry no signal to OUT. The noise bench counts such devices
inside the DAC, leaves them out, and fails on an undefined or negative contribution anywhere else.

Output cascode out of headroom at ss_hot
----------------------------------------

THD at ss_hot was -38.0 dB against the -38 dB limit, almost all HD2. The headroom bench (B swept +-0.3 V at
the best code, 28 or 29) showed G2's output cascode 0.39 V into triode at the top of B, and G3's follower sink
0.03 V short at the bottom. The cascode bias diode carries a copy of I11, and at the high codes that ss_hot
needs its VSG grew so far that PC left too little room above the output. Its W/L went from 2 to 3 (w = 6 um,
l = 2 um), which gives -39.1 dB. Wider follower sinks (w = 60 um) gained another 0.6 dB, but they raised Q at
ff_cold's top codes to 0.795, so they were not kept.

Q over mismatch at code 0
-------------------------

In the 30-seed run at tt, 4 or 5 seeds put the highest Q above 0.7777 (worst 0.794), always at the lowest
codes, where the quad overdrive is only about 0.18 V. With mismatch switched off group by group (6 seeds,
codes 0 and 18), the V_S generator gives 3.0 % of Q at code 0, the PMOS mirrors 2.7 %, the followers and their
sinks 1.0 %, the quad 0.55 % and everything else 0.6 %. The V_S amplifier's offset shifts the quad overdrive
directly, so its share grows as the overdrive falls.

- Attempt 1: V_S pairs at w = 20 um, l = 2 um and their NMOS mirror at w = 12 um, l = 2 um. Q at code 0
  spread 2.9 % over 8 seeds, and the larger gates on V_S slowed the loop, which raised Q at ff_cold's top
  codes to 0.800.
- Attempt 2: as attempt 1, with mirror units of w = 7 um, l = 1.4 um. Q at ff_cold's top codes went to 0.854.

Neither was kept. Q at the top codes at ff_cold (30 to 37 MHz) is the binding side, and any delay added to
the transconductors moves it past its limit. The row stays open until the mirrors and the V_S generator are
reworked together with that margin.

V_S loop below 100 MHz
----------------------

With a 200 fF Miller capacitor the V_S loop crossed unity at 86 MHz at the tt best code, below the 100 MHz
that DR7 asks for. At 150 fF it reaches 107 MHz at tt, 97 MHz at ff_cold and 91 MHz at ss_hot, with at least
53 degrees of margin. The faster loop also lowered Q at ff_cold's top codes from 0.775 to 0.764.
