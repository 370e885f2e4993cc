.subckt kolgmc_biquad VDD VSS INS VCM NLS A B
* TRANSCONDUCTORS
xg1 VDD VSS INS A A DUM1 NLS kolgmc_bota1 $ input and damping, OUTP into A
xg2 VDD VSS A VCM B DUM2 NLS kolgmc_bota $ A to B
xg3 VDD VSS B VCM DUM3 A NLS kolgmc_bota $ feedback from B through OUTN

* INTEGRATING CAPACITORS
xca1 A VSS sky130_fd_pr__cap_mim_m3_1 w=10.32 l=10.32 $ 219 fF units; five here against eight on B set Q by a unit ratio
xca2 A VSS sky130_fd_pr__cap_mim_m3_1 w=10.32 l=10.32
xca3 A VSS sky130_fd_pr__cap_mim_m3_1 w=10.32 l=10.32
xca4 A VSS sky130_fd_pr__cap_mim_m3_1 w=10.32 l=10.32
xca5 A VSS sky130_fd_pr__cap_mim_m3_1 w=10.32 l=10.32
xcb1 B VSS sky130_fd_pr__cap_mim_m3_1 w=10.32 l=10.32 $ 219 fF units; five on A against eight here set Q by a unit ratio
xcb2 B VSS sky130_fd_pr__cap_mim_m3_1 w=10.32 l=10.32
xcb3 B VSS sky130_fd_pr__cap_mim_m3_1 w=10.32 l=10.32
xcb4 B VSS sky130_fd_pr__cap_mim_m3_1 w=10.32 l=10.32
xcb5 B VSS sky130_fd_pr__cap_mim_m3_1 w=10.32 l=10.32
xcb6 B VSS sky130_fd_pr__cap_mim_m3_1 w=10.32 l=10.32
xcb7 B VSS sky130_fd_pr__cap_mim_m3_1 w=10.32 l=10.32
xcb8 B VSS sky130_fd_pr__cap_mim_m3_1 w=10.32 l=10.32

* TRIMS
xcat A VSS sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ 60 fF: five units and this put A 8.5 % below six units, for 4 % less Q and the same -3 dB frequency
xcbt B VSS sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ 60 fF, kept from the six-unit A: B's total holds the code map

* DUMMY LOADS
xrd1t VDD DUM1 VSS sky130_fd_pr__res_high_po w=1.41 l=88 $ 20 kOhm over 29 kOhm, 12 kOhm Thevenin near the common mode
xrd1b DUM1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=127
xrd2t VDD DUM2 VSS sky130_fd_pr__res_high_po w=1.41 l=88
xrd2b DUM2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=127
xrd3t VDD DUM3 VSS sky130_fd_pr__res_high_po w=1.41 l=88
xrd3b DUM3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=127

.ends kolgmc_biquad
