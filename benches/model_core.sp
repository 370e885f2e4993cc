* kolgmc model: the core alone at the filter's levels, A and B held
.param gap={2*lead + ramp}
.csparam ramp_stop={start + 3*gap}
.csparam sine_stop={1/signal + 0.25u}
.csparam swing={sine}
.csparam frequency={signal}
vsup VDD 0 dc {vdd}
vlevel_ins INSR 0 dc {v_ins}
vramp_ins INSL INSR dc 0 pwl(0 0 {start} 0 {start + lead} {-reach} {start + lead + ramp} {reach} {start + gap} 0)
vins INS INSL dc 0 ac 0 sin(0 0 {signal})
vvcm VCM 0 dc {v_vcm} ac 0
vnls NLS 0 dc {v_nls} ac 0
vlevel_a AR 0 dc {v_a}
vramp_a AL AR dc 0 pwl(0 0 {start + gap} 0 {start + gap + lead} {-reach} {start + gap + lead + ramp} {reach} {start + 2*gap} 0)
va A AL dc 0 ac 0 sin(0 0 {signal})
vlevel_b BR 0 dc {v_b}
vramp_b BL BR dc 0 pwl(0 0 {start + 2*gap} 0 {start + 2*gap + lead} {-reach} {start + 2*gap + lead + ramp} {reach} {start + 3*gap} 0)
vb B BL dc 0 ac 0 sin(0 0 {signal})
hsense_a SA 0 va 1
hsense_b SB 0 vb 1
xcore VDD 0 INS VCM NLS A B kolgmc_biquad
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii

* DC TRANSFERS
* A slow ramp of each input in turn, after the sines' time. Under the sign-off's HSPICE compatibility a dc
* sweep of the core converged from scratch at every point, ten times as long.
tran 50n $&ramp_stop 0 50n
wrdata ramps.txt i(va) i(vb)
destroy all

* EACH TRANSCONDUCTOR AT THE SIGNAL FREQUENCY
foreach port vins va vb
  alter @{$port}[sin] = [ 0 $&swing $&frequency ]
  tran 0.5n $&sine_stop 0 0.5n
  wrdata sine_{$port}.txt i(va) i(vb)
  destroy all
  alter @{$port}[sin] = [ 0 0 $&frequency ]
end
alter @vins[sin] = [ 0 $&swing $&frequency ]
alter @va[sin] = [ 0 -$&swing $&frequency ]
tran 0.5n $&sine_stop 0 0.5n
wrdata sine_differential.txt i(va) i(vb)
destroy all
alter @vins[sin] = [ 0 0 $&frequency ]
alter @va[sin] = [ 0 0 $&frequency ]

* ADMITTANCES
foreach port vins va vb vvcm vnls
  alter @{$port}[acmag] = 1
  ac dec 20 10k 200meg
  wrdata y_{$port}.txt i(va) i(vb) i($port)
  destroy all
  alter @{$port}[acmag] = 0
end

* NOISE CURRENTS INTO A AND B
* The KLU solver of the sign-off's options has no noise analysis in ngspice; Sparse 1.3 takes the rest of the deck
option sparse
noise v(sa) vins dec 10 10k 30meg 1
setplot noise1
write noise_a.raw
setplot const
noise v(sb) vins dec 10 10k 30meg 1
setplot noise3
write noise_b.raw
.endc
