Design failures
===============

Each failure met while designing the macro is kept here with its cause and
the fix. Open items are also listed in ``signoff/pending``.

1 Analog core
-------------

1.1 First-stage gain collapsed to 1.2
   Cause: L5 (3 nH) and Cc1 (1 pF) formed a series resonance with the gate
   capacitance of M2 near 4 GHz, which loaded d1 with a few ohms. Fix: L5 cut
   to 0.25 nH and Cc1 raised to 2.3 pF, so the branch is a plain coupling path,
   and L4, R1, L6 and L7 retuned together (S21 rose from 9 dB to 18 dB at tt).

1.2 The 1.08 V stack did not close with M2 at 0.13 um
   Cause: with its source 0.4 V above vss, a 100 um by 0.13 um M2 needed
   0.66 V of VGS at 3 mA (reverse short-channel effect and body effect), so
   vg2 sat within 0.15 V of vdd at tt. Fix: M2 at 200 um by 0.2 um (VGS
   0.52 V).

1.3 Noise figure of 5.9 dB at 3.1 GHz, 85 C
   Cause: the first tuning maximised gain only, and the input match was poor
   at the lower band edge. Fix: tuning with the 85 C noise figure in the
   objective, which moved L1 to 3.4 nH and M1 to 240 um (3.9 dB at tt and
   4.1 dB at ss_hot after the fix, noise bench).

1.4 The replica fell into triode at high codes
   Cause: the enable switch was a 40 um pMOS in series with the replica
   drain. It dropped 0.25 V at code 8 and 0.58 V at code 15, so I_S / (2
   I_rep) reached 1.16 at code 15 and the search ended two codes high. Fix:
   the switch moved into a gate line, where it carries no current (ratio
   1.006 to 1.009 at tt, replica_ratio bench).

1.5 vg2 dipped when the replica turned on
   Cause: with the switch in the M2R gate line, the gate charge and then the
   falling replica source pulled vg2 down by 9 to 14 mV, and vg2 recovers
   over hundreds of nanoseconds, so the clocked search read the replica about
   1.5% low. Fix: the switch moved to the M1R gate line, which M1D and the
   DAC hold, vg2 got 10 pF of decoupling, and Rg1 rose to 40 kohm so Cg1
   barely loads the replica gate line.

1.6 Search centred on code 10 at tt
   Cause: M1D runs at a VDS equal to its VGS, so at one unit of twenty it
   carried more than its share and I_S at code 8 was 2.87 mA. Fix: M1D
   narrowed to 1/21 of M1 with its source resistor scaled to 21 R_L1 (code 8
   at tt).

1.7 M1D was left off the DAC output
   Cause: bias_mirrors had separate ports for the DAC current and the M1 gate
   line, and nothing joined them, so the first operating point showed the gate
   line at 0 V. Fix: the diode nodes are the itrim, ig2 and ibuf ports.

1.8 rf_out floated at DC
   Cause: the output port had a bench DC block in series with the on-chip
   coupling capacitor. Fix: the output port connects directly, because Cout
   already blocks DC.

1.9 vg2 feed in triode at ss_hot
   Cause: the constant-gm current rises about 50% from -20 C to 85 C, and X
   follows it through RX, so vg2 rose to within 0.1 V of vdd at 1.08 V and
   the feed pMOS had -55 mV of margin. M2D alone (wider, or with RX
   retuned) only traded the feed margin against M1's, because vg2 is X plus
   VGS2 at the stack current. Fix: M2 grew from 20 to 30 units, which cuts
   VGS2, and RX went from 15 to 12.5 um, so X sits near 0.35 V at ss_hot
   (feed margin 15 mV, M1 margin 75 mV at ss_cold). M2 at 40 units gave
   another 20 mV but left S21 at 12.4 dB. Crossing the slow process with
   fast passives at 85 C still leaves the feed 25 mV short, which is
   listed in ``signoff/pending``.

1.10 K fell below 1 with package leads
   Cause: with 1 nH and 0.3 ohm in the supply and 0.2 nH and 0.1 ohm in one
   shared ground, the follower's load current flowed in the ground lead
   under M1's gate capacitor and bulk, which closed a loop from the output
   back to the common-gate input (K = 0.42 near 5 GHz at tt). Every split
   into two grounds left K between 0.09 and 0.73. Fix: three grounds (vss
   for bias, bulks and substrate ties, vss_in for L1, Cg1, Cs and C1,
   vss_out for the follower sink and the decoupling) and 30 pF of MIM
   decoupling damped by about 5 ohm.

