.subckt kolgmc_vcbuf VDD VSS VCRAW VC IBIAS
* LOCAL REFERENCE
xmref IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ diode on the 10 uA bias leg

* TAIL
xmtail tail IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ 1:1 with the local diode, 10 uA, VSD 0.39 V above Vdsat at ss_cold and code 31 (VCRAW 1.19 V)

* INPUT PAIR
* Keep the xmfb prefix on the feedback devices and tie nothing else to their gates, because
* the loop-gain testbench opens the loop there.
xmin1 first VCRAW tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2 $ 2.5 uA, W/L 10 for a low VSG and tail headroom, 160 um2 for offset
xmin2 first VCRAW tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2 $ bulk on tail, no body effect
xmfb1 mirror VC tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2 $ matches xmin1
xmfb2 mirror VC tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2 $ matches xmin2

* FIRST-STAGE LOAD
xmld1 mirror mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=5 ad=6 as=6 pd=21.2 ps=21.2 $ 5 uA, Vov 0.2 V, 50 um2 because its offset reaches the input at half weight
xmld2 first mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=5 ad=6 as=6 pd=21.2 ps=21.2 $ matches xmld1

* OUTPUT STAGE
xmdrv VC first VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=5 ad=36 as=36 pd=121.2 ps=121.2 $ 6x xmld1 at 6x its current, same VGS as the mirror for zero systematic offset
xmsrc VC IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 ad=36 as=36 pd=121.2 ps=121.2 $ 3x the local diode, 30 uA, gm of xmdrv at least 215 uS keeps the output pole above 15 MHz with the larger feedback gates on VC

* MILLER COMPENSATION
xrz first comp VSS sky130_fd_pr__res_high_po w=1.41 l=30 $ about 7.2 kOhm, above 1/gm of xmdrv at every corner to move the zero into the left half plane
xcc comp VC sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ about 2.5 pF, UGF near 3.3 MHz at tt and 2.6 MHz at ss_hot

.ends kolgmc_vcbuf
