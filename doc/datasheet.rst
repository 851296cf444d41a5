Lower-band UWB LNA datasheet
============================

1 Design
--------

The macro amplifies 3.1 to 4.85 GHz in IHP SG13G2 with sg13_lv MOS from a
1.2 V supply. The input stage M1 is common gate, so its gm sets the 50 ohm
match, and L1 from its source to vss resonates the input capacitance near
3.9 GHz. M1's drain load L4, damped by R1, returns to node x, which C1
grounds at RF. The common-source device M2 has its source on x and carries
the whole stack current I_S, so the gain stage costs no current of its own.
Its load is shunt peaking (L6 with R2) and series peaking (L7) into the
follower M4, which drives rf_out through the on-chip capacitor Cout. The
follower gate is AC coupled and biased to vdd, because a DC-coupled follower
would leave its current sink without headroom.

The main devices are listed in the table below.

=========  ============================  =========  ====================================
Device     Size                          Current    Reason
=========  ============================  =========  ====================================
M1         20 units of 12u/0.2u          3.0 mA     gm + gmb near 40 mS with ro included
M2         30 units of 10u/0.2u          3.0 mA     VGS2 low enough for the vg2 feed at ss_hot
M4         264u/0.13u                    7 mA       gain near 0.7 into 50 ohm
M5         140u/0.13u                    7 mA       157 mV of VDS - VDSAT at ss_hot
M1R, M2R   10 and 15 units               1.5 mA     replica of half the stack width
Cg1        3.5 pF                                   M1's gate to vss_in, 12 ohm at 3.9 GHz
Rs1        2 x 4.2 ohm in parallel                  gate stoppers between Cg1 and vss_in
Rf, Cf     20 ohm, 4 pF                             supply filter of L6
Cd         2 x 15 pF with 5 ohm                     damped supply decoupling
=========  ============================  =========  ====================================

The off-core coils are listed in the table below. Each has the series loss
of a Q of 10 at 4 GHz, which also carries the DC current. The values were
tuned on the extracted core.

=====  =======  =========  ===================================
Coil   Value    Loss       Role
=====  =======  =========  ===================================
L1     3.4 nH   8.5 ohm    input resonance, DC path of M1
L4     2.3 nH   5.8 ohm    first-stage load
L5     0.05 nH  0.1 ohm    route from Cc1 to the M2 gate
L6     6.6 nH   17 ohm     damped resonant load with R2, from vdd_load
L7     5.4 nH   14 ohm     series peaking into the follower
=====  =======  =========  ===================================

L5 deviates from the specification, which asks for series peaking into M2's
gate. M2's input capacitance with its wiring is about 1 pF behind Cc1, so a
series coil of 0.2 to 2.5 nH adds capacitance at d1 faster than it lifts
the gate, and the first stage's peak falls below the band's centre. With the
routes' resistance and the RF model at tt, 1.0 nH lowered S21 from 11.74 to
10.69 dB least in band and the first-stage gain at 4 GHz from 2.21 to 1.56,
and no retune of L1, L4 and L7 recovered it (design failures, section 1.20).
L5 is therefore kept as a 0.05 nH connection. The sparam bench prints S21
at 4.85 GHz with L5 built and shorted (13.33 and 13.40 dB at tt).

The bias comes from a cascoded constant-gm reference (``bias_gen``) with a
start-up that turns itself off. M1 takes its gate from the diode M1D, fed by
the trim DAC through its scaled copy of the L1 resistance. M2 takes its gate
from M2D stacked on RX, fed by one wide uncascoded pMOS, because vg2 sits
within 0.25 V of vdd. The follower sink mirrors M5D.

The core has three grounds. vss is the RF ground. It carries the bias, the
bulks, every substrate tie, C1, Cf and the damped supply decoupling, so the
gain stage's signal current closes on the chip between C1 and Cf, and the
follower's current returns through the vss lead. vss_in holds only L1 and
Cg1, the reference of the common-gate input, and vss_out only the DC
current of the follower sink. Cg1 returns through two rppd gate stoppers,
which damp a resonance of the vss_in lead with M1's gate near 12.6 GHz.

2 Ports
-------

The ports of the analog top ``uwb_lna_analog`` are given in the table below.
Every logic pin passes through a kit buffer (sg13g2_buf_1).

