.subckt kolgmc_outbuf VDD VSS B OUT IBIAS
* LOCAL REFERENCE
* The diode carries a full sink unit's 100 uA. OUT reaches the sink gates through their Cgd, and a 10 uA
* diode turned that into a conductance on OUT, a 0.5 dB droop at 20 MHz.
xmnd IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 ad=36 as=36 pd=121.2 ps=121.2 $ diode on the 100 uA bias leg, one sink unit

* FOLLOWER
xmf VDD B OUT OUT sky130_fd_pr__nfet_g5v0d10v5 w=300 l=1 ad=180 as=180 pd=601.2 ps=601.2 $ isolated p-well, bulk to source for a flat gain; gm about 3.5 mS at fs_hot puts OUT's pole past 150 MHz
xms1 OUT IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 ad=36 as=36 pd=121.2 ps=121.2 $ three copies of the diode make the 300 uA sink; L of 1 um halves the junction and Cgd on OUT
xms2 OUT IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 ad=36 as=36 pd=121.2 ps=121.2
xms3 OUT IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 ad=36 as=36 pd=121.2 ps=121.2

* WELL JUNCTIONS
* Estimates until layout: ten fingers of 30 um at a pitch of L + 1 um, the p-well 1.5 um beyond the
* diffusion for its tap ring, the deep n-well 2.5 um beyond the p-well. The cards are the kit's pw2dn and
* ps2dn junction terms without their series resistance, which breaks the current balance of OUT.
dpw OUT VDD pwell_junction area=792 pj=114 $ p-well of xmf, 33 x 24 um
ddn VSS VDD dnwell_junction area=1102 pj=134 $ deep n-well under it, 38 x 29 um
.model pwell_junction d level=3 area=1e12 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348 js=1.4693e-017 jsw=7.41e-018 xti=3.0 tlevc=1 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675 n=1.0791 tref=30 eg=1.17
.model dnwell_junction d level=3 area=1e12 cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348 cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348 js=6.1049e-017 jsw=8.1115e-016 xti=1.0 tlevc=1 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675 n=1.0791 tref=30 eg=1.17
.ends kolgmc_outbuf
