.subckt kolgmc_inshift VDD VSS IN OUT IBIAS
* LOCAL REFERENCES
* Every device is four units of kolgmc_vcm's replica, so both chains bin alike in the kit's models. Each
* diode carries 200 uA, a third of the largest copy, so the copies' Cgd cannot pull OUT or NS onto their
* own bias.
xmpda IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=37.5 l=2 ad=22.5 as=22.5 pd=76.2 ps=76.2 $ diode on the 200 uA bias leg, Vov about 0.33 V
xmpdb IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=37.5 l=2 ad=22.5 as=22.5 pd=76.2 ps=76.2
xmpdc IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=37.5 l=2 ad=22.5 as=22.5 pd=76.2 ps=76.2
xmpdd IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=37.5 l=2 ad=22.5 as=22.5 pd=76.2 ps=76.2
xmpna NL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=37.5 l=2 ad=22.5 as=22.5 pd=76.2 ps=76.2 $ 200 uA into the NMOS diode
xmpnb NL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=37.5 l=2 ad=22.5 as=22.5 pd=76.2 ps=76.2
xmpnc NL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=37.5 l=2 ad=22.5 as=22.5 pd=76.2 ps=76.2
xmpnd NL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=37.5 l=2 ad=22.5 as=22.5 pd=76.2 ps=76.2
xmnla NL NL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 ad=36 as=36 pd=121.2 ps=121.2 $ L of 2 um for its flicker noise, which the sink copies 4.5 times
xmnlb NL NL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 ad=36 as=36 pd=121.2 ps=121.2
xmnlc NL NL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 ad=36 as=36 pd=121.2 ps=121.2
xmnld NL NL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 ad=36 as=36 pd=121.2 ps=121.2

* FOLLOWER AND DIODE
* The follower drops IN by one VGS and the diode lifts NS by another. Both sit in one isolated p-well
* with the bulk on NS, so the thresholds cancel and D is the difference of two overdrives. D then rises
* with temperature as the NMOS stack's needs do, and no longer moves with the PMOS corner.
xmfa VDD IN NS NS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 ad=144 as=144 pd=481.2 ps=481.2 $ 300 uA in all; at l = 2 um its Cgs, against NS's lag, gave IN a negative conductance that peaked IN at 20 MHz
xmfb VDD IN NS NS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 ad=144 as=144 pd=481.2 ps=481.2
xmfc VDD IN NS NS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 ad=144 as=144 pd=481.2 ps=481.2
xmfd VDD IN NS NS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 ad=144 as=144 pd=481.2 ps=481.2
xmda OUT OUT NS NS sky130_fd_pr__nfet_g5v0d10v5 w=17 l=1 ad=10.2 as=10.2 pd=35.2 ps=35.2 $ 600 uA in all, D about 0.33 V at tt, 0.40 to 0.41 V hot and 0.25 to 0.29 V cold
xmdb OUT OUT NS NS sky130_fd_pr__nfet_g5v0d10v5 w=17 l=1 ad=10.2 as=10.2 pd=35.2 ps=35.2
xmdc OUT OUT NS NS sky130_fd_pr__nfet_g5v0d10v5 w=17 l=1 ad=10.2 as=10.2 pd=35.2 ps=35.2
xmdd OUT OUT NS NS sky130_fd_pr__nfet_g5v0d10v5 w=17 l=1 ad=10.2 as=10.2 pd=35.2 ps=35.2
xmpsa OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=112.5 l=2 ad=67.5 as=67.5 pd=226.2 ps=226.2 $ three times the diode, 600 uA through the diode in all
xmpsb OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=112.5 l=2 ad=67.5 as=67.5 pd=226.2 ps=226.2
xmpsc OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=112.5 l=2 ad=67.5 as=67.5 pd=226.2 ps=226.2
xmpsd OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=112.5 l=2 ad=67.5 as=67.5 pd=226.2 ps=226.2
xmnsa NS NL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=135 l=1 ad=81 as=81 pd=271.2 ps=271.2 $ 900 uA in all; at l = 0.5 um its output conductance moved the follower's current with NS, at 2 um its drain loaded NS
xmnsb NS NL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=135 l=1 ad=81 as=81 pd=271.2 ps=271.2
xmnsc NS NL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=135 l=1 ad=81 as=81 pd=271.2 ps=271.2
xmnsd NS NL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=135 l=1 ad=81 as=81 pd=271.2 ps=271.2

* WELL JUNCTIONS
* Estimates until layout: 24 fingers of 40 um (follower) and two of 34 um (diode) at a pitch of L + 1 um
* in one p-well, 1.5 um beyond the diffusion for its tap ring, the deep n-well 2.5 um beyond the p-well.
* The cards are the kit's pw2dn and ps2dn junction terms without their series resistance.
dpw NS VDD pwell_junction area=2365 pj=196 $ p-well of the follower and the diode, 55 x 43 um
ddn VSS VDD dnwell_junction area=2880 pj=216 $ deep n-well under it, 60 x 48 um
.model pwell_junction d level=3 area=1e12 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348 js=1.4693e-017 jsw=7.41e-018 xti=3.0 tlevc=1 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675 n=1.0791 tref=30 eg=1.17
.model dnwell_junction d level=3 area=1e12 cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348 cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348 js=6.1049e-017 jsw=8.1115e-016 xti=1.0 tlevc=1 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675 n=1.0791 tref=30 eg=1.17
.ends kolgmc_inshift
