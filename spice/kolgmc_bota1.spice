* Typed out by spice/gen_bota.py; edit the script, not this file. G1 = 11/7 G, 11 unit slices.
.subckt kolgmc_bota1 VDD VSS INP INN OUTP OUTN NLS
* INPUT FOLLOWERS
xm9 VDD INP VX VX sky130_fd_pr__nfet_g5v0d10v5 w=30 l=4 ad=18 as=18 pd=61.2 ps=61.2 $ 2 unit(s) of M11 at 2 I11, bulk to source, Vov = 2(VC - VT)
xm12 VDD INN VY VY sky130_fd_pr__nfet_g5v0d10v5 w=30 l=4 ad=18 as=18 pd=61.2 ps=61.2 $ as xm9
xm10 VX NLS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=168 l=2 ad=100.8 as=100.8 pd=337.2 ps=337.2 $ copy of the NLS diode, Vdsat 0.3 Vov for VX headroom
xm13 VY NLS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=168 l=2 ad=100.8 as=100.8 pd=337.2 ps=337.2 $ copy of the NLS diode

* V_S GENERATOR
xm22 PT NLS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=84 l=2 ad=50.4 as=50.4 pd=169.2 ps=169.2 $ I11 into the tail diode, so the loop tracks the code
xm20 PT PT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=9.6 as=9.6 pd=33.2 ps=33.2 $ tail reference diode, Vdsat under 0.65 V at code 31
xm23 T1 PT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=64 l=2 ad=38.4 as=38.4 pd=129.2 ps=129.2 $ tail of the VX pair, 4 I11: the pairs' gm sets the V_S loop's speed
xm24 T2 PT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=64 l=2 ad=38.4 as=38.4 pd=129.2 ps=129.2 $ tail of the VY pair, 4 I11
xm15 Y VX T1 T1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2 $ own n-well at the tail, 40 um2 in G and twice that in G1, whose offset weighs twice in Q
xmfb17 DM VS T1 T1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2 $ feedback side, matched to xm15
xmfb16 DM VS T2 T2 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2 $ feedback side, matched to xm18
xm18 Y VY T2 T2 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2 $ own n-well at the tail
xm19 DM DM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=28.8 as=28.8 pd=97.2 ps=97.2 $ mirror diode, W/L 12 per tail current, which holds DM low enough for the feedback pair at fs_hot
xm21 Y DM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=28.8 as=28.8 pd=97.2 ps=97.2 $ mirror output, drives the sink gates
xcc YC VS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 520 fF Miller capacitor, bottom plate on the low-impedance VS
xrz Y YC VSS sky130_fd_pr__res_high_po_0p35 l=0.6 $ about 1.5 kOhm in series: a left-half-plane zero for margin against the V_S pole; G1's is short because its margin at code 31 falls with it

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

* SLICE 3
xq1_s3 D1 INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit, L 3.5 um for flicker and go, K for Vov near 0.5 V at fs_hot
xq2_s3 OUTP INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq3_s3 OUTN INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq4_s3 D4 INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xm5_s3 S5 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm5c_s3 D1 PC S5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode, equal VSD on both sides; W 15 for a low Vdsat, so B keeps room at ss_hot
xm6_s3 S6 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm6c_s3 OUTP PC S6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xm7_s3 S7 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm7c_s3 D4 PC S7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode
xm8_s3 S8 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm8c_s3 OUTN PC S8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xsink_s3 VS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2 $ sinks the quad current, Vdsat near 0.35 of the quad Vov

* SLICE 4
xq1_s4 D1 INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit, L 3.5 um for flicker and go, K for Vov near 0.5 V at fs_hot
xq2_s4 OUTP INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq3_s4 OUTN INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq4_s4 D4 INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xm5_s4 S5 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm5c_s4 D1 PC S5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode, equal VSD on both sides; W 15 for a low Vdsat, so B keeps room at ss_hot
xm6_s4 S6 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm6c_s4 OUTP PC S6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xm7_s4 S7 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm7c_s4 D4 PC S7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode
xm8_s4 S8 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm8c_s4 OUTN PC S8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xsink_s4 VS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2 $ sinks the quad current, Vdsat near 0.35 of the quad Vov

* SLICE 5
xq1_s5 D1 INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit, L 3.5 um for flicker and go, K for Vov near 0.5 V at fs_hot
xq2_s5 OUTP INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq3_s5 OUTN INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq4_s5 D4 INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xm5_s5 S5 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm5c_s5 D1 PC S5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode, equal VSD on both sides; W 15 for a low Vdsat, so B keeps room at ss_hot
xm6_s5 S6 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm6c_s5 OUTP PC S6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xm7_s5 S7 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm7c_s5 D4 PC S7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode
xm8_s5 S8 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm8c_s5 OUTN PC S8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xsink_s5 VS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2 $ sinks the quad current, Vdsat near 0.35 of the quad Vov

