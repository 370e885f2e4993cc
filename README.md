# kolgmc

kolgmc is a tunable 10 MHz second-order gm-C lowpass for SKY130's 5 V devices (nfet/pfet_g5v0d10v5). It is
the channel-select and anti-alias filter in front of a receiver's baseband ADC. It runs from 3.0 to 3.6 V over
-40 to 85 C, takes a single-ended input at mid-rail through 1 kOhm, a 10 uA bench bias current and a 5-bit fo
trim code, and drives the ADC's sampling network (500 Ohm in series with 1 pF) through a source follower.

The filter is a biquad of three balanced-output transconductors (BOTAs) and two grounded MIM capacitors. Each
BOTA linearises a saturated NMOS quad by driving its common source with a generated V_S that tracks the input
sum, so that its transconductance is G = 2 K1 (VC - VT). All three share one tuning voltage VC. G1 is seven
unit slices against G's five, and C1 is five MIM units and a trim against C2's eight and a trim, so Q is set by device and unit
ratios and does not move with the code. The core (G1, G2, G3, C1, C2) is drawn, and every filter bench
simulates its extracted netlist.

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
signoff/kolgmc_core.toml` as `.ci/run` made them on a clean clone of commit 41c157c: the whole filter
simulated with the core (G1, G2, G3, C1, C2) drawn and extracted by Magic, wiring and well junctions
included, and every other block as schematic with its junction and wire-load estimates. The runs of commits
62251c4, 2956d90 and 90c9127 gave the same figures to the digits printed here. The second, in brackets, is from `.ci/run` on commit a072f40, with the core
as schematic, junction estimates and the drawn core's wiring on A and B as wire loads, six units of C1, a
150 fF Miller capacitor and single tails in each V_S loop, and an earlier code map. The extracted core of
commit ab23e99, between the two, is in the design notes (Q over mismatch and THD at ff_cold on the extracted
core). The two model rows have one figure, from the model bench of the run of 41c157c; the 100-seed row is
the record of `make mismatch100` (doc/records.rst).

| row | limit | tt | ss_hot | ss_cold | ff_cold | fs_hot | status |
|---|---|---|---|---|---|---|---|
| fo at the best code (MHz) | 9.7 to 10.3 | 9.85 (10.08) | 10.02 (10.13) | 10.06 (10.20) | 10.11 (9.96) | 10.14 (10.16) | met |
| fo at code 0 (MHz) | 9.7 or less | 4.38 (4.43) | 2.36 (2.46) | 4.12 (4.39) | 9.20 (9.04) | 2.21 (2.32) | met |
| fo at code 31 (MHz) | 10.3 or more | 18.59 (19.17) | 10.42 (10.96) | 19.29 (20.64) | 35.64 (36.35) | 10.69 (11.28) | met |
| lowest Q over 32 codes | 0.6363 or more | 0.702 (0.703) | 0.683 (0.692) | 0.691 (0.692) | 0.715 (0.712) | 0.684 (0.703) | met |
| highest Q over 32 codes | 0.7777 or less | 0.706 (0.720) | 0.686 (0.707) | 0.695 (0.712) | 0.729 (0.734) | 0.688 (0.706) | met |
| Q over 30 mismatch seeds, tt | 0.6363 to 0.7777 | 0.630 to 0.776 (0.674 to 0.775) | | | | | low side missed by one seed, pending |
| Q over 100 mismatch seeds, tt (make mismatch100, record) | 0.6363 to 0.7777 | 0.630 to 0.786 | | | | | one seed out on each side, pending |
| fo at the best code, 5 seeds each at ff_cold and ss_hot (MHz) | 9.7 to 10.3 | | 9.90 to 10.11 | | 9.79 to 10.14 | | met |
| THD, 400 mVpp at 2 MHz (dB) | -38 or less | -45.6 (-46.6) | -40.1 (-40.8) | -41.7 (-41.0) | -39.5 (-39.8) | -49.1 (-50.8) | met |
| output noise, 10 kHz to 20 MHz (uVrms) | 300 or less | 239 (227) | 256 (243) | 198 (188) | 209 (201) | 256 (244) | met |
| supply current at 3.3 V (mA) | 4 or less | 3.08 (3.02) | | | | | met |
| vcbuf phase margin, codes 0, 15, 31 (deg) | 55 or more | 93.7 (93.7) | 95.0 (94.9) | 103.4 (103.3) | 93.4 (93.3) | 95.1 (95.0) | met |
| V_S loop phase margin, codes 0, 15, 31 and best (deg) | 45 or more | 48.8 (51.4) | 48.7 (51.4) | 50.8 (53.5) | 47.9 (51.4) | 47.8 (51.8) | met |
| V_S loop unity gain at the best code (MHz) | 100 or more (design review, DR7) | 50.9 | 65.5 | 56.3 | 39.8 | 63.5 | below target, pending |
| main: gain at 1 MHz less gain at 30 MHz (dB) | 18 to 20.5 at tt, 17 to 21.5 | 19.26 (19.21) | 18.65 (18.83) | 18.65 (18.79) | 19.36 (19.86) | 18.51 (18.88) | met |
| core Q, drawn core extracted (kolgmc_core) | 0.6363 to 0.7777 | 0.701 (0.732) | 0.685 (0.716) | 0.691 (0.723) | 0.724 (0.758) | 0.687 (0.717) | met |
| model fo against transistors (%) | 3 or less | 0.23 | 0.33 | 0.26 | 0.31 | 0.37 | met (model) |
| project: model's Q | 0.6363 to 0.7777 | 0.691 | 0.677 | 0.683 | 0.711 | 0.678 | met (model) |
| project: largest code step (%) | 5.5 or less | 5.05 (5.11) | 5.19 (5.24) | 5.45 (5.49) | 4.86 (4.96) | 5.45 (5.47) | met |
| project: smallest code step (%) | 0.5 or more | 3.24 (3.28) | 3.95 (3.71) | 3.14 (3.14) | 2.39 (2.72) | 4.58 (4.56) | met |
| project: buffer flatness to 20 MHz (dB) | 0.1 or less | 0.075 (0.064) | 0.117 (0.118) | 0.069 (0.061) | 0.137 (0.111) | 0.124 (0.122) | missed, pending |
| stretch: THD (dB) | -46 or less | -45.6 (-46.6) | -40.1 (-40.8) | -41.7 (-41.0) | -39.5 (-39.8) | -49.1 (-50.8) | missed at four corners |
| stretch: span at tt (MHz) | 7 or less and 14 or more | 4.38 to 18.59 (4.43 to 19.17) | | | | | met |

C1 is now five units and a 60 fF trim, so Q sits near the window's centre, but Q's spread over the seeds at
code 0 (sigma 0.030) still crosses the low edge at one seed of 30 (design notes, Q over mismatch on the
extracted core). The V_S pairs' tails at 2 I11 and a 5 kOhm zero resistor beside each Miller capacitor made
the loop faster, which brought THD at ff_cold from -36.8 to -39.5 dB (design notes, THD at ff_cold on the
extracted core). The drawn core is 678 by 234 um (158,789 um2), with zero DRC errors in Magic's rules and the
kit's KLayout deck and an LVS match. The three planted faults are caught: a vcbuf Miller capacitor drawn as one
unit (vcbuf_pm), G1 typed out and drawn with five slices in place of seven (the model's Q, model_q), and an
unconnected row of capacitor units in the layout script (LVS).

The behavioural model (kolgmc/model.py) writes the biquad's node equations with G1, G2, G3, each node's
conductance and capacitance and each transconductor's excess phase, all from the model bench's block
simulations of the extracted core and of the blocks around it at the same corner and code. The two model rows
above come from the model bench in the same sign-off run. Beside the transistors at the five corners its Q
lies 1.1 to 2.1 % low, its output noise 0.8 to 2.2 % high, and its THD 1.1 to 5.2 dB better (design notes,
The model's THD from DC sweeps alone). The longer records (THD against amplitude and frequency, fo and Q over
temperature and supply at a fixed code, 100 mismatch seeds) are in doc/records.rst.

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