1.11 S11 at the lower band edge with the input ground lead
   Cause: the vss_in lead carries the L1 and C1 currents, which raised Rin
   to 43 ohm and left +35j ohm at 3.1 GHz (S11 -8.3 dB at tt). The old
   log sweep had no point below 3.17 GHz and never showed it. Fix: Cs raised
   from 0.1 pF to 0.38 pF on the schematic, then lowered to 0.15 pF once the
   drawn input wiring added 77 fF at rf_in, which also leaves room for a pad
   beyond the core.

1.12 Replica left at a third of M2
   Cause: M2 grew to 30 units while M2R stayed at ten, so the replica copied
   a third of the gain stage instead of half, and the search ended two codes
   high at ss (6.2% above target at the found code, code_tie bench). Fix:
   M2R holds fifteen units.

1.13 Gain lost on the extracted core
   Cause: extraction put 90 to 120 fF on d1, g2 and d2, with 32 fF from d2
   to g2 where M2's drain stubs crossed its gate lines, so S21 fell from
   16.3 dB to 10.8 dB at its least at tt and the ripple rose to 3.6 dB.
   Fix: M2's drains run down to lines below the row with the gate contacts
   over the drain strips (d2 to g2 8 fF), RF lines got 1.2 um of space, and
   the coils were retuned on the extracted core (L4 from 3.0 to 2.35 nH, L5
   from 0.25 to 0.05 nH, L6 from 2.9 to 5.7 nH behind the filter of 1.15,
   L7 from 5.6 to 5.0 nH), with the replica's 2 R_L4 following L4.

1.14 The coil model stopped the transients
   Cause: the first model of a coil DC resistance below its loss put a
   1 uohm resistor across a 0.4 fH inductor at the default ratio, and the
   start-up and trim transients did not finish in 30 minutes. Fix: the loss
   that appears at RF only is a resistor across the inductance, which is
   open at the default ratio.

1.15 K of 0.53 with slow MOS, fast passives and 85 C
   Cause: the follower's load current moves vdd through the 1 nH supply
   lead, and L6 carried that into d2 and on to the follower again, so K
   fell to 0.53 near 5.3 GHz at that crossing and to 1.19 at ss_hot. With
   the supply lead at 10 pH K rose to 6.8, which named the loop. A gate
   stopper on the follower (40 ohm) lifted K to 1.8 but left S21 at 9.8 dB,
   and 20 ohm gave K of 1.24 with S21 at 11.3 dB. Fix: L6 takes its supply
   from vdd_load, which Rf (20 ohm) and Cf (4 pF to vss) filter, and the
   coils were retuned. K is at least 1.15 at that crossing (1.38 after
   1.16) and 1.72 at the sign-off corners.

1.16 Noise figure of 5.54 dB at the lower band edge
   Cause: with L4 at 2.2 nH the first-stage resonance sat high in the band,
   so A1 fell toward 3.1 GHz and the noise figure there reached 5.54 dB with
   slow MOS, fast passives and 85 C (5.05 dB at ss_hot). Fix: L4 at
   2.35 nH, with the replica's 2 R_L4 following (5.28 dB at that crossing),
   which also flattened the ripple and raised K.

1.17 Start-up current at the reset code above 1.5 with ff at 85 C
   Cause: with fast MOS and fast passives at 85 C and 1.08 V the input-stage
   current at the reset code reached 1.502 of nominal, because M1D at
   10.8 um set M1's gate a little high for the reset code. Fix: M1D at
   11.0 um (1.481 there, 0.688 at ss_cold), which the trim takes up with at
   most one code.

1.18 Start-up current above 1.5 with ff at 85 C and 1.32 V
   Cause: the constant-gm current rises with temperature, and the reset
   code 1000 put I_S at 1.514 of 3 mA there (ramp and forced-off copies),
   a corner that neither the four sign-off corners nor the crossings held.
   Fix: the fifth corner ff_hot in the lock, and a blank part powers up at
   code 0101, three trim steps lower (ff_hot 1.355, ss_cold 0.608 in the
   CI run).

