.subckt kolgmc_inshift VDD VSS IN OUT NB PB
* NMOS FOLLOWER
xmn VDD IN NS NS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 ad=96 as=96 pd=321.2 ps=321.2 $ isolated p-well; Vov about 0.1 V keeps NS above 0.3 V at ss_cold
xmns NS NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=28.8 as=28.8 pd=97.2 ps=97.2 $ 40 uA, 4:1 of the NB reference

* PMOS FOLLOWER
xmp VSS NS OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 ad=72 as=72 pd=241.2 ps=241.2 $ own n-well; D = VSG - VGS of 0.25 to 0.35 V
xmps OUT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 ad=48 as=48 pd=161.2 ps=161.2 $ 40 uA, 4:1 of the PB reference
.ends kolgmc_inshift
