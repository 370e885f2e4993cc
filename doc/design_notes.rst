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

The first vsloop bench opened the V_S loop inside the running filter and read ``|T|`` near 1 at 10 kHz. The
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

Second revision: bias, headroom and the code map
================================================

The notes below come from bringing the circuit through the five corners of the limits (tt, ss_hot, ss_cold,
ff_cold, fs_hot). Each figure is from ``signoff sim`` of one bench at one corner on the schematic, with the
estimated well junctions and wire loads, unless a note says otherwise.

The kit's parasitic diode cards break the current balance
---------------------------------------------------------

With estimated well junctions on the followers' p-wells (``sky130_fd_pr__model__parasitic__diode_pw2dn``),
a follower carrying 6.4 uA reported 15 uA at tt, and fo at code 0 rose from 4.2 to 10 MHz. The card's series
resistance is 900e-12 Ohm divided by the area, so at an area in um2 it is a conductance of about 1e11 S inside
the diode. A single rounding step of the node voltage then reads as tens of uA, and the solver accepts the
result. A 0 V source in series hid the fault, which showed that the junction itself carried only pA. The
pw2nd diode card has the same term.

We now use local cards that carry the kit's junction terms (cj, mj, pb, cjsw and their temperature
coefficients, with the kit's corner parameters) and leave out rs, ik and bv. At 1000 um2 and 1.5 V the card
gives 0.284 pF, the same as the kit's card, and the follower's current balances to 1 nA.

fs_hot starves the NMOS stack
-----------------------------

The kit's fs corner for the 5 V devices has the slow NMOS (vth0 +45 mV, u0 -5 %) and the fast PMOS. At fs_hot
the level shift D fell to 0.16 V, the NMOS followers needed the largest VGS of any corner, and the quad sinks
and follower sinks sat 0.13 to 0.15 V in triode over the THD swing. THD was -36.1 dB and fo folded over at the
top codes. The PMOS side had about 0.5 V to spare there.

The fix moves the common mode and thins the NMOS stack:

- The inshift PMOS follower runs at about three times the first cut's density, which lifts D by about 0.17 V.
- The NLS line runs at twice the W/L (every copy and the itune diode 84/2), which cuts the follower sinks'
  Vdsat to about 0.3 of the follower overdrive.
- The quad sinks grew from 12/1 to 40/1 per slice, and the V_S tails from 8/2 to 16/2.

THD at fs_hot is now -50 dB or better at the best code.

Cascode bias from a replica
---------------------------

The first cut biased PC from one diode at 8.3 times a mirror unit's density, which put 1.9 V between VDD and
PC at fs_hot and drove the output cascodes into triode. PC now comes from a replica branch at one quad unit's
current: a cascode unit (xm26) under a narrow mirror unit in triode (xm27), both gated by PC. This is the
low-voltage cascode bias. It holds the mirror's VSD at a set multiple of its own Vdsat at every code and
corner, and it tracks the cascode's body effect.

With xm27 at a quarter of a unit the mirror sat at 1.27 Vdsat, and THD at ss_cold fell to -37.7 dB, almost
all HD2. Swapping back to the first cut's diode gave -41.1 dB with everything else kept. So close to the
triode edge, the two sides of each mirror see slightly different VSD with the signal, and the copy goes
nonlinear. At a sixth of a unit the mirror sits near 1.65 Vdsat, and THD at ff_cold went from -38.0 to
-41.0 dB.

Quad length against the two end corners
---------------------------------------

At L = 3 um the quad needed less overdrive, which helped fs_hot, but at ff_cold the overdrive at the best code
fell to about 0.15 V and THD was -35.3 dB (HD2 -35.7 dB). At L = 4 um ff_cold gave -46.9 dB, but fs_hot could
no longer reach 10.3 MHz before its sinks left saturation. L = 3.5 um is the compromise. The kit's models give
the same current per W/L at 3.5 and 4 um within 1 %, so the VTs of the quad and its followers still cancel.

A faster V_S loop did not fix HD2 at the cold corners
-----------------------------------------------------

A 100 fF Miller capacitor raised the V_S loop's unity-gain frequency, but the margin fell to 39 degrees at
ff_cold code 15, and THD at the cold corners moved by less than 0.5 dB. The cause there was the mirror bias
above. The Miller capacitor stays at 150 fF. The loop's unity-gain frequency at the best code is 45 to
75 MHz, below the 100 MHz target of DR7. The larger V_S pairs and the junction on V_S cost that speed, and
THD holds at every corner without it.

Top codes fold over at the hot corners
--------------------------------------

At fs_hot and ss_hot, fo rises with the tap ratio until the quad sinks reach the edge of saturation. Then it
jumps by 15 to 30 % in one code, Q climbs to 0.8 to 0.9, and fo falls again. These codes ask for more
overdrive than a 3.0 V supply can hold. The map therefore stops below that point.

Taps placed on measured curves
------------------------------

The spread at a fixed code is 3.7 to 4.1 times between ff_cold and the hot corners. With taps that give equal
steps at tt, the hot corners' steps reached 7.3 %, because their fo curves are steeper at the top. The taps
are now placed by ``spice/gen_dac.py`` on the fo curves of all five corners, measured on a probe string
(``make probe``). Each tap is placed as far above the last as the largest step over the five corners allows.
The smallest such step that still leaves two spare codes below the window at ff_cold and one above it at the
hot corners is used. The trim bench then measured a largest step of 5.46 % over all corners.

Only one spare code is left at the top because the hot corners' curves end near 11 MHz.

Q set by a unit ratio
---------------------

With the excess phase of the transconductors and node A's extra load (G1's input, its wiring), the biquad's
own Q sat at 0.75 to 0.78. A larger trim on B would have cost fo at the hot corners. With C1 at seven units
and C2 at eight, Q lay at 0.70 to 0.74 on the schematic, but the drawn core's extra wiring on A (569 against
387 fF) brought the extracted core's Q to 0.772 at tt. C1 is now six units, in a checkerboard of three rows
of five whose centre unit is a dummy, so both centroids stay at the array's centre. The extracted core's Q
falls by the square root of 6/7, and fo rises at every corner. (C1 later became five units and a trim;
see Q over mismatch on the extracted core.)

Bias coupling through the local diodes
--------------------------------------

When each block first made its own diode from a 10 uA leg and copied it 4:1 or 30:1, the diode nodes were high
in impedance. The sinks' gate-drain capacitance fed OUT (or NS) back onto their own bias, which gave -0.55 dB
at 20 MHz on OUT against B and a 0.3 dB droop with peaking at NS. Each local diode now carries a full sink
unit's current.

Code-dependent peaking at INS
-----------------------------

G1's input current follows node A, so it changes with the code near fo. With 40 uA followers INS against IN
peaked by 0.52 dB at fs_hot. The inshift followers now run at 120 uA (NMOS) and 300 uA (PMOS).

Flatness of INS
---------------

INS against IN must stay within 0.1 dB of its 100 kHz gain up to 20 MHz. The PMOS follower of the inshift
sets both that and the level shift D, which fs_hot's NMOS stack needs. Three variants were run with the trim
bench at all corners:

