# kolgmc

kolgmc is a tunable 10 MHz second-order gm-C lowpass for SKY130's 5 V devices (nfet/pfet_g5v0d10v5). It is
the channel-select and anti-alias filter in front of a receiver's baseband ADC. It runs from 3.0 to 3.6 V over
-40 to 85 C, takes a single-ended input at mid-rail through 1 kOhm, a 10 uA bench bias current and a 5-bit fo
trim code, and drives the ADC's sampling network (500 Ohm in series with 1 pF) through a source follower.

The filter is a biquad of three balanced-output transconductors (BOTAs) and two grounded MIM capacitors. Each
BOTA linearises a saturated NMOS quad by driving its common source with a generated V_S that tracks the input
sum, so that its transconductance is G = 2 K1 (VC - VT). All three share one tuning voltage VC. G1 is seven
unit slices against G's five, and C1 is six MIM units against C2's eight, so Q is set by device and unit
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

The figures come from `.ci/run` on a clean clone of commit a072f40, with an empty HOME and a copy of the
shared folder beside it. The whole-filter rows are simulated on the schematic core with its well junction
estimates and with the drawn core's extracted wiring on A and B as wire loads. Their run on the extracted core
would take CI past its time, and this is on the pending list. The core's own Q (core_q) is simulated on the
drawn and extracted core. Every other block is schematic.

| row | limit | tt | ss_hot | ss_cold | ff_cold | fs_hot | status |
|---|---|---|---|---|---|---|---|
| fo at the best code (MHz) | 9.7 to 10.3 | 10.08 | 10.13 | 10.20 | 9.96 | 10.16 | met |
| fo at code 0 (MHz) | 9.7 or less | 4.43 | 2.46 | 4.39 | 9.04 | 2.32 | met |
| fo at code 31 (MHz) | 10.3 or more | 19.17 | 10.96 | 20.64 | 36.35 | 11.28 | met |
| lowest Q over 32 codes | 0.6363 or more | 0.703 | 0.692 | 0.692 | 0.712 | 0.703 | met |
| highest Q over 32 codes | 0.7777 or less | 0.720 | 0.707 | 0.712 | 0.734 | 0.706 | met |
| Q over 30 mismatch seeds, tt | 0.6363 to 0.7777 | 0.674 to 0.775 | | | | | met |
| THD, 400 mVpp at 2 MHz (dB) | -38 or less | -46.6 | -40.8 | -41.0 | -39.8 | -50.8 | met |
| output noise, 10 kHz to 20 MHz (uVrms) | 300 or less | 227 | 243 | 188 | 201 | 244 | met |
| supply current at 3.3 V (mA) | 4 or less | 3.02 | | | | | met |
| vcbuf phase margin, codes 0, 15, 31 (deg) | 55 or more | 93.7 | 94.9 | 103.3 | 93.3 | 95.0 | met |
| V_S loop phase margin, codes 0, 15, 31 and best (deg) | 45 or more | 51.4 | 51.4 | 53.5 | 51.4 | 51.8 | met |
| main: gain at 1 MHz less gain at 30 MHz (dB) | 18 to 20.5 at tt, 17 to 21.5 | 19.21 | 18.83 | 18.79 | 19.86 | 18.88 | met |
| core Q, drawn core extracted | 0.6363 to 0.7777 | 0.732 | 0.716 | 0.723 | 0.758 | 0.717 | met |
| model fo against transistors (%) | 3 or less | | | | | | not built, pending |
| project: largest code step (%) | 5.5 or less | 5.11 | 5.24 | 5.49 | 4.96 | 5.47 | met |
| project: smallest code step (%) | 0.5 or more | 3.28 | 3.71 | 3.14 | 2.72 | 4.56 | met |
| project: buffer flatness to 20 MHz (dB) | 0.1 or less | 0.064 | 0.118 | 0.061 | 0.111 | 0.122 | missed, pending |
| stretch: THD (dB) | -46 or less | -46.6 | -40.8 | -41.0 | -39.8 | -50.8 | missed at three corners |
| stretch: span at tt (MHz) | 7 or less and 14 or more | 4.43 to 19.17 | | | | | met |

The drawn core is 654 by 234 um (153,260 um2), with zero DRC errors in Magic's rules and the kit's KLayout
deck and an LVS match. Both planted faults are caught: a vcbuf Miller capacitor drawn as one unit (vcbuf_pm)
and an unconnected row of capacitor units in the layout script (LVS).

![layout](doc/layout.png)

The Datasheet gives the other figures of these runs, and the pending list in signoff/pending holds what is
still open.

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
