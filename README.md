# kolgmc

kolgmc is a tunable 10 MHz second-order gm-C lowpass for SKY130's 5 V devices (nfet/pfet_g5v0d10v5). It is
the channel-select and anti-alias filter in front of a receiver's baseband ADC. It runs from 3.0 to 3.6 V over
-40 to 85 C, takes a single-ended input at mid-rail through 1 kOhm, a 10 uA bench bias current and a 5-bit fo
trim code, and drives the ADC's sampling network (500 Ohm in series with 1 pF) through a source follower.

The filter is a biquad of three balanced-output transconductors (BOTAs) and two grounded 2 pF MIM
capacitors. Each BOTA linearises a saturated NMOS quad by driving its common source with a generated V_S that
tracks the input sum, so that its transconductance is G = 2 K1 (VC - VT). All three share one tuning voltage
VC, so Q = G/G1 is set by a device ratio (G1 is 7 slices against G's 5) and does not move with the code.

```
 T[4:0] --> dac --VCRAW--> vcbuf --VC--> itune --NLS--> follower sinks of G1, G2, G3
 IBIAS  --> bias --> NB, PB to vcbuf, inshift, outbuf
 vcm (VDD/2) --> inshift --VCM (8 pF)--> V2 of G2 and G3

 IN --1k--> inshift --INS--> G1 (V1 = INS, V2 = A) --OUTP--> A --+-- C1 to VSS
                                                                  +--> G2 (V1 = A, V2 = VCM) --OUTP--> B --+-- C2 to VSS
                                                    A <--OUTN-- G3 (V1 = B, V2 = VCM) <--------------------+
                                                                                                           +--> outbuf --> OUT
```

## Results

All figures come from the sign-off run (`signoff run signoff/kolgmc.toml`) that `.ci/run` made on a clean
clone of commit 25afa1f, simulated on the schematic with junction areas and estimated wire loads. The circuits
are those of commit d3d2fd4, whose own run gave the same figures. No layout is drawn yet. The run ended in
SIGNOFF OPEN: the two rows that fail, q_high_mismatch and model_fo (whose model is not built), are on the
pending list.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| fo at the best code (MHz) | 9.7 to 10.3 | 9.92 | 10.08 | 9.90 | 10.14 | met |
| fo at code 0 (MHz) | 9.7 or less | 4.21 | 2.34 | 4.15 | 8.53 | met |
| fo at code 31 (MHz) | 10.3 or more | 20.16 | 11.33 | 19.99 | 36.65 | met |
| lowest Q over 32 codes | 0.6363 or more | 0.660 | 0.663 | 0.664 | 0.672 | met |
| highest Q over 32 codes | 0.7777 or less | 0.733 | 0.745 | 0.732 | 0.764 | met |
| THD, 400 mVpp at 2 MHz (dB) | -38 or less | -54.1 | -39.2 | -47.6 | -49.5 | met |
| output noise, 10 kHz to 20 MHz (uVrms) | 300 or less | 233 | 244 | 189 | 207 | met |
| supply current at 3.3 V (mA) | 4 or less | 1.85 | | | | met |
| vcbuf phase margin, codes 0, 15, 31 (deg) | 55 or more | 93.4 | 94.5 | 103.0 | 93.3 | met |
| V_S loop phase margin, worst of G1 to G3 (deg) | 45 or more | 55.1 | 59.6 | 58.4 | 53.5 | met |
| main: gain at 1 MHz less gain at 30 MHz (dB) | 18 to 20.5 at tt, 17 to 21.5 | 18.76 | 18.48 | 18.84 | 18.70 | met |
| lowest Q over 30 mismatch seeds, tt | 0.6363 or more | 0.642 | | | | met |
| highest Q over 30 mismatch seeds, tt | 0.7777 or less | 0.792 | | | | missed, pending |
| fo at the best code over 5 seeds each at ss_hot and ff_cold (MHz) | 9.7 to 10.3 | | 9.74 to 10.24, both corners together | | | met |
| model fo against transistors (%) | 3 or less | | | | | not built, pending |
| stretch: THD (dB) | -46 or less | -54.1 | -39.2 | -47.6 | -49.5 | missed at ss_hot |
| stretch: span at tt (MHz) | 7 or less and 14 or more | 4.21 to 20.16 | | | | met |

![trim map](doc/trim_map.png)

The Datasheet gives the other figures of these runs, and the pending list in signoff/ holds what is still
open.

## Ports

| port | level |
|---|---|
| VDD, VSS | 3.0 to 3.6 V |
| IN | VDD/2 plus signal, through 1 kOhm |
| IBIAS | 10 uA into the pin |
| T0 to T4 | 0 or VDD, static; T4 is the MSB, code 0 is the lowest fo |
| OUT | about 0.9 V DC at 3.3 V plus signal, into 500 Ohm and 1 pF |

## Running it

The main job is the sign-off run over every corner and the mismatch samples (about 10 minutes on 8 cores):

    make signoff

The tests of the measurement code, and the check that the generated netlists match their scripts:

    make test

`.ci/run` installs what it needs, runs `make test`, then `signoff run` on each configuration in signoff/, and
prints signoff/pending. `make headroom` runs the headroom bench at tt, ss_hot and ss_cold, and `make plots`
redraws the datasheet plots from the last sign-off run.

## Tools

The project needs `signoff`, the machine's sign-off command, which judges the benches against the
specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the list in signoff/pending, which CI prints. It also needs ngspice 45 with
the SKY130 kit under $PDK_ROOT, GNU make, and Python 3 with numpy, scipy, matplotlib and pytest, which
`.ci/run` installs from requirements.txt into build/venv.

## Layout of the tree

| folder | contents |
|---|---|
| spice/ | one subcircuit a file; kolgmc_bota, kolgmc_bota1 and kolgmc_dac are typed out by gen_bota.py and gen_dac.py |
| benches/ | the ngspice decks, the testbench fixture around kolgmc_top, and the Python bench scripts; headroom.sp is typed out by gen_headroom.py |
| kolgmc/ | measurement code (measure.py) and the ngspice runner (spice.py) |
| tests/ | pytest tests of the measurement code; inputs in tests/cases/ |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | datasheet, design review, design notes, operating points, run times and plots |
