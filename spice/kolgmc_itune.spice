.subckt kolgmc_itune VDD VSS VC NLS PD
* M11
xm11a PD VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=4 ad=9 as=9 pd=31.2 ps=31.2 $ four follower units, so Vov9 = 2(VC - VT)
xm11b PD VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=4 ad=9 as=9 pd=31.2 ps=31.2
xm11c PD VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=4 ad=9 as=9 pd=31.2 ps=31.2
xm11d PD VC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=4 ad=9 as=9 pd=31.2 ps=31.2

* PMOS MIRROR
xmpd PD PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=6 ad=36 as=36 pd=121.2 ps=121.2 $ W/L 10, VSG 1.83 V at ss_cold and code 31 leaves M11 0.9 V above Vdsat, 360 um2 for the copy's match at code 0
xmpo NLS PF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=6 ad=36 as=36 pd=121.2 ps=121.2 $ 1:1 copy of I11

* MIRROR GATE FILTER
* The copy's gate is filtered instead of NLS, which must stay a low-impedance diode node. The filter
* takes out the noise of the DAC, the VC buffer, M11 and xmpd together.
xrpf PD PF VSS sky130_fd_pr__res_high_po w=1.41 l=216 $ about 50 kOhm, 1.2 us with the cap, so start-up and code steps settle in a few us
xcpf PF VDD sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF to VDD, so supply steps keep VSG

* NLS DIODE
xmnls NLS NLS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=84 l=2 ad=50.4 as=50.4 pd=169.2 ps=169.2 $ reference of every follower sink, Vdsat 0.3 of the follower overdrive
.ends kolgmc_itune