* SLICE 6
xq1_s6 D1 INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit, L 3.5 um for flicker and go, K for Vov near 0.5 V at fs_hot
xq2_s6 OUTP INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq3_s6 OUTN INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq4_s6 D4 INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xm5_s6 S5 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm5c_s6 D1 PC S5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode, equal VSD on both sides; W 15 for a low Vdsat, so B keeps room at ss_hot
xm6_s6 S6 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm6c_s6 OUTP PC S6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xm7_s6 S7 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm7c_s6 D4 PC S7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode
xm8_s6 S8 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm8c_s6 OUTN PC S8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xsink_s6 VS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2 $ sinks the quad current, Vdsat near 0.35 of the quad Vov

* SLICE 7
xq1_s7 D1 INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit, L 3.5 um for flicker and go, K for Vov near 0.5 V at fs_hot
xq2_s7 OUTP INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq3_s7 OUTN INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq4_s7 D4 INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xm5_s7 S5 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm5c_s7 D1 PC S5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode, equal VSD on both sides; W 15 for a low Vdsat, so B keeps room at ss_hot
xm6_s7 S6 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm6c_s7 OUTP PC S6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xm7_s7 S7 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm7c_s7 D4 PC S7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode
xm8_s7 S8 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm8c_s7 OUTN PC S8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xsink_s7 VS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2 $ sinks the quad current, Vdsat near 0.35 of the quad Vov

* SLICE 8
xq1_s8 D1 INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit, L 3.5 um for flicker and go, K for Vov near 0.5 V at fs_hot
xq2_s8 OUTP INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq3_s8 OUTN INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq4_s8 D4 INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xm5_s8 S5 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm5c_s8 D1 PC S5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode, equal VSD on both sides; W 15 for a low Vdsat, so B keeps room at ss_hot
xm6_s8 S6 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm6c_s8 OUTP PC S6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xm7_s8 S7 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm7c_s8 D4 PC S7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode
xm8_s8 S8 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm8c_s8 OUTN PC S8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xsink_s8 VS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2 $ sinks the quad current, Vdsat near 0.35 of the quad Vov

* SLICE 9
xq1_s9 D1 INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit, L 3.5 um for flicker and go, K for Vov near 0.5 V at fs_hot
xq2_s9 OUTP INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq3_s9 OUTN INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq4_s9 D4 INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xm5_s9 S5 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm5c_s9 D1 PC S5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode, equal VSD on both sides; W 15 for a low Vdsat, so B keeps room at ss_hot
xm6_s9 S6 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm6c_s9 OUTP PC S6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xm7_s9 S7 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm7c_s9 D4 PC S7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode
xm8_s9 S8 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm8c_s9 OUTN PC S8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xsink_s9 VS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2 $ sinks the quad current, Vdsat near 0.35 of the quad Vov

* SLICE 10
xq1_s10 D1 INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit, L 3.5 um for flicker and go, K for Vov near 0.5 V at fs_hot
xq2_s10 OUTP INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq3_s10 OUTN INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq4_s10 D4 INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xm5_s10 S5 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm5c_s10 D1 PC S5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode, equal VSD on both sides; W 15 for a low Vdsat, so B keeps room at ss_hot
xm6_s10 S6 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm6c_s10 OUTP PC S6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xm7_s10 S7 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm7c_s10 D4 PC S7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode
xm8_s10 S8 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm8c_s10 OUTN PC S8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xsink_s10 VS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2 $ sinks the quad current, Vdsat near 0.35 of the quad Vov

* SLICE 11
xq1_s11 D1 INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit, L 3.5 um for flicker and go, K for Vov near 0.5 V at fs_hot
xq2_s11 OUTP INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq3_s11 OUTN INP VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xq4_s11 D4 INN VS VS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ quad unit
xm5_s11 S5 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm5c_s11 D1 PC S5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode, equal VSD on both sides; W 15 for a low Vdsat, so B keeps room at ss_hot
xm6_s11 S6 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm6c_s11 OUTP PC S6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xm7_s11 S7 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm7c_s11 D4 PC S7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ input cascode
xm8_s11 S8 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 $ mirror unit
xm8c_s11 OUTN PC S8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2 $ output cascode
xsink_s11 VS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2 $ sinks the quad current, Vdsat near 0.35 of the quad Vov

.ends kolgmc_bota1
