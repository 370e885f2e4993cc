.subckt kolgmc_outbuf VDD VSS B OUT NB
xmf VDD B OUT OUT sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=60 as=60 pd=201.2 ps=201.2 $ isolated p-well, bulk to source for a flat gain; gm about 2.3 mS
xms1 OUT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=120 l=2 ad=72 as=72 pd=241.2 ps=241.2 $ two copies of 10:1 make the 300 uA sink with Vdsat about 0.19 V
xms2 OUT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=120 l=2 ad=72 as=72 pd=241.2 ps=241.2
xms3 OUT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=120 l=2 ad=72 as=72 pd=241.2 ps=241.2
.ends kolgmc_outbuf