==========  =========  ===========================================================
Port        Direction  Function
==========  =========  ===========================================================
rf_in       in         50 ohm RF input, DC-blocked outside, at I_S x R_L1
rf_out      out        RF output through Cout into 50 ohm
vdd         supply     1.08 to 1.32 V
vss         ground     RF ground: bias, bulks, substrate, C1, Cf and decoupling
vss_in      ground     return of L1 and Cg1
vss_out     ground     return of the follower sink
iref        in         tester reference current, sunk through RSM during trim
clk         in         50 MHz trim clock, held low in use
code[3:0]   in         trim code from trim_sar
trim_en     in         replica enable, high while the search runs
cmp         out        1 when the replica drop exceeds the reference drop
==========  =========  ===========================================================

The ports of the search logic ``trim_sar`` are given in the table below.

============  =========  ==========================================================
Port          Direction  Function
============  =========  ==========================================================
clk           in         trim clock
rst_n         in         asynchronous reset, active low
start         in         starts a search on its rising edge
cmp           in         comparator decision
fuse_code     in         code held in the fuses
fuse_valid    in         reset loads fuse_code instead of 0101
code[3:0]     out        code to the DAC
trim_en       out        replica enable
done          out        search finished, or fuses loaded
code_out      out        found code in series, code[3] first, one bit a clock
============  =========  ==========================================================

The three grounds must be bonded separately, each on its own down-bond or
package lead, and vss on both of its pins. The rows hold with the datasheet's
leads (0.2 nH and 0.1 ohm on each ground, 1 nH and 0.3 ohm on the supply).
Two of the project's rows take 0.4 nH and 0.2 ohm on every ground and 2 nH
and 0.5 ohm on the supply. ``make leads`` runs the other lead cases on the
sparam bench at every corner, and its run on commit f04f5ab gives the
least K and mu and the greatest S11 over the five corners in the table
below.

=====================================================  =======  =======  =========  =====
Ground leads                                           K        mu       S11 (dB)   Holds
=====================================================  =======  =======  =========  =====
0.1 nH on each                                         3.62     1.010    -9.21      yes
vss at 0.1 nH, vss_in and vss_out at 0.4 nH            1.77     1.010    -10.00     yes
vss_in at 0.1 nH, vss and vss_out at 0.4 nH            2.05     1.010    -8.49      yes
vss_out at 0.1 nH, vss and vss_in at 0.4 nH            2.36     1.010    -8.97      yes
0.4 nH on each, 2 nH supply lead                       1.32     1.010    -9.08      yes
the three joined on one 0.2 nH and 0.1 ohm lead        0.12     0.56     -5.72      no
=====================================================  =======  =======  =========  =====

Joined grounds oscillate: the follower's and the gain stage's currents then
share the input's lead, and K falls to 0.12 at its worst corner. S11 with
long leads is printed for information; its limit holds with the
datasheet's leads.

3 Electrical characteristics
----------------------------

Every figure of this section comes from the fresh-clone CI run of commit
4999c18 (``bash .ci/run``). Its sign-off of the drawn core ended SIGNOFF
PASS, and the whole sign-off ended SIGNOFF OPEN on one listed miss, a
planted fault that no row catches any more (see below). The corners are tt (1.2 V, 27 C), ss_cold (1.08 V,
-20 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -20 C) and ff_hot (1.32 V,
85 C, fast passives), under the
conditions of section 11. In the View column, core means lna_core from its
extracted netlist with the other cells from their schematics, model means
the real-number model fitted to the core, and RTL and netlist name the
logic views.

The rows of the specification are given in the table below, with the bench
that measures each.

