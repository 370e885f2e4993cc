.subckt kolgmc_bias VDD VSS IBIAS IVCBUF ISHIN ISHCM IOUTBUF NG NC
* NMOS REFERENCE
xmnr NR IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ 10 uA at Vov about 0.19 V
xmnrc IBIAS NC NR VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ wide-swing, so the pin sits one VGS above VSS
xmnc NC NC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2 ad=0.9 as=0.9 pd=4.2 ps=4.2 $ an eighth of the reference, NR 0.1 V above Vdsat at ss_cold
xmpn PN PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ 10 uA into the NC diode
xmpnc NC PC PN VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2

* PMOS REFERENCE
* The two feeds below are plain copies on purpose. With NC on their cascodes, NC, PB and PC would
* hold one another at zero current once the pin's source left its compliance.
xmnpb PB IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ 1:1 copy into the PMOS reference
xmpr PR PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ Vov about 0.25 V
xmprc PB PC PR VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ wide-swing
xmnpc PC IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ 1:1 copy into the PC diode
xmpc PC PC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ a tenth of the reference, PR 0.15 V beyond Vdsat at ss_cold

* GATE FILTERS
* The legs copy filtered gate lines, each behind its own cascode, so no consumer's signal reaches the
* filter. The start-up chain (xmnpb, xmnpc, xmpn) stays on the unfiltered diodes to keep it fast.
xrng IBIAS NG VSS sky130_fd_pr__res_high_po w=1.41 l=216 $ about 50 kOhm, with the cap a 1.2 us time constant, settled long before 12 us
xcng NG VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, its kT/C stays below the wide legs' own noise
xrpg PB PG VSS sky130_fd_pr__res_high_po w=1.41 l=216 $ about 50 kOhm
xcpg PG VDD sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF to VDD, so supply steps keep VSG

* SINK LEGS
xmsv SV NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ 10 uA to kolgmc_vcbuf
xmsvc IVCBUF NC SV VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=7.2 as=7.2 pd=25.2 ps=25.2
xmsi SI NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=2 ad=144 as=144 pd=481.2 ps=481.2 $ 200 uA to the input level shift
xmsic ISHIN NC SI VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=2 ad=144 as=144 pd=481.2 ps=481.2
xmsm SM NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 ad=36 as=36 pd=121.2 ps=121.2 $ 50 uA to the VCM replica, a quarter of the input leg
xmsmc ISHCM NC SM VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 ad=36 as=36 pd=121.2 ps=121.2

* SOURCE LEG
xmso SO PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=120 as=120 pd=401.2 ps=401.2 $ 100 uA to kolgmc_outbuf
xmsoc IOUTBUF PC SO VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=120 as=120 pd=401.2 ps=401.2
.ends kolgmc_bias
