* kolgmc core: the drawn biquad alone, B against INS
.param cm={vdd/2 + 0.3} inls=20u
vsup VDD 0 dc {vdd}
vsrc SRC 0 dc {cm} ac 1
rsrc SRC INS 600
vcm VCM 0 dc {cm}
inls VDD NLS dc {inls}
xnls NLS NLS 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=84 l=2 ad=50.4 as=50.4 pd=169.2 ps=169.2
xcore VDD 0 INS VCM NLS A B kolgmc_biquad
cout B 0 100f $ gate of the output follower, estimate
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let index = 0
foreach current 2e-6 3e-6 4.5e-6 7e-6 1e-5 1.5e-5 2.2e-5 3.3e-5 5e-5 7.5e-5 1.1e-4 1.6e-4 2.4e-4 3.6e-4
  alter inls dc = $current
  ac dec 40 100k 200meg
  let h = v(b)/v(ins)
  wrdata core_{$&index}.txt h
  destroy all
  let index = index + 1
end
.endc