=========================================  ===============  ==========  ==========  ===========  ==========  =======
Row                                        Limit            tt          Worst       Worst at     Bench       View
=========================================  ===============  ==========  ==========  ===========  ==========  =======
S21, least in band                         >= 12 dB         13.33 dB    12.51 dB    ss_cold      sparam      core
S21 ripple in band                         <= 3 dB          1.23 dB     1.78 dB     ss_cold      sparam      core
S11, greatest in band                      <= -9 dB         -9.73 dB    -9.43 dB    ff_hot       sparam      core
S11 before trim (printed only)             none             -9.97 dB    -9.37 dB    ff_hot       sparam      core
Stability factor K, 0.1 to 20 GHz          >= 1             2.56        2.43        ss_cold      sparam      core
Noise figure, greatest in band             <= 5.5 dB        4.81 dB     5.26 dB     ff_hot       noise       core
Start-up, I_S over 3 mA after ramp         0.5 to 1.5       0.894       0.608       ss_cold      startup     core
Stack margin, VDS - VDSAT of M1 and M2     >= 50 mV         122 mV      75 mV       ss_cold      headroom    core
Trim error, every sample (90 runs)         <= 10%           3.0%        6.2%        ss_cold (1)  trim        core
Supply power while amplifying              <= 18 mW         12.6 mW                 tt only      system      core
Gain of a 4 GHz tone, whole circuit        >= 12 dB         14.85 dB    14.03 dB    ff_cold      system      core
Trim search time at 50 MHz                 <= 200 ns        115.1 ns    115.1 ns    every        system      core
IIP3 at 4 GHz                              >= -12 dBm       -5.44 dBm   -8.11 dBm   ss_cold      model       model
Model S21 against the whole circuit        <= 0.5 dB        0.04 dB     0.04 dB     ss_hot       model       model
Logic bench failures                       0                0                                    logic       RTL
Trim codes checked                         >= 16            16                                   logic       RTL
Unknown outputs after reset                0                0                                    logic       RTL
Setup slack, slow and fast                 >= 0 ns          3.198 ns                slow         flow        netlist
Hold slack, slow and fast                  >= 0 ns          0.159 ns                fast         flow        netlist
Routing and rule violations                0                0                                    flow        netlist
Noise figure, stretch                      <= 4.5 dB        4.81 dB,                tt only      noise       core
                                                            missed
S11, stretch                               <= -12 dB        -9.73 dB,               tt only      sparam      core
                                                            missed
=========================================  ===============  ==========  ==========  ===========  ==========  =======

(1) Found at 27 C and 1.2 V, judged at 27 C and 1.32 V. The trim rows
take ten mismatch samples at each of tt, ss_cold and ff_cold and each of
1.08, 1.2 and 1.32 V. The tt column gives the worst sample at tt.

Both stretch goals are missed at tt, the noise figure by 0.31 dB and S11
by 2.27 dB. The project adds the rows given in the table below. The two
long-lead rows take 0.4 nH and 0.2 ohm on every ground lead and 2 nH and
0.5 ohm on the supply lead. S22 and S12 are printed with no limit. S22 is
-4.3 dB at its worst in band, so the follower is a poor 50 ohm source, and
the reverse isolation S12 is -32.9 dB at its worst (ss_hot).

=========================================  ===============  ==========  ==========  ===========  ==========  =======
Row                                        Limit            tt          Worst       Worst at     Bench       View
=========================================  ===============  ==========  ==========  ===========  ==========  =======
Trim error, mean and three sigma           within 10%       4.3%        -7.9%       ff_cold (2)  trim        core
Start-up from the zero-current state       0.5 to 1.5       0.894       0.608       ss_cold      startup     core
Edwards-Sinsky mu, 0.1 to 20 GHz           > 1              1.015       1.010       ff_hot       sparam      core
K with long package leads                  > 1              1.619       1.317       ff_hot       sparam      core
mu with long package leads                 > 1              1.015       1.010       ff_hot       sparam      core
S22, greatest in band (printed only)       none             -5.11 dB    -4.30 dB    ff_hot       sparam      core
S12, greatest in band (printed only)       none             -33.25 dB   -32.94 dB   ss_hot       sparam      core
vg2 feed margin, every code                >= 0 mV          235 mV      15 mV       ss_hot       headroom    core
Follower sink margin, VDS - VDSAT of M5    >= 100 mV        308 mV      157 mV      ss_hot       headroom    core
Logic bench failures on the routed logic   0                0                                    flow        netlist
Latch-up and wide-metal violations         0                0                                    rules       drawn
Input-stage current of the core alone      2.7 to 3.3 mA    2.99 mA     2.97 mA     ff_cold      core_bias   core
Route paths and pairs over their budget    0                0 (0.998)                            routes      drawn
=========================================  ===============  ==========  ==========  ===========  ==========  =======

(2) At 27 C and 1.08 V.

The last three rows come from the ``layout_rules`` (rules),
``lna_core_bias`` (core_bias) and ``route_check`` (routes, worst ratio to
its budget in brackets) benches of ``signoff run signoff/lna_core.toml`` in
the same CI run, which ends SIGNOFF PASS with DRC and LVS of the drawn core. The
planted faults of the table below are each caught in a copy of the project.

