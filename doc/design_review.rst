Design review
=============

The plan was reviewed before any design work, by hand calculation at the worst corners. Each fault below
was shown with a failing case, fixed in the plan, and is covered by a row or a run. A second reading of the
plan added cases R1 and R2, the review of the first cut added R3 to R10 and three lesser notes, and the
review of the drawn core added R11 to R17 and five lesser notes, and the review of the whole circuit added R18
to R22 and three lesser notes. The last column names what covers each case in this revision.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ss_hot and 3.0 V, B at its trough pulls G3's level-shifted input below VSS when the common mode
       sits at VDD/2, so THD reaches -30 to -36 dB and V_S sits within 60 mV of VSS.
     - Blocks thd
     - The internal common mode moves to VDD/2 + D through kolgmc_inshift on IN and its replica on the VDD/2
       reference (first an NMOS and a PMOS follower, since R14 an NMOS follower and an NMOS diode). Lowest VX
       and V_S must stay at 0.15 V or more.
     - headroom bench at ss_hot and ss_cold; thd at every corner
   * - DR2
     - At ff_cold code 0 lands near 9.7 MHz, and a replica of M11's size at 5 to 20 uA puts V_R 0.26 to
       0.52 V above VT, which shrinks the span.
     - Blocks trim_span_low
     - Wider code map, two spare codes at each end, V_R within 30 mV of VT, vcbuf offset budgeted with V_R.
       The first cut showed that a 30x replica at 5 uA sits 60 to 130 mV below VT, so the replica is 10 M11
       units instead (see the design notes).
     - trim_span_low, trim_span_high and fo_trimmed at every corner; trim prints best_code
   * - DR3
     - With plain mirrors and L = 1 um, output conductance costs 3 to 7 % of Q at code 31 at ff_cold.
     - Can block q_low
     - Cascoded mirror outputs with a cascode bias that tracks the code, quad devices of L = 3.5 um.
     - q_low and q_high over all 32 codes at every corner
   * - DR4
     - Small matched devices and sinks near weak inversion give 8 to 10 % of Q at 3 sigma.
     - Can block q_low_mismatch and q_high_mismatch
     - One M11 for all three transconductors, follower sinks in strong inversion, matched NMOS of 60 um2
       or more (G's quad devices are 73.5 um2, G1's 115.5 um2).
     - q_low_mismatch and q_high_mismatch (30 seeds at tt), q_low_mismatch_ends and q_high_mismatch_ends
       (30 seeds each at ss_hot and ff_cold); the 100-seed trim run at tt (make mismatch100) of the core
       before its redraw, in the Records note
   * - DR5
     - Quad devices of L = 1 um alone give about 300 uVrms of flicker noise at OUT.
     - Blocks noise
     - Quad devices of L = 3.5 um, large followers in kolgmc_inshift.
     - noise at every corner, with the flicker share printed
   * - DR6
     - The levels table used VT 60 to 70 mV low, which left the vcbuf tail 0.12 to 0.23 V at ss_cold and
       code 31.
     - Degrades vcbuf_pm
     - Levels rebuilt from simulation. M11 is four follower units, so VC - VT is half the quad overdrive and
       VC stays near 1.3 V or below.
     - vcbuf_pm at codes 0, 15 and 31 at every corner; operating-point table in the Operating points note
   * - DR7
     - A V_S loop of 60 MHz unity gain adds about -38 dB of HD2 in G3 at ff_cold.
     - Degrades thd
     - V_S loop unity-gain frequency of 100 MHz or more at the best code.
     - vs_loop_pm; vsloop prints ugf_best_mhz, 46 to 70 MHz on the redrawn core, so the 100 MHz fix is open
       (dr7_vs_ugf); thd at ff_cold is met on the extracted core (-39.4 dB)
   * - R1
     - The V_S loop was judged only at the best code, but its second pole follows the code, so a loop that
       passes there can have about 26 degrees at code 0.
     - Can hide an unstable loop
     - The V_S generator's tails and the mirror cascode bias are copies of I11, so the loop's unity-gain
       frequency moves with the code. vsloop takes the worst of the three transconductors at the best
       code and at codes 0, 15 and 31.
     - vs_loop_pm
   * - R2
     - The tuning spread is 3.3x rather than 2.9x, which uses up the spare codes at ff_cold.
     - Blocks trim_span_low
     - The first cut measured 3.7x. The code map is widened to about 4.2 to 20.2 MHz at tt, which keeps two
       spare codes at each corner at the cost of 5.1 % steps. On the extracted core the map keeps 2.5 %
       of spare reach at each end, for steps under 5.5 % (design notes, Code map on the extracted core).
     - trim rows at every corner; fo_trimmed_mismatch_ends (5 seeds each at ff_cold and ss_hot)
   * - R3
     - NB carried 4.5 % of OUT at 10 MHz behind the bias line resistors, and NB also biased both inshift
       chains, so the Q rows passed on a buffer dip (Q at OUT 0.674 against the biquad's own 0.756).
     - Hides a fault
     - kolgmc_bias is a cascode mirror with one cascoded leg per consumer (vcbuf, each inshift chain,
       outbuf), each block makes its own diode at a full sink unit's current, and no bias line has a
       resistor. Q was re-centred on the biquad's own value with the unit ratio of C1 to C2 (now five units
       and a 60 fF trim against eight and a 60 fF trim, on the extracted core).
     - buffer_flatness (project row) at every corner; trim prints q_biquad beside the Q at OUT
   * - R4
     - Code steps grew from 4.0 % to 6.0 % at tt, so half a step nearly filled the fo window at ss_hot.
     - Blocks fo_trimmed between corners
     - Taps placed on the fo curves of all five corners, measured on a probe string, for the smallest
       largest step.
     - trim_step_max (project row, 5.5 % or less) at every corner
   * - R5
     - The cascode bias diode ran at 8.3 times the mirror's density, so the output cascodes left saturation at
       the top codes and fo folded over at ff_cold.
     - Degrades thd, blocks the mismatch fix
     - PC comes from a replica of a cascode unit over a sixth of a mirror unit, at one quad unit's current.
       The map stops below the codes where the hot corners' sinks reach the edge of saturation.
     - headroom bench at codes 0, best and 31 (make headroom, recorded in the Operating points note);
       trim_step_min (project row, 0.5 % or more). Over 0.3 V at B, G2's output cascode is still short at
       the top codes and at ss_hot's best code, so the case stays open (signoff/pending, headroom_swing)
   * - R6
     - The V_S amplifier's offset set a 3 % sigma of Q at code 0.
     - Blocks q_high_mismatch
     - V_S pairs of 20/2 and an NMOS mirror of 24/2 in G, twice both in G1 (R13), vsloop re-run at every
       corner; Q centred by the slice ratio and a trim on B.
     - q_low_mismatch and q_high_mismatch (30 seeds at tt, 0.697 to 0.764), q_low_mismatch_ends and
       q_high_mismatch_ends (30 seeds each at ss_hot and ff_cold)
   * - R7
     - The isolated wells carried no junction capacitance, which would first appear at extraction.
     - Degrades vs_loop_pm and thd
     - Junction estimates at the planned well areas in kolgmc_inshift and kolgmc_outbuf, with the kit's
       junction terms (the kit's parasitic diode cards could not be used as they stand, design notes). The
       core is drawn, and every whole-filter bench simulates its extracted netlist, which carries the wells'
       junction capacitance once the quads' deep n-wells were tied to VDD (716 fF on the quad well of G2).
       That capacitance took the V_S loop's margin to 43 degrees; the Miller capacitor is now 220 fF, with a
       5 kOhm zero resistor, and the V_S tails carry 2 I11 for the speed that THD at ff_cold needs.
     - vsloop, thd and trim at every corner on the extracted core, all met
   * - R8
     - No skewed corner was run; at fs_hot THD was -36.1 dB and code 31 reached 10.53 MHz, and at sf_hot Q at
       code 31 was 0.628.
     - Blocks thd at fs_hot
     - fs_hot is a locked corner. The NMOS stack was thinned and the common mode raised (design notes). The
       other crossings run from crossings/kolgmc_crossings.toml (``make crossings``).
     - every row at fs_hot in CI; the crossing runs on the extracted core in the Crossing runs note, whose
       three misses (THD at sf_hot, V_S margin and flatness at ff_cold with R and C high) are pending
   * - R9
     - thd ran at ngspice's default reltol of 1e-3.
     - Degrades the THD figures
     - The configuration's [spice] options set reltol = 1e-4 for every bench.
     - thd and main at every corner
   * - R10
     - ``make signoff`` failed on a fresh clone with no scipy.
     - Blocks the README's main command
     - The Makefile builds build/venv from requirements.txt and puts it first on PATH.
     - ``.ci/run`` builds build/venv (``make build/venv/ready``), then calls ``make test``, ``make layout``
       and ``signoff run`` on each configuration in signoff/
   * - Lesser
     - Three MIM capacitors exceed the generator's 30 um; the outbuf comment named two sink copies; no bench
       printed V_R - VT.
     - Minor
     - Not drawn yet, so the large MIMs stay single devices; the outbuf comment now says three copies; V_R is
       printed by the headroom bench beside VC, and V_R - VT is not printed.
     - headroom bench (V_R, VC); the MIM arrays stay on the pending list with the undrawn blocks
   * - R11
     - Q rests on wiring: C1 is five MIM units and a trim against C2's eight, and the extracted core puts
       545 fF of wiring on A and 387 fF on B, so the core gives Q = 0.641 on its schematic and 0.701
       extracted, 0.683 (ss_hot) to 0.729 (ff_cold).
     - Departs from the specified technique
     - C1 and C2 are twelve equal MIM units each, Q is set by the slice ratio (G1 eleven slices, G seven),
       and a 171 fF trim on B (7.5 % of its MIM) holds node A's extra load. The array sits between the
       transconductors. A still carries 608 fF of capacitors and B 403 fF (127 fF of each is the MIM
       units' own fringe), against the aim of 150 fF on each (signoff/pending, r11_node_wiring).
     - core_q (0.699 to 0.732 over the five corners) and the Q rows on the extracted core; the core bench prints
       a_wire_ff and b_wire_ff beside Q
   * - R12
     - The V_S loop's margin is 47.8 to 50.8 degrees at the locked corners and 42.1 at the ff_cold crossing
       with R and C high; V_S carries 0.76 to 1.07 pF, mostly the quad's p-well, and the vsloop bench moves
       the opened gates' load off V_S.
     - Blocks vs_loop_pm over the specification's ranges
     - Each quad in two rows in a tight p-well, V_S down to 441 fF (G2, G3) and 706 fF (G1); the Miller
       capacitors and zeros re-tuned; the vsloop bench keeps the gates on V_S (a voltage and a current
       injection in series, Middlebrook's double injection) and prints vs_cap_g1_ff to vs_cap_g3_ff. The
       unity-gain frequency at the best code is 46 to 70 MHz, below DR7's 100 MHz (signoff/pending,
       dr7_vs_ugf).
     - vs_loop_pm at every locked corner (52.4 to 57.4 degrees); the crossing runs (make crossings)
   * - R13
     - Q over mismatch: 0.630 at one of 30 seeds at tt (code 0), and 0.658 at one of five seeds at ss_hot.
     - Blocks q_low_mismatch
     - G1's followers, copies, tails, pairs and loop mirror at twice the width and current of G's; Q centred
       by the ratio and the trim. Larger V_S pairs and loop mirror in G, and mirror units at L = 2 um, were
       tried and not kept (design notes, Redrawn core).
     - q_low_mismatch and q_high_mismatch (30 seeds at tt: 0.697 to 0.764), and the project rows q_low_mismatch_ends
       and q_high_mismatch_ends (30 seeds each at ss_hot: 0.683 to 0.752, and ff_cold: 0.696 to 0.774)
   * - R14
     - THD holds only with IN at the filter's own VDD/2: 50 mV above, ss_hot gives -37.45 dB; 50 mV below,
       ff_cold gives -37.3 dB.
     - Blocks thd for a real driver
     - kolgmc_inshift is an NMOS follower and a diode-connected NMOS in one p-well, so D is the difference
       of two overdrives, with no threshold in it, and puts the common mode where the NMOS stack and G2's
       output cascode both keep room (0.33 V at tt, 0.40 to 0.42 V hot). VCM comes from a quarter-size replica
       of that chain. The cascode bias's triode device went from 0.9 to 0.8 um for G3's mirror at ff_cold.
       The datasheet gives IN's DC range as VDD/2 +-50 mV (design notes, Common mode, bias noise and the
       input's DC range).
     - the project row thd_input_dc (IN at VDD/2 - 50 mV and + 50 mV) at every locked corner, -39.4 dB
       (ff_cold, 50 mV low) or better, and thd at VDD/2, -41.0 dB or better; the headroom bench sweeps IN
       over the thd bench's peak and the DC range together; the design review's aims of -42 and -40 dB are
       missed at ff_cold (signoff/pending, r14_thd_aim)
   * - R15
     - THD at sf_hot is -34.1 dB, and under -38 dB at a second sf point.
     - Blocks thd at the sf corners
     - As R14: D no longer holds the PMOS threshold, so the common mode does not rise where the PMOS is slow.
     - the crossing runs (make crossings, Crossing runs note): THD -47.3 dB at sf_hot and -42.6 dB or
       better at every crossing
   * - R16
     - The bias and tuning chains make about 40 % of the output noise power (ss_hot: 256 uVrms in all), with
       a noiseless IBIAS in the bench.
     - Takes the noise row's margin
     - kolgmc_bias filters its references ahead of the cascoded legs, kolgmc_itune filters its copy's gate,
       VCM reaches the core through 5 kOhm into 40 pF, and the fixture's IBIAS is a cascoded PMOS mirror of a
       10 uA reference, which the datasheet states as the assumed source. The noise bench prints each block's
       share.
     - noise at every corner with the transistor source, 154 to 201 uVrms, each block's share printed;
       the aim of 200 uVrms is missed at fs_hot by 1.4 uVrms (signoff/pending, r16_noise_aim)
   * - R17
     - fo at a fixed code drifts by about -0.5 %/K, and the datasheet gave no coefficient.
     - A receiver that trims once loses fo as the die warms
     - The datasheet gives fo's temperature and supply coefficients at a fixed code and the condition for
       trimming again; a design lever comes after the specification is built.
     - the drift record on transistors (make drift: tt's best code over -40 to 85 C and 3.0 to 3.6 V, Drift
       note, -0.55 %/K and +49 %/V), whose coefficients the datasheet gives, and the model's record at code
       17 (make records, on the core before its redraw)
   * - Lesser (drawn core)
     - xm19's comment, G's quad devices at 52.5 um2 against DR4's 60 um2, the dummy loads' level; no wire
       load on B's route to the output buffer; the main bench's code pins at full VDD during the supply
       ramp; this table's R10 row; the VCM chain's full current.
     - Minor
     - The R10 row names what ``.ci/run`` calls; xm19's comment is mended, G's quad devices are 73.5 um2
       (seven slices) and the dummy loads sit at 0.64 VDD, near the common mode. kolgmc_top gives B's route
       to the output buffer 20 fF, the fixture's code pins ramp with the supply, and the VCM chain is a
       quarter-size replica of the input chain.
     - the core's netlist and layout script; kolgmc_top; the main bench; idd at tt
   * - R18
     - Q is centred by the transconductors' lag, not by their ratio: eleven slices against seven give a
       lag-free Q of 0.642, and G2's and G3's excess phase lifts it to 0.69 to 0.73.
     - Q follows how well the kit models the mirror poles
     - Not built yet (the slice ratio carrying Q, the lag cut or cancelled).
     - signoff/pending, r18_q_by_ratio
   * - R19
     - Code 0 at ff_cold lies about 2.3 sigma of the mismatch spread below 10.3 MHz, and at ss_hot and fs_hot
       the best code is 30 of 31.
     - About 1 % of fast-cold dies cannot be trimmed
     - A larger VC buffer pair and load (40/4 and 10/5) and tuning mirror (60/6), and the taps re-placed on
       new probe curves with more room at both ends.
     - fo_trimmed_mismatch_ends over 30 seeds at ff_cold and ss_hot; the drift bench at code 0 (ff_cold) and
       code 31 (ss_hot, fs_hot) over the sign-off's 30 seeds: 8.83 MHz mean with sigma 0.249 MHz, so 9.95 MHz
       at 4.5 sigma, and 10.00 MHz at 4.5 sigma below code 31's mean at both slow corners (design notes, Room
       at both ends of the code map); a second draw of 30 seeds reaches 10.35 MHz at 4.5 sigma
       (signoff/pending, r19_fresh_draw)
   * - R20
     - At a fixed code fo moves -0.55 %/K and +49 %/V, so a trim holds for a few kelvin or tens of millivolts.
     - A receiver that trims once leaves its channel
     - The tracking mode (TRACK high): kolgmc_track holds a master of G's slices at the conductance of a
       tapped res_high_po string, with a beta multiplier that cancels the remaining temperature drift; the
       code trims R and C alone (Tracking mode note).
     - fo_track_drift at every locked corner (fo at the code found at 27 C and 3.3 V, over -40 to 85 C and
       3.0 to 3.6 V); the tracking rows track_fo_trimmed, track_fo_fine, track_spare_codes, track_q_low,
       track_q_high, track_thd, track_noise, track_loop_pm at every locked corner and track_idd_rise at tt;
       vc_settling at tt and ss_hot; track_fo_mismatch and track_code_mismatch over 30 seeds at tt and
       ff_cold; make drift in both modes (Drift note), where fo at tt's trimmed code moves by 0.18 % at most
       with TRACK high against 48 % with TRACK low
   * - R21
     - THD and the input's DC range hold only with no mismatch: over 10 seeds at ff_cold THD spans -44.4 to
       -38.3 dB, and with IN 50 mV low -39.9 to -36.4 dB.
     - The input DC range is not met on real dies at the two ends of the spread
     - Not built yet (common-mode room, common-centroid input followers, a VREF pin).
     - signoff/pending, r21_thd_over_seeds and pin_vref
   * - R22
     - 2.1 of the 3.79 mA are copies of IBIAS, so 10 % more IBIAS gives 4.02 mA at tt; the current at the
       other corners is not stated.
     - The current limit holds only with an exact bias
     - Not built yet (IBIAS's tolerance, the input chain's current, the current table).
     - signoff/pending, r22_ibias_tolerance
   * - Lesser (whole circuit)
     - This table's quad length in DR3 and DR5; the records in the datasheet made on the core before its
       redraw; the output buffer's continuous load.
     - Minor
     - DR3 and DR5 give the netlist's 3.5 um. The records and the load are not built yet.
     - this table; signoff/pending, records_before_redraw and adc_sampler_load