1.19 K of 0.85 at ff_hot with the kit's RF model
   Cause: with rfmode=1 on M1, M2, M4 and M5 in the schematic, which the
   sign-off's extraction carries onto the extracted fingers, the
   capacitance-only core at ff_hot gave K 0.85 and mu 0.96 near 5.0 GHz,
   where S22 rose to -2.0 dB (K 1.29 at tt, 1.65 before). L7 and Cc2 drive
   the follower's gate from an inductive source above the band, which turns
   its output resistance negative, and the RF model's gain there is
   higher. A gate stopper of 3, 6 and 10 ohm between Cc2 and M4's gate gave
   K 0.95, 1.06 and 1.20 at ff_hot for 0.3, 0.5 and 0.9 dB of S21 at the
   upper band edge, and drawn on the floorplan of section 5.10 as a 6 ohm
   rppd (K 1.43) its plate and pads cost another 0.8 dB there. Fix: none
   landed. The schematic keeps the non-RF model, and the review run with
   route resistance sets rfmode=1 on the RF devices itself. Open in
   ``signoff/pending``.

1.20 Series peaking by L5 lowered the upper band edge
   Cause: L5 resonates M2's input capacitance, about 1 pF with the g2
   wiring and Miller charge, behind Cc1, and its branch adds capacitance at
   d1 faster than it lifts M2's gate, so the first stage's peak falls below
   the band's centre. Three recorded attempts, each with the routes'
   resistance and the RF model at tt:
   (1) on the built core, nothing retuned, L5 of 1.0, 1.5, 2.0 and 2.5 nH
   gave 10.69, 10.05, 9.40 and 8.75 dB least in band against 11.74 dB at
   0.05 nH, the first-stage gain at 4 GHz falling from 2.21 to 1.56, 1.24,
   0.96 and 0.77;
   (2) on the second floorplan of section 5.10, 0.2, 0.4 and 0.6 nH gave
   10.66, 10.38 and 10.09 dB with a ripple of 3.38 to 3.87 dB against
   10.86 and 3.23 dB at 0.05 nH, and 0.3 nH with L4 at 2.0 nH 11.19 dB but
   a noise figure of 5.91 dB;
   (3) on the first floorplan, 1.0 and 1.5 nH with L1 at 3.4 to 4.2 nH, L4
   at 2.2 and 2.4 nH and L7 at 5.0 to 6.0 nH (six cases) gave 8.53 to
   9.36 dB and a ripple of 4.3 to 5.5 dB.
   Fix: none; L5 stays a 0.05 nH connection, a deviation from the
   specification's series peaking that the datasheet states. The sparam
   bench prints S21 with L5 shorted beside the built value.

1.21 K below 0 with ground leads of 0.4 nH
   Cause: C1 returned on vss_in and Cf on vss, so the gain stage's signal
   current left the chip through the vss_in lead and came back through the
   vss lead. At 4 GHz vss_in swung 0.42 of rf_in with the datasheet's leads
   and 0.75 with every ground lead at 0.4 nH and 0.2 ohm, and the
   follower's current, returned through Rd on vss_out, moved the source of
   the sink M5 against its gate on vss. With 0.4 nH on every ground and
   2 nH on the supply, K was -0.35 at tt and -0.50 at ff_hot near 4.4 GHz,
   where S22 rose to +0.8 dB. One lead at a time put the loop in the vss
   lead (K 0.14 with it alone at 0.4 nH). Moving single returns did not
   cure it: C1 alone on vss gave K 2.3 in band but 0.2 near 10.6 GHz, Cf on
   vss_in a ripple of 5.8 dB with the datasheet's leads, M1's and M2's bulks on vss_in (not
   drawable in one substrate) 0.30, gate stoppers of 10 to 40 ohm at M4
   -0.15 to 0.42, and the three grounds joined on the chip 0.71 at ff_hot.
   A search over the returns of C1, Cf, Cg1, Cs, Rd and the bias
   capacitors found the cure. Fix: vss is the RF ground. C1 and the damped
   decoupling return there beside Cf, so the gain stage's loop closes on
   the chip and the follower's current returns through the vss lead, and
   vss_in holds only L1 and Cg1. L4, L6, L7 and R1 were retuned (2.3, 6.6
   and 5.4 nH, 750 ohm) and Cs left out.

