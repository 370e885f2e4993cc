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
 T[4:0] --> dac --VCRAW--> vcbuf --VC--> itune --NLS--> follower sinks of G1, G2, G3
 IBIAS  --> bias --> one cascoded current leg each to vcbuf, both inshift chains and outbuf
 vcm (VDD/2) --> inshift --VCM (8 pF)--> V2 of G2 and G3

 IN --1k--> inshift --INS--> G1 (V1 = INS, V2 = A) --OUTP--> A --+-- C1 to VSS
                                                                  +--> G2 (V1 = A, V2 = VCM) --OUTP--> B --+-- C2 to VSS
                                                    A <--OUTN-- G3 (V1 = B, V2 = VCM) <--------------------+
                                                                                                           +--> outbuf --> OUT
```

## Results

Each cell gives two figures. The first is from `signoff run signoff/kolgmc.toml` and `signoff run
signoff/kolgmc_core.toml` on the tree of commit 776d7ed (`.ci/run` on a clean clone of 894e71b wrote the
same values): the whole filter simulated with the redrawn core (G1, G2, G3, C1, C2) drawn and extracted by
Magic, wiring and well junctions included, and every other block as schematic with its junction and wire-load
estimates. The second, in brackets, is the core before its redraw,
from `.ci/run` on a clean clone of commit 41c157c; the before figures of the V_S loop and of the 30 seeds at
ss_hot and ff_cold come from the same benches run on a copy of commit 0cc8175 (design notes, Redrawn core).
The two model rows come from the model bench of the same sign-off run.

| row | limit | tt | ss_hot | ss_cold | ff_cold | fs_hot | status |
|---|---|---|---|---|---|---|---|
| fo at the best code (MHz) | 9.7 to 10.3 | 9.96 (9.85) | 10.22 (10.02) | 10.04 (10.06) | 10.14 (10.11) | 10.21 (10.14) | met |
| fo at code 0 (MHz) | 9.7 or less | 4.49 (4.38) | 2.48 (2.36) | 4.46 (4.12) | 9.23 (9.20) | 2.34 (2.21) | met |
| fo at code 31 (MHz) | 10.3 or more | 18.80 (18.59) | 10.68 (10.42) | 20.13 (19.29) | 35.67 (35.64) | 10.73 (10.69) | met |
| lowest Q over 32 codes | 0.6363 or more | 0.703 (0.702) | 0.696 (0.683) | 0.692 (0.691) | 0.700 (0.715) | 0.696 (0.684) | met |
| highest Q over 32 codes | 0.7777 or less | 0.717 (0.706) | 0.704 (0.686) | 0.710 (0.695) | 0.733 (0.729) | 0.704 (0.688) | met |
| Q over 30 mismatch seeds, every code | 0.6363 to 0.7777 | 0.697 to 0.764 (0.630 to 0.776) | 0.683 to 0.752 (0.611 to 0.761) | | 0.696 to 0.774 (0.661 to 0.791) | | met |
| fo at the best code, 5 seeds each at ss_hot and ff_cold (MHz) | 9.7 to 10.3 | | 9.77 to 10.13 (9.90 to 10.11) | | 9.76 to 10.21 (9.79 to 10.14) | | met |
| THD, 400 mVpp at 2 MHz (dB) | -38 or less | -45.5 (-45.6) | -38.6 (-40.1) | -41.0 (-41.7) | -39.4 (-39.5) | -47.7 (-49.1) | met |
| output noise, 10 kHz to 20 MHz (uVrms) | 300 or less | 222 (239) | 237 (256) | 183 (198) | 195 (209) | 238 (256) | met |
| supply current at 3.3 V (mA) | 4 or less | 3.46 (3.08) | | | | | met |
| vcbuf phase margin, codes 0, 15, 31 (deg) | 55 or more | 93.7 (93.7) | 95.0 (95.0) | 103.4 (103.4) | 93.3 (93.4) | 95.1 (95.1) | met |
| V_S loop phase margin, codes 0, 15, 31 and best (deg) | 45 or more | 53.2 (47.6) | 54.3 (47.6) | 57.4 (47.9) | 52.4 (45.3) | 54.2 (46.6) | met |
| V_S loop unity gain at the best code, slowest transconductor (MHz) | 100 or more (design review, DR7) | 56.8 (51.4) | 70.3 (66.3) | 57.7 (56.9) | 45.5 (40.1) | 68.4 (64.3) | below target, pending |
| main: gain at 1 MHz less gain at 30 MHz (dB) | 18 to 20.5 at tt, 17 to 21.5 | 19.10 (19.26) | 18.42 (18.65) | 18.77 (18.65) | 19.28 (19.36) | 18.46 (18.51) | met |
| core Q, drawn core extracted (kolgmc_core) | 0.6363 to 0.7777 | 0.713 (0.701) | 0.699 (0.685) | 0.705 (0.691) | 0.732 (0.724) | 0.701 (0.687) | met |
| model fo against transistors (%) | 3 or less | 0.22 | 0.15 | 0.08 | 0.25 | 0.28 | met (model) |
| project: model's Q | 0.6363 to 0.7777 | 0.705 | 0.695 | 0.700 | 0.720 | 0.694 | met (model) |
| project: largest code step (%) | 5.5 or less | 4.93 (5.05) | 5.07 (5.19) | 5.25 (5.45) | 4.82 (4.86) | 5.23 (5.45) | met |
| project: smallest code step (%) | 0.5 or more | 3.92 (3.24) | 4.31 (3.95) | 3.77 (3.14) | 2.75 (2.39) | 4.45 (4.58) | met |
| project: buffer flatness to 20 MHz (dB) | 0.1 or less | 0.095 (0.075) | 0.105 (0.117) | 0.093 (0.069) | 0.179 (0.137) | 0.114 (0.124) | missed, pending |
| stretch: THD (dB) | -46 or less | -45.5 | -38.6 | -41.0 | -39.4 | -47.7 | missed at four corners |
| stretch: span at tt (MHz) | 7 or less and 14 or more | 4.49 to 18.80 | | | | | met |

C1 and C2 are now twelve equal MIM units each, and Q is set by the 11:7 slice ratio with a 171 fF trim on B.
The ratio that centres Q against the transconductors' excess phase raises the DC gain from 2.9 to 3.9 dB, so
B swings 12 % more; wider output cascodes keep THD inside its row, with 0.6 dB to spare at ss_hot (design
notes, Redrawn core). Each quad sits in a p-well drawn tight around its two rows, which took V_S from 760 to
441 fF (G2, G3) and from 1068 to 706 fF (G1). G1's followers, copies, tails, pairs and loop mirror run at
twice G's size, and all three mismatch runs of 30 seeds (tt, ss_hot, ff_cold) hold Q inside its limits. The
drawn core is 712 by 229 um (162,780 um2), with zero DRC errors in Magic's rules and the kit's KLayout deck and
an LVS match. The three planted faults are caught: a vcbuf Miller capacitor drawn as one unit (vcbuf_pm), G1
typed out and drawn with seven slices in place of eleven (the model's Q, model_q), and an unconnected row of
capacitor units in the layout script (LVS).

The behavioural model (kolgmc/model.py) writes the biquad's node equations with G1, G2, G3, each node's
conductance and capacitance and each transconductor's excess phase, all from the model bench's block
simulations of the extracted core and of the blocks around it at the same corner and code. The two model rows
above come from the model bench in the same sign-off run. The longer records (THD against amplitude and
frequency, fo and Q over temperature and supply at a fixed code, 100 mismatch seeds) in doc/records.rst were
made on the core before its redraw (commit 0822a5d) and have not been run on the redrawn core.

![layout](doc/layout.png)

The datasheet gives the other figures of these runs, and the pending list in signoff/pending holds what is
still open. CI signs the whole filter SIGNOFF OPEN, with the rows above marked pending on that list, and the
drawn core SIGNOFF PASS.

## Ports

| port | level |
|---|---|
| VDD, VSS | 3.0 to 3.6 V |
| IN | VDD/2 plus signal, through 1 kOhm |
| IBIAS | 10 uA into the pin, which sits about 1.0 V above VSS |
| T0 to T4 | 0 or VDD, static; T4 is the MSB, code 0 is the lowest fo |
| OUT | about 0.9 V DC at 3.3 V plus signal, into 500 Ohm and 1 pF |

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
| `make drift` | fo and Q on transistors (extracted core) at tt's best code over temperature and supply, one AC run a point (records/kolgmc_records.toml, bench drift); writes doc/drift.rst and doc/drift.png |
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
| spice/ | one subcircuit a file; kolgmc_bota, kolgmc_bota1 and kolgmc_dac are typed out by gen_bota.py and gen_dac.py |
| layout/ | the Magic script that draws the core, and the script of its picture |
| benches/ | the ngspice decks, the testbench fixture around kolgmc_top, and the Python bench scripts |
| kolgmc/ | measurement code (measure.py), the behavioural model (model.py) and the ngspice runner (spice.py) |
| tests/ | pytest tests of the measurement code; inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked limits, the configurations of the whole filter and the core, and the pending list |
| crossings/ | the configuration of the crossing runs |
| records/ | the configuration of the records outside CI |
| doc/ | datasheet, design review, design notes, records, crossing runs, operating points, run times, plots and the script of the records |
