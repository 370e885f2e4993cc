* Typed out by spice/gen_bota.py; edit the script, not this file. tracking master = 2/7 G, 2 unit slices.
.subckt kolgmc_botam VDD VSS INP INN OUTP OUTN NLS
* INPUT FOLLOWERS
xm9 VDD INP VX VX sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=4 ad=4.5 as=4.5 pd=16.2 ps=16.2 $ 0.5 unit of M11 at 0.5 I11, bulk to source, Vov = 2(VC - VT)
xm12 VDD INN VY VY sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=4 ad=4.5 as=4.5 pd=16.2 ps=16.2 $ as xm9
xm10 VX NLS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=42 l=2 ad=25.2 as=25.2 pd=85.2 ps=85.2 $ copy of the NLS diode, Vdsat 0.3 Vov for VX headroom
xm13 VY NLS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=42 l=2 ad=25.2 as=25.2 pd=85.2 ps=85.2 $ copy of the NLS diode

* V_S GENERATOR
xm22 PT NLS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=84 l=2 ad=50.4 as=50.4 pd=169.2 ps=169.2 $ I11 into the tail diode, so the loop tracks the code
xm20 PT PT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=9.6 as=9.6 pd=33.2 ps=33.2 $ tail reference diode, Vdsat under 0.65 V at code 31
xm23 T1 PT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=9.6 as=9.6 pd=33.2 ps=33.2 $ tail of the VX pair, 1 I11: half of G's, because the master's V_S loop only has to follow the tracking loop
xm24 T2 PT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=9.6 as=9.6 pd=33.2 ps=33.2 $ tail of the VY pair, 1 I11
xm15 Y VX T1 T1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ own n-well at the tail, 40 um2 in G and twice that in G1, whose offset weighs twice in Q
xmfb17 DM VS T1 T1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ feedback side, matched to xm15
xmfb16 DM VS T2 T2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ feedback side, matched to xm18
xm18 Y VY T2 T2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ own n-well at the tail
xm19 DM DM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=14.4 as=14.4 pd=49.2 ps=49.2 $ mirror diode, W/L 12 per tail current, which holds DM low enough for the feedback pair at fs_hot
xm21 Y DM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=14.4 as=14.4 pd=49.2 ps=49.2 $ mirror output, drives the sink gates
xcc YC VS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ about 150 fF Miller capacitor, bottom plate on the low-impedance VS
xrz Y YC VSS sky130_fd_pr__res_high_po_0p35 l=4 $ about 4.6 kOhm in series: a left-half-plane zero for margin against the V_S pole; G1's is short because its margin at code 31 falls with it

* MIRROR CASCODE BIAS
xm25 PC NLS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=19.2 l=2 ad=11.52 as=11.52 pd=39.6 ps=39.6 $ I11 x 8/35, one quad unit's current, so PC tracks the code
xm26 PC PC PX VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ replica of a cascode unit at the unit's own density
xm27 PX PC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=1 ad=0.48 as=0.48 pd=2.8 ps=2.8 $ in triode, sets the mirror VSD: wider gives B more room at ss_hot, narrower the mirror more at ff_cold

* SLICE 1
xq1_s1 D1 INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit, L 3.5 um for flicker and go, K for Vov near 0.5 V at fs_hot
xq2_s1 OUTP INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq3_s1 OUTN INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq4_s1 D4 INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xm5_s1 S5 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm5c_s1 D1 PC S5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode, equal VSD on both sides; W 15 for a low Vdsat, so B keeps room at ss_hot
xm6_s1 S6 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm6c_s1 OUTP PC S6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xm7_s1 S7 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm7c_s1 D4 PC S7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode
xm8_s1 S8 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm8c_s1 OUTN PC S8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xsink_s1 VS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2 $ sinks the quad current, Vdsat near 0.35 of the quad Vov

* SLICE 2
xq1_s2 D1 INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit, L 3.5 um for flicker and go, K for Vov near 0.5 V at fs_hot
xq2_s2 OUTP INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq3_s2 OUTN INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq4_s2 D4 INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xm5_s2 S5 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm5c_s2 D1 PC S5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode, equal VSD on both sides; W 15 for a low Vdsat, so B keeps room at ss_hot
xm6_s2 S6 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm6c_s2 OUTP PC S6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xm7_s2 S7 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm7c_s2 D4 PC S7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode
xm8_s2 S8 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm8c_s2 OUTN PC S8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xsink_s2 VS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2 $ sinks the quad current, Vdsat near 0.35 of the quad Vov

.ends kolgmc_botam
