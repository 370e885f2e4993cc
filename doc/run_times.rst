Run times
=========

``.ci/run`` on a clean clone of commit a072f40 took 44 minutes of wall time and 321 CPU-minutes on 8 cores,
with benches side by side and one ngspice thread each. The spec check of the whole filter took 2488 s of
that: five corners of every bench, 30 mismatch samples of trim at tt and 5 each at ss_hot and ff_cold. One
trim run takes about 4 minutes with eight runs side by side, and the core configuration (DRC, LVS, extraction,
core_q at five corners and the layout fault) about 2 minutes.

The whole filter on the extracted core was measured with single benches only: a trim run over 32 codes took
about 14 minutes with eight runs side by side, because its operating point needs true gmin stepping. That is
why CI runs the whole filter on the schematic core (design notes, Run time on the extracted core).