=====================  ==============================================  =================================
Fault                  Slip                                            Caught by
=====================  ==============================================  =================================
startup_kicker_gate    start-up kicker gate tied to vdd                startup, I_S of 0 at every corner
gain_stage_c1_ground   C1 on the vss_in strip instead of vss           k_min_long_leads, K -0.96
gain_stage_l6_port     L6 on d2 instead of r2_top, R2 left hanging     no row (listed miss)
sar_wrong_bit          a high decision clears the bit above the trial  logic bench, 408 failures
layout_row_ties        tie strips between the array rows left out      latch-up rule of the drawn core
=====================  ==============================================  =================================

The slip of L6 onto d2 is no longer caught: with vss as the RF ground the
retuned gain stage needs less damping than R2 gives, and the slip leaves
every row within its limit (12.75 dB least in band and a ripple of 1.82 dB
at ss_cold). It stays in the sign-off as a listed miss in
``signoff/pending`` (design failures, section 5.8).

The power row holds at tt only, as the specification sets it. The supply
power and I_S after trim at every corner, from the system bench of the same
CI run (trimmed at 27 C on the tester, then at the corner's temperature and
supply), are given in the table below.

==========================  ======  =======  ======  =======  ======
Figure                      tt      ss_cold  ss_hot  ff_cold  ff_hot
==========================  ======  =======  ======  =======  ======
Supply power (mW)           12.6    8.1      12.6    13.1     20.2
I_S after trim (mA)         3.01    2.46     4.00    2.36     3.90
Trim code                   8       13       13      4        4
==========================  ======  =======  ======  =======  ======

The constant-gm current rises with temperature, so a part trimmed at 27 C
runs about a third high at 85 C, which the route budgets of section 10
carry.

