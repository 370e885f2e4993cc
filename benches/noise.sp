* kolgmc noise: output noise from .noise
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The KLU solver of the sign-off's options has no noise analysis in ngspice; Sparse 1.3 takes the rest of the deck
option sparse
noise v(out) vsig dec 20 10k 25meg 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
print all
.endc
