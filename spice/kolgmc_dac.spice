* Typed out by spice/gen_dac.py. Do not edit by hand, re-run the script instead.

.subckt kolgmc_dac VDD VSS T0 T1 T2 T3 T4 VCRAW

* replica of M11, 10 units of w=15 l=4
* The units keep the M11 unit size because the kit bins VT by W and L.
* A 30x replica at 5 uA sits 60 to 130 mV below VT in weak inversion, so it is kept narrow.
xreplica0 v_r v_r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=4 ad=9 as=9 pd=31.2 ps=31.2
xreplica1 v_r v_r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=4 ad=9 as=9 pd=31.2 ps=31.2
xreplica2 v_r v_r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=4 ad=9 as=9 pd=31.2 ps=31.2
xreplica3 v_r v_r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=4 ad=9 as=9 pd=31.2 ps=31.2
xreplica4 v_r v_r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=4 ad=9 as=9 pd=31.2 ps=31.2
xreplica5 v_r v_r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=4 ad=9 as=9 pd=31.2 ps=31.2
xreplica6 v_r v_r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=4 ad=9 as=9 pd=31.2 ps=31.2
xreplica7 v_r v_r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=4 ad=9 as=9 pd=31.2 ps=31.2
xreplica8 v_r v_r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=4 ad=9 as=9 pd=31.2 ps=31.2
xreplica9 v_r v_r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=4 ad=9 as=9 pd=31.2 ps=31.2

* string, r0 = 0.02757 and r31 = 0.14677 of VDD - V_R, 720 kOhm in all
* taps placed on the measured fo curves of every corner, for the smallest largest step
* Every segment has the same width so head and body track over corners.
xrtap0 v_r tap0 VSS sky130_fd_pr__res_high_po w=1.41 l=84.85
xrtap1 tap0 tap1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.82
xrtap2 tap1 tap2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.93
xrtap3 tap2 tap3 VSS sky130_fd_pr__res_high_po w=1.41 l=5.20
xrtap4 tap3 tap4 VSS sky130_fd_pr__res_high_po w=1.41 l=5.50
xrtap5 tap4 tap5 VSS sky130_fd_pr__res_high_po w=1.41 l=5.60
xrtap6 tap5 tap6 VSS sky130_fd_pr__res_high_po w=1.41 l=5.96
xrtap7 tap6 tap7 VSS sky130_fd_pr__res_high_po w=1.41 l=6.28
xrtap8 tap7 tap8 VSS sky130_fd_pr__res_high_po w=1.41 l=6.54
xrtap9 tap8 tap9 VSS sky130_fd_pr__res_high_po w=1.41 l=6.85
xrtap10 tap9 tap10 VSS sky130_fd_pr__res_high_po w=1.41 l=7.17
xrtap11 tap10 tap11 VSS sky130_fd_pr__res_high_po w=1.41 l=7.60
xrtap12 tap11 tap12 VSS sky130_fd_pr__res_high_po w=1.41 l=7.95
xrtap13 tap12 tap13 VSS sky130_fd_pr__res_high_po w=1.41 l=8.42
xrtap14 tap13 tap14 VSS sky130_fd_pr__res_high_po w=1.41 l=8.75
xrtap15 tap14 tap15 VSS sky130_fd_pr__res_high_po w=1.41 l=9.27
xrtap16 tap15 tap16 VSS sky130_fd_pr__res_high_po w=1.41 l=9.76
xrtap17 tap16 tap17 VSS sky130_fd_pr__res_high_po w=1.41 l=10.30
xrtap18 tap17 tap18 VSS sky130_fd_pr__res_high_po w=1.41 l=10.78
xrtap19 tap18 tap19 VSS sky130_fd_pr__res_high_po w=1.41 l=11.32
xrtap20 tap19 tap20 VSS sky130_fd_pr__res_high_po w=1.41 l=11.83
xrtap21 tap20 tap21 VSS sky130_fd_pr__res_high_po w=1.41 l=12.42
xrtap22 tap21 tap22 VSS sky130_fd_pr__res_high_po w=1.41 l=13.02
xrtap23 tap22 tap23 VSS sky130_fd_pr__res_high_po w=1.41 l=13.74
xrtap24 tap23 tap24 VSS sky130_fd_pr__res_high_po w=1.41 l=14.50
xrtap25 tap24 tap25 VSS sky130_fd_pr__res_high_po w=1.41 l=15.30
xrtap26 tap25 tap26 VSS sky130_fd_pr__res_high_po w=1.41 l=16.15
xrtap27 tap26 tap27 VSS sky130_fd_pr__res_high_po w=1.41 l=17.02
xrtap28 tap27 tap28 VSS sky130_fd_pr__res_high_po w=1.41 l=17.93
xrtap29 tap28 tap29 VSS sky130_fd_pr__res_high_po w=1.41 l=18.91
xrtap30 tap29 tap30 VSS sky130_fd_pr__res_high_po w=1.41 l=19.94
xrtap31 tap30 tap31 VSS sky130_fd_pr__res_high_po w=1.41 l=20.97
xrtop_0 tap31 rtop_1 VSS sky130_fd_pr__res_high_po w=1.41 l=189.03
xrtop_1 rtop_1 rtop_2 VSS sky130_fd_pr__res_high_po w=1.41 l=189.03
xrtop_2 rtop_2 rtop_3 VSS sky130_fd_pr__res_high_po w=1.41 l=189.03
xrtop_3 rtop_3 rtop_4 VSS sky130_fd_pr__res_high_po w=1.41 l=189.03
xrtop_4 rtop_4 rtop_5 VSS sky130_fd_pr__res_high_po w=1.41 l=189.03
xrtop_5 rtop_5 rtop_6 VSS sky130_fd_pr__res_high_po w=1.41 l=189.03
xrtop_6 rtop_6 rtop_7 VSS sky130_fd_pr__res_high_po w=1.41 l=189.03
xrtop_7 rtop_7 rtop_8 VSS sky130_fd_pr__res_high_po w=1.41 l=189.03
xrtop_8 rtop_8 rtop_9 VSS sky130_fd_pr__res_high_po w=1.41 l=189.03
xrtop_9 rtop_9 rtop_10 VSS sky130_fd_pr__res_high_po w=1.41 l=189.03
xrtop_10 rtop_10 rtop_11 VSS sky130_fd_pr__res_high_po w=1.41 l=189.03
xrtop_11 rtop_11 rtop_12 VSS sky130_fd_pr__res_high_po w=1.41 l=189.03
xrtop_12 rtop_12 rtop_13 VSS sky130_fd_pr__res_high_po w=1.41 l=189.03
xrtop_13 rtop_13 VDD VSS sky130_fd_pr__res_high_po w=1.41 l=189.03