The sign-off extracts lna_core's capacitance only, as the kit notes advise.
``make review-rc`` extracts it with the routes' resistance as well
(``parasitics = "rc"``), sets ``rfmode=1`` (the kit's RF model) on every
finger of M1, M2, M4 and M5 in a copy of that netlist, and runs the sparam,
noise and replica_ratio benches at every corner and the trim search at
27 C on it. Its figures, from its run on commit 4999c18, are given in the
table below beside the capacitance-only ones of the CI run, as
capacitance only / with route resistance and the RF model.

====================  ========  ===============  ===============  ===============  ===============  ===============
Figure                Limit     tt               ss_cold          ss_hot           ff_cold          ff_hot
====================  ========  ===============  ===============  ===============  ===============  ===============
S21, least (dB)       >= 12     13.33 / 11.47    12.51 / 11.00    13.52 / 11.75    12.69 / 10.81    13.88 / 11.82
S21 ripple (dB)       <= 3      1.23 / 1.29      1.78 / 1.36      1.37 / 1.12      1.13 / 1.47      0.79 / 1.30
S11, greatest (dB)    <= -9     -9.73 / -9.32    -10.13 / -9.67   -9.47 / -9.36    -10.01 / -9.56   -9.43 / -9.00
K, least              > 1       2.56 / 4.18      2.43 / 4.07      2.54 / 4.23      2.55 / 4.10      2.64 / 4.16
Noise figure (dB)     <= 5.5    4.81 / 6.46      4.43 / 5.96      5.01 / 6.71      4.76 / 6.32      5.26 / 6.97
====================  ========  ===============  ===============  ===============  ===============  ===============

With route resistance and the RF model S21 misses the binding 12 dB at
every corner (10.81 dB at ff_cold), the noise figure misses 5.5 dB at every
corner (6.97 dB at ff_hot) and S11 reaches -8.997 dB at ff_hot, which stay
open in ``signoff/pending``. The route resistance costs most of it (on the
core before the RF ground every route resistor cut to 1% gave 5.04 dB and
14.75 dB at tt, ``make rf-sensitivity``), and the floorplan passes that cut
it lost the upper band edge on the capacitance-only core (design failures,
sections 5.10 and 5.11). I_S / (2 I_rep) over the codes is 1.004 to 1.007
at tt, 1.018 to 1.025 at ss_cold, 1.022 to 1.034 at ss_hot, 0.983 to 0.987
at ff_cold and 0.984 to 0.986 at ff_hot, so it holds within 2% at tt and
the fast corners, and at the slow corners the rppd corner against the fixed
coil resistance moves it as in the capacitance-only netlist. The trim,
found at 27 C and 1.2 V on tt, ss_cold and ff_cold and judged at 1.08 and
1.32 V, ends within 4.67% of its target (ss_cold, 1.32 V).

4 Curves
--------

The S-parameters and the stability factors K and mu after trim at tt are
shown below (extracted core with the package leads of section 11,
``make plots``, which runs ``signoff sim signoff/uwb_lna.toml sparam
--corner tt``).

.. image:: img/sparam_tt.png

The noise figure after trim at tt is shown below (extracted core,
``signoff sim signoff/uwb_lna.toml noise --corner tt``).

.. image:: img/noise_tt.png

The gain, the third harmonic and M1's least instantaneous VDS - VDSAT of a
single 4 GHz tone at ss_cold are shown below against the available input
power (extracted core, ``make iip3-sweep``, run on commit f04f5ab). The
same sweep at ss_hot, where the follower's sink has the least headroom,
gives the figures in the table below beside it. Each fit of the cubic term
holds over the levels named.

==============================  =====================  =====================
Figure                          ss_cold                ss_hot
==============================  =====================  =====================
Gain 1 dB down (P1dB)           -18.2 dBm              -15.7 dBm
IIP3 from the cubic fit         -8.3 dBm               -5.7 dBm
Fit range                       -45 to -21 dBm         -45 to -18 dBm
M1 leaves saturation            -21 to -18 dBm         near -18 dBm
M5 leaves saturation            above -15 dBm          -21 to -18 dBm
==============================  =====================  =====================

At ss_cold the gain compresses as M1 leaves saturation. At ss_hot the sink
M5 leaves saturation first, 3 to 6 dB below P1dB. Before its resize the
design review put it in triode from about -27 dBm there (design failures,
section 1.23).

.. image:: img/tone_sweep_ss_cold.png

The stack current after trim against the tester current, swept across one
DAC step at tt, is shown below (extracted core, ``trim_step`` bench, ``make
plots``).

.. image:: img/trim_step_tt.png

The layout is shown in section 10.

5 Trim
------

The DAC gives itrim = I_base (0.70 + 0.04 code), where I_base follows the
constant-gm reference over process. The replica stack (half the width of M1
and M2) copies I_S while trim_en is high. The comparator compares the drop of
the replica current across RSP with the drop of the tester current across
RSM. RSM is RSP plus a bar of about 1.6%, about half a step at 27 C. The
search can end one code from the nearest, because the comparator's kickback
depends on the capacitance at iref: a few pF on the tester pin move the fast
corner a code low, and with none the slow corner ends a code high
(tester_pin_trim in ``signoff/pending``). The search takes one settle cycle
and four bit cycles, so done rises 115 ns after the start edge at 50 MHz.

The measured error terms are given in the table below, from runs on the
extracted core.

=====================================  ============  =====================================
Term                                   Size          Run
=====================================  ============  =====================================
Quantisation, by operating point       -1.7 to 1.6%  ``trim_step`` at tt (``make plots``)
rppd corner against the coil loss      -1.9 to 3.3%  ``replica_ratio``, every corner
Supply 1.08 to 1.32 V after trim       2.0 to 2.5%   ``make trim-100``, difference of means
Random, one sigma                      1.1 to 1.4%   ``make trim-100``, 100 samples a point
=====================================  ============  =====================================

The rppd term moves the comparator threshold with the resistor corner, so the
trimmed current sits high at ss (mean error up to 3.8% at 1.32 V) and low at
ff (down to -3.0% at 1.08 V). The worst of the 900 samples of ``make
trim-100`` is 6.4% (ss, 27 C, 1.32 V), and mean plus and minus three sigma
stays within -7.0% and +7.2%. The ``make trim-100`` figures are from the core
before the route redraw of section 10 and were not rerun; on the redrawn
core the CI run's ten samples give up to 7.6% and +9.3% at mean plus three
sigma (ss_cold, 1.32 V).

6 Search logic and code readout
-------------------------------

``trim_sar`` holds seventeen flip-flops, every one reset by rst_n to the
constant given in the table below. The fuse load therefore needs no clock.

============  =====  =============  ===================================================
Register      Bits   Reset          Function
============  =====  =============  ===================================================
start_last    1      0              start of the last edge, for the rising edge
searched      1      0              a search has run since reset
busy          1      0              search running, drives trim_en
settle        1      0              first cycle of a search, decision not used
finished      1      0              search finished
trial         4      0000           bit under trial
result        4      1000           code of the search
readout       4      0000           code readout, rotating
============  =====  =============  ===================================================

Until the first search, code follows fuse_code while fuse_valid is high
(with done high) and is 0101 otherwise. The result register resets to
1000, the first trial of a search; a blank part is held three steps lower,
so its stack current stays inside the start-up window at ff, 85 C and
1.32 V. The clock edge that samples start
high begins a search. The first cycle lets the replica settle, and each of
the next four decides one bit from cmp, which the comparator gives on the
falling edge. done rises on the fifth edge after the one that sampled start,
115 ns after the start edge at 50 MHz.

On the edge that raises done the readout register takes the found code.
code_out then gives code[3], and every later rising edge rotates the
register left, so code[2], code[1] and code[0] follow and the code repeats
every four cycles for as long as the clock runs. code_out is steady from
2 ns after a rising edge to the next rising edge, and the tester reads it on
the falling edges. A part that has loaded its fuses without a search gives 0
on code_out.

7 Production trim
-----------------

The code is found once at 27 C on the tester and written to the fuses:

1. Power the macro at 1.2 V with rst_n low and fuse_valid low, so the code
   is 0101. Wait at least 5 us for the bias to settle. The search needs
   the 1.2 V supply. Run at 1.08 V on a slow part it fails: the replica
   does not settle within a 50 MHz cycle, and the code ends high, beyond
   the 10% limit.
2. Sink I_REF = 1.5 mA from iref. The target stack current is 2 x I_REF.
3. Release rst_n, clock clk at 50 MHz, and raise start ahead of a rising
   edge. done rises five clock cycles later (115 ns after the start edge).
4. Read code_out on the four falling edges that follow the edge that raised
   done, code[3] first. The bits repeat every four cycles, so a second
   reading can confirm the first.
5. Write the code to the fuses, which drive fuse_code and fuse_valid. From
   then on every reset loads the fuse code with the clock stopped.
6. Release iref (open) and hold clk low in use.

The system bench runs steps 1 to 5 on the whole circuit at every corner
with the synthesised and routed netlist of ``trim_sar`` in the loop, reads
the code from code_out and then loads it through the fuses.

8 Real-number model
-------------------

``rtl/uwb_lna_model.sv`` models the amplifier at 4 GHz against the trim
code. I_S is linear in the code, and every block figure is a quadratic in
I_S fitted through three codes. With the source of 50 ohm behind the 100 pF
DC block of the benches (Z_s), the model computes

* I_S = I_0 + step x code,
* H_1 = Z_in / (Z_in + Z_s) x A_1, from the source EMF to d1,
* S21 = 2 H_1 A_2 A_3,
* S11 = (Z_in + Z_C - 50) / (Z_in + Z_C + 50), with Z_C of the DC block,
* F = 1 + N_d1 / (\|H_1\|^2 4 k T_0 50),
* IIP3 = -10 log10 \|c\| dBm, for \|G(P)\| = \|G_0\| (1 + c P) with P in mW.

The last line holds for a memoryless cubic, whose gain falls as
1 + (3/4)(a_3/a_1) A^2 and whose intercept lies at A^2 = (4/3)\|a_1/a_3\|.
The model also gives the replica and reference drops and the comparator
decision that the logic bench uses.

The ``model`` bench fits the parameters at every corner from runs of the
drawn core that drive one block each, listed in the table below. The whole
circuit is then run at the trimmed code, and its S21 at 4 GHz is the one
compared.

=========  ===============================  =======================================
Figure     Block run                        Drive
=========  ===============================  =======================================
I_S        operating point, codes 0, 7, 15  L1 drop over its DC resistance
Z_in       input stage                      rf_in driven, source open
A_1        input stage                      source drive, v(d1) / v(rf_in)
A_2        gain stage                       d1 driven, v(d2) / v(d1)
A_3        buffer with L7                   d2 driven, v(rf_out) / v(d2)
N_d1       input stage                      noise at d1, noiseless source
c          whole circuit                    single tone at -45, -39, -33, -27 dBm
=========  ===============================  =======================================

A block is driven from its own source through a capacitor of 1 F, which is
switched to 1e-30 F for the other runs, so the operating point is never
disturbed. The noise added after d1 is left out of the model, because a
block run that holds d1 or d2 overstates it. The gain stage shares node x
with the input stage, and the follower's gate swings with its source.

The cubic term comes from a short single-tone sweep of the whole circuit at
the trimmed code. The fit starts from the lowest three levels and takes the
next while every residual stays within 1% of the gain change that it fits.
The gate bias of M1 and M2 settles with about 105 ns at ss_cold after the
tone starts, and the levels are read after 32 ns, so the cubic term reads
about 4% small and IIP3 about 0.15 dB high.

The model's figures against the whole circuit at the trimmed code are
given in the table below (``model`` bench in the CI run of the core before
the route redraw of section 10, extracted core; not refreshed for the
redrawn core, whose model rows section 3 gives).

==========================  ==========  ==========  ==========  ==========
Figure at 4 GHz             tt          ss_cold     ss_hot      ff_cold
==========================  ==========  ==========  ==========  ==========
Trimmed code                8           12          12          4
I_S, model (mA)             3.001       2.378       3.862       2.355
S21, model (dB)             14.76       14.50       15.11       14.02
S21, whole circuit (dB)     14.73       14.48       15.08       13.98
S11, model (dB)             -18.00      -20.64      -18.99      -17.93
S11, whole circuit (dB)     -17.82      -20.39      -18.85      -17.80
NF, model (dB)              3.32        2.96        3.58        3.15
NF, whole circuit (dB)      3.38        3.07        3.64        3.25
Cubic term c (1/mW)         -4.28       -7.60       -4.50       -4.68
IIP3, model (dBm)           -6.31       -8.81       -6.53       -6.70
Least M1 margin (mV)        97          48          68          115
==========================  ==========  ==========  ==========  ==========

The model's S21 stays within 0.05 dB of the whole circuit and its noise
figure within 0.11 dB below it. I_S at ss_cold and ff_cold is the current
at the corner temperature for the code found at 27 C. The least M1 margin is
the least instantaneous VDS - VDSAT over the short sweep, at -27 dBm.

9 Logic implementation
----------------------

``trim_sar`` is synthesised, placed and routed with the kit's stock
OpenROAD flow (ORFS, platform ihp-sg13g2, sg13g2_stdcell) by
``flow/run.sh`` (``make flow``). The clock is 50 MHz with a derate of 5%
early and late, and the flow repairs and times the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) libraries together. The flow's own LVS is left out,
because it checks nothing on this platform. The routed block is given in
the table below (CI run of section 3; the run time is that of the earlier
run).

