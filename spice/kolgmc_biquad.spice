.subckt kolgmc_biquad VDD VSS INS VCM NLS A B
* TRANSCONDUCTORS
xg1 VDD VSS INS A A DUM1 NLS kolgmc_bota1 $ input and damping, OUTP into A
xg2 VDD VSS A VCM B DUM2 NLS kolgmc_bota $ A to B
xg3 VDD VSS B VCM DUM3 A NLS kolgmc_bota $ feedback from B through OUTN

* INTEGRATING CAPACITORS
xca1 A VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6 $ 190 fF units, twelve on each node: equal capacitors, so Q is set by G's seven slices against G1's eleven
xca2 A VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xca3 A VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xca4 A VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xca5 A VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xca6 A VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xca7 A VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xca8 A VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xca9 A VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xca10 A VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xca11 A VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xca12 A VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xcb1 B VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xcb2 B VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xcb3 B VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xcb4 B VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xcb5 B VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xcb6 B VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xcb7 B VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xcb8 B VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xcb9 B VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xcb10 B VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xcb11 B VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xcb12 B VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6

* TRIM
xcbt B VSS sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1 $ 171 fF, 7.5 % of B's MIM: brings B's total to A's, which carries G1's input and more wiring, for Q at 0.707 between the corners

* DUMMY LOADS
xrd1t VDD DUM1 VSS sky130_fd_pr__res_high_po w=1.41 l=82 $ 18.6 kOhm over 33 kOhm: 12 kOhm Thevenin at 0.64 VDD, near the common mode
xrd1b DUM1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=146
xrd2t VDD DUM2 VSS sky130_fd_pr__res_high_po w=1.41 l=82
xrd2b DUM2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=146
xrd3t VDD DUM3 VSS sky130_fd_pr__res_high_po w=1.41 l=82
xrd3b DUM3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=146

.ends kolgmc_biquad
