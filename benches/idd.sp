* kolgmc idd: supply current with the input at mid-rail
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2u 0 1n
wrdata idd.txt i(vsup)
.endc