1.22 K of -0.6 near 12.6 GHz with a short vss lead
   Cause: with vss at 0.1 nH and vss_in and vss_out at 0.4 nH, the vss_in
   lead resonates with M1's gate capacitance through Cg1, and the
   common-gate input shows a negative resistance there (S11 +2.4 dB, K
   -0.34 at tt and -0.62 at ff_hot). An R-C snubber of 10 or 30 ohm with
   2 pF from vss_in to vss cured it but cut K to 0.14 and 0.68 with every
   lead long, and 1 pF from g1 to vss moved the mode to 7.5 GHz. Fix: two
   rppd gate stoppers of 4.2 ohm in parallel between Cg1 and vss_in, which
   cost about 0.1 dB of noise figure (K 1.77 in that case). One stopper
   alone (4.2 ohm) cost 0.2 dB of S21 at ss_cold.

1.23 A wider sink cost S21 at ss_cold
   Cause: M5 at 210u/0.2u held 157 mV of VDS - VDSAT at ss_hot, but its
   output conductance and drain capacitance on s4 and the longer s4 lines
   of the wider row lowered S21 at ss_cold from 12.25 to 12.06 dB, with a
   ripple of 2.84 dB. Fix: M5 and M5D at the least length, 140u/0.13u and
   4u/0.13u, which keeps the row short (157 mV at ss_hot, S21 12.29 dB at
   ss_cold on the core of the time).

2 Bias and trim DAC
-------------------

2.1 Start-up that throttled itself
   Cause: the first start-up sensed the loop at the nMOS gate n1, which the
   kick current also raised, so the kick stopped with the loop at a few nA and
   the ss_cold current was 95% of final 5 us after a 1 us ramp. Fix: the loop
   current is sensed through a mirror on vbp, with the pull-down gated by
   vbpc.

2.2 Start-up left on at ff_cold
   Cause: the pull-down returned to vss, and vbpc at 0.8 V kept it on against
   the sense mirror, so the kicker injected 21 uA and I_base came out 54%
   high. Fix: the pull-down returns to vnc, so it turns off as the loop comes
   up.

2.3 DAC steering kicked the bias lines
   Cause: with the dump side of every bit tied to vss, a bit change moved the
   bit node and kicked charge into vbpc through the cascodes during the
   search. Fix: the dump side goes to a diode like M1D, so the bit node moves
   little. The search codes did not change with it, so the remaining
   difference is listed with 4.8.

2.4 Settling hidden by the measurement
   Cause: the DAC settling was compared with the value 19.5 ns after each
   edge, which hid a 0.6% tail from the recovery of vbp. Fix: the deck
   compares with an operating point at each code.

3 Trim comparator
-----------------

3.1 Kickback offset
   Cause: the input pair kicked both bare sense nodes by about 150 mV, and
   the dips differ because RSM is 2.5% larger than RSP, which moved the
   threshold by 2 to 3 mV. Fix: a matched 2 pF cap_cmim on each sense node.

3.2 Latch offset through a low pair gain
   Cause: an 8 um tail ran the input pair at a large overdrive, and the latch
   mismatch reached the input as 3 mV rms. Fix: a 1 um tail and 6 um by 0.6 um
   latch devices (about 1 mV rms).

3.3 Hysteresis of 2.25 mV
   Cause: a nand2 input loads its driver differently with the state held on
   its other input. Fix: a kit buffer between each latch output and its nand2.

4 Logic and benches
-------------------

4.1 A missing logic image passed unnoticed
   Cause: with no ``trim_sar.vvp``, ngspice prints "Unable to open input
   file", runs on with every logic output at 0 and exits 0. Fix: the logic
   test checks for the file and for that message, and the decks count
   failures against expected values.

4.2 Comparisons in ngspice control blocks
   Cause: ``<``, ``>`` and ``!=`` are read as redirections. Fix: ``lt``,
   ``gt`` and ``ne``.

4.3 Results lost between operating points
   Cause: every analysis starts a new plot, so vectors set during the code
   search were gone after the next op. Fix: the search keeps its bits in
   control variables (``set``).

4.4 Invalid temperature after the search
   Cause: the corner temperature was read from a resistor before any
   analysis, when instance temperatures are not yet set up, and the kit
   resistors then reported a temperature below their range. Fix: one
   operating point runs first.