- 600/2 at 200 uA (the first cut's density): 0.083 dB at fs_hot, but D is only 0.16 V there and the sinks
  leave saturation.
- 140/2 at 200 uA: D near 0.33 V at fs_hot, flatness 0.118 to 0.128 dB at fs_hot, ss_hot and ff_cold.
- 210/2 at 300 uA: 0.109 dB at ff_cold, 0.119 dB at ss_hot and 0.123 dB at fs_hot, the roll-off above
  16 MHz at code 0.

The last is kept. The row stays on the pending list with its best figure.

The drawn core
==============

Generator placement and wiring
------------------------------

- Drawing a device cell loads it and makes it the edit cell, so every unit cell is drawn before the
  transconductor cell is opened.
- ``getcell`` places by the fixed bounding box, and the MIM generator sets an asymmetric one. Each cell's fixed
  box is reset to its drawn extent.
- With ``botc 0`` the MOS generator's cell is not centred, so the script reads the column and gate m1
  positions back from the drawn cell.
- The resistor generator's m1 guard-ring side (``viagb``) shorted the terminal drops to the substrate. The
  script uses ``viagl``.
- Taps at the row ends alone broke the latch-up rules LU.2, LU.2.1 and LU.3 (diffusion within 15 um of a tap).
  Taps now sit at symmetric places along each row, and a sink of 40 um is four fingers per slice so that taps
  fall between them.
- The dummy capacitor straps were placed for 11.03 um units and missed the top plate at 10.32 um. The strap,
  the shared bottom plate and the trim position now follow the unit size.

Node A's wiring
---------------

The first drawing gave A 677 fF of wiring and B 443 fF. A reaches four transconductor ports against B's two,
and G1's A is both its INN and its OUTP. Port trunks next to the devices, one shared rail for INN and OUTP in
G1 and empty slots beside it brought A to 569 fF and B to 387 fF. The remaining difference sits in G1's quad,
whose rails run over the p-well. Q is set on the extracted core by the unit ratio of C1 to C2 (five units and a trim against eight and a trim).

Junction estimates and the extracted core
-----------------------------------------

LVS refuses the estimated well junctions as ideal elements, so ``spice/gen_bota.py`` typed out two views of
each transconductor: the drawn devices, which the layout matches, and a copy with the junction estimates that
the whole filter simulated while the core was a schematic. Magic's extraction gave the quad wells only 13 to
16 fF to VDD. That was the floating deep n-well of the next note: the well's junction sat in series with the
deep n-well's own junction to the substrate. With the ring tied, Magic gives the quad p-well of G2 716 fF to
VDD, the follower p-wells 30 fF and the V_S pairs' n-wells 34 to 38 fF to VSS, so the estimates for the core
were dropped and the extracted core carries its own wells. The estimate had put the quad well at 600 um2; the
drawn well is about 3,800 um2.

The quads' deep n-wells floated
-------------------------------

In the extracted core each quad's deep n-well was a node of its own (``well_..._dw``), joined to the circuit
only through coupling capacitance, while each follower's was tied to VDD. The ring's m1 drop at the lower
left corner ended on a VDD rail of the quad's last channel, and a rail is drawn only as far as the drops that
registered it reach; no device drain in that channel uses VDD, so the rail was never drawn and the drop ended
on a lone via. LVS passes such a net, since the schematic has no device on the deep n-well. The drop now
registers its rail like every other drop, and the extracted core has no deep n-well node of its own.

Operating point of the whole filter
-----------------------------------

From its own starting point Newton's method failed at every code, and ngspice found each operating point by
gmin stepping (true gmin stepping on the extracted core). That took about ten times as long as the AC sweep
after it: a trim run over 32 codes took 8 to 11 minutes on the extracted core with five runs side by side,
and the five corners and 40 mismatch samples would have needed about 130 minutes of CI. The signoff set-up
runs ngspice with ``ngbehavior=hsa``; run by hand without it, the same deck converged at ss_hot with no
stepping, so every timing here was taken in the sign-off's own set-up.

- Attempt 1: nodesets on the block ports at code 15 (kolgmc_top's nets). Newton's method converged at tt
  once the unused outputs DUM1 to DUM3 were added, but failed at most codes of the other corners.
- Attempt 2: with NC, PB and PC of kolgmc_bias added (the reference loop), ss_hot and ff_cold converged at
  every code; ss_cold and fs_hot still stepped at about half the codes.
- Attempt 3, kept: one operating point at code 15 of the bench's own netlist and corner, and a nodeset on
  every net of kolgmc_top and its blocks but the DAC's inner nets (kolgmc.spice.operating_guess). With the
  DAC's nets too, Newton's method failed again at most codes, since they follow the code's switches. Every
  code converges directly at all five corners. A trim run takes about 1.5 minutes on the extracted core, and
  its figures equal those of the gmin-stepped runs to the printed digits (tt on the extracted core: fo
  10.226 MHz at code 17, Q 0.72315 to 0.73751 in both).

The main bench ramps the supply from 0 with ``uic``, and there ngspice starts the nodeset nets at their
levels, which is no state of the circuit at VDD = 0: at fs_hot its transient stopped at 10 ps with a timestep
too small. kolgmc.spice.run leaves the guess out of any deck with a ``tran ... uic`` line, so the main
deck runs without it and passes (18.96 dB at fs_hot).

Every bench but trim also finds its best code from nine coarse codes and then every code of the bracket
around 10 MHz, about twelve codes in place of 32. This is exact because fo rises with every code, which the
trim bench's step rows hold.

V_S loop margin on the extracted core
-------------------------------------

With the 150 fF Miller capacitor the V_S loop's phase margin on the extracted core was 44.2 degrees at tt,
44.4 at ss_hot, 46.6 at ss_cold, 43.0 at ff_cold and 45.3 at fs_hot, against 51.4 or more on the schematic.
The quad p-well's 716 fF sits on V_S, whose pole is the quad's summed transconductance over that capacitance,
and the estimate had given it about a fifth of that. At 180 fF the worst margin was 45.6 degrees (ff_cold), at
200 fF 47.2 and at 220 fF 48.8, with the best code's unity-gain frequency at 28 to 46 MHz. The Miller
capacitor is 220 fF (w = l = 10.3 um). A zero resistor and doubled tails later gave some of the speed back
(THD at ff_cold on the extracted core); a smaller p-well is not drawn.

Code map on the extracted core
------------------------------

The taps placed on the schematic's curves left ff_cold's code 0 at 9.51 MHz on the extracted core, 2 % below
the window instead of two codes. ``make probe`` on the extracted core measured new curves, but with two codes
of 5 % spare below the window at ff_cold and one above it at the slow corners the map needed 5.8 % steps
(ss_cold and fs_hot measured 5.85 and 5.83 %). With 2.5 % spare at each end the steps were at most 5.46 %,
but in CI (the run of cf7f8fd) seed 5 at ff_cold moved code 0 from 9.43 to 10.36 MHz, and
fo_trimmed_mismatch_ends failed: mismatch moves fo most at the low codes, where VC - VT is least (code 31 moved
by -1 to +2 %). Only the fast end needs room for that, since a seed whose code 31 falls inside the window still
has a best code in it. The map now keeps 5 % below the window at ff_cold and 1 % above it at ss_hot: code 0
at ff_cold is 9.20 MHz, code 31 at ss_hot 10.45 MHz, the largest step 5.47 % (ss_cold), and 30 seeds each at
ff_cold and ss_hot give fo at the best code from 9.77 to 10.14 MHz.

With the doubled V_S tails the map was probed again. gen_dac.py cut each probe curve at its first step larger
than 1.5 times the curve's median step, but a curve's steps grow about threefold from the lowest taps to the
top, so that rule cut ss_hot's regular curve at 7.0 MHz and would have kept a jump. A step now counts as
regular when fo rises and the step is at most 1.25 times the one before; fs_hot's curve ends at 13.2 MHz, below
its jump to 15.6 MHz. The new map (the trim runs of this revision on the extracted core) puts code 0 at
ff_cold at 9.20 MHz and code 31 at ss_hot at 10.42 MHz, with the largest step 5.45 % (fs_hot).

Q over mismatch on the extracted core
-------------------------------------

The extracted core's Q at tt is 0.724 to 0.742 over the codes, about 0.02 above the schematic core with
estimates, and in CI (the run of cf7f8fd) two of the 30 seeds at tt reached 0.785 and 0.795 against 0.7777,
both at code 0, where the V_S amplifier's offset weighs most (0.797 with the final map). At ff_cold, outside CI's rows, ten of 30 seeds
exceed it (up to 0.812).

- Attempt 1: node B's trim capacitor at 215 fF in place of 60 fF, for about 0.025 less Q. C2's extra load
  lowered fo by 3.5 %, and with the taps limited to the ratios where fs_hot's sinks stay in saturation,
  ss_hot then reached only 10.26 MHz, so no map could cover the window. Not kept.

- Attempt 2: C1 as five units with a 147 fF trim on A, and B's trim at 150 fF, so that A's total fell and B's
  rose by 4 % each and the product stayed. Q at tt fell from 0.731-0.742 to 0.699-0.708 over the codes, but fo at every
  code fell by 3.7 % (code 31 at tt 17.95 MHz against 18.66): the -3 dB frequency of a biquad falls with its Q
  (by 4.4 % from Q = 0.733 to 0.70), so the natural frequency has to rise with it. Not kept.
- Attempt 3, kept: C1 as five units and a 60 fF trim on A (A 8.5 % below six units), B unchanged (eight units
  and its 60 fF trim). The array keeps its centroids: A takes the centre unit of the middle row, whose two ends
  become dummies. On the extracted core at tt Q is 0.701 to 0.710 (biquad 0.708 to 0.713), fo 4.43 MHz at code
  0 and 18.78 MHz at code 31 (4.39 and 18.66 before), the largest step 5.05 %; core_q is 0.702 at 23.6 uA of
  NLS (23.9 before). Over the 30 seeds at tt the highest Q is 0.764 (seed 5) and the lowest 0.649 (seed 26),
  both inside 0.6363 to 0.7777 (``signoff sim signoff/kolgmc.toml trim --corner tt --samples 30``).
- After the V_S loop's change (doubled tails, zero resistor, wider loop mirror: THD at ff_cold below), the
  seeds fall on other devices, and the same 30 seeds gave 0.630 (seed 14, code 0) to 0.7757 (seed 6, code 0)
  in the sign-off run of this revision (``signoff run signoff/kolgmc.toml``), so q_low_mismatch misses by
  0.006 and q_high_mismatch holds by 0.002. Over the seeds Q has a sigma of 0.030 at code 0, 0.021 at code 8,
  0.013 at the best code and 0.006 at code 31: the spread falls as the overdrive rises, so it comes from
  offsets (followers, their current copies, the V_S pairs and loop mirror) against VC - VT. Even with the mean at
  the window's centre, 0.071 of room is 2.4 sigma at code 0, and a set of 30 seeds crosses one edge or the
  other in about four of ten draws.

Centring cannot fix this; only a smaller sigma at the low codes can. Q = sqrt(G2 G3 C1 / C2) / G1, so G1's
error counts twice as much as G2's or G3's. G1's followers, their copies, the V_S pairs and the loop mirror at
twice the area (and the followers' current with them, so that the overdrive stays) would take the sigma at
code 0 to about 0.021. That is not drawn yet, and q_low_mismatch stays open (signoff/pending).

The 100-seed record at tt (``make mismatch100``, extracted core) confirms the spread: seed 14 is still the
only one under 0.6363, and seed 32, beyond the sign-off's 30, reaches 0.786 at code 0, over 0.7777. The
lowest Q over codes averages 0.693 with a sigma of 0.017 over the seeds, the highest 0.711 with 0.018.

THD at ff_cold on the extracted core
------------------------------------

THD at ff_cold was -36.1 to -37.7 dB on the extracted core (-36.8 dB at code 2 in the CI run of ab23e99),
against -39.8 dB on the schematic core with estimates, almost all HD2. The input level shift is clean (HD2 at
INS -84 dB); HD2 arises in the biquad, where G3 takes B's full swing single-ended, so its quad's common mode
moves with half of it while the V_S loop follows (the design review's DR7: HD2 of about (f/fu) vd/(4 Vov)).
At ff_cold the quad runs at its lowest overdrive, and the loop crossed unity at only 28 MHz at the best code.
With 150 fF of Miller capacitance THD was -37.7 dB at code 1, with 200 fF -36.9 dB and with 220 fF -36.6 dB,
but the margin row needs 220 fF.

The attempts below ran the thd and vsloop benches at ff_cold on the extracted netlist of the core, with the
sizes changed in a copy of the netlist and of the schematic and the resistor added as an ideal element (the
runs behind them are not kept):

- Attempt 1: a 5 kOhm resistor in series with the 220 fF Miller capacitor. The margin at ff_cold rose from
  48.9 to 56.7 degrees, but the best code's unity-gain frequency stayed at 28 MHz and THD at -37.0 dB: at
  code 2 the loop's speed is set by the pairs' transconductance against the sink gates on Y, not by the
  Miller capacitor. Trading the margin back for speed (120 fF with 8 kOhm) gave 32.7 MHz and -38.6 dB, but
  43.8 degrees at code 31. Not kept alone.
- Attempt 2: the tails of the V_S pairs at 2 I11 (w = 32 um against the 16 um tail diode). 39.4 MHz and
  -39.4 dB at ff_cold, but 42.7 degrees. Not kept alone.
- Attempt 3, kept: both, with the 220 fF capacitor and 5 kOhm (``sky130_fd_pr__res_high_po_0p35``,
  l = 4 um, drawn beside each Miller capacitor). On the ideal-resistor copy: 49.0 degrees or more at every
  corner, 40 to 64 MHz at the best code, THD -39.4 dB at ff_cold and -41.6 dB at ss_cold. Drawn, the doubled
  tails raised DM, the loop mirror's diode, until at fs_hot the feedback side of the pairs left saturation at
  the top taps, and fo jumped there (10.9 to 14.3 MHz between two probe taps). The loop mirror (xm19, xm21) is
  now twice as wide, at its old density, and the fs_hot curve rises regularly to 13.2 MHz.

The doubled tails add 2 I11 to each of the three transconductors. The loop's unity-gain frequency is still
below the 100 MHz that DR7 asks (signoff/pending, dr7_vs_ugf).

Headroom labels on the extracted core
-------------------------------------

The first headroom run on the extracted core gave every corner a margin near -0.3 V at the best code, from
the cascode bias's triode device (xm27) and from dummies. An extracted device was labelled by its first listed
net and its gate, but Magic lists either channel net first, so xm27 appeared as ``VDD, gate PC`` and escaped
the triode filter, and a dummy with all four terminals on VDD counted as a signal-path device. The bench now
labels an extracted device by both channel nets in alphabetical order and its gate, and leaves out devices
whose drain and source share a net. The figures are in the Operating points note.

The behavioural model's DC sweeps
---------------------------------

The model bench first took each transconductor's DC transfer with ``dc`` sweeps of the extracted core (121
points over +-0.6 V). Under signoff's run folder the .spiceinit sets ``ngbehavior=hsa``, and with it every
point of a ``dc`` sweep converged from scratch through gmin stepping, about one second a point, so the three
sweeps alone took six minutes of a corner. The core deck now ramps INS, then A, then B linearly over +-0.6 V in
20 us each inside one transient, with the held nodes' currents written on the way. At 60 mV/us the nodes'
own 2 pF draw about 0.1 uA, a constant that the sweep's centring removes, against about 100 uA of signal
current at the ends. The chains' deck reads the buffers' transfers the same way (a ramp of B and a slow
sine at IN).

The model's Q and f0 against the transistors
--------------------------------------------

With each node written as g + sC, the model's f0 came out about 5 % below the whole filter's. Node A's
conductance falls with frequency, because G1's damping input (INN on A) lags more than its signal input, and
that fall raises the effective Q and f0. Node A's and B's admittances now carry an s^2 term fitted to the
fall of their conductance at 10 MHz. Over the five corners (model bench, extracted core) the model's fo then
lies within 0.23 to 0.37 % of the transistors', its Q 1.1 to 2.1 % below theirs, and its noise 0.8 to 2.2 %
above.

The model's THD from DC sweeps alone
------------------------------------

From the polynomials of the DC sweeps alone the model's THD at 2 MHz came out about 13 dB better than the
transistors' at tt. Two lags make a second harmonic that grows with frequency and that no DC sweep holds: V_S
follows the inputs' common mode late, so the quad's current carries drive times common mode (the design
review's DR7), and the PMOS output mirror lags the direct side of the quad. The core deck now drives each
transconductor with a 200 mV sine at 2 MHz, and G1 a second time with INS and A in antiphase, which holds the
common mode; the second harmonic of its current, less what the DC transfer gives, sets a lag coefficient and a
mirror coefficient, scaled with frequency in the model. With them the model's THD lies 1.1 to 5.2 dB below the
transistors' at the five corners (its HD2 0.9 to 4.9 dB below, its HD3 2.6 to 12.8 dB below). The model
carries each harmonic to first order only: it has no mixing of B's second harmonic with the fundamental in G3
and no dynamic third-order term, which is where its HD3 falls short. No row judges the model's THD; the
datasheet gives both figures.

Redrawn core
============

The notes below come from redrawing the core after its review (equal capacitors, a light V_S, matched
mirrors). Unless a note says otherwise, each figure is from ``signoff sim`` of one bench at one corner on the
extracted core, with the sizes changed in a copy of the project; the copies are not kept.

The table sets the core before the redraw (commit 0cc8175) beside the redrawn one (the sign-off run of commit 776d7ed), both extracted.
The V_S loop's figures of both come from the vsloop bench with the double injection (V_S loop after the
redraw, below); the earlier core's were run with that bench on a copy of commit 0cc8175, as were its 30 seeds
at ss_hot and ff_cold. Each corner's figures are given in the order tt, ss_hot, ss_cold, ff_cold, fs_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - C1, C2 (MIM)
     - 5 units and a 60 fF trim, 8 units and a 60 fF trim (219 fF units)
     - 12 units, 12 units and a 171 fF trim (190 fF units)
   * - G1, G (unit slices)
     - 7, 5
     - 11, 7
   * - capacitors on A, on B (fF)
     - 545, 387
     - 608, 403
   * - capacitors on V_S: G1, G2, G3 (fF)
     - 1068, 760, 760
     - 706, 441, 441
   * - V_S loop's worst margin (deg)
     - 47.6, 47.6, 47.9, 45.3, 46.6
     - 53.2, 54.3, 57.4, 52.4, 54.2
   * - V_S loop's unity gain at the best code, slowest transconductor (MHz)
     - 51.4, 66.3, 56.9, 40.1, 64.3
     - 56.8, 70.3, 57.7, 45.5, 68.4
   * - Q over the 32 codes
     - 0.702-0.706, 0.683-0.686, 0.691-0.695, 0.715-0.729, 0.684-0.688
     - 0.703-0.717, 0.696-0.704, 0.692-0.710, 0.700-0.733, 0.696-0.704
   * - core_q (the core alone)
     - 0.701, 0.685, 0.691, 0.724, 0.687
     - 0.713, 0.699, 0.705, 0.732, 0.701
   * - Q over 30 seeds at tt, every code
     - 0.630 to 0.776
     - 0.697 to 0.764
   * - Q over 30 seeds at ss_hot, every code
     - 0.611 to 0.761
     - 0.683 to 0.752
   * - Q over 30 seeds at ff_cold, every code
     - 0.661 to 0.791
     - 0.696 to 0.774
   * - THD (dB)
     - -45.6, -40.1, -41.7, -39.5, -49.1
     - -45.5, -38.6, -41.0, -39.4, -47.7
   * - DC gain G1/G (dB)
     - 2.9
     - 3.9

Equal capacitors and the slice ratio
------------------------------------

With C1 and C2 equal, Q sits well above G/G1. On the schematic core with 150 fF of wiring estimated on each
node and eight 219 fF units on each, the 7:5 ratio gave Q = 0.771 at tt, 0.786 at ff_cold and 0.760 at
ss_hot, against 0.714 for G/G1. Part of the excess is node A's extra load (G1's input and its share of the
wiring), and part is each transconductor's excess phase. On the drawn core at tt with twelve units on each
node, removing every extracted capacitor from the netlist lowered Q from 0.727 to 0.673, removing only those
on A and B to 0.681, and only those on the mirrors' inputs D1 and D4 to 0.691; the rest, about 6 % above
G/G1, belongs to the devices themselves.

- Attempt 1: six slices for G and nine for G1 (3:2), ten units on each node. Drawn, Q was 0.753 at tt, and
  the trim that would centre it is about a quarter of B's MIM.
- Attempt 2, kept: seven slices for G and eleven for G1 (G1/G = 1.571), twelve units of 190 fF on each node,
  and a 171 fF trim on B (7.5 % of its MIM). The core alone gave Q = 0.705 at tt and 0.692 (ss_hot) to
  0.723 (ff_cold), and with the wider cascodes and the loop's final compensation (below) 0.713 at tt and
  0.699 to 0.732; G's quad devices are 73.5 um2 each, over DR4's 60 um2.

An odd number of slices cannot share two point-symmetric rows, so each quad of odd count is drawn in two rows
of 2n + 1 columns with a dummy in the middle of each row. Devices 1 and 2 carry one unit more in the top row,
3 and 4 one more in the bottom row, and the second row is the first turned by 180 degrees with 1 and 3 (and 2
and 4) exchanged. The top rows were found by search so that each device's centroid lies on the middle column,
with no two equal neighbours. The pairs that make each output (1 with 2, 3 with 4) share one centroid; the two
pairs' centroids sit a ninth of a row pitch above and below the array's centre.

The higher ratio raises the DC gain from 2.9 to 3.9 dB, so B swings 12 % more, which costs THD about 2 dB
(THD with the higher gain, below).

Wiring on A and B
-----------------

The capacitor array now sits between the transconductors, G1 and G2 drawn mirrored on its left so that their
port trunks face it, G3 on its right. A and B are labelled on their spines, so their bus rails reach only
their drops, and each has an empty slot beside it. The extracted core gives A 608 fF and B 403 fF of
capacitors to other nets, against 545 and 387 fF before. Of each, 127 fF is the MIM generator's own fringe
between each unit's top plate and the bottom-plate sheet (10.6 fF a unit), which the twelve units of each
node share alike. Inside the cells A takes G1's joined INN and OUTP, G2's INP and G3's OUTN, where B takes
only G2's OUTP and G3's INP. The aim of 150 fF on each, within 50 fF of each other, is not met: the
row-and-channel wiring runs every rail across its row's full width, and the 15 um cascodes made the rows
wider. The difference between A and B is held by the trim on B instead, and Q at the five corners spans 0.699
to 0.732 on the core alone against 0.685 to 0.724 before (signoff/pending, r11_node_wiring).

Drawing the redrawn core
------------------------

Four faults came up while the new rows were drawn, each caught by ``signoff run signoff/kolgmc_core.toml
--only lvs,drc``:

- LVS shorted G1's A to cascode sources: G1's INN shares OUTP's quiet rail, and the quad's gates rose to it
  through the cascode row's drops, whose columns lie on another pitch. OUTP is now the lowest upper rail of
  that channel, so the risers stop below every cascode drop.
- Two via pads landed 0.14 um apart on that same rail (a riser beside a drop), a metal spacing error on one
  net. The drop routine now joins the pads of two drops that land within 0.8 um on one rail.
- Latch-up spacing (LU.2, LU.3) failed in G1, whose doubled copies and tails were single instances of 16
  and 8 fingers, over 15 um from a tap. They are drawn as two instances of G's cells with a tap between
  every cell of those rows.
- A quad of nine or eleven slices in two point-symmetric rows gave each device the wrong unit count (LVS
  widths 27 against 33 um), which led to the odd-count rows above.

V_S's capacitance and the quad well
-----------------------------------

Each quad is now two rows in a p-well drawn tight around them, with only the middle channel inside it, the
followers in their own wells below, and the mirrors and cascodes right above it, next to the ports. The
extracted capacitors on V_S fell from 760 to 441 fF for G2 and G3 and from 1068 to 706 fF for G1, whose
quad has eleven slices.

PMOS mirror units at L = 2 um
-----------------------------

On the schematic core with equal capacitors (eight 219 fF units on each node, 150 fF of wiring estimated on
each, the 7:5 ratio; 16 seeds at tt, Q at the core bench's lowest NLS current, where fo is about 3.4 MHz),
mirror units of w = 5 um and l = 2 um at the same overdrive raised Q from 0.771 to 0.827 at tt and
from 0.786 to 0.868 at ff_cold, so Q's spread over the corners doubled. With mismatch left only on the mirror
units, the spread of Q at the lowest current fell from a sigma of 0.0185 to 0.0157: the same draws moved Q by
about 0.8 times as much, not by half. The mirror units stay at w = 2.5 um and l = 1 um.

Q's spread by device group
--------------------------

With mismatch left on one group at a time (every other device given a mult of 1e8, which enters only the
kit's mismatch term), 16 seeds at tt on the same schematic core gave these sigmas of Q at the lowest
current: V_S pairs 0.0187, PMOS mirror units 0.0185, loop mirror 0.0146, cascodes 0.0083,
followers and their copies 0.0072, quads 0.0063, and under 0.002 for the tails, sinks and cascode bias.

Larger V_S pairs and loop mirror
--------------------------------

- Attempt 1: V_S pairs at w = 28 um, l = 2.8 um and the loop mirror at w = 34 um, l = 2.8 um in G (twice the
  area at the same density), and twice that in G1. On the schematic core with six and nine slices, the sigma
  of Q over 16 seeds at the lowest current fell from 0.036 to 0.029, and the trim bench's 30 seeds at each of
  tt, ss_hot and ff_cold held Q inside its limits. But the pairs' gates sit on V_S and the loop mirror on DM:
  drawn, with 220 fF and 5 kOhm in each loop, the V_S loop's margin was 48 to 53 degrees in G and 25 to 43
  degrees in G1, and with the loops slowed to keep margin THD at ff_cold was -35.8 to -36.5 dB.
- Attempt 2, kept: G's pairs and loop mirror at their earlier sizes (w = 20 um and 24 um, l = 2 um), G1's at
  twice the width and current, with G1's followers, copies and tails. With the lighter V_S, G's margin rose to
  59 to 64 degrees at the same Miller capacitor, which left room to make the loop faster.

V_S loop after the redraw
-------------------------

The vsloop bench now keeps the opened gates on V_S: a voltage source in series with the feedback pair's gates
and a current source into them give two return ratios, and the loop gain is (Tv Ti - 1)/(Tv + Ti + 2)
(Middlebrook's double injection). On the earlier core at tt this read 47.6 degrees where the voltage
injection alone read 48.8.

G1's margin fell at code 31 at the cold corners, where its loop crosses unity above 200 MHz and its zero
resistor lifts the gain there: with 820 fF it was 27 degrees at ff_cold with 5 kOhm, 40 with 2.5 kOhm and 46
with about 1.9 kOhm. Over the variants below (Miller capacitor side and zero length for G, then for G1, the
cascode bias's triode width, the cascode width), the worst margin and THD went as follows:

- G 220 fF and 5 kOhm, G1 440 fF and 2.5 kOhm: G 59 to 64 degrees, G1 47 to 58; THD -36.5 dB at ff_cold,
  -37.9 at ss_hot.
- G 150 fF, G1 300 fF: G 53 to 58, G1 45 to 50; THD -37.2 and -38.0 dB.
- G 110 fF, G1 220 fF: G 49 to 53, G1 40 to 44; THD -37.6 and -38.1 dB.
- With the 15 um cascodes of the next note, G 150 fF with about 4.6 kOhm, G1 about 520 fF with about
  1.5 kOhm (l = 0.6 um; at l = 0.5 um Magic's rules flag the generator's resistor): G 52.4 to 57.4 degrees,
  G1 over 56, the slowest loop at the best code crossing unity at 45.5 (ff_cold) to 70.3 MHz (ss_hot).

THD with the higher gain
------------------------

All of the second harmonic arises at B (INS -68 dB, OUT and B within 0.1 dB of each other). At ss_hot, with
5 um cascodes, the headroom bench found G2's output cascode 0.25 V short of saturation over B's +-0.3 V; at
ff_cold the mirror's own VSD is short. The triode device of the cascode bias (xm27) trades the two: at w = 0.75, 0.84 and 0.95 um
THD was -38.4, -37.6 and -36.7 dB at ff_cold and -37.4, -38.1 and -38.9 dB at ss_hot (110 fF Miller
capacitor). A wider cascode (w = 15 um per slice, units of 7.5 um) needs less Vdsat, which gives B room at
ss_hot without starving the mirror at ff_cold: with xm27 at 0.95 um, -38.7 dB at ff_cold and -40.4 dB at
ss_hot. The design keeps the 15 um cascodes, xm27 at 0.9 um and the compensation above. With the code map
probed again on this core (Code map after the redraw, below), THD is -45.5, -38.6, -41.0, -39.4 and -47.7 dB at
tt, ss_hot, ss_cold, ff_cold and fs_hot. The margin at ss_hot is 0.6 dB; the input's DC range and the sf skew
(design review R14 and R15) take the rest of it.

Code map after the redraw
-------------------------

The redrawn core moved fo at a fixed code by a few percent, so the map was probed again (``make probe``) and
the taps placed on the new curves by spice/gen_dac.py with the same spare rules. The largest step is 5.25 %
(ss_cold), and code 0 at ff_cold is 9.23 MHz and code 31 at ss_hot 10.68 MHz. Over the 30 seeds of
q_high_mismatch_ends at ff_cold, seed 30 moves its whole map up by 13 % (code 0 at 10.43 MHz), so its best
code lies above the window. The fo row over mismatch judges five seeds at each end corner and holds (9.76
to 10.21 MHz), but the map's spare at the fast end does not cover that seed (signoff/pending,
fo_spare_mismatch).

Crossing runs after the redraw
------------------------------

``make crossings`` on the redrawn core (Crossing runs note): every V_S loop holds 52 degrees or more, and
ff_cold with R and C high, which missed at 42.1 degrees before, now has 55.4. THD misses at sf_hot (-33.1 dB)
and at ss with R and C low at -40 C (-37.5 dB), where the best code (9) runs the quads at low overdrive and
B's swing is the redraw's 12 % larger one. Flatness at ff_cold with R and C high is 0.150 dB. These stay on
the pending list (corner_crossings) for the common-mode rework of the design review's R14 and R15.

Common mode, bias noise and the input's DC range
================================================

The notes below come from the review of the drawn core's R14 to R16: THD with IN's DC level 50 mV either side
of VDD/2, the sf skew, and the noise of the bias and tuning chains. Unless a note says otherwise, each figure
is from ``signoff sim`` of one bench at one corner on the extracted core, with the change made in a copy of the
project; the copies are not kept.

The table sets the design before this rework (the sign-off run of commit 776d7ed, and for THD off VDD/2 the
thd bench on a copy of commit 4fc4785, whose circuit is the same) beside the one after it (the sign-off run of
commit 8b2656a), both with the core drawn and extracted. Each corner's figures are given in the order tt,
ss_hot, ss_cold, ff_cold, fs_hot. The noise before had a noiseless bias source, and after has the transistor
source.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - THD at VDD/2 (dB)
     - -45.5, -38.6, -41.0, -39.4, -47.7
     - -48.2, -44.8, -45.9, -41.0, -47.7
   * - THD with IN 50 mV below VDD/2 (dB)
     - -44.5, -45.3, -40.0, -37.9, -44.9
     - -46.6, -48.0, -43.4, -39.4, -48.6
   * - THD with IN 50 mV above VDD/2 (dB)
     - -46.3, -35.1, -41.7, -40.7, -45.9
     - -49.2, -40.3, -47.9, -42.5, -42.9
   * - THD at the crossings sf_hot and ss with R and C low at -40 C (dB)
     - -33.1, -37.5
     - -47.3, -42.6
   * - Common mode at the best code (V)
     - 2.18, 2.04, 2.04, 2.31, 1.89
     - 1.98, 1.90, 1.78, 2.05, 1.91
   * - Output noise (uVrms)
     - 222, 237, 183, 195, 238
     - 186, 198, 154, 166, 201
   * - Noise of kolgmc_bias, of the tuning chain (DAC, vcbuf, itune) at ss_hot (uVrms)
     - 111, 96
     - 40, 38
   * - Noise of the input chain, of the VCM chain at ss_hot (uVrms)
     - 44, 34
     - 59, 26
   * - Supply current at tt (mA)
     - 3.46 (each level-shift chain 0.74)
     - 3.79 (input chain 1.30, VCM replica 0.33)
   * - fo's coefficients at tt's best code, -40 to 85 C and 3.0 to 3.6 V (transistors)
     - -0.547 %/K, +49.1 %/V (make drift on commit ea4f268)
     - -0.550 %/K, +49.2 %/V (make drift on commit 8b2656a)
   * - INS against IN, worst flatness to 20 MHz (dB)
     - 0.095, 0.105, 0.093, 0.179, 0.114
     - 0.078, 0.070, 0.071, 0.1004, 0.082

Output noise by block, 10 kHz to 20 MHz (uVrms), before and after, each from the noise bench's shares. The
runs before are of commit 4fc4785 with the noise bench's shares added and a noiseless IBIAS; those after are
the sign-off run of commit 8b2656a with the transistor bias source.

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - fs_hot
   * - total
     - 222, 186
     - 237, 198
     - 183, 154
     - 195, 166
     - 238, 201
   * - biquad (G1, G2, G3)
     - 165, 165
     - 173, 173
     - 135, 136
     - 148, 149
     - 174, 174
   * - kolgmc_bias
     - 104, 37
     - 111, 40
     - 89, 30
     - 92, 34
     - 111, 38
   * - kolgmc_dac
     - 38, 1
     - 45, 2
     - 33, 1
     - 27, 1
     - 45, 2
   * - kolgmc_vcbuf
     - 58, 2
     - 68, 2
     - 44, 1
     - 44, 2
     - 67, 2
   * - kolgmc_itune
     - 47, 34
     - 50, 38
     - 38, 28
     - 41, 29
     - 49, 38
   * - input level shift (kolgmc_inshift)
     - 39, 51
     - 44, 59
     - 31, 45
     - 32, 41
     - 46, 67
   * - VCM chain (kolgmc_vcm, and the second kolgmc_inshift before)
     - 31, 25
     - 34, 26
     - 25, 22
     - 28, 23
     - 34, 27
   * - kolgmc_outbuf
     - 34, 34
     - 38, 38
     - 28, 28
     - 29, 29
     - 39, 39
   * - bias source and 1 kOhm (fixture)
     - 20, 22
     - 22, 23
     - 18, 19
     - 18, 20
     - 22, 23

Where the common mode must sit
------------------------------

In a copy of the project both level shifts were replaced by behavioural sources (INS = IN + dx, VCM = VDD/2 +
dx), so that the internal common mode could be set by hand. THD (dB) of the thd bench, with xm27 at 0.9 um:

.. list-table::
   :header-rows: 1

   * - Corner, IN's offset
     - Common mode (V) and THD (dB)
   * - ss_hot, +50 mV
     - 1.85: -46.0, 1.875: -44.9, 1.95: -38.7, 2.05: -34.4
   * - ss_hot, -50 mV
     - 1.75: -34.6, 1.85: -41.8, 1.875: -43.3
   * - fs_hot, +50 mV and -50 mV
     - 1.85: -47.3 and -42.9, 1.875: -46.4 and -43.1
   * - sf_hot, +50 mV and -50 mV
     - 1.75: -47.9 and -41.3, 1.875: -44.7 and -47.1
   * - tt, +50 mV and -50 mV
     - 1.98: -48.5 and -45.1
   * - ss_cold, -50 mV
     - 1.77: -39.3, 1.90: -39.9
   * - ff_cold, -50 mV
     - 1.70: -38.2, 2.07: -37.5, 2.30: -37.8

At ss_hot the window for -38 dB at both offsets is about 1.82 to 1.93 V, and the old level shift put the common
mode at 2.04 V there (D = VSG(p) - VGS(n) = 0.54 V). At sf_hot, where the PMOS is slow, it sat higher still.
The hot corners want D near 0.37 V whatever the skew, tt about 0.33 V and the cold corners less. At ff_cold and
ss_cold, IN 50 mV low costs THD at every common mode (Cold corners below VDD/2, below).

A level shift of two NMOS overdrives
------------------------------------

kolgmc_inshift is now an NMOS follower (xmfa to xmfd) that drops IN by one VGS and a diode-connected NMOS
(xmda to xmdd) that lifts NS by another, both in one isolated p-well with the bulk on NS. The thresholds cancel, so D is the
difference of the two overdrives. It follows 1/sqrt(mobility), which rises with temperature as the NMOS
stack's needs do, and it no longer moves with the PMOS corner. On a deck of the chain alone (IN at VDD/2 through
1 kOhm, 0.5 pF on OUT), D is 0.33, 0.40, 0.28, 0.25 and 0.41 V at tt, ss_hot, ss_cold, ff_cold and fs_hot.

kolgmc_vcm's replica is the same chain at a quarter of the currents, driven from the divider, so INS - VCM
is only mismatch. Its output reaches VCM through about 5 kOhm into 40 pF.

The first replica had every device at a quarter of the input chain's width. With no mismatch, the trim bench
then printed INS - VCM of -3.9, -5.8, -3.7, -2.1 and -5.1 mV at tt, ss_hot, ss_cold, ff_cold and fs_hot,
because the narrower devices fall in other bins of the kit's models. Every device of the input chain is now
four instances of the replica's unit, and on a deck of the two chains alone INS - VCM is within 11 nV at every
corner.

The first NMOS shift peaked IN
------------------------------

The first cut used a follower of w = 960 um, l = 2 um at 300 uA, a diode at 600 uA and a 900 uA sink of
l = 2 um (w = 1080 um, which the kit's model bins reject above 1000 um, so it had to be split in two). The
trim bench gave INS against IN a droop of 0.49 dB at 20 MHz at ff_cold (0.18 dB with the old chain). IN itself
peaked by 0.68 dB at 20 MHz on the chain alone at ss_hot: the follower's large Cgs, against NS's lag behind a
heavy load (the sink's drain and the p-well), gives IN a negative conductance. Shorter and smaller devices fix
it: the follower at l = 1 um, the sink at l = 1 um, and each local diode at 200 uA, a third of the largest
copy. With the sink small, a wider follower helps again (its gm against NS's load): at w = 640, 800 and
960 um the trim bench's flatness at ff_cold was 0.106, 0.102 and 0.098 dB with VCM's first filter (VCM's
noise, below), and 0.1004 dB in the sign-off run with the one kept. At 960 um, INS against IN on the
chain alone is within 0.15 dB at 20 MHz at every corner, against 0.20 dB with the old chain (ss_hot), and INS
against the source rises by at most 0.05 dB.

A short sink moved the follower's current
-----------------------------------------

With the sink at l = 0.5 um, THD at ss_cold with IN 50 mV low was -32.2 dB. The follower's current is the sink's
900 uA less the diode's 600 uA, so the sink's output conductance, as NS swings, moves it three times as much
in proportion, and the follower's VGS with it. At l = 1 um the same case gives -45.7 dB. The short sink also
raised the input chain's noise share to 139 uVrms at ss_hot, most of it the flicker noise of the local NMOS
diode that the sink copies 4.5 times.

Cold corners below VDD/2
------------------------

At ff_cold, IN 50 mV low gives -37.5 to -38.2 dB at any common mode (table above), almost all HD2. B then sits
79 mV below VCM, and G3's VCM-side devices carry up to four times their current at B's trough. That current
runs through G3's mirror xm7 and xm8, whose VSD the cascode bias holds at about 1.65 of their Vdsat at rest.
The triode device of the cascode bias (xm27) sets that ratio, and the lower common mode at the hot corners gave
B room to spend on it. With the first cut of the new level shift:

- xm27 at 0.9 um: -38.9 dB at ff_cold with IN 50 mV low, -45.7 dB at ss_hot with IN 50 mV high.
- xm27 at 0.7 um: -39.8 and -39.4 dB.
- xm27 at 0.8 um, kept: -39.3 and -42.4 dB.

VCM's noise
-----------

The quarter-size replica doubled its devices' noise against the old full-size chain: VCM's share rose from
17 to 64 uVrms at ss_hot. VCM carries no DC current, so the replica reaches it through a resistor into a
capacitor, and the local NMOS diodes of both chains run at l = 2 um for their flicker noise.

- Attempt 1: 50 kOhm into 20 pF. At ss_hot the total fell from 215 to 202 uVrms, with VCM's share at
  22 uVrms and the input chain's at 70. But below the filter's corner VCM is a soft node, and G2's and
  G3's V_S loops closed a second path through it (the quads' and followers' gates on VCM): their loop gain
  rose to 413 near 220 kHz and its phase turned a whole way round there, so the vsloop bench read 413
  degrees for them at most codes. The true margin at the crossing was 53.8 degrees (tt, code 17), while
  the bench's worst figure came from another loop. With 20 kOhm the loop gain still peaked at 1640 near
  300 kHz and with 10 kOhm at 430.
- Attempt 2: a diode of l = 4 um gave 204 uVrms, because the mirror ratio across lengths lowered the
  follower's current.
- Attempt 3, kept: about 5 kOhm into 40 pF, a corner near 800 kHz; the loop gain of G2's V_S loop then
  falls smoothly (a bump to 281 near 100 kHz) with 53.9 degrees at tt, code 17. The phase margin routine
  now fails a loop whose phase turns past a whole way round below unity gain.
Filtered bias lines
-------------------

kolgmc_bias now filters its NMOS and PMOS references, through about 50 kOhm into 20 pF each, ahead of the
legs to the vcbuf, the two level shifts and the output buffer, every leg behind its own cascode, so no
consumer's signal reaches a filtered node. The start-up chain of the wide-swing cascode bias stays on the
unfiltered diodes. kolgmc_itune filters the gate of its NLS copy in the same way, which takes out the noise of
the DAC, the vcbuf, M11 and the mirror's diode together; NLS itself stays a low-impedance diode node, and
nothing was added inside the vcbuf's loop. The fixture's IBIAS comes from a cascoded PMOS mirror of an ideal
10 uA reference, so the bench's bias carries a transistor source's noise.

- The first fixture put the ideal reference on the mirror's diode node, not below the cascode's gate
  resistor, so the cascode gate equalled the diode's and the reference device sat in triode (VSD 0.1 V). The
  operating point showed it, and the reference moved below the resistor.
- The 20 pF capacitors charge from 10 uA and from I11, so the bias settles in about 5 us after the supply ramp
  instead of 2 us; at 12 us, when the main bench starts to measure, the filtered gates are within 2.5 mV.
- With the filters' corners above 10 kHz, a filter's own noise in the band is its kT/C whatever the
  resistor, and a corner below 10 kHz would need a time constant longer than the main bench's start-up.
- The capacitors are MIM, not MOS, because the kit gives a fully-on nfet at VDS = 0 a negative thermal noise
  in .noise.

Room at both ends of the code map
=================================

The notes below come from the design review's R19. The spreads are 30 seeds of the drift bench at one code
(``signoff sim records/kolgmc_records.toml drift --at fixed_code=N --samples 30``) on the extracted core, code 0
at ff_cold and code 31 at ss_hot and fs_hot. We judge each end by its mean and sigma. Code 0's mean plus 4.5
sigma must stay at or below 10.3 MHz, and code 31's mean less 4.5 sigma at or above 9.7 MHz.

Code 0 at ff_cold spread by 4.5 %
---------------------------------

Before the change code 0 at ff_cold gave 9.03 MHz with sigma 0.405 MHz, so the mean plus 4.5 sigma reached
10.86 MHz. Code 31 was already inside its goal, with 10.06 MHz at ss_hot and 9.93 MHz at fs_hot for the mean
less 4.5 sigma. To find what moves code 0 we ran an operating point per seed at code 0 and fitted log fo
against the buffer's offset (VC - VCRAW) and the tuning mirror's copy error.

- The VC buffer's offset had a sigma of 5.0 mV and moved fo by 0.72 % per mV, which is 3.6 % of fo. Its 10/1
  pair gives about 3.8 mV of that by the kit's matching constants. Its 4/2 NMOS load gives about 2.2 mV,
  because the load's gm is half the pair's at this bias.
- The mirror xmpd/xmpo copied I11 with a sigma of 2.7 %, which is 1.6 % of fo.
- The rest, about 2.5 %, follows V(NLS) and lies downstream of it, in the follower sinks and the core's
  transconductors.

We made the pair 40/4 (W/L 10 kept, 160 um2 a device), the load 10/5 with xmdrv at 60/5 to keep the 6:1
current ratio, and the mirror 60/6. Code 0 at ff_cold now spreads by 2.8 % (0.248 MHz) on the old map, and
code 31 spreads by 0.8 % at ss_hot and fs_hot.

The buffer's phase margin fell from 93 to 63 degrees at ff_cold. The feedback gates add about 0.5 pF to VC and
xmdrv's gate about 0.5 pF to the first stage's output, which by our estimate moves the output pole from about
50 to about 19 MHz at tt. The unity-gain frequency went from 4.8 to 3.3 MHz at tt. The tail keeps 0.39 V above
its Vdsat at ss_cold and code 31.

Taps placed for the new spread
------------------------------

We ran the steps of ``make probe`` on the new sizes, three trim runs at a time, and placed the taps with 9 %
below the window at ff_cold and 0.5 % above it at the slow corners. Code 0 at ff_cold is then 8.87 MHz
nominally, and code 31 is 10.40 MHz at ss_hot and fs_hot. The largest step is 5.37 % (ss_cold). Over 30
seeds code 0 at ff_cold gives 8.83 MHz with sigma 0.249 MHz (worst 9.38 MHz), so the mean plus 4.5 sigma is
9.95 MHz. Code 31 gives 10.39 MHz with sigma 0.085 MHz at ss_hot and 10.40 MHz with sigma 0.089 MHz at
fs_hot, so the mean less 4.5 sigma is 10.00 MHz at both. The seeds' mean at code 0 sits 0.4 to 0.8 % below the
nominal curve, which the spare includes.

A second draw of 30 seeds (``--seed 2``) spreads code 0 at ff_cold wider, 8.95 MHz with sigma 0.311 MHz and
the worst seed at 9.70 MHz, so its mean plus 4.5 sigma is 10.35 MHz. That draw misses the goal by 0.05 MHz. One
more percent of spare at the fast end would cover it. With 10 % below the window, though, the same 5.3 % steps
put code 31 at ss_hot at 10.30 MHz, on the edge of the nominal span row, so we kept 9 %.

The supply current at tt went from 3.79 to 3.84 mA, since tt's best code is now code 18 at 10.09 MHz, where
the tuning current is higher.

A deck run outside signoff drew other mismatch
----------------------------------------------

Our first fit took each seed's deck from the run folder and ran it with plain ngspice. Its offsets did not
follow fo at all. The mismatch draws were different for the same seed, because signoff's own ``.spiceinit``
sets ``ngbehavior=hsa``, and without it ngspice reads the kit's cards in another mode. We point
``SPICE_USERINIT_DIR`` at the run's ``spice`` folder before running such a deck, and the draws then match.
Tracking mode
=============

The loop and its reference
--------------------------

With TRACK high, kolgmc_track sets VC by a loop instead of the DAC. A master of two of G's unit slices
(kolgmc_botam, typed out by gen_bota.py from the same slice) sees I_R times R(tap) across its inputs, and an
integrator on its output X balances its output current against I_CMP. The loop holds G = I_CMP / (I_R R), and
with I_CMP equal to I_R that is 1 / R(tap): fo then follows 1 / (R C) and the code trims R C alone. We chose the
master over a constant-gm reference into the follower sinks because the master is built of the slices it
stands for, with the same followers, V_S loop and mirrors, so it matches G itself rather than one device's gm.
The string is res_high_po in pieces of l = 0.5 um, tapped in equal ratios of 2.8 % from 13.19 kOhm (code 31)
to 31.05 kOhm (code 0), behind the DAC's own kind of tap tree. The master's copy of the tuning current comes from
the tuning mirror's diode ahead of its filter, so the filter's pole stays outside the loop. The figures
below are from the schematic with the core extracted, at tt unless stated.

- The reference's temperature coefficient. In the kit's active model res_high_po's heads have no temperature
  coefficient and its body has +0.514e-3/K, so the shortest pieces, whose heads carry the largest share, give
  +0.22 to +0.24e-3/K. There is no resistor of opposite sign to mix in: res_xhigh_po's body coefficient (-2.5e-3/K in
  its card) is lost in ngspice, because the body is a voltage-dependent resistor, and a mix that looked flat in
  simulation would not be flat on silicon. Three xhigh pieces showed it (195.3, 196.6 and 193.0 Ohm at -40, 27
  and 85 C, heads only).
- The first cut drove VC from X through an NMOS source follower. X then sat at a fixed level while the master's
  mirror gates sit one PMOS VSG below VDD, so the quads on the two sides of OUTN saw VDS differing by 0.1 to
  0.7 V with the supply, and fo moved by 1.6 % from 3.0 to 3.6 V. VC now comes from a PMOS common-source stage
  into an NMOS diode, with X one PMOS VSG below VDD like the mirror gates, and the master's inputs swapped so
  that the loop keeps its sign. fo moves by 0.2 to 0.4 % over the supply range.
- I_R was first a PMOS copy behind a cascode and I_CMP an NMOS copy of a PMOS copy. Their drain voltages
  differed by 1.8 V and the ratio was off by about 9 % (four codes). Both are now NMOS copies of one diode
  behind one cascode bias (two stacked diodes at the copies' density), and the string hangs from a PMOS diode.
- That PMOS diode at 10/2 put the string 1.34 V below VDD, and at ss_hot and 3.0 V the master's followers ran
  out of room: fo at the trimmed code rose by 6.5 %. It is now 80/2.
- With the supply effect gone, fo at a fixed code still fell by about 0.39e-3/K (+2.8 % at -40 C, -2.4 % at
  85 C), the string's +0.23e-3/K and Q falling with temperature. A beta multiplier, whose current rises with
  temperature as 1 / (mu R^2), now adds 1.7 uA to I_CMP's 10 uA, and G rises with temperature by as much. Its
  start-up device pulls the PMOS diode down while the multiplier rests, and the settle bench starts it from
  rest at every TRACK rise. The drift at the trimmed code fell to -0.3 to +0.9 % over -40 to 85 C and 3.0 to
  3.6 V at the five corners, and fo_track_drift, which also counts the half step, reads 0.70 to 1.56 % (the
  sign-off run of .ci/run, extracted core).
- The master first ran its V_S pairs' tails at G's current, and the tracking mode cost 0.37 mA more than the
  DAC mode. Its V_S loop only has to follow the tracking loop, so the tails run at half, and the followers and
  their NLS copies at half size and current; the rise is 0.21 mA at tt, and 0.23 mA once the master's copy
  of the tuning current became a full copy of the 60/6 mirror for its match.
- The R and C spread and the steps. Without mismatch the best code ran from 4 (ff_cold) to 28 (fs_hot) with
  steps of 2.2 %, but over 30 seeds at ff_cold the best code spread from 0 to 9 (sigma 2.3 codes, about 5 % of
  fo), and one seed trimmed at code 0. A deck with mismatch in one block at a time (plain ngspice, whose draws differ from
  signoff's) put most of one die's shift in the core's transconductors, whose overdrive is lowest at ff_cold, and little in the loop. The steps are
  now 2.8 %, the most that keeps fo within 10 MHz +-1.5 % at the best code, and the best code runs from 6
  (ff_cold) to 25 (fs_hot) with six codes to spare at each end. At ss_cold the lowest codes step by up to
  4.6 %, where the master's input reaches 0.31 V at its lowest overdrive; the best codes there lie above 20.

Mismatch draws and the tracking block
-------------------------------------

ngspice draws each device's mismatch in the order it expands the netlist, so a seed means the same die only
while the devices ahead of a change stay in place. The tracking leg first sat among kolgmc_bias's legs and
kolgmc_track ahead of the VC buffer, and every later device drew anew. On that draw q_high_mismatch read
0.780 at tt and q_high_mismatch_ends 0.786 at ff_cold, both at code 0 of seed 29, against 0.7777; the same die
had given 0.718 before. The tracking leg is now a cell of its own (kolgmc_biasleg, the bias block's gate lines
NG and NC brought out to it), and kolgmc_top places it and kolgmc_track after every other block. A deck run at
seed 29 gives the old draw back to four digits (4.292 MHz and Q 0.718 at code 0, tt). The other draw stays on
the pending list: Q's room over mismatch at code 0 is thin, which design review R18 traces to Q resting on
the transconductors' lag.

Sign-off time
-------------

With the tracking mode's rows the clean-clone sign-off took 48.1 to 48.5 minutes on 8 cores, over the 45 that
we allow. About 40 % of the spec check was the trim bench over 90 mismatch seeds, 32 AC sweeps each, and most
of an AC sweep's time went into ngspice's Sparse 1.3 solver on the extracted core's parasitics. With KLU as
the solver a trim deck takes half the time and its responses move by less than 3e-7, and the sign-off took
32.5 minutes (Run times). KLU has no noise analysis in ngspice, so each deck with a .noise line switches
back to Sparse 1.3 ahead of it.
