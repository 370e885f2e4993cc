Run times
=========

``.ci/run`` on a clean clone of commit ab23e99 took 26 minutes of wall time and 183 CPU-minutes on 8 cores, with
benches side by side and one ngspice thread each. The spec check of the whole filter took 1412 s of that: five
corners of every bench and 40 mismatch samples of trim (30 at tt, 5 each at ss_hot and ff_cold), all on the
extracted core. One trim run over 32 codes takes about 1.5 minutes with eight runs side by side, of which
about 20 s is ngspice reading the kit's models. The core configuration (DRC, LVS, extraction, core_q at five
corners and the layout fault) took about 1.5 minutes.

Before the operating point guess (design notes, Operating point of the whole filter), every code's operating
point needed gmin stepping, and one trim run on the extracted core took 8 to 11 minutes; CI ran the whole
filter on the schematic core then, in 44 minutes (commit a072f40).
