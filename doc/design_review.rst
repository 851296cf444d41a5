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
       I_S / (2 I_rep) is 1.005 to 1.008 at tt, 1.019 to 1.027 at ss_cold,
       1.023 to 1.037 at ss_hot and 0.984 to 0.988 at ff_cold. The spread is
       the rppd corner against the fixed coil resistance (see R-11).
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
     - M1 keeps 115 mV of margin at ss_cold after trim, the system tone is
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
     - ``system`` bench prints its code beside the ``sparam`` code.
   * - DR-7
     - Device probes vanish after extraction.
     - Moderate
     - VDS from labelled nets, VDSAT from bench twins of one M1 unit, one M2
       unit and one finger of the vg2 feed.
     - ``headroom`` bench. The twin against direct probe comparison comes
       with the layout.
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
     - CPU time per run is printed in the trim log.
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
     - The coil term is taken from (gm + gmb) R_L1 (measured 1.5 to 3.7% by
       ``replica_ratio``). The half step moved from 2.5% to 1.6%, which cuts
       the worst quantisation error from 2.8% to 2.2%. R_L1 stays at 8.5 ohm
       because a smaller L1 raised the 85 C noise figure.
     - ``trim_accuracy`` row and ``trim_step``. The three-sigma budget is
       kept in the datasheet, and the 100-sample run is pending.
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
