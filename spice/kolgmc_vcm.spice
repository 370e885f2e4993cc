.subckt kolgmc_vcm VDD VSS VMID
* DIVIDER
xrt1 VDD NT1 VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 1 MOhm each side keeps the divider current near 1.6 uA
xrt2 NT1 NT2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrt3 NT2 NT3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrt4 NT3 NT4 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrt5 NT4 NT5 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrt6 NT5 VMID VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrb1 VMID NB1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrb2 NB1 NB2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrb3 NB2 NB3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrb4 NB3 NB4 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrb5 NB4 NB5 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrb6 NB5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200

* FILTER
xcf VMID VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF against the 0.5 MOhm Thevenin, corner near 80 kHz
.ends kolgmc_vcm
