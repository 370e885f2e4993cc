* kolgmc noise: output noise from .noise
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsig dec 20 10k 25meg 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
print all
.endc
