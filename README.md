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

With TRACK high, kolgmc_track sets VC in place of the DAC. A master of two of G's unit slices is held by an
integrator at the conductance of a tapped res_high_po string, so the code trims only the product of R and C,
and a beta multiplier's current cancels what temperature leaves. One trim then holds fo within about 1 % over
-40 to 85 C and 3.0 to 3.6 V, where with TRACK low fo moves -0.55 %/K and +49 %/V at a fixed code. Every locked
row is judged with TRACK low, and the tracking mode has project rows of its own at every corner.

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

The figures are from the sign-off run that `.ci/run` made on a clean clone of commit f42ac7f: the whole filter
simulated with the core (G1, G2, G3, C1, C2) drawn and extracted by Magic, wiring and well junctions included,
and every other block as schematic with its junction and wire-load estimates. Every locked row is judged with
TRACK low. The two model rows come from the model bench of the same run, and the core's Q from `signoff run
signoff/kolgmc_core.toml` in it.

| row | limit | tt | ss_hot | ss_cold | ff_cold | fs_hot | status |
|---|---|---|---|---|---|---|---|
| fo at the best code (MHz) | 9.7 to 10.3 | 10.09 | 9.90 | 10.12 | 10.21 | 9.88 | met |
| fo at code 0 (MHz) | 9.7 or less | 4.30 | 2.29 | 4.20 | 8.87 | 2.23 | met |
| fo at code 31 (MHz) | 10.3 or more | 18.69 | 10.40 | 20.43 | 36.50 | 10.40 | met |
| lowest Q over 32 codes | 0.6363 or more | 0.703 | 0.693 | 0.697 | 0.709 | 0.692 | met |
| highest Q over 32 codes | 0.7777 or less | 0.711 | 0.699 | 0.711 | 0.727 | 0.698 | met |
| Q over 30 mismatch seeds, every code | 0.6363 to 0.7777 | 0.673 to 0.749 | 0.657 to 0.738 |  | 0.696 to 0.762 |  | met |
| project: fo at the best code, 30 seeds each at ss_hot and ff_cold (MHz) | 9.7 to 10.3 |  | 9.77 to 10.19 |  | 9.78 to 10.22 |  | met |
| THD, 400 mVpp at 2 MHz (dB) | -38 or less | -48.6 | -46.7 | -46.2 | -41.5 | -48.7 | met |
| project: THD with IN at VDD/2 - 50 mV, + 50 mV (dB) | -38 or less | -47.1, -49.4 | -47.3, -41.9 | -43.6, -48.2 | -38.8, -43.2 | -49.3, -44.2 | met |
| output noise, 10 kHz to 20 MHz (uVrms) | 300 or less | 186 | 198 | 154 | 166 | 201 | met |
| supply current at 3.3 V (mA) | 4 or less | 3.85 |  |  |  |  | met |
| vcbuf phase margin, codes 0, 15, 31 (deg) | 55 or more | 65.8 | 68.3 | 74.0 | 64.0 | 68.0 | met |
| V_S loop phase margin, codes 0, 15, 31 and best (deg) | 45 or more | 53.9 | 54.9 | 57.9 | 53.2 | 54.6 | met |
| V_S loop unity gain at the best code, slowest transconductor (MHz) | 100 or more (design review, DR7) | 57.6 | 66.7 | 58.0 | 46.2 | 67.0 | below target, pending |
| main: gain at 1 MHz less gain at 30 MHz (dB) | 18 to 20.5 at tt, 17 to 21.5 | 18.60 | 18.61 | 18.40 | 18.93 | 18.59 | met |
| core Q, drawn core extracted (kolgmc_core) | 0.6363 to 0.7777 | 0.713 | 0.699 | 0.705 | 0.732 | 0.701 | met |
| model fo against transistors (%) | 3 or less | 0.00 | 0.18 | 0.12 | 0.62 | 0.24 | met (model) |
| project: model's Q | 0.6363 to 0.7777 | 0.702 | 0.691 | 0.697 | 0.716 | 0.691 | met (model) |
| project: largest code step (%) | 5.5 or less | 4.99 | 5.24 | 5.37 | 4.87 | 5.34 | met |
| project: smallest code step (%) | 0.5 or more | 4.69 | 4.43 | 5.07 | 4.44 | 4.46 | met |
| project: buffer flatness to 20 MHz (dB) | 0.1 or less | 0.0779 | 0.0698 | 0.0708 | 0.1005 | 0.0853 | missed at ff_cold, pending |
| stretch: THD (dB) | -46 or less | -48.6 | -46.7 | -46.2 | -41.5 | -48.7 | stretch |
| stretch: span at tt (MHz) | 7 or less and 14 or more | 4.30 to 18.69 |  |  |  |  | met |

With TRACK high (the project's rows, fixture parameter track = 1):

| row | limit | tt | ss_hot | ss_cold | ff_cold | fs_hot | status |
|---|---|---|---|---|---|---|---|
| fo at the best code (MHz) | 9.7 to 10.3; 9.85 to 10.15 | 10.11 | 9.88 | 9.97 | 10.12 | 10.02 | met |
| best code, two spare at each end | 2 to 29 | 16 | 24 | 24 | 6 | 25 | met |
| fo_track_drift: largest error from 10 MHz, -40 to 85 C and 3.0 to 3.6 V (%) | 3 or less | 1.35 | 1.53 | 1.53 | 1.56 | 0.70 | met |
| lowest, highest Q over 32 codes | 0.6363 to 0.7777 | 0.704, 0.709 | 0.693, 0.699 | 0.699, 0.704 | 0.720, 0.727 | 0.691, 0.694 | met |
| THD, 400 mVpp at 2 MHz (dB) | -38 or less | -48.7 | -46.8 | -45.8 | -41.2 | -48.2 | met |
| output noise (uVrms) | 300 or less | 186 | 198 | 154 | 166 | 201 | met |
| loop phase margin, codes 0, 15, 31 (deg) | 60 or more | 71.9 | 72.3 | 68.7 | 70.6 | 73.0 | met |
| supply current above TRACK low, each trimmed (mA) | 0.3 or less | 0.228 |  |  |  |  | met |
| VC settled to a tenth of a step after a 4-code step or a TRACK change (us) | 20 or less | 6.7 | 7.8 |  |  |  | met |
| fo at the best code, 30 seeds (MHz) | 9.7 to 10.3 | 9.88 to 10.12 |  |  | 9.86 to 10.10 |  | met |
| best code, 30 seeds | 1 to 30 | 13 to 20 |  |  | 3 to 9 |  | met |

fo's drift at the trimmed code, from `make drift` on commit 4f2641a (tt, transistors with the extracted core,
doc/drift.rst):

| mode | code | fo at 27 C, 3.3 V (MHz) | -40 C, 85 C (MHz) | 3.0 V, 3.6 V (MHz) |
|---|---|---|---|---|
| TRACK low | 18 | 10.093 | 14.966, 7.628 | 8.606, 11.557 |
| TRACK high | 16 | 10.112 | 10.123, 10.108 | 10.100, 10.130 |

The supply current at tt, each mode at its own best code, is 3.85 mA with TRACK low and 4.07 mA
with TRACK high.

The input level shift is an NMOS follower and a diode-connected NMOS in one p-well, so the shift D is the
difference of two overdrives with no threshold in it. The common mode sits 0.25 to 0.41 V above VDD/2, and THD
holds -38 dB with IN's DC level anywhere within 50 mV of VDD/2 at every corner (the project row
thd_input_dc). VCM comes from a quarter-size replica of that chain, built of the same unit devices, so INS - VCM
is within 0.3 mV with no mismatch (sigma 4.1 mV over 90 seeds). The bias block and the
tuning mirror filter their reference gates behind cascodes, and the benches' IBIAS comes from a transistor
mirror with its noise. The VC buffer's pair (40/4) and load (10/5) and the tuning mirror (60/6) are large, so
that their offsets leave the code map room at both ends over mismatch (design review R19). The drawn core is
712 by 229 um (162,780 um2), with zero DRC errors in Magic's rules and the kit's KLayout deck and an LVS match.
The three planted faults are caught: a vcbuf Miller capacitor drawn as one unit (vcbuf_pm), G1 typed out and
drawn with seven slices in place of eleven (the model's Q, model_q), and an unconnected row of capacitor units
in the layout script (LVS).

The behavioural model (kolgmc/model.py) writes the biquad's node equations with G1, G2, G3, each node's
conductance and capacitance and each transconductor's excess phase, all from the model bench's block
simulations of the extracted core and of the blocks around it at the same corner and code. The longer records
(THD against amplitude and frequency, fo and Q over temperature and supply from the model, 100 mismatch seeds)
in doc/records.rst were made on the core before its redraw (commit 0822a5d) and have not been run since.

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