* bit inverters, minimum size because the T pins are static
xinv0_n t0_bar T0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xinv0_p t0_bar T0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xinv1_n t1_bar T1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xinv1_p t1_bar T1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xinv2_n t2_bar T2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xinv2_p t2_bar T2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xinv3_n t3_bar T3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xinv3_p t3_bar T3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xinv4_n t4_bar T4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xinv4_p t4_bar T4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* tap tree, level n picks by Tn
* The tree carries no DC current, so small gates are enough even where both
* halves are only weakly on (top tap at 3.0 V and ss_cold).
xtg_l0_0_n mux_l0_0 t0_bar tap0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_0_p mux_l0_0 T0 tap0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_1_n mux_l0_0 T0 tap1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_1_p mux_l0_0 t0_bar tap1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_2_n mux_l0_1 t0_bar tap2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_2_p mux_l0_1 T0 tap2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_3_n mux_l0_1 T0 tap3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_3_p mux_l0_1 t0_bar tap3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_4_n mux_l0_2 t0_bar tap4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_4_p mux_l0_2 T0 tap4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_5_n mux_l0_2 T0 tap5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_5_p mux_l0_2 t0_bar tap5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_6_n mux_l0_3 t0_bar tap6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_6_p mux_l0_3 T0 tap6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_7_n mux_l0_3 T0 tap7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_7_p mux_l0_3 t0_bar tap7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_8_n mux_l0_4 t0_bar tap8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_8_p mux_l0_4 T0 tap8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_9_n mux_l0_4 T0 tap9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_9_p mux_l0_4 t0_bar tap9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_10_n mux_l0_5 t0_bar tap10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_10_p mux_l0_5 T0 tap10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_11_n mux_l0_5 T0 tap11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_11_p mux_l0_5 t0_bar tap11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_12_n mux_l0_6 t0_bar tap12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_12_p mux_l0_6 T0 tap12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_13_n mux_l0_6 T0 tap13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_13_p mux_l0_6 t0_bar tap13 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_14_n mux_l0_7 t0_bar tap14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_14_p mux_l0_7 T0 tap14 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_15_n mux_l0_7 T0 tap15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_15_p mux_l0_7 t0_bar tap15 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_16_n mux_l0_8 t0_bar tap16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_16_p mux_l0_8 T0 tap16 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_17_n mux_l0_8 T0 tap17 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_17_p mux_l0_8 t0_bar tap17 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_18_n mux_l0_9 t0_bar tap18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_18_p mux_l0_9 T0 tap18 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_19_n mux_l0_9 T0 tap19 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_19_p mux_l0_9 t0_bar tap19 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_20_n mux_l0_10 t0_bar tap20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_20_p mux_l0_10 T0 tap20 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_21_n mux_l0_10 T0 tap21 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_21_p mux_l0_10 t0_bar tap21 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_22_n mux_l0_11 t0_bar tap22 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_22_p mux_l0_11 T0 tap22 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_23_n mux_l0_11 T0 tap23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_23_p mux_l0_11 t0_bar tap23 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_24_n mux_l0_12 t0_bar tap24 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_24_p mux_l0_12 T0 tap24 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_25_n mux_l0_12 T0 tap25 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_25_p mux_l0_12 t0_bar tap25 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_26_n mux_l0_13 t0_bar tap26 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_26_p mux_l0_13 T0 tap26 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_27_n mux_l0_13 T0 tap27 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_27_p mux_l0_13 t0_bar tap27 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_28_n mux_l0_14 t0_bar tap28 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_28_p mux_l0_14 T0 tap28 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_29_n mux_l0_14 T0 tap29 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_29_p mux_l0_14 t0_bar tap29 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_30_n mux_l0_15 t0_bar tap30 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_30_p mux_l0_15 T0 tap30 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_31_n mux_l0_15 T0 tap31 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l0_31_p mux_l0_15 t0_bar tap31 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_0_n mux_l1_0 t1_bar mux_l0_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_0_p mux_l1_0 T1 mux_l0_0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_1_n mux_l1_0 T1 mux_l0_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_1_p mux_l1_0 t1_bar mux_l0_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_2_n mux_l1_1 t1_bar mux_l0_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_2_p mux_l1_1 T1 mux_l0_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_3_n mux_l1_1 T1 mux_l0_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_3_p mux_l1_1 t1_bar mux_l0_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_4_n mux_l1_2 t1_bar mux_l0_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_4_p mux_l1_2 T1 mux_l0_4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_5_n mux_l1_2 T1 mux_l0_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_5_p mux_l1_2 t1_bar mux_l0_5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_6_n mux_l1_3 t1_bar mux_l0_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_6_p mux_l1_3 T1 mux_l0_6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_7_n mux_l1_3 T1 mux_l0_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_7_p mux_l1_3 t1_bar mux_l0_7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_8_n mux_l1_4 t1_bar mux_l0_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_8_p mux_l1_4 T1 mux_l0_8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_9_n mux_l1_4 T1 mux_l0_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_9_p mux_l1_4 t1_bar mux_l0_9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_10_n mux_l1_5 t1_bar mux_l0_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_10_p mux_l1_5 T1 mux_l0_10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_11_n mux_l1_5 T1 mux_l0_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_11_p mux_l1_5 t1_bar mux_l0_11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_12_n mux_l1_6 t1_bar mux_l0_12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_12_p mux_l1_6 T1 mux_l0_12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_13_n mux_l1_6 T1 mux_l0_13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_13_p mux_l1_6 t1_bar mux_l0_13 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_14_n mux_l1_7 t1_bar mux_l0_14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_14_p mux_l1_7 T1 mux_l0_14 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_15_n mux_l1_7 T1 mux_l0_15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l1_15_p mux_l1_7 t1_bar mux_l0_15 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l2_0_n mux_l2_0 t2_bar mux_l1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l2_0_p mux_l2_0 T2 mux_l1_0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l2_1_n mux_l2_0 T2 mux_l1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l2_1_p mux_l2_0 t2_bar mux_l1_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l2_2_n mux_l2_1 t2_bar mux_l1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l2_2_p mux_l2_1 T2 mux_l1_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l2_3_n mux_l2_1 T2 mux_l1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l2_3_p mux_l2_1 t2_bar mux_l1_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l2_4_n mux_l2_2 t2_bar mux_l1_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l2_4_p mux_l2_2 T2 mux_l1_4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l2_5_n mux_l2_2 T2 mux_l1_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l2_5_p mux_l2_2 t2_bar mux_l1_5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l2_6_n mux_l2_3 t2_bar mux_l1_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l2_6_p mux_l2_3 T2 mux_l1_6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l2_7_n mux_l2_3 T2 mux_l1_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l2_7_p mux_l2_3 t2_bar mux_l1_7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l3_0_n mux_l3_0 t3_bar mux_l2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l3_0_p mux_l3_0 T3 mux_l2_0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l3_1_n mux_l3_0 T3 mux_l2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l3_1_p mux_l3_0 t3_bar mux_l2_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l3_2_n mux_l3_1 t3_bar mux_l2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l3_2_p mux_l3_1 T3 mux_l2_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l3_3_n mux_l3_1 T3 mux_l2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l3_3_p mux_l3_1 t3_bar mux_l2_3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l4_0_n VCRAW t4_bar mux_l3_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l4_0_p VCRAW T4 mux_l3_0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l4_1_n VCRAW T4 mux_l3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xtg_l4_1_p VCRAW t4_bar mux_l3_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

.ends kolgmc_dac