4.5 Noise spectrum plot not found
   Cause: the spectrum plot is only named ``noise1`` when no other analysis
   ran before. Fix: ``setplot previous`` after the noise analysis.

4.6 Start-up bench stopped at ff_cold
   Cause: with ``uic`` the forced-off copy started from all nodes at 0 V with
   the supply at 1.32 V, and ngspice found no initial time step. Fix: the run
   starts from an operating point, which the hold devices keep off.

4.7 Search started before the bias settled
   Cause: the co-simulated logic outputs are 0 in the operating point, so
   the reset code reached the DAC at the first time step and the search
   began 30 ns later, while the bias network still settled. The search then
   ended one code high at ss and one code low at ff. Fix: the trim bench
   waits 3 us and the system bench starts its search 6 us after the supply
   ramp begins.

4.8 Clocked and operating-point searches differed at ss
   Cause: at ss the threshold lay within 0.3% of the current at code 13,
   and the clocked search saw the replica slightly lower than the operating
   points did, so the system and trim benches ended on 13 and the sparam
   bench on 12. Fix: none was aimed at it. After the repairs of 1.9 to 1.17
   the sense difference at the found code is 5.8, 9.7 and 4.5 mV at tt, ss
   and ff, and at least 3.5 mV below zero at the next code up, against a
   comparator offset near 1 mV rms (code_tie run), and all searches end on
   the same code at every corner.

4.9 The system search ran thirty times slower
   Cause: the tone source of the second phase also started at 4 us in the
   first phase once that phase ran past 4 us, so the search transient took
   picosecond steps. Fix: the first phase sets the tone amplitude to 0.

4.10 Stack current read before it settled
   Cause: after the supply step that follows the search, the bias recovers
   with a time constant of about 150 ns, so I_S read 10 ns after a step from
   1.2 V to 1.08 V was 6% low. Fix: the trim bench reads I_S about 1 us
   after the step and checks its drift over the 200 ns before.

4.11 A probe lost its net after extraction
   Cause: the headroom bench read M1's gate as xdut.xcore.xinput.g1, which
   the flat extracted core names xinput_g1, so the probe made a floating
   node and the operating point failed. Fix: the twin takes its gate from
   itrim, which equals g1 at DC through Rg1.

4.12 The model's noise figure 1.1 dB high
   Cause: the first model added the output noise of the gain stage and
   buffer measured with d1 held at AC ground to the input stage's noise at
   d1. M2's noise current also returns through node x to d1, where it is
   partly cancelled in the whole circuit, and a follower whose gate is held
   loses the bootstrap of its own gate. The model gave 4.50 dB at 4 GHz
   against 3.38 dB of the whole circuit at tt, and holding d2 alone still
   left it 0.17 dB high. Fix: the model takes the noise at d1 with every
   later stage attached and leaves out the noise added after d1, which
   brings it to 3.32 dB.

4.13 The model printed zeros
   Cause: an ``always @*`` block of Icarus does not run at time zero when
   its inputs never change, and the model's first top set them as
   constants. Fix: the model bench drives the code and the currents after
   the first time step.

4.14 Gain read before the gate bias settled
   Cause: a tone starting from the operating point moves the gate bias of
   M1 and M2 through Rg1 with Cg1 and Rg2 with Cg2, which settle with about
   105 ns at ss_cold. Runs of 150 ns showed the compression still 3 to 4%
   short 32 ns after the start. Fix: the tone bench reads two windows of
   eight periods and refuses a level where they differ by more than
   0.005 dB. Waiting for the gate bias at every level would cost five times
   the run time, so the cubic term is left that much small, which puts
   IIP3 about 0.15 dB high.

4.15 The kit's cell models in Icarus
   Cause: Icarus 13 refuses the edge-sensitive ``ifnone`` paths of
   ``sg13g2_stdcell.v`` in a self-checking bench and skips them with a
   warning in a plain build. Fix: the logic bench reads a copy of the cell
   models without those paths, which carry zero delay, and the gate-level
   image of the system bench is built without ``-gspecify``.

4.16 The flow synthesised with a clock period of zero
   Cause: ORFS takes the synthesis period from the SDC, and it could not
   read ``-period $clock_period``. Fix: ``ABC_CLOCK_PERIOD_IN_PS`` is set in
   ``flow/config.mk``.

