* kolgmc thd: 400 mVpp at 2 MHz into IN
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.25n 3u 0 0.25n
wrdata thd.txt v(out)
.endc
