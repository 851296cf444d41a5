Design review
=============

The architecture was reviewed before design by working concrete cases
through it by hand. A second reading of the plan added R-11 and R-12, and a
review of the landed schematic with short runs on a copy added R-13 to R-16,
a review of the drawn and signed-off core added R-17 to R-23, and a review
of the core redrawn to its route budget added R-24 to R-28.
The table below gives each failing case, its severity, the fix taken and the
test or run that covers it. Figures of DR-1 to R-12 are from the schematic
runs named in the last column, and figures of R-13 on are from the extracted
core unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The L1 and L4 coil resistances lift M1's source and cut its VDS, so a
       replica with its source on vss carries 25 to 45% too much, and the
       1.08 V stack loses 0.1 to 0.2 V.
     - Serious
     - The replica carries rppd degeneration of 2 R_L1 and 2 R_L4 in its
       drain, and M1D carries 21 R_L1. The coil drops are in the stack sum.
     - ``replica_ratio`` bench at every corner, codes 0, 8 and 15 (``make
       review``, extracted core): I_S / (2 I_rep) is 1.004 to 1.006 at tt,
       1.018 to 1.026 at ss_cold, 1.022 to 1.033 at ss_hot and 0.982 to
       0.986 at ff_cold. The spread is the rppd corner against the fixed
       coil resistance (see R-11), so the 2% of the plan holds at tt and ff
       only.
   * - DR-2
     - A cascoded or switched vg2 feed has no compliance at 1.08 V, so X
       falls and M1 enters triode.
     - Serious
     - One wide uncascoded pMOS feeds M2D on RX. M2 at thirty units and RX
       at 12.5 um keep the feed in saturation at ss_hot, where it had -55 mV
       with twenty units.
     - ``headroom`` bench at every corner, the project's own row
       ``feed_saturation`` (trimmed code and codes 0 and 15). The extracted
       core gives 235, 163, 15 and 445 mV at tt, ss_cold, ss_hot and
       ff_cold. The crossing of slow MOS with fast passives at 85 C gives
       -25 mV (``make crossings``), which stays open in ``signoff/pending``.
   * - DR-3
     - A quarter-size single-instance replica gives about 10% of three-sigma
       error from its own mismatch.
     - Serious
     - Replica of half the width, built from ten units against twenty, with
       the DR-1 degeneration. It is enabled only during the search.
     - ``trim_accuracy`` row, ten samples at tt, ss_cold and ff_cold over the
       supply range, and ``make trim-100`` over 100 samples (table of runs below).
   * - DR-4
     - With A1 near 9 the d1 swing reaches triode near -32 dBm at ss_cold, so
       a cubic fit there misses the IIP3 row.
     - Serious
     - The cubic term is fitted from -45 dBm upward only over the levels
       where the fit holds, with M1's least instantaneous VDS - VDSAT
       printed beside each level. The system tone is -40 dBm.
     - ``make iip3-sweep`` at ss_cold on the extracted core (run on the
       drawn core before the route redraw of R-18, not rerun): M1 keeps 71 mV
       at -45 dBm and reaches triode between -21 and -18 dBm, later than
       the case feared, because A1 is near 2.4 on the drawn core. The gain
       is 1 dB down at -19.2 dBm, and the fit holds from -45 to -24 dBm
       (IIP3 -8.9 dBm). The ``model`` bench fits it at every corner from
       -45 to -27 dBm.
   * - DR-5
     - A clear-on-decision search truncates, so quantisation is a whole step.
     - Serious
     - RSM is RSP plus a bar of about 1.6%, about half a step at 27 C. The
       comparator's kickback can still end the search one code from the
       nearest (datasheet, section 5).
     - ``trim_step`` bench at tt (``make review``, extracted core): with
       I_REF swept over 4% in 0.5% steps the error stays between -1.5% and
       +2.0%.
   * - DR-6
     - One transient at the corner temperature searches at 85 C and reads
       the wrong code.
     - Serious
     - The system bench searches at 27 C and 1.2 V, then starts again from
       0 V at the corner with the code loaded through fuse_code.
     - ``system`` bench prints its code beside the ``sparam`` code. On the
       extracted core the clocked and operating-point searches end on the
       same code at every corner (8, 12, 12 and 4 in the CI run). ``make code-tie`` prints the
       sense difference at every code at 27 C and 1.2 V. At the found code it
       is 5.8, 9.7 and 4.5 mV at tt, ss and ff, and -8.0, -3.5 and -10.0 mV
       at the next code up, against a comparator offset near 1 mV rms, so no
       search ends on a tie. The found codes leave I_S 0.5%, 1.7% and -1.4%
       off target. With M2R at a third of M2 the ss difference had been
       within 0.3% of a step (design failures 1.12 and 4.8).
   * - DR-7
     - Device probes vanish after extraction.
     - Moderate
     - VDS from labelled nets, VDSAT from bench twins of one M1 unit, one M2
       unit and one finger of the vg2 feed.
     - ``headroom`` bench, and ``twin_check`` on the schematic at every
       corner (``make review``), where the twins give the VDSAT of the probed
       M1 and M2 units to within 3 uV. M1's twin takes its gate at itrim,
       which equals g1 at DC and keeps its name in the extracted core.
   * - DR-8
     - At 0.13 um and low VDS, M1's output resistance halves A1 and lifts
       Rin.
     - Serious
     - M1 at 0.2 um (240 um in twenty units), the interstage retuned with ro
       included.
     - ``sparam`` bench prints A1 and Rin at 4 GHz (``make review``,
       extracted core with the package leads): 2.42 and 43 ohm at tt, 2.44
       and 43 ohm at ss_hot. A1 fell from 3.3 on the schematic as M2 grew to
       thirty units and the drawn d1 wiring loaded the first stage.
   * - DR-9
     - A trim run that repeats the supply ramp costs about 3 CPU minutes, so
       90 runs take half the CI time.
     - Moderate
     - The trim deck starts from an operating point at 1.2 V and clocks only
       the search.
     - The trim log prints the run time of each run (39 to 61 s with the
       extracted core in a CI run), and the whole CI of this state took
       847 s on 8 cores.
   * - DR-10
     - Kind models runs no DRC, LVS or extraction, so the drawn core has no
       check.
     - Moderate
     - The drawn core has its own analog configuration with one row on the
       core alone, and the project's own rule script covers LU.b and the
       wide-metal spacing.
     - ``signoff run signoff/lna_core.toml`` in CI (DRC, LVS, extraction,
       ``input_current``, ``layout_rules`` and the planted fault
       ``layout_row_ties``).
   * - R-11
     - At ff with resistors 10% low, only the replica's degeneration follows
       rppd, so with (gm + gmb) R_L1 near 0.35 the stack ends 2.6% off, and
       with quantisation, supply and random terms the three-sigma sum can
       pass 10% while ten samples still pass.
     - Serious
     - The coil term is taken from (gm + gmb) R_L1 (measured -1.6 to +4.0%
       by ``replica_ratio``). The half step moved from 2.5% to 1.6%, which cuts
       the worst quantisation error from 2.8% to 2.2%. R_L1 stays at 8.5 ohm
       because a smaller L1 raised the 85 C noise figure.
     - ``trim_accuracy`` row and ``trim_step``, and the project's own row
       ``trim_three_sigma``, which holds mean plus and minus three sigma of
       the signed error to 10% (schematic, worst 9.1% at ss_cold, 27 C,
       1.32 V), and ``make trim-100`` on the extracted core (table of runs
       below).
   * - R-12
     - A 1 us supply ramp can start the constant-gm loop through capacitive
       coupling alone, so a dead start-up branch still passes.
     - Serious
     - The startup bench also starts from the zero-current state with the
       supply up (loop held off by bench devices, released at 4 us), and
       reports the worse ratio.
     - ``startup`` row (both cases at every corner) and the planted fault
       ``startup_kicker_gate``, whose dead kicker leaves the forced copy at
       0 at every corner while the ramp copy still starts at ss_hot.
   * - R-13
     - ``ac dec 40`` has no point between 3.10 and 3.17 GHz or between 4.74
       and 4.85 GHz, so S11 at its worst edge and the ripple were read low.
     - Serious
     - Every in-band figure comes from a 10 MHz linear sweep that holds both
       band edges, and the post refuses a sweep without them. K and mu keep
       the wide log sweep, with the band points added.
     - ``sparam`` bench and the unit tests of the band selection (an S11
       peak on the upper edge, a sweep without either edge). On the extracted
       core S11 is at most -11.9 dB (ss_hot) and the ripple at most 1.3 dB
       (ss_cold) in the CI run.
   * - R-14
     - With 0.5 nH and 0.2 ohm in the supply K fell to -3.2, and 0.25 nH in
       vss alone gave 0.87. The macro had no decoupling of its own.
     - Serious
     - 30 pF of MIM decoupling damped by 5 ohm, three grounds, and L6 fed
       from vdd_load through 20 ohm and 4 pF. The grounds were vss for bias,
       bulks and ties, vss_in for L1, Cg1, Cs and C1 and vss_out for the
       follower sink and the decoupling, until R-19 made vss the RF ground. The RF benches feed vdd through 1 nH and 0.3 ohm and
       each ground through 0.2 nH and 0.1 ohm.
     - ``sparam`` bench with the rows ``k_min`` and the project's own
       ``mu_min``, 0.1 to 20 GHz at every corner. In the CI run of commit
       4999c18 K is at least 2.43 and mu at least 1.010 at the five
       corners, and K is at least 2.45 at the crossings (``make
       crossings``).
   * - R-15
     - rf_in carried 10 fF, while a pad and its route add about 100 fF, which
       gave -8.9 dB of S11 at 4.85 GHz at ss_hot.
     - Serious
     - Cs retuned on the extracted core to 0.15 pF, which centres the match
       for a pad beyond the core.
     - ``make pad`` at every corner. On the core before the route redraw
       of R-18, 150 fF gave -9.0 dB at ss_hot. On the redrawn core (Cs
       0.1 pF) 50 fF gave -8.77 dB at ss_hot. With vss as the RF ground and
       Cs left out, 50 fF gives -8.93 dB at ss_hot and 100 fF -8.43 dB
       (commit f04f5ab), so the finding is open again in
       ``signoff/pending``.
   * - R-16
     - The replica copies R_L1 in rppd, so a coil whose DC resistance is
       below its 4 GHz loss leaves I_S high after trim.
     - Serious
     - cells/coil.spice takes coil_dc_ratio (default 1, the specification's
       series loss), and the RF part of a lower ratio sits in a resistor
       across the coil. No mend was found that costs no binding row, because
       the chip cannot see the coil's DC resistance, so the datasheet states
       the condition and the finding stays open in ``signoff/pending``.
     - ``make coil-dc`` at 27 C: I_S is 3.01, 3.01 and 2.99 mA (0.5%, 0.2%
       and -0.5% off target) at tt, ss_cold and ff_cold for a ratio of 1.0,
       3.27, 3.26 and 3.24 mA (9.1%, 8.7% and 8.1%) for 0.7, and 3.48, 3.47
       and 3.45 mA (16.0%, 15.6% and 15.0%) for 0.5.
   * - R-17
     - Start-up at ff, 85 C and 1.32 V: the ramp and forced-off copies gave
       1.5136 and 1.5123 of 3 mA against 1.5, because the constant-gm
       current rises with temperature and no corner held fast and hot at
       1.32 V.
     - Serious
     - The locked corner ff_hot (ff, 1.32 V, 85 C, fast passives) runs every
       row without a corner list of its own. A blank part powers up at code
       0101 instead of 1000 (``BLANK_CODE`` of the trim logic and the start-up
       bench), three trim steps lower, which lowers the start-up current at
       every corner.
     - ``startup`` row at five corners in CI (0.608 at ss_cold to 1.355 at ff_hot, 1.354 for the forced copy) and ``make
       crossings`` (0.622 to 1.327 at the six crossings; the least distance to a bound is 0.122, at ss, -20 C and 1.32 V). The datasheet gives the supply power
       and I_S after trim at ff_hot and ss_cold.
   * - R-18
     - Route resistance that capacitance-only extraction hides: R1S, R4R and
       R1D landed on one cut a level and the replica's lines were 0.5 um, so
       with the sign-off's resistance extraction on a copy I_S / (2 I_rep)
       was 1.53 to 1.70 at tt, and S21 9.4 dB.
     - Critical
     - Every resistor end on a full row of cuts at every level. The routes
       are drawn to the route table ``layout/lna_core.routes.toml``: the
       replica's source and drain routes held against twice M1's within 1%
       of R1S and R4R, M5's source return against a 35th of M5D's, single
       routes under 2% of the resistor beside them, and the follower's and
       the stack's paths to a 1% budget, with every line and cut junction
       within half the kit's electromigration limits.
     - The row ``route_budget`` of lna_core's sign-off (``route_check``
       bench, 20 paths, no violation, worst ratio to budget 0.997)
       and the unit tests of the route check. ``make review-rc`` (outside
       CI): I_S / (2 I_rep) is 1.006 to 1.009 at tt, 1.020 to 1.027 at
       ss_cold, 1.024 to 1.036 at ss_hot, 0.986 to 0.989 at ff_cold and
       0.987 to 0.988 at ff_hot. The route check puts the replica's source
       route 0.118 ohm and its drain route 0.102 ohm above twice M1's, which
       shifts the ratio by about +0.17% (0.118 ohm against the replica's
       17.1 ohm, its 2.6 ohm of route and its 1/gm near 50 ohm); the
       extraction gives +0.25 to +0.32% against the capacitance-only netlist
       at tt (1.0036 to 1.0059, ``signoff sim signoff/uwb_lna.toml
       replica_ratio``), so the check tracks the extraction to about 0.1%.
       The 2% holds at tt, ff_cold and ff_hot; at the slow corners the
       excess is the rppd corner against the fixed coil resistance, as in
       the capacitance-only netlist (1.018 to 1.026 at ss_cold, 1.022 to
       1.033 at ss_hot, R-11), and it stays open. With the routes'
       resistance S21 is 10.02 dB at tt and 10.04 dB at ss_hot and the
       noise figure 6.40 and 6.57 dB, which miss their rows and stay open
       (design failures, sections 5.5 and 5.6). The trim search meets its
       row there (27 C, 1.08 and 1.32 V: at most 4.92%, at ss_cold and 1.32 V, against 6.23% capacitance only).
   * - R-19
     - With each ground lead at 0.4 nH and 0.2 ohm K is -0.10 at tt, -0.03 at
       ff_cold and -0.15 at ss_hot. On the core redrawn to its route budget,
       with the supply lead at 2 nH as well, K is -0.35 at tt near 4.4 GHz.
     - Critical
     - The loop ran through the ground leads: C1 returned on vss_in and Cf
       on vss, so the gain stage's signal current left through one lead and
       came back through the other, and the follower's current moved the
       sink's source on vss_out against its gate on vss. vss is now the RF
       ground: C1 and the damped decoupling return there beside Cf, and
       vss_in holds only L1 and Cg1, which returns through 2.1 ohm of gate
       stoppers against a mode near 12.6 GHz with a short vss lead (design
       failures, sections 1.21 and 1.22). The grounds must be bonded
       separately, because joined on one 0.2 nH lead K is 0.12.
     - Rows k_min_long_leads and mu_min_long_leads at every corner, with
       0.4 nH and 0.2 ohm on each ground and 2 nH and 0.5 ohm on the
       supply (K 1.32 and mu 1.010 least); ``make leads`` for 0.1 nH
       grounds, each ground at 0.1 nH with the other two at 0.4 nH, and the
       three joined; the planted fault ``gain_stage_c1_ground``.
   * - R-20
     - The model's block gains are node ratios of the whole circuit, so their
       product equals its S21 at a fit code by construction.
     - Serious
     - Open.
     - Not yet covered; listed in ``signoff/pending``.
   * - R-21
     - M5 has 83 mV of VDS - VDSAT at ss_hot, so about -27 dBm in puts it in
       triode, and no row holds it.
     - Serious
     - M5 and M5D at the least length, 140u/0.13u and 4u/0.13u, keep the
       sink row short and its VDSAT at 0.25 V at ss_hot, where the
       reference raises the sink current as mobility falls: 157 mV of
       margin there (design failures, section 1.23).
     - Row sink_headroom (at least 100 mV) at every corner on the headroom
       bench, from a twin of one sink unit; ``make iip3-sweep`` at ss_cold
       and ss_hot with M5's least margin beside M1's.
   * - R-22
     - L6's ports vdd_load and r2_top sat on opposite edges of the core,
       about 305 um apart.
     - Medium
     - Both ports of every coil sit on one edge, side by side: rf_in and
       vss_in on the left edge, d1 and x, cc1_out and g2, d2 and cc2_in, and
       vdd_load and r2_top (2 um apart) on the lower edge.
     - The port drawing of the datasheet (section 2) and the layout picture.
   * - R-23
     - The comparator's minus input is the iref pad, so 20 pF of tester pin
       moves the trim at ff_cold, 27 C, 1.08 V from code 4 to 3; the
       half-step bar RSMS is drawn below the kit's least rppd length.
     - Serious
     - Open.
     - Not yet covered; listed in ``signoff/pending``.
   * - R-24
     - The RF nets of the drawn core cost the noise and gain rows: with the
       routes' resistance S21 is 10.02 dB and the noise figure 6.40 dB at
       tt, against 13.31 and 4.88 dB capacitance only.
     - Critical
     - Open. Two floorplan passes (design failures, section 5.10) brought
       the noise figure with resistance and the RF model to 5.21 dB at tt,
       within 0.44 dB of the capacitance-only core, but cost the
       capacitance-only core 3.9 dB of S21 at the upper band edge, and no
       retune held both band edges (section 5.11), so neither landed. The
       route check has no RF paths on the built core.
     - ``make review-rc`` and ``make rf-routes`` (each RF net's extracted
       resistance, ``tools/rf_netlist.py``) and ``make rf-sensitivity``
       (each net's resistance cut to 1% at tt). Listed in
       ``signoff/pending``.
   * - R-25
     - Cg1 (2.4 pF) lets M1's gate follow its source, and opens a path from
       d1 into g1.
     - Serious
     - Open. Cg1 is 3.5 pF, the largest unit that the capacitor row holds
       beside C1. Cg1 at 4.8 pF lowered the noise figure with resistance by
       0.17 dB, but needs a second unit, which only the floorplan of R-24
       drew (design failures, section 5.10). At 4 GHz and tt g1 follows 0.21 of the
       source swing against vss_in (``g1_ratio_4g``), and vss_in itself
       swings 0.05 of rf_in (``vss_in_ratio_4g``, 0.42 before the RF ground
       of R-19).
     - ``sparam`` bench, printed figures. Listed in ``signoff/pending``.
   * - R-26
     - L5 (0.05 nH) realises no series peaking.
     - Serious
     - Three recorded attempts (design failures, section 1.20) show that
       series peaking at 0.2 to 2.5 nH lowers the upper band edge, because
       its branch loads d1. L5 stays a connection, stated as a deviation in
       the datasheet.
     - ``sparam`` bench: S21 at 4.85 GHz with L5 built and shorted
       (``s21_4g85_db`` 13.33 dB, ``s21_4g85_l5_shorted_db`` 13.40 dB at
       tt, extracted core, CI run of commit 4999c18).
   * - R-27
     - The RF devices run the kit's non-RF MOS model.
     - Serious
     - Open. rfmode=1 on M1, M2, M4 and M5 in the schematic put K at 0.85
       at ff_hot on the capacitance-only core (design failures, section
       1.19), so the schematic keeps the non-RF model. The sign-off's
       extraction was found to carry each device's rfmode onto its
       extracted fingers (it also gave M5D's finger rfmode=1 where the
       schematic had none). ``make rf-routes`` sets rfmode=1 on every
       finger of M1, M2, M4 and M5 in its copy of the resistance-extracted
       core and checks their counts (80, 120, 48 and 28).
     - ``make review-rc`` at five corners on that copy. Listed in
       ``signoff/pending``.
   * - R-28
     - CI time grows toward the cut of a 2-core machine: 2949 s on 8 cores,
       8250 s of processor time in the trim rows' 90 transients.
     - Moderate
     - The trim bench takes the trapezoidal rule at the stock truncation
       tolerance and charge floor, waits 2 us for the bias before the
       search and steps up to 50 ns outside it (design failures, section
       4.19): 13.6 to 18.6 s of processor time a run against 57 to 92 s,
       with the same code and within 0.002 points of error in 29 compared
       runs.
     - The fresh-clone CI run of commit 8443dcc: 901 s on 8 cores and
       5009 s of user processor time (bench times below).

The runs below close the corners that the review left open. Each is a make
target outside CI on the extracted core, and each gives its results in the
table. ``make crossings``, ``make pad`` and ``make coil-dc`` ran again on
the redrawn core of R-18; ``make trim-100`` and ``make code-tie`` ran on the
core before that redraw and were not rerun.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Run
     - Conditions
     - Result
   * - ``make crossings``
     - The shortest bench of each block (sparam, noise, headroom, startup
       and the trim search) at six crossings: ss at -20 C and 1.32 V, ff at
       85 C and 1.08 V, ss with fast passives at 85 C and at -20 C (1.08 V),
       ff with slow passives at -20 C (1.32 V) and at 85 C (1.08 V). The trim
       runs at 27 C, where the code is found.
     - On the redrawn core three rows miss at one crossing each, and stay
       open in ``signoff/pending``: the vg2 feed margin with ss MOS, fast
       passives and 85 C (-25 mV), the noise figure there (5.51 dB), and the
       ripple with ff MOS, slow passives and -20 C (3.00 dB). S21 is at
       least 12.37 dB, S11 at most -9.52 dB, K at least 1.13, mu at least
       1.010, the start-up ratio 0.622 to 1.327, the stack margin at least
       97 mV and the trim error at most 5.8%. On the core before the redraw
       the noise figure (5.54 dB) and the start-up ratio (1.502) missed at
       the first run, which design failures 1.16 and 1.17 mended.
   * - ``make trim-100``
     - The operating-point search, which ends on the same code as the
       clocked one (DR-6), over 100 mismatch samples at tt, ss and ff, 27 C,
       1.08, 1.2 and 1.32 V.
     - The worst of 900 samples is 6.41% (ss, 1.32 V). The mean and sigma
       of the signed error are -2.96% and 1.35% at ff and 1.08 V, 3.75% and
       1.16% at ss and 1.32 V, and 0.39% and 1.29% at tt and 1.2 V, so mean
       plus and minus three sigma stays within -7.00% (ff, 1.08 V) and
       +7.23% (ss, 1.32 V) against the 10% limit.
   * - ``make pad``
     - 50, 100, 150 and 200 fF beyond the core at rf_in, every corner.
     - S11 at most -8.77, -8.08, -7.48 and -6.93 dB, each worst at ss_hot
       (redrawn core). See R-15.
   * - ``make coil-dc``
     - Coil DC resistance at 0.5, 0.7 and 1.0 of its loss, trimmed at 27 C.
     - See R-16.
   * - ``make code-tie``
     - Sense difference and trim error at every code, 27 C and 1.2 V.
     - See DR-6.

The fresh-clone CI run of commit 8443dcc took 901 s on 8 cores, with
5009 s of user processor time. The 90 trim runs at 27 C took 13 to 20 s
each (1428 s together), the logic bench under a second and the flow's
report reading 2 s. The time of every other bench run, from the start of
its simulation to the end of its post step, is given in the table below in
seconds.

==========  ====  =======  ======  =======  ======  =====
Bench       tt    ss_cold  ss_hot  ff_cold  ff_hot  Total
==========  ====  =======  ======  =======  ======  =====
sparam      23    20       18      24       27      112
noise       11    13       14      13       13      64
headroom    17    14       12      16       14      73
startup     26    31       25      30       25      137
system      238   237      241     244      238     1198
model       228   231      249     138      151     997
==========  ====  =======  ======  =======  ======  =====