4.17 The flow's core came out below 100 um
   Cause: the core area asked for was snapped to the rows and sites and
   came out 99.8 um by 94.5 um, too small for the power ring. Fix: a core of
   105 um in a die of 145 um.

4.18 The co-simulation case expected the old reset code
   Cause: the blank code 0101 changed the logic and its Icarus testbench,
   but the ngspice co-simulation case still held 1000 after a reset without
   fuses, and its first fuse code was 0101, the blank code itself, so a
   missed fuse load could not show. The fresh-clone CI run failed on it.
   Fix: the case expects 0101 and loads the fuse code 0110 first.

4.19 A looser time step moved the search decisions
   Cause: with XSPICE devices present ngspice cuts trtol to 1, and the trim
   bench took about 16400 Newton iterations, three quarters of them in the
   130 ns search. Gear at trtol 7 cut them to about 9100 but moved the
   comparator input at the bit decisions by up to 0.49 mV at ss from a gear
   run at reltol 2e-5, where the last decision at ss has a margin of about
   0.2 mV. Fix: the trapezoidal rule at trtol 7 (xtrtol, which ngspice reads
   as a whole number) with chgtol 1e-13, which puts the charge floor of the
   truncation check back at the stock 1e-17 C. The bench takes about 4000
   iterations and stays within 0.03 mV of that run at tt, ss and ff, where
   the old setting was 0.12 mV off. The wait before the search is 2 us, by
   which every bias node is within 0.1 uV of its final value.

4.20 The model read the follower 1.1 dB high
   Cause: the model bench drove each stage from an ideal source at its
   input node, and with L6 and L7 retuned for the RF ground of section
   1.21 the follower's gain read from a source at d2 was 2.83 against 2.48
   in the whole circuit, because L7 resonates the follower's gate against
   d2's own source impedance. model_agreement rose to 0.97 to 1.27 dB.
   Fix: the follower's gain is read in the gain stage's run, where d2 keeps
   its source impedance (0.04 dB at tt and ss_cold).

5 Layout
--------

5.1 An rppd below its least length
   Cause: the replica's 2 R_L4 was drawn 0.45 um long, and the PCell drew
   the 0.5 um that Rppd.e requires, so LVS found a different resistor.
   Fix: 0.5 um long with the width raised to keep the value.

5.2 Ties that reached vss through the substrate alone
   Cause: the tie rings of the gain and output arrays and the local ties of
   RX, R1D and R1S had no metal path to the labelled vss, which LVS reports
   as open and which puts tens of ohms in the bias return. Fix: a Metal1
   bus along the bottom tie strips, and vss up the left edge to the plates
   of Cg2 and Cb5.

