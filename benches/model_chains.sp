* kolgmc model: the blocks around the core, with the core's loads in its place
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRANSFERS
ac dec 20 10k 200meg
wrdata chain_in.txt v(xtop.ins)
destroy all
alter @vsig[acmag] = 0
alter @v.xtop.vdrive_b[acmag] = 1
ac dec 20 10k 200meg
wrdata chain_out.txt v(out) i(v.xtop.vdrive_b)
destroy all
alter @v.xtop.vdrive_b[acmag] = 0

* NOISE AT EACH OUTPUT OF THE CHAINS
* The KLU solver of the sign-off's options has no noise analysis in ngspice; Sparse 1.3 takes the rest of the deck
option sparse
noise v(xtop.ins) vsig dec 10 10k 30meg
setplot noise1
wrdata chain_noise_input_chain.txt onoise_spectrum
setplot const
noise v(xtop.vcm) vsig dec 10 10k 30meg
setplot noise3
wrdata chain_noise_vcm_chain.txt onoise_spectrum
setplot const
noise v(xtop.nls) vsig dec 10 10k 30meg
setplot noise5
wrdata chain_noise_tuning_chain.txt onoise_spectrum
setplot const
noise v(out) vsig dec 10 10k 30meg
setplot noise7
wrdata chain_noise_output_buffer.txt onoise_spectrum
setplot const

* DC TRANSFERS OF THE BUFFERS
* B ramps first, then the input's slow sine swings from its top to its bottom; the sign-off's HSPICE
* compatibility makes a dc sweep converge from scratch at every point.
tran 50n 86u 0 50n
wrdata buffer_ramps.txt v(src,sig) v(xtop.ins) v(xtop.b) v(out)
.endc
