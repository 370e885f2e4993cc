.subckt kolgmc_inshift VDD VSS IN OUT IBIAS
* LOCAL REFERENCES
* Each diode carries its sink's full current. At 4:1 from 10 uA the diode nodes were high enough in
* impedance that the sinks' Cgd fed OUT and NS back into their own bias, a 0.3 dB droop at 20 MHz.
xmpd IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=400 l=2 ad=240 as=240 pd=801.2 ps=801.2 $ diode on the 200 uA bias leg, Vov about 0.2 V
xmpn NL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=240 l=2 ad=144 as=144 pd=481.2 ps=481.2 $ 120 uA into the NMOS diode
xmnd NL NL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=144 l=2 ad=86.4 as=86.4 pd=289.2 ps=289.2 $ Vov about 0.15 V

* NMOS FOLLOWER
xmn VDD IN NS NS sky130_fd_pr__nfet_g5v0d10v5 w=480 l=2 ad=288 as=288 pd=961.2 ps=961.2 $ isolated p-well; 120 uA at the first cut's density, so D is unchanged and NS drives xmp's gate to 20 MHz
xmns NS NL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=144 l=2 ad=86.4 as=86.4 pd=289.2 ps=289.2 $ 1:1 with the local NMOS diode

* PMOS FOLLOWER
* G1's input current follows A, so it changes with the code near fo. 300 uA keeps OUT's impedance low
* enough that INS stays within 0.1 dB of IN at every code.
xmp VSS NS OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=210 l=2 ad=126 as=126 pd=421.2 ps=421.2 $ own n-well; Vov near 0.4 V puts D at 0.3 V or more at fs_hot, where the NMOS stack is tallest
xmps OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=600 l=2 ad=360 as=360 pd=1201.2 ps=1201.2 $ 300 uA, 3:2 of the local PMOS diode, for INS flat to 20 MHz

* WELL JUNCTIONS
* Estimates until layout: twelve fingers of 40 um (xmn) and six of 35 um (xmp) at a pitch of L + 1 um,
* each well 1.5 um beyond the diffusion for its tap ring, the deep n-well 2.5 um beyond the p-well. The
* cards are the kit's pw2dn and ps2dn junction terms without their series resistance, which breaks the
* current balance of NS.
dpw NS VDD pwell_junction area=1720 pj=166 $ p-well of xmn, 43 x 40 um
ddn VSS VDD dnwell_junction area=2160 pj=186 $ deep n-well under it, 48 x 45 um
dnw VSS OUT dnwell_junction area=1032 pj=130 $ n-well of xmp, 43 x 24 um, nearest kit junction model
.model pwell_junction d level=3 area=1e12 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348 js=1.4693e-017 jsw=7.41e-018 xti=3.0 tlevc=1 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675 n=1.0791 tref=30 eg=1.17
.model dnwell_junction d level=3 area=1e12 cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348 cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348 js=6.1049e-017 jsw=8.1115e-016 xti=1.0 tlevc=1 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675 n=1.0791 tref=30 eg=1.17
.ends kolgmc_inshift