5.3 Resistor ends on one cut a level
   Cause: R1S, R4R and R1D landed on one Via1, one Via2 and one Via3 cut at
   each end, on 0.5 um lines, about 43 ohm beside resistors of 12 to 17 ohm,
   and the sign-off extracts capacitance only, so no bench saw it. With the
   resistance extraction on a copy, I_S / (2 I_rep) was 1.53 to 1.70 at tt.
   Fix: every resistor end on a full row of cuts at every level, routes
   drawn to the route table of the layout and checked by the route check
   (1.006 to 1.009 at tt with the routes' resistance, ``make review-rc``).

5.4 Shorts and opens of the first redraw
   Cause: the wider straps moved the columns under the capacitor band, so
   the vdd feed crossed the vss_out strip on TopMetal2, the g1 and rf_in
   stacks landed under C1 and Cg1, the s4 stack missed Cout, Rf's supply
   pad reached the Cd plates on Metal5, the d1 route crossed the Rg1 links
   on Metal4, the Cc2 route met the ig2 line, and the longer R4R met the tie
   strip. LVS named each. Fix: TopMetal1 jogs from each strap to its
   capacitor under the band, C1 placed over the x strap, the vdd feed on
   TopMetal1 under the vss_out strip, the d1 route on Metal5, and the middle
   column moved up.

5.5 S21 of 10.3 dB with the routes' resistance
   Cause: on the resistance-extracted core S21 stays about 2.5 dB below the
   capacitance-only figure. Shrinking the extracted resistors of one net at
   a time placed the loss on the Cc2 to g4 route (15 ohm, 1 dB), M2's source
   bypass through x to C1 (0.8 dB), d1 to Cc1 (0.7 dB), M1's source to Cs
   (0.5 dB) and the follower's source to Cout (0.4 dB). Three attempts, each
   at tt in ``make review-rc``'s configuration:
   (1) full cut rows, matched pairs and 4 um straps: 9.41 dB least in band,
   10.99 dB at 4 GHz;
   (2) 2.5 um signal lines, 8 um straps, strap-wide stacks into the plates,
   wide Cc2 and Cc1 routes: 12.07 dB at 4 GHz but 8.94 dB least, and the
   capacitance-only core fell to 11.3 dB at the upper band edge, so the
   lines went back to 1.8 um and the straps to 6 um;
   (3) L4, L6 and L7 retuned on the resistance-extracted core: at best
   10.46 dB least (L4 2.0 nH), with the capacitance-only core then at S11
   -8.2 dB and a ripple of 3.3 dB at the slow corners.
   The built core (L4 2.2 nH, Cs 0.1 pF, follower routes for 11 mA) gives
   10.02 dB at tt and 10.04 dB at ss_hot. The rest of the loss sits in the device fingers and the lines
   inside the arrays, in series with the bypass and coupling capacitors, so
   closing it needs larger stages or more current, not routes. It stays
   open in ``signoff/pending`` with that figure.

5.6 Noise figure of 6.3 dB with the routes' resistance
   Cause: the route resistance in M1's source and gate paths adds thermal
   noise ahead of the gain: 6.40 dB at tt and 6.57 dB at ss_hot against
   5.5 dB in ``make review-rc``, where the capacitance-only core gives
   4.88 and 5.02 dB. It was measured on the built core only and stays open.

5.7 The match lost its room for a pad
   Cause: the redrawn rf_in (1.8 um lines, a 6 um strap and a 10 um port
   stub doubled on Metal4, for the route budget) and L4 at 2.2 nH moved the
   input match, so S11 at ss_hot is -9.54 dB with nothing beyond rf_in and
   -8.77 dB with 50 fF (``make pad``), where the earlier core held -9.0 dB
   with 150 fF. Cs at 0.1 pF, down from 0.15 pF, recovered 0.45 dB of it.
   Open in ``signoff/pending``: Cs and L1 are still to be retuned for the
   drawn rf_in, with the benches that read R_L1 from L1.

5.8 A planted fault nearly lost, then lost
   Cause: with L6 moved onto d2 and R2 left hanging, the core before the
   follower's routes were widened kept every S-parameter row (a ripple of
   2.85 dB at ss_cold against 3 dB), because the built core's own ripple
   there had risen to 2.60 dB. On the core of commit 8443dcc the slip gave
   3.0013 dB and was caught by 1.3 mdB. With the RF ground of section 1.21
   the same slip is caught by no row: at ss_cold it gives 12.75 dB least
   in band and a ripple of 1.82 dB, within every limit, because the
   retuned stage needs less damping than R2 gives it. Fix: the slip stays
   in the sign-off as a listed miss in ``signoff/pending``. The ground
   slip that the new rows guard, C1 on the vss_in strip, is planted beside
   it and fails k_min_long_leads (and K with the datasheet's leads, -0.23
   at tt).

5.9 CI over its time bound
   Cause: the fresh-clone CI run of the redrawn core took 2949 s on 8
   cores against 1800 s. The trim rows' 90 transients take about 127 s
   each, and the fifth corner adds the RF, start-up, system and model
   benches and two planted faults there. Running the drawn core's sign-off
   beside the whole one took its 2.5 minutes off the critical path. Fix:
   the trim bench's integration and waits (section 4.19) cut each of its
   runs to 13 to 20 s with no sample, corner or supply dropped, and the
   fresh-clone CI run of commit 8443dcc took 901 s on 8 cores.

