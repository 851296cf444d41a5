Design review
=============

The architecture was reviewed before design by reviewers who worked concrete
cases through it by hand. A second reading of the plan added two cases
(R-11 and R-12). The table below gives each failing case, its severity, the
fix taken and the test or run that covers it. Figures are from the schematic
runs named in the last column.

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
     - ``replica_ratio`` bench at every corner, codes 0, 8 and 15:
       I_S / (2 I_rep) is 1.006 to 1.009 at tt, 1.020 to 1.028 at ss_cold,
       1.024 to 1.040 at ss_hot and 0.984 to 0.987 at ff_cold. The spread is
       the rppd corner against the fixed coil resistance (see R-11), so the
       2% of the plan holds at tt and ff only.
   * - DR-2
     - A cascoded or switched vg2 feed has no compliance at 1.08 V, so X
       falls and M1 enters triode.
     - Serious
     - One wide uncascoded pMOS feeds M2D on RX.
     - ``headroom`` bench at every corner prints the feed margin and X at
       codes 0 and 15. The feed margin is 132, 80 and 350 mV at tt, ss_cold
       and ff_cold, but -55 mV at ss_hot, which stays open in
       ``signoff/pending``.
   * - DR-3
     - A quarter-size single-instance replica gives about 10% of three-sigma
       error from its own mismatch.
     - Serious
     - Replica of half the width, built from ten units against twenty, with
       the DR-1 degeneration. It is enabled only during the search.
     - ``trim_accuracy`` row, ten samples at tt, ss_cold and ff_cold over the
       supply range. The 100-sample run outside CI is pending.
   * - DR-4
     - With A1 near 9 the d1 swing reaches triode near -32 dBm at ss_cold, so
       a cubic fit there misses the IIP3 row.
     - Serious
     - M1 keeps 120 mV of margin at ss_cold after trim, the system tone is
       -40 dBm, and the cubic fit stays at -40 dBm and below.
     - The single-tone sweep comes with the model and is pending.
   * - DR-5
     - A clear-on-decision search truncates, so quantisation is a whole step.
     - Serious
     - RSM is RSP plus a bar of about 1.6%, half a step at 27 C, so the
       search ends on the nearest code.
     - ``trim_step`` bench at tt: with I_REF swept over 4% in 0.5% steps the
       error stays between -1.3% and +2.2%.
   * - DR-6
     - One transient at the corner temperature searches at 85 C and reads
       the wrong code.
     - Serious
     - The system bench searches at 27 C and 1.2 V, then starts again from
       0 V at the corner with the code loaded through fuse_code.
     - ``system`` bench prints its code beside the ``sparam`` code. They
       agree at tt (8) and ff_cold (4) and differ by one at ss_cold and
       ss_hot (13 against 12), where the threshold lies within 0.3% of the
       current at code 13 and the clocked search sees the replica slightly
       lower than the operating points do. Gain lies within 0.1 dB of S21 at
       4 GHz at every corner. The ss difference stays open in
       ``signoff/pending``.
   * - DR-7
     - Device probes vanish after extraction.
     - Moderate
     - VDS from labelled nets, VDSAT from bench twins of one M1 unit, one M2
       unit and one finger of the vg2 feed.
     - ``headroom`` bench, and ``twin_check`` on the schematic at every
       corner, where the twins give the VDSAT of the probed M1 and M2 units
       to within 1e-12 V.
   * - DR-8
     - At 0.13 um and low VDS, M1's output resistance halves A1 and lifts
       Rin.
     - Serious
     - M1 at 0.2 um (240 um in twenty units), the interstage retuned with ro
       included.
     - ``sparam`` bench prints A1 and Rin at 4 GHz: 3.3 and 32 ohm at tt,
       3.3 and 31 ohm at ss_hot, with S21 above 18 dB at both.
   * - DR-9
     - A trim run that repeats the supply ramp costs about 3 CPU minutes, so
       90 runs take half the CI time.
     - Moderate
     - The trim deck starts from an operating point at 1.2 V and clocks only
       the search.
     - The trim log prints the run time of each run (13 to 18 s on the
       schematic), and the whole sign-off run took 4 min 39 s on 8 cores.
   * - DR-10
     - Kind models runs no DRC, LVS or extraction, so the drawn core has no
       check.
     - Moderate
     - The analog configuration of the drawn core comes with the layout.
     - Pending with the layout.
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
       the signed error to 10% (worst 9.1% at ss_cold, 27 C, 1.32 V). The
       100-sample run is pending.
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
