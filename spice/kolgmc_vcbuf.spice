.subckt kolgmc_vcbuf VDD VSS VCRAW VC IBIAS
* LOCAL REFERENCE
xmref IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ diode on the 10 uA bias leg

* TAIL
xmtail tail IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ 1:1 with the local diode, 10 uA, VSD 0.29 V above Vdsat at ss_cold and VCRAW 1.30 V

* INPUT PAIR
* Keep the xmfb prefix on the feedback devices and tie nothing else to their gates, because
* the loop-gain testbench opens the loop there.
xmin1 first VCRAW tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2 $ 2.5 uA, Vov about 0.1 V to keep VSG and the tail headroom low
xmin2 first VCRAW tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2 $ bulk on tail, no body effect
xmfb1 mirror VC tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2 $ matches xmin1
xmfb2 mirror VC tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2 $ matches xmin2

* FIRST-STAGE LOAD
xmld1 mirror mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 5 uA, Vov 0.2 V
xmld2 first mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ matches xmld1

* OUTPUT STAGE
xmdrv VC first VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=14.4 as=14.4 pd=49.2 ps=49.2 $ 6x xmld1 at 6x its current, same VGS as the mirror for zero systematic offset
xmsrc VC IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 ad=36 as=36 pd=121.2 ps=121.2 $ 3x the local diode, 30 uA, gm of xmdrv at least 215 uS to push the output pole past 30 MHz

* MILLER COMPENSATION
xrz first comp VSS sky130_fd_pr__res_high_po w=1.41 l=30 $ about 7.2 kOhm, above 1/gm of xmdrv at every corner to move the zero into the left half plane
xcc comp VC sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ about 2.5 pF, UGF near 5 MHz at tt and 3.7 MHz at ss_hot

.ends kolgmc_vcbuf
