.subckt kolgmc_top VDD VSS IN IBIAS T0 T1 T2 T3 T4 TRACK OUT
* BIAS AND TUNING
xbias VDD VSS IBIAS IVCBUF ISHIN ISHCM IOUTBUF NG NC kolgmc_bias
xdac VDD VSS T0 T1 T2 T3 T4 VCRAW kolgmc_dac
xvcbuf VDD VSS VCSEL VC IVCBUF kolgmc_vcbuf
xitune VDD VSS VC NLS PTUNE kolgmc_itune

* LEVEL SHIFT
xshin VDD VSS IN INS ISHIN kolgmc_inshift
xvcm VDD VSS VCM ISHCM kolgmc_vcm
xcvcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=141 l=141 $ 40 pF holds VCM against the quads' Cgs current, which lifted Q at the top codes, and filters the replica's noise

* FILTER AND BUFFER
xbiquad VDD VSS INS VCM NLS A B kolgmc_biquad
xoutbuf VDD VSS B OUT IOUTBUF kolgmc_outbuf

* WIRE LOADS
cwivcbuf IVCBUF VSS 60f $ estimate, each bias leg runs from the bias block to its own consumer
cwishin ISHIN VSS 60f $ estimate
cwishcm ISHCM VSS 60f $ estimate
cwioutbuf IOUTBUF VSS 60f $ estimate
cwvcraw VCRAW VSS 20f $ estimate
cwvcsel VCSEL VSS 20f $ estimate
cwitrack ITRACK VSS 60f $ estimate
cwng NG VSS 20f $ estimate, the bias's gate lines to the tracking leg
cwnc NC VSS 20f $ estimate
cwptune PTUNE VSS 30f $ estimate, the tuning mirror's diode to the master's copy
cwvc VC VSS 50f $ estimate
cwnls NLS VSS 150f $ estimate
cwins INS VSS 40f $ estimate
cwb B VSS 20f $ estimate, B's route from the core to the output buffer, about 150 um
cwvcm VCM VSS 60f $ estimate
cwout OUT VSS 50f $ estimate

* TRACKING LOOP
* Placed after every other block, so that each of those keeps its mismatch draw for a given seed.
xtrack VDD VSS TRACK T0 T1 T2 T3 T4 VCRAW VCSEL PTUNE ITRACK kolgmc_track
xleg VSS NG NC ITRACK kolgmc_biasleg
.ends kolgmc_top
