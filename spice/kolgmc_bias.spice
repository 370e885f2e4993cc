.subckt kolgmc_bias VDD VSS IBIAS NB PB
* REFERENCE
xmnb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ 10 uA at Vov about 0.19 V, low Vdsat for the sinks below 0.4 V
xmnp PBD IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ 1:1 copy into the PMOS reference
xmpb PBD PBD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ PMOS reference, Vov about 0.25 V

* OUTPUT LINES
xrnb IBIAS NB VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ isolates the reference gate from line pickup
xrpb PBD PB VSS sky130_fd_pr__res_high_po w=0.69 l=20
.ends kolgmc_bias
