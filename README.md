# kolgmc

kolgmc is a tunable 10 MHz second-order gm-C lowpass for SKY130's 5 V devices (nfet/pfet_g5v0d10v5). It is
the channel-select and anti-alias filter in front of a receiver's baseband ADC. It runs from 3.0 to 3.6 V over
-40 to 85 C, takes a single-ended input at mid-rail through 1 kOhm, a 10 uA bench bias current and a 5-bit fo
trim code, and drives the ADC's sampling network (500 Ohm in series with 1 pF) through a source follower.

The filter is a biquad of three balanced-output transconductors (BOTAs) and two grounded MIM capacitors. Each
BOTA linearises a saturated NMOS quad by driving its common source with a generated V_S that tracks the input
sum, so that its transconductance is G = 2 K1 (VC - VT). All three share one tuning voltage VC. C1 and C2 are
twelve equal MIM units each, and Q is set by the slice ratio: G1 is eleven unit slices against G's seven, which
centres Q at 0.707 against the transconductors' excess phase, with a 171 fF trim on B (7.5 % of its MIM) for
the extra load that node A carries. Q does not move with the code. The core (G1, G2, G3, C1, C2) is drawn,
with the capacitor array between the transconductors, and every filter bench simulates its extracted netlist.

```
 T[4:0] --> dac --VCRAW--> track --VCSEL--> vcbuf --VC--> itune --NLS--> follower sinks of G1, G2, G3
 TRACK, T[4:0] ----------> track (master, string, loop) <--PTUNE-- itune
 IBIAS  --> bias (filtered references) --> one cascoded current leg each to vcbuf, inshift, vcm, outbuf and track
 vcm: VDD/2 divider --> quarter-size replica of inshift --5 kOhm--> VCM (40 pF) --> V2 of G2 and G3

 IN --1k--> inshift --INS--> G1 (V1 = INS, V2 = A) --OUTP--> A --+-- C1 to VSS
                                                                  +--> G2 (V1 = A, V2 = VCM) --OUTP--> B --+-- C2 to VSS
                                                    A <--OUTN-- G3 (V1 = B, V2 = VCM) <--------------------+
                                                                                                           +--> outbuf --> OUT
```

## Results