=================================  ==================================
Figure                             Value
=================================  ==================================
Cells                              102, of which 17 flip-flops
Cell area                          1,582 um2 (15% of the core)
Die and core                       145 um and 105 um square
Setup slack, slow corner           3.198 ns
Hold slack, fast corner            0.159 ns
Routing and rule violations        0
Logic bench on the routed netlist  0 failures, 16 codes
Flow run time                      48 s on 2 cores
=================================  ==================================

The ``flow`` bench times the routed database at each corner in its own
OpenROAD session with the extracted parasitics and the committed SDC, and
runs the self-checking logic bench on the routed netlist. The port budgets
assume that the tester pins settle within 2 ns of the rising edge and cmp
between 10.3 and 12 ns, and they give the code to the DAC within 6 ns.

The ``logic`` bench runs two Icarus testbenches on the RTL. The first
drives every target code from 0 to 15 against the model, with I_REF a
quarter step on each side of every threshold, and checks the code found,
the done timing, trim_en, the fuse load with the clock stopped and the
readout. The second counts unknown outputs after reset with the clock
running and stopped, and with fuse_valid low and high. The system bench
runs the routed netlist against the transistors, as section 7 describes.

10 Area and layout
------------------

The core measures 322.3 um by 302.3 um, and the CI run of ``signoff run
signoff/lna_core.toml`` gives lna_core.area_um2 = 97,426 um2. The
MIM capacitors take most of it: the supply decoupling (upper right), Cg2,
Cb5 and Cf (upper left), Rd between Cf and the decoupling, and the row of
Cg1 with its two gate stoppers, C1, Cc1, Cc2 and Cout.
The transistor arrays sit along the lower edge, from left to right the input
array (M1, M1R and M1D), the gain array (M2, M2R and M2D) and the output
array (M5, M5D and M4). Each matched set is common-centroid with dummies at
the ends of every row, and substrate ties run between the rows. Both ports
of every coil sit on one edge, side by side, as the table below gives (label
positions in um from the lower left corner). rf_out and vss_out are on the
right edge, vdd on the upper edge, and vss on the left edge, where the
replica's source route reads, and on the upper edge above Rd, for the
decoupling's current. Both vss pins are bonded.

