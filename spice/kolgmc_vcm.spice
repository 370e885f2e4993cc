.subckt kolgmc_vcm VDD VSS VCM IBIAS
* DIVIDER
xrt1 VDD NT1 VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 250 kOhm each side, so VMID settles in about 0.5 us after the supply ramp
xrt2 NT1 NT2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrt3 NT2 NT3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrt4 NT3 NT4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrt5 NT4 NT5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrt6 NT5 VMID VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1 VMID NB1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb2 NB1 NB2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3 NB2 NB3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb4 NB3 NB4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb5 NB4 NB5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb6 NB5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50

* FILTER
xcf VMID VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, corner near 300 kHz; the in-band noise is its kT/C whatever the divider's resistance

* REPLICA OF THE INPUT LEVEL SHIFT
* One unit of each of kolgmc_inshift's devices, a quarter of its current at the same densities and the
* same levels, so VCM carries the same D and INS - VCM is only mismatch.
xmpd IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=37.5 l=2 ad=22.5 as=22.5 pd=76.2 ps=76.2 $ diode on the 50 uA bias leg
xmpn NL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=37.5 l=2 ad=22.5 as=22.5 pd=76.2 ps=76.2
xmnl NL NL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 ad=36 as=36 pd=121.2 ps=121.2
xmf VDD VMID NS NS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 ad=144 as=144 pd=481.2 ps=481.2 $ 75 uA
xmd VR VR NS NS sky130_fd_pr__nfet_g5v0d10v5 w=17 l=1 ad=10.2 as=10.2 pd=35.2 ps=35.2 $ 150 uA
xmps VR IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=112.5 l=2 ad=67.5 as=67.5 pd=226.2 ps=226.2
xmns NS NL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=135 l=1 ad=81 as=81 pd=271.2 ps=271.2

* OUTPUT FILTER
xrf VR VCM VSS sky130_fd_pr__res_high_po w=1.41 l=22 $ about 5 kOhm into the 40 pF on VCM, a corner near 800 kHz; at 50 kOhm VCM joined G2's and G3's V_S loops, which peaked near 300 kHz

* WELL JUNCTIONS
* Estimates until layout: six fingers of 40 um (xmf) and one of 17 um (xmd) in one p-well, drawn as in
* kolgmc_inshift.
dpw NS VDD pwell_junction area=731 pj=120 $ p-well, 17 x 43 um
ddn VSS VDD dnwell_junction area=1056 pj=140 $ deep n-well under it, 22 x 48 um
.model pwell_junction d level=3 area=1e12 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348 js=1.4693e-017 jsw=7.41e-018 xti=3.0 tlevc=1 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675 n=1.0791 tref=30 eg=1.17
.model dnwell_junction d level=3 area=1e12 cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348 cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348 js=6.1049e-017 jsw=8.1115e-016 xti=1.0 tlevc=1 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675 n=1.0791 tref=30 eg=1.17
.ends kolgmc_vcm
