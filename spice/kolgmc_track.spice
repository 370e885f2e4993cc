.subckt kolgmc_track VDD VSS TRACK T0 T1 T2 T3 T4 VCRAW VCSEL PTUNE IBIAS
* MODE LOGIC
xinva_n TRACKB TRACK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ TRACK is static, minimum size
xinva_p TRACKB TRACK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xinvb_n ON TRACKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xinvb_p ON TRACKB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* VC SELECT
* Both paths end on the VC buffer's input gates, so the gates carry no DC current.
xsdac_n VCSEL TRACKB VCRAW VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ DAC, on with TRACK low
xsdac_p VCSEL ON VCRAW VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xsloop_n VCSEL ON VCT VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ loop, on with TRACK high
xsloop_p VCSEL TRACKB VCT VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* LOCAL REFERENCES
* With TRACK low the PMOS diode is pulled to VDD, which turns every copy below off; the bias leg then
* flows through the switch.
xmref IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2 $ diode on the 10 uA bias leg
xmoff IBIAS ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmpn SN IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2 $ 5 uA into the NMOS diode
xmnd SN SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmpk KC IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2 $ 5 uA into the cascode diodes
xmk2 KC KC KM VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ two VGS at the copies' density, so the copies' VDS equals the diode's
xmk1 KM KM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* REFERENCE STRING
* I_R and I_CMP are equal NMOS copies behind equal cascodes, so the loop holds G = I_CMP / (I_R R) = 1 / R
* at every code, whatever the reference current.
xmtop TOP TOP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 ad=48 as=48 pd=161.2 ps=161.2 $ TOP one VSG below VDD, so the master's inputs follow the core's common mode with the supply
xref VDD VSS T0 T1 T2 T3 T4 TOP BOTTOM VTAP kolgmc_trackref
xmrs SR SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ I_R, 10 uA, twice the NMOS diode
xmrsc BOTTOM KC SR VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2

* MASTER
* Two of G's unit slices, fed from the tuning mirror's diode ahead of its filter, so the filter's pole stays
* out of the loop. BOTTOM on INP makes OUTN source G (VTAP - BOTTOM) into X; OUTP goes to VDD.
xspd_n PDM ON PTUNE VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xspd_p PDM TRACKB PTUNE VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xspdoff PDM ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ master off with TRACK low
xmpm NLSM PDM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=6 ad=36 as=36 pd=121.2 ps=121.2 $ as the tuning mirror's copy xmpo, I11, so the master's followers see the slaves' bias
xmnlsm NLSM NLSM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=84 l=2 ad=50.4 as=50.4 pd=169.2 ps=169.2 $ as the NLS diode
xmaster VDD VSS BOTTOM VTAP VDD X NLSM kolgmc_botam

* INTEGRATOR
xmcmp SC SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ I_CMP, matches xmrs
xmcmpc X KC SC VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmtc ST QG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ copy of xmq1, the rising share of I_CMP
xmtcc X KC ST VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
xcint X VDD sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, loop unity gain near 300 kHz at tt; to VDD, as X follows VDD
xmxoff X ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ holds X at VDD with TRACK low, so the loop always starts from VC = 0

* TEMPERATURE COMPENSATION
* The string's resistance rises by 0.22e-3/K and the filter's Q falls with temperature, which together
* lower fo by about 0.4e-3/K at a fixed G / R. A beta multiplier's current rises with temperature as
* 1 / (mu R^2); its copy adds to I_CMP, so G rises with temperature by that much.
xmq1 QG QG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ Vov about 0.2 V
xmq2 QD QG QS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ four times xmq1
xrq QS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=79 $ about 74 kOhm, sets about 1.7 uA
xmq3 QD QD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmq4 QG QD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmqoff QD ON VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ off with TRACK low

* START-UP
* The multiplier also rests with no current. SU then stays high and pulls QD down until xmq1 conducts.
xms1 SU TRACKB SM VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ weak pull-up, two in series for about 1 uA
xms1b SM TRACKB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xms2 SU QG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xms3 QD SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmsoff SU TRACKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* VC STAGE
* X sits one PMOS VSG below VDD, as the gates of the master's output mirrors do, so its quads see equal VDS
* on both sides at every supply and temperature; a source follower held X at a fixed level instead and
* moved fo by 1.6 % from 3.0 to 3.6 V.
xmfbp VCT X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2 $ density of the master's mirror units at mid code
xmvd VCT VCT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ VC from 0.9 to 1.35 V between about 2 and 35 uA
.ends kolgmc_track