5.10 An RF floorplan that lost the band edge
   Cause: route resistance on the RF nets costs the resistance-extracted
   core 1.5 dB of noise figure (R-24). Two layout passes on the drawn core,
   each signed off by ``signoff run signoff/lna_core.toml`` (SIGNOFF PASS),
   cut it. The first fed the gate lines of M1, M2 and M4 from TopMetal1
   buses over the arrays on a stack at every unit column (Cg1 to M1's gates
   11.4 to 0.64 ohm, the g2 port to M2's 3.8 to 0.44 ohm, Cc2 to M4's 9.8
   to 1.1 ohm as extracted), drew both units of a 4.8 pF Cg1, stacked the
   d1, x and rf_in straps into their capacitors and put s4 on a TopMetal2
   bus into Cout. The second drew the gate stopper Rs4 (section 1.19),
   filled every line-to-strap junction with cuts and stacked the rf_in, d1
   and x straps to TopMetal2 (0.72, 0.79 and 0.71 ohm extracted, from 1.38,
   1.42 and 1.07), with the replica's lines widened to hold its pairs. With
   the routes' resistance and the RF model the noise figure at tt fell from
   6.46 to 5.21 dB, within 0.44 dB of the capacitance-only 4.77 dB. But on
   the capacitance-only netlist that the sign-off holds (RF model on), S21
   at 4.85 GHz fell from 14.79 dB to 12.99 dB after the gate buses alone
   and to 10.93 dB after the second pass, and the ripple rose from 1.45 to
   2.85 and 4.32 dB (ss_cold 9.80 dB least, 4.94 dB ripple). The first
   stage's peak moved down, M2's stage lost 0.6 dB at the upper edge as the
   L7 resonance with the follower's gate fell to 4.6 GHz, and the input
   node lost 1.1 dB there. Cuts drawn twice over the stacked straps (V3.a
   to TV1.b) and replica pairs lost after the line work (0.32 and 0.61 ohm
   over budgets of 0.17 and 0.11 ohm) were mended on the way. A second
   contact on the gate pads and Metal3 and Metal4 over the array lines were
   tried and taken out, each costing 0.1 to 0.6 dB of S21 for under 0.1 dB
   of noise figure.
   Fix: none landed. The retune of section 5.11 found no coil setting that
   holds the band on these floorplans, so lna_core stays the core signed off
   before these passes. The passes are commits ddfb8d2 to 4d416ab and 1ae984e to
   fc0601d in the history. The finding stays open in ``signoff/pending``.

5.11 No coil setting that holds both band edges on the RF floorplan
   Cause: on the second floorplan of section 5.10 the noise figure at
   3.1 GHz rises steeply as L4 falls (capacitance only, tt: 4.72 dB at
   2.2 nH, 5.18 dB at 2.0 nH, 5.79 dB at 1.8 nH), while the upper band edge
   needs L4 near 1.8 nH (S21 13.02 dB, ripple 2.74 dB there). Three
   recorded attempts at tt: a coordinate search over L1, L4, L6, L7, Cs and
   R1 on the resistance-extracted core (from 9.94 dB and 4.42 dB of ripple
   to 11.49 dB and 2.31 dB, with the noise figure at 6.33 dB); the same
   search on the capacitance-only core (13.02 dB, 2.74 dB ripple, 5.79 dB);
   and a grid of Cs 4 and 6 um, L1 2.9 and 3.2 nH, L4 2.1 and 2.2 nH and L7
   4.6 and 5.0 nH (S21 at most 11.59 dB with a ripple of 3.47 to 4.27 dB).
   The corners add about 0.5 dB of noise figure (ss_hot) and 0.6 dB of
   ripple (ss_cold) to tt. Fix: none; the floorplan was not landed.

5.12 The decoupling's damping 4.5 ohm from its pin
   Cause: Rd moved from vss_out to vss (section 1.21) and sits between the
   Cf plate and the Cd bottom plates. The vss pin is placed for the
   replica's route on the left edge, and from Rd to it the route check
   measured 4.49 ohm down the 3 um Metal4 edge strip and ten Via4 cuts,
   against 0.1 ohm (2% of Rd). Fix: a second vss pin on the top edge above
   Rd, on a TopMetal2 strap of 29.5 um (30 um is the widest TopMetal2
   without slits), 0.072 ohm from Rd.

6 Tools
-------

6.1 ngspice .sp analysis crashes on the whole LNA
   Cause: ngspice 45 ends with a segmentation fault in the .sp analysis of
   the complete core, while each block alone runs. Fix: the sparam bench takes
   the four S-parameters from two ac runs, each port driven in turn through
   50 ohm.

6.2 The co-simulated logic runs once in an ngspice process
   Cause: after one analysis the Icarus engine behind d_cosim reports that
   the simulation has already run, and the logic outputs stay at 0. Fix: the
   system bench is a command that runs its two transients as two ngspice
   processes behind the same model header and cells.