Each cell gives two figures. The first is from `signoff run signoff/kolgmc.toml` and `signoff run
signoff/kolgmc_core.toml` on the tree of commit 8b2656a: the whole filter simulated with the core (G1, G2,
G3, C1, C2) drawn and extracted by Magic, wiring and well junctions included, and every other block as
schematic with its junction and wire-load estimates. The second, in brackets, is the design before the level
shift and bias rework of the review's R14 to R16, from the sign-off run on the tree of commit 776d7ed; its
THD with IN 50 mV off VDD/2 comes from the thd bench run on a copy of commit 4fc4785 (design notes, Common mode,
bias noise and the input's DC range). The two model rows come from the model bench of the same sign-off run.

| row | limit | tt | ss_hot | ss_cold | ff_cold | fs_hot | status |
|---|---|---|---|---|---|---|---|
| fo at the best code (MHz) | 9.7 to 10.3 | 9.90 (9.96) | 10.23 (10.22) | 10.01 (10.04) | 10.05 (10.14) | 10.14 (10.21) | met |
| fo at code 0 (MHz) | 9.7 or less | 4.45 (4.49) | 2.46 (2.48) | 4.43 (4.46) | 9.14 (9.23) | 2.31 (2.34) | met |
| fo at code 31 (MHz) | 10.3 or more | 19.07 (18.80) | 10.72 (10.68) | 20.84 (20.13) | 37.26 (35.67) | 10.66 (10.73) | met |
| lowest Q over 32 codes | 0.6363 or more | 0.703 (0.703) | 0.693 (0.696) | 0.697 (0.692) | 0.710 (0.700) | 0.692 (0.696) | met |
| highest Q over 32 codes | 0.7777 or less | 0.711 (0.717) | 0.698 (0.704) | 0.714 (0.710) | 0.727 (0.733) | 0.698 (0.704) | met |
| Q over 30 mismatch seeds, every code | 0.6363 to 0.7777 | 0.674 to 0.750 (0.697 to 0.764) | 0.658 to 0.738 (0.683 to 0.752) | | 0.696 to 0.763 (0.696 to 0.774) | | met |
| fo at the best code, 5 seeds each at ss_hot and ff_cold (MHz) | 9.7 to 10.3 | | 9.79 to 10.18 (9.77 to 10.13) | | 9.89 to 10.14 (9.76 to 10.21) | | met |
| THD, 400 mVpp at 2 MHz (dB) | -38 or less | -48.2 (-45.5) | -44.8 (-38.6) | -45.9 (-41.0) | -41.0 (-39.4) | -47.7 (-47.7) | met |
| project: THD with IN at VDD/2 - 50 mV, + 50 mV (dB) | -38 or less | -46.6, -49.2 (-44.5, -46.3) | -48.0, -40.3 (-45.3, -35.1) | -43.4, -47.9 (-40.0, -41.7) | -39.4, -42.5 (-37.9, -40.7) | -48.6, -42.9 (-44.9, -45.9) | met |
| output noise, 10 kHz to 20 MHz (uVrms) | 300 or less | 186 (222) | 198 (237) | 154 (183) | 166 (195) | 201 (238) | met |
| supply current at 3.3 V (mA) | 4 or less | 3.79 (3.46) | | | | | met |
| vcbuf phase margin, codes 0, 15, 31 (deg) | 55 or more | 93.7 (93.7) | 95.3 (95.0) | 103.7 (103.4) | 93.4 (93.3) | 95.1 (95.1) | met |
| V_S loop phase margin, codes 0, 15, 31 and best (deg) | 45 or more | 53.8 (53.2) | 54.8 (54.3) | 57.9 (57.4) | 53.2 (52.4) | 54.6 (54.2) | met |
| V_S loop unity gain at the best code, slowest transconductor (MHz) | 100 or more (design review, DR7) | 56.2 (56.8) | 69.4 (70.3) | 57.2 (57.7) | 45.1 (45.5) | 68.9 (68.4) | below target, pending |
| main: gain at 1 MHz less gain at 30 MHz (dB) | 18 to 20.5 at tt, 17 to 21.5 | 18.92 (19.10) | 18.05 (18.42) | 18.60 (18.77) | 19.23 (19.28) | 18.17 (18.46) | met |
| core Q, drawn core extracted (kolgmc_core) | 0.6363 to 0.7777 | 0.713 (0.713) | 0.699 (0.699) | 0.705 (0.705) | 0.732 (0.732) | 0.701 (0.701) | met |
| model fo against transistors (%) | 3 or less | 0.00 | 0.15 | 0.06 | 0.56 | 0.25 | met (model) |
| project: model's Q | 0.6363 to 0.7777 | 0.702 | 0.692 | 0.696 | 0.715 | 0.691 | met (model) |
| project: largest code step (%) | 5.5 or less | 4.98 (4.93) | 5.09 (5.07) | 5.30 (5.25) | 4.87 (4.82) | 5.26 (5.23) | met |
| project: smallest code step (%) | 0.5 or more | 4.60 (3.92) | 4.35 (4.31) | 4.66 (3.77) | 4.38 (2.75) | 4.49 (4.45) | met |
| project: buffer flatness to 20 MHz (dB) | 0.1 or less | 0.078 (0.095) | 0.070 (0.105) | 0.071 (0.093) | 0.1004 (0.179) | 0.082 (0.114) | missed at ff_cold, pending |
| stretch: THD (dB) | -46 or less | -48.2 | -44.8 | -45.9 | -41.0 | -47.7 | missed at three corners |
| stretch: span at tt (MHz) | 7 or less and 14 or more | 4.45 to 19.07 | | | | | met |

The input level shift is an NMOS follower and a diode-connected NMOS in one p-well, so the shift D is the
difference of two overdrives with no threshold in it. It rises with temperature, as the NMOS stack's needs do,
and no longer rises where the PMOS is slow, which put the common mode too high at ss_hot and sf_hot. The
common mode now sits 0.25 to 0.41 V above VDD/2, and THD holds -38 dB with IN's DC level anywhere within 50 mV
of VDD/2 at every corner (the project row thd_input_dc), and at VDD/2 at every crossing run. VCM comes from a
quarter-size replica of that chain, built of the same unit devices, so INS - VCM is within 0.3 mV with no
mismatch (sigma 4.1 mV over 90 seeds). The bias block and the tuning mirror filter their reference gates
behind cascodes, and the benches' IBIAS comes from a transistor mirror with its noise. The output noise is 154
to 201 uVrms, against 183 to 238 uVrms before with a noiseless IBIAS. The supply current rises to 3.79 mA: the
input chain runs at 1.3 mA, and the VCM replica at 0.33 mA against the old chain's 0.74 mA. The cascode bias's
triode device went from 0.9 to 0.8 um for G3's mirror at ff_cold, where THD with IN 50 mV low is the tightest
point (-39.4 dB). The drawn core is 712 by 229 um (162,780 um2), with zero DRC errors in Magic's rules and the
kit's KLayout deck and an LVS match. The three planted faults are caught: a vcbuf Miller capacitor drawn as
one unit (vcbuf_pm), G1 typed out and drawn with seven slices in place of eleven (the model's Q, model_q), and
an unconnected row of capacitor units in the layout script (LVS).

The behavioural model (kolgmc/model.py) writes the biquad's node equations with G1, G2, G3, each node's
conductance and capacitance and each transconductor's excess phase, all from the model bench's block
simulations of the extracted core and of the blocks around it at the same corner and code. The two model rows
above come from the model bench in the same sign-off run. fo's drift at a fixed code is recorded on
transistors by `make drift` (doc/drift.rst) in both modes, each at its own best code at tt. It is -0.55 %/K
and +49 %/V with the code on the DAC, and within 0.2 % over -40 to 85 C and 3.0 to 3.6 V with TRACK high. The
longer records (THD against amplitude and frequency, fo and Q over temperature and supply from the model,
100 mismatch seeds) in doc/records.rst were made on the core before its redraw (commit 0822a5d) and have not
been run since.

![layout](doc/layout.png)

The datasheet gives the other figures of these runs, and the pending list in signoff/pending holds what is
still open. CI signs the whole filter SIGNOFF OPEN, with the rows above marked pending on that list, and the
drawn core SIGNOFF PASS.

## Ports

| port | level |
|---|---|
| VDD, VSS | 3.0 to 3.6 V |
| IN | VDD/2 within +-50 mV, plus signal, through 1 kOhm |
| IBIAS | 10 uA into the pin, which sits about 1.0 V above VSS, from a PMOS mirror (the benches use a cascoded one) |
| T0 to T4 | 0 or VDD, static; T4 is the MSB, code 0 is the lowest fo |
| TRACK | 0 or VDD, static; 0 sets VC from the code through the DAC (the specification's mode, where every locked row is judged), VDD lets kolgmc_track's loop set VC and the code trims the loop's reference |
| OUT | about 1.1 V DC at 3.3 V (0.8 to 1.0 V at 3.0 V) plus signal, into 500 Ohm and 1 pF |

## Running it

The main job builds the core's layout and runs the sign-off over every corner, the mismatch samples and the
planted faults:

    make signoff

The tests of the measurement code, and the check that the generated netlists match their scripts:

    make test

Both build their own Python environment in build/venv from requirements.txt. `.ci/run` installs what it
needs, runs `make test` and `make layout`, then `signoff run` on each configuration in signoff/, and prints
signoff/pending. Runs outside CI, whose results are recorded in doc/:

| command | what it runs |
|---|---|
| `make headroom` | the headroom bench at the five corners |
| `make crossings` | trim, thd, vcbuf and vsloop at the crossing corners (crossings/kolgmc_crossings.toml) |
| `make probe` | fo against the DAC's tap ratio at the five corners, printed for spice/gen_dac.py |
| `make picture` | the layout picture doc/layout.png |
| `make plots` | the datasheet plots from the last sign-off run |
| `make records` | the model bench and THD points at the five corners, and the model bench at a fixed code over temperature and supply (records/kolgmc_records.toml); writes doc/records.rst and its plots |
| `make drift` | fo and Q on transistors (extracted core) at tt's best code over temperature and supply, one AC run a point, with the code on the DAC and in tracking mode (records/kolgmc_records.toml, bench drift); writes doc/drift.rst and doc/drift.png |
| `make mismatch100` | the trim bench over 100 mismatch seeds at tt; writes doc/records.rst |

## Tools

The project needs `signoff`, the machine's sign-off command, which judges the benches, the layout's DRC and
LVS and the planted faults against the specification's limits. Its last line is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI
prints. It also needs ngspice 45, Magic and Netgen with the SKY130 kit under $PDK_ROOT, GNU make, and Python 3
with numpy, scipy, matplotlib and pytest. The layout picture needs KLayout's Python module ($PYTHON_EXE).

## Layout of the tree

| folder | contents |
|---|---|
| spice/ | one subcircuit a file; kolgmc_bota, kolgmc_bota1 and kolgmc_botam are typed out by gen_bota.py, kolgmc_dac by gen_dac.py and kolgmc_trackref by gen_track.py |
| layout/ | the Magic script that draws the core, and the script of its picture |
| benches/ | the ngspice decks, the testbench fixture around kolgmc_top, and the Python bench scripts |
| kolgmc/ | measurement code (measure.py), the behavioural model (model.py) and the ngspice runner (spice.py) |
| tests/ | pytest tests of the measurement code; inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked limits, the configurations of the whole filter and the core, and the pending list |
| crossings/ | the configuration of the crossing runs |
| records/ | the configuration of the records outside CI |
| doc/ | datasheet, design review, design notes, records, crossing runs, operating points, run times, plots and the script of the records |
