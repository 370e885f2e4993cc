* kolgmc model: the whole filter at one code, levels, noise and a short THD transient
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(xtop.ins) v(xtop.vcm) v(xtop.nls) v(xtop.a) v(xtop.b) v(out)
tran 0.5n 1.5u 0 0.5n
wrdata filter_thd.txt v(out)
* The KLU solver of the sign-off's options has no noise analysis in ngspice; Sparse 1.3 takes the rest of the deck
option sparse
noise v(out) vsig dec 10 10k 30meg
setplot noise1
wrdata filter_noise.txt onoise_spectrum
.endc