====  =====================  =======================  =====  ============
Coil  Port and position      Port and position        Edge   Apart
====  =====================  =======================  =====  ============
L1    rf_in, y 65.3-75.3     vss_in, y 76.8           left   side by side
L4    d1, x 75.7-81.7        x, x 116.8-122.8         lower  35 um
L5    cc1_out, x 190.2       g2, x 193.3-194.3        lower  3 um
L6    r2_top, x 208.9-214.2  vdd_load, x 216.2-236.2  lower  2 um
L7    d2, x 197.3-203.3      cc2_in, x 205.2          lower  2 um
====  =====================  =======================  =====  ============

The routes are drawn to a resistance budget held by the ``route_check``
bench of lna_core's sign-off (``layout/lna_core.routes.toml``, 20 paths):
the replica's source and drain routes against twice M1's within 1% of R1S
and R4R, M5's source return against a 35th of M5D's within 0.14 ohm (1% of
the sink current), routes beside R1D, R2, Rf and Rd under 2% of them, and
the stack's and the follower's paths within 1% of a gain or a bias. The
electromigration budget is half the DC current density that the kit's
platform LEF gives (sg13g2_tech.lef, DCCURRENTDENSITY AVERAGE): 0.5 mA/um
on Metal1, 1 mA/um on Metal2 to Metal5, 7.5 and 8 mA/um on TopMetal1 and
TopMetal2, 0.2 mA a cut of Via1 to Via4, 0.7 mA a TopVia1 and 5 mA a
TopVia2, for the largest current in use at 85 C (4 mA in the stack, 8 mA
in the follower). The CI run gives no violation, at worst 0.998 of
a budget.

