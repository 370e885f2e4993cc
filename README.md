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

Each cell gives two figures. The first is from `.ci/run` on a clean clone of commit ab23e99 (an empty HOME, a
copy of the shared folder beside it): the whole filter simulated with the core (G1, G2, G3, C1, C2) drawn and
extracted by Magic, wiring and well junctions included, and every other block as schematic with its junction
and wire-load estimates. The second, in brackets, is from the same command on commit a072f40, with the core as
schematic, junction estimates and the drawn core's wiring on A and B as wire loads, a 150 fF Miller capacitor
in each V_S loop and the earlier code map.

| row | limit | tt | ss_hot | ss_cold | ff_cold | fs_hot | status |
|---|---|---|---|---|---|---|---|
| fo at the best code (MHz) | 9.7 to 10.3 | 9.87 (10.08) | 10.06 (10.13) | 10.10 (10.20) | 10.11 (9.96) | 10.18 (10.16) | met |
| fo at code 0 (MHz) | 9.7 or less | 4.39 (4.43) | 2.37 (2.46) | 4.13 (4.39) | 9.20 (9.04) | 2.22 (2.32) | met |
| fo at code 31 (MHz) | 10.3 or more | 18.66 (19.17) | 10.45 (10.96) | 19.39 (20.64) | 35.82 (36.35) | 10.73 (11.28) | met |
| lowest Q over 32 codes | 0.6363 or more | 0.731 (0.703) | 0.714 (0.692) | 0.720 (0.692) | 0.742 (0.712) | 0.717 (0.703) | met |
| highest Q over 32 codes | 0.7777 or less | 0.742 (0.720) | 0.725 (0.707) | 0.733 (0.712) | 0.765 (0.734) | 0.724 (0.706) | met |
| Q over 30 mismatch seeds, tt | 0.6363 to 0.7777 | 0.690 to 0.797 (0.674 to 0.775) | | | | | missed by two seeds, pending |
| fo at the best code, 5 seeds each at ff_cold and ss_hot (MHz) | 9.7 to 10.3 | | 9.90 to 10.09 | | 9.77 to 10.14 | | met |
| THD, 400 mVpp at 2 MHz (dB) | -38 or less | -44.2 (-46.6) | -39.7 (-40.8) | -40.4 (-41.0) | -36.8 (-39.8) | -48.2 (-50.8) | missed at ff_cold, pending |
| output noise, 10 kHz to 20 MHz (uVrms) | 300 or less | 241 (227) | 258 (243) | 200 (188) | 212 (201) | 259 (244) | met |
| supply current at 3.3 V (mA) | 4 or less | 2.94 (3.02) | | | | | met |
| vcbuf phase margin, codes 0, 15, 31 (deg) | 55 or more | 93.7 (93.7) | 95.0 (94.9) | 103.4 (103.3) | 93.4 (93.3) | 95.1 (95.0) | met |
| V_S loop phase margin, codes 0, 15, 31 and best (deg) | 45 or more | 50.1 (51.4) | 50.7 (51.4) | 52.6 (53.5) | 48.9 (51.4) | 51.2 (51.8) | met |
| main: gain at 1 MHz less gain at 30 MHz (dB) | 18 to 20.5 at tt, 17 to 21.5 | 19.80 (19.21) | 19.08 (18.83) | 19.15 (18.79) | 20.24 (19.86) | 18.96 (18.88) | met |
| core Q, drawn core extracted (kolgmc_core) | 0.6363 to 0.7777 | 0.733 (0.732) | 0.716 (0.716) | 0.724 (0.723) | 0.760 (0.758) | 0.718 (0.717) | met |
| model fo against transistors (%) | 3 or less | | | | | | not built, pending |
| project: largest code step (%) | 5.5 or less | 5.06 (5.11) | 5.19 (5.24) | 5.47 (5.49) | 4.89 (4.96) | 5.45 (5.47) | met |
| project: smallest code step (%) | 0.5 or more | 3.22 (3.28) | 3.92 (3.71) | 3.07 (3.14) | 2.34 (2.72) | 4.52 (4.56) | met |
| project: buffer flatness to 20 MHz (dB) | 0.1 or less | 0.069 (0.064) | 0.122 (0.118) | 0.063 (0.061) | 0.131 (0.111) | 0.127 (0.122) | missed, pending |
| stretch: THD (dB) | -46 or less | -44.2 (-46.6) | -39.7 (-40.8) | -40.4 (-41.0) | -36.8 (-39.8) | -48.2 (-50.8) | missed at four corners |
| stretch: span at tt (MHz) | 7 or less and 14 or more | 4.39 to 18.66 (4.43 to 19.17) | | | | | met |

On the extracted core the quads' p-wells put 716 fF on each V_S node, which cost the V_S loop its margin until
its Miller capacitor grew to 220 fF; the slower loop is why THD at ff_cold now misses (design notes, THD at
ff_cold on the extracted core). The drawn core is 657 by 234 um (153,893 um2), with zero DRC errors in Magic's rules and the kit's
KLayout deck and an LVS match. Both planted faults are caught: a vcbuf Miller capacitor drawn as one unit
(vcbuf_pm) and an unconnected row of capacitor units in the layout script (LVS).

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
| kolgmc/ | measurement code (measure.py) and the ngspice runner (spice.py) |
| tests/ | pytest tests of the measurement code; inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked limits, the configurations of the whole filter and the core, and the pending list |
| crossings/ | the configuration of the crossing runs |
| doc/ | datasheet, design review, design notes, crossing runs, operating points, run times and plots |
