Run times
=========

``.ci/run`` on a clean clone of commit 4341e87 (an empty HOME, the shared folder beside it) took 32.5 minutes
of wall time on 8 cores and exited 0: the spec check 1670 s, the faults check 228 s, 129 tests and the core's
configuration about a minute. kolgmc was SIGNOFF OPEN with buffer_flatness pending and kolgmc_core SIGNOFF
PASS. The commit made KLU ngspice's linear solver for every sign-off run. A trim deck of 32 AC sweeps on the
extracted core took 21 s against 42 s with Sparse 1.3 (one deck alone on the host, seed 29 at tt), with every
point of its responses within 3e-7 of the other, and the thd transient at tt took about a fifth less with the
same THD to five digits. Every figure of the README's tables came out equal, to the digits printed there, to
those of the run of f42ac7f. KLU has no noise analysis in ngspice, so the noise bench and the model's decks
switch to Sparse 1.3 ahead of their .noise lines.

``.ci/run`` on a clean clone of commit f42ac7f (the tracking mode, an empty HOME, the shared folder beside
it) took 48.5 minutes of wall time on 8 cores and exited 0 (the spec check 2596 s, the faults check 249 s, the
core's configuration about 1 minute): kolgmc SIGNOFF OPEN with buffer_flatness pending, kolgmc_core SIGNOFF
PASS. A second ``.ci/run`` on a clean clone of commit 72a57f7, which changed the documents and added one row
to the pending list, took 48.1 minutes (the spec check 2461 s, the faults check 359 s) and exited 0 with the
same verdicts. The tracking mode's rows add the trim,
thd, noise, trackloop and trackdrift benches at five corners with TRACK high, idd at tt, settle at tt and
ss_hot, and the search bench over 30 seeds at tt and ff_cold; the fo row over mismatch at the two end corners now
judges all 30 seeds, which the Q rows run anyway. The time is over the 45 minutes that the tracking mode's issue
allows (signoff/pending, ci_time). The search that every bench makes for its best code now runs five codes on a regular map instead of
twelve.

An earlier ``.ci/run`` on a clean clone of commit 45ea98b, beside ``make drift`` and several single-seed decks,
took 53.3 minutes (the spec check 2872 s, the faults check 309 s) and exited 1: on the draw that the tracking
block's first placement gave, q_high_mismatch and q_high_mismatch_ends missed (design notes, Mismatch draws
and the tracking block).

``signoff run signoff/kolgmc.toml`` on the tree of commit 8b2656a (the level shift of two NMOS overdrives and
the quiet bias) took 43.4 minutes of wall time and 203 CPU-minutes on 8 cores, beside ``make crossings``,
``make headroom``, ``make drift`` and ten thd runs of the earlier tree, so the wall time says little. The spec
check took 2334 s and the faults check 270 s. The project row thd_input_dc adds ten thd runs (two offsets at
each of the five corners) to the spec check. ``make drift`` took 2.7 minutes.

``.ci/run`` on a clean clone of commit 894e71b (the redrawn core; an empty HOME, the shared folder beside it)
took 19.9 minutes of wall time and 130 CPU-minutes on 8 cores, and exited 0. The spec check of the whole filter
took 940 s, with 30 mismatch samples of trim at each of tt, ss_hot and ff_cold (90 in all, against 40 before),
and the faults check 201 s. Its values.csv for both configurations equals that of the sign-off runs on the
tree of commit 776d7ed, which the README and the datasheet give. ``make crossings`` on that tree took 21
minutes and ``make headroom`` about 20, each beside other runs.

``.ci/run`` on a clean clone of commit 41c157c (an empty HOME, the shared folder beside it), with the model
bench at five corners and the model's planted fault added, took 12.8 minutes of wall time and 81 CPU-minutes
on 8 cores, and exited 0. The spec check of the whole filter took 543 s and the faults check 174 s (the model
fault alone runs the model bench at five corners on the faulted copy). Its figures equal those of the earlier
runs below to the digits that the README and the datasheet print. The host was far less busy than in the
runs below: the same benches took half as long or less, so the wall time says more about the host than
about the project. The model bench takes about 2.5 minutes a corner, most of it the core's four 2 MHz sine
runs and the whole filter's 1.5 us THD transient.

A second ``.ci/run`` on a clean clone of commit 9f5ab6b (the model's interpolation, harmonic phasors and grid
checks each in one function, no change of behaviour) took 12.2 minutes and 79 CPU-minutes, exited 0, and
wrote the same values.csv for both configurations as the run of 41c157c.

``.ci/run`` on a clean clone of commit 2956d90 (an empty HOME, the shared folder beside it) took 25.7 minutes
of wall time and 181 CPU-minutes on 8 cores, with benches side by side and one ngspice thread each, and exited
0. The spec check of the whole filter took 1413 s of that: five corners of every bench and 40 mismatch samples
of trim (30 at tt, 5 each at ss_hot and ff_cold), all on the extracted core. Its figures equal, to every
printed digit, those of ``signoff run signoff/kolgmc.toml`` on commit 62251c4, which the README and the
datasheet give. The main bench is the longest (about 520 s a corner, most of it its 16 us transient), then thd
(about 320 s). The core configuration (DRC, LVS, extraction, core_q at five corners and the layout fault) took
about 1.5 minutes.

A second ``.ci/run`` on a clean clone of commit 90c9127 (one trim capacitor cell in place of two equal ones,
the same extracted netlist) took 27.3 minutes and 195 CPU-minutes, exited 0, and gave the same figures; its
spec check took 1481 s.

The same spec check run on this machine at another time (the run of 62251c4) took 2125 s, every bench about
1.5 times longer, on an unchanged circuit: the wall time depends on how busy the host is. The main bench's
figure still moves by 0.1 to 0.4 dB between the 4 us windows ending at 12 and at 16 us, so its transient was
not shortened.

Before the operating point guess (design notes, Operating point of the whole filter), every code's operating
point needed gmin stepping, and one trim run on the extracted core took 8 to 11 minutes; CI ran the whole
filter on the schematic core then, in 44 minutes (commit a072f40).
