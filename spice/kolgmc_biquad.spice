.subckt kolgmc_biquad VDD VSS INS VCM NLS A B
* TRANSCONDUCTORS
xg1 VDD VSS INS A A DUM1 NLS kolgmc_bota1 $ input and damping, OUTP into A
xg2 VDD VSS A VCM B DUM2 NLS kolgmc_bota $ A to B
xg3 VDD VSS B VCM DUM3 A NLS kolgmc_bota $ feedback from B through OUTN

* INTEGRATING CAPACITORS
xca1 A VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF units, eight make 2 pF
xca2 A VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xca3 A VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xca4 A VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xca5 A VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xca6 A VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xca7 A VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xca8 A VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb1 B VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF units, eight make 2 pF
xcb2 B VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb3 B VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb4 B VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb5 B VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb6 B VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb7 B VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb8 B VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* NODE B TRIM
xcbt B VSS sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ 60 fF for part of node A's extra device load, sized to centre Q over codes and corners

* DUMMY LOADS
xrd1t VDD DUM1 VSS sky130_fd_pr__res_high_po w=1.41 l=88 $ 20 kOhm over 29 kOhm, 12 kOhm Thevenin near the common mode
xrd1b DUM1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=127
xrd2t VDD DUM2 VSS sky130_fd_pr__res_high_po w=1.41 l=88
xrd2b DUM2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=127
xrd3t VDD DUM3 VSS sky130_fd_pr__res_high_po w=1.41 l=88
xrd3b DUM3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=127

* WIRE LOADS
cwa A VSS 40f $ estimate
cwb B VSS 40f $ estimate
cwd1 DUM1 VSS 20f $ estimate
cwd2 DUM2 VSS 20f $ estimate
cwd3 DUM3 VSS 20f $ estimate
.ends kolgmc_biquad
