* TESTBENCH AROUND KOLGMC_TOP
.param code=15 track=0 offset=0 tone1=0 freq1=1meg tone2=0 freq2=30meg delay=0 vstart={vdd} ramp=1n
vsup VDD 0 dc {vdd} pwl(0 {vstart} {ramp} {vdd})
vsig SIG 0 dc {vdd/2 + offset} ac 1 sin({vdd/2 + offset} {tone1} {freq1} {delay})
vsig2 SRC SIG dc 0 sin(0 {tone2} {freq2} {delay})
rsrc SRC IN 1k

* BIAS SOURCE
* Only the 10 uA reference is ideal. The cascoded PMOS mirror gives the pin a real source's device noise.
iref PCAS 0 dc 10u
rref PREF PCAS 50k $ cascode gate 0.5 V below the diode, so the reference device keeps its VSD
xmbr PRS PREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ Vov about 0.25 V at 10 uA, as the block's own PMOS reference
xmbrc PREF PCAS PRS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2
xmbo PO PREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ 1:1 copy
xmboc IBIAS PCAS PO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ holds the copy's VSD to the reference's over the pin's level and the supply

* CODE PINS
* The pins ramp with the supply, as a driver on the same VDD would.
vt0 TS0 0 dc {vdd*(code - 2*floor(code/2))} pwl(0 {vstart*(code - 2*floor(code/2))} {ramp} {vdd*(code - 2*floor(code/2))})
vt1 TS1 0 dc {vdd*(floor(code/2) - 2*floor(code/4))} pwl(0 {vstart*(floor(code/2) - 2*floor(code/4))} {ramp} {vdd*(floor(code/2) - 2*floor(code/4))})
vt2 TS2 0 dc {vdd*(floor(code/4) - 2*floor(code/8))} pwl(0 {vstart*(floor(code/4) - 2*floor(code/8))} {ramp} {vdd*(floor(code/4) - 2*floor(code/8))})
vt3 TS3 0 dc {vdd*(floor(code/8) - 2*floor(code/16))} pwl(0 {vstart*(floor(code/8) - 2*floor(code/16))} {ramp} {vdd*(floor(code/8) - 2*floor(code/16))})
vt4 TS4 0 dc {vdd*floor(code/16)} pwl(0 {vstart*floor(code/16)} {ramp} {vdd*floor(code/16)})
rt0 TS0 T0 1k
rt1 TS1 T1 1k
rt2 TS2 T2 1k
rt3 TS3 T3 1k
rt4 TS4 T4 1k

* MODE PIN
vtrack TRS 0 dc {vdd*track} pwl(0 {vstart*track} {ramp} {vdd*track})
rtrack TRS TRACK 1k

* DUT AND ADC LOAD
xtop VDD 0 IN IBIAS T0 T1 T2 T3 T4 TRACK OUT kolgmc_top
rload OUT OUTL 500
cload OUTL 0 1p