.. image:: img/lna_core_layout.png

11 Conditions of the results
----------------------------

The results assume the conditions in the table below.

===============================  =================================================
Condition                        Value
===============================  =================================================
Coils L1, L4 to L7               lumped, series loss of a Q of 10 at 4 GHz
Coil DC resistance               equal to the series loss (see below)
Supply lead                      1 nH and 0.3 ohm from the source to vdd
Ground leads                     0.2 nH and 0.1 ohm for each of vss, vss_in, vss_out
Capacitance beyond rf_in         none on the redrawn core (see below)
===============================  =================================================

The replica copies the L1 loss in rppd, so the trim sets I_S right only for
a coil whose DC resistance equals its 4 GHz series loss. A coil at 0.7 of
the loss leaves I_S up to 12.5% high after trim, and one at 0.5 up to 19.7%
high (``make coil-dc``, ss_cold). S11 is -9.43 dB at ff_hot with nothing
beyond rf_in, and 50 fF beyond it gives -8.93 dB at ss_hot (100, 150 and
200 fF give -8.43, -7.95 and -7.51 dB there, ``make pad`` on commit
f04f5ab), so the match holds only for a pad and route of a few fF until L1
is retuned for the drawn rf_in; the finding is open in
``signoff/pending``.

12 Crossings of the ranges
--------------------------

The six crossings that the five corners leave out were run with
``make crossings`` on the extracted core: ss at -20 C and 1.32 V, ff at
85 C and 1.08 V, ss with fast passives at 85 C and at -20 C (1.08 V), and ff
with slow passives at -20 C (1.32 V) and at 85 C (1.08 V). The trim runs at
27 C, where the code is found. The least margin of each row over the six
crossings, from the run of ``make crossings`` on commit f04f5ab with the
datasheet's leads, is given in the table below.

==============================  ===============  ========================
Row                             Worst            Crossing
==============================  ===============  ========================
S21, least in band              12.21 dB         ss, fast passives, -20 C
S21 ripple                      1.97 dB          ff, slow passives, -20 C
S11, greatest in band           -9.16 dB         ff, slow passives, 85 C
K, least                        2.45             ss, fast passives, -20 C
Noise figure, greatest in band  5.42 dB          ss, fast passives, 85 C
Start-up ratio, low             0.622            ss, -20 C, 1.32 V
Start-up ratio, high            1.325            ff, 85 C, 1.08 V
Stack margin                    96 mV            ss, -20 C, 1.32 V
Trim error at 27 C              5.9%             ss, fast passives
vg2 feed margin                 -25 mV, missed   ss, fast passives, 85 C
==============================  ===============  ========================

One row misses at one crossing and stays open in ``signoff/pending``: the
vg2 feed margin, where the feed pMOS leaves saturation by 25 mV. The noise
figure and the ripple, which missed by 0.01 dB and 0.005 dB on the core
before the RF ground of section 1, now hold there. The start-up ratio keeps
at least 0.122 from either bound of its window.
