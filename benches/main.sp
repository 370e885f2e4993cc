* kolgmc main: supply ramp, then tones at 1 MHz and 30 MHz through 1 kOhm
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 16u 0 1n uic
wrdata main.txt v(out)
.endc
