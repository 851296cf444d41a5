# hazel-peak: lower-band UWB LNA in IHP SG13G2

hazel-peak is a hard macro that amplifies 3.1 to 4.85 GHz (the DS-UWB lower
band) for a wearable patient monitor. It is built in IHP SG13G2 with sg13_lv
MOS at 1.2 V (1.08 to 1.32 V, -20 to 85 C). A common-gate input stage sets
the 50 ohm match, a common-source stage stacked on it reuses its current,
and a source follower drives 50 ohm through an on-chip capacitor. A
constant-gm reference, a 4-bit current DAC, a StrongARM comparator and a
successive-approximation search (SystemVerilog) trim the input-stage current
against a reference current forced by the tester.

```
            vdd ─── L6 ── R2 ──┐ d2 ── L7 ── Cc2 ──┤M4 (follower)── Cout ── rf_out
                               │                   │
                 d1 ── Cc1 ── L5 ── g2 ──┤M2       M5 sink
                 │                        │ x (C1 to vss)
  rf_in ─┬── M1 (common gate) ── d1 ── L4 ┘
         L1 (to vss_in)   gate from M1D
                                       ┌── replica M1R/M2R ── RSP ─┐
  bias_gen ─ vbp/vbpc ─ trim_dac ─ itrim ── M1D        iref ── RSM ─┴─ StrongARM ── cmp
  (constant gm, start-up)  ↑ code[3:0]                                          │
                           └──────────── trim_sar (SystemVerilog) ◀─────────────┘
```

The coils L1 and L4 to L7 are lumped models with the series loss of a Q of
10 at 4 GHz (`cells/coil.spice`) and sit outside the core. The core
(`lna_core`) is drawn with the kit's PCells by `layout/lna_core.py` and is
simulated from its extracted netlist. The design is described in the
datasheet, `doc/datasheet.rst`.

## Results

The figures below come from the fresh-clone CI run of commit 4999c18
(`bash .ci/run`, which runs `make test`, 691 s on 8 cores). The sign-off of
the drawn core ended SIGNOFF PASS. The whole sign-off ended SIGNOFF OPEN:
every row held, and of the four planted faults three were caught, while the
slip of L6 onto d2 no longer fails any row and stays in as a listed miss in
`signoff/pending` (design failures, section 5.8). lna_core is simulated from
its extracted netlist (capacitance), and bias_gen, trim_dac and
trim_comparator from their schematics with wire loads, which is why signoff
labels the rows "on the schematic". The RF benches feed the macro through
the package leads of the datasheet. The corners are tt (1.2 V, 27 C),
ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -20 C) and
ff_hot (1.32 V, 85 C, fast passives).

The table below gives each row of the specification with its limit, the
value at tt and the worst value over the corners (and over the mismatch
samples where the row has them).

| Row | Limit | tt | Worst | Worst at |
|---|---|---|---|---|
| S21, least in band | at least 12 dB | 13.33 dB | 12.51 dB | ss_cold |
| S21 ripple in band | at most 3 dB | 1.23 dB | 1.78 dB | ss_cold |
| S11, greatest in band | at most -9 dB | -9.73 dB | -9.43 dB | ff_hot |
| S11 before trim (printed) | none | -9.97 dB | -9.37 dB | ff_hot |
| Stability factor K, 0.1 to 20 GHz | above 1 | 2.56 | 2.43 | ss_cold |
| Noise figure, greatest in band | at most 5.5 dB | 4.81 dB | 5.26 dB | ff_hot |
| Start-up, I_S over 3 mA (ramp and forced-off) | 0.5 to 1.5 | 0.894 | 0.608 | ss_cold |
| Stack margin, VDS - VDSAT of M1 and M2 | at least 50 mV | 122 mV | 75 mV | ss_cold |
| Trim error, every sample (10 a point) | at most 10% | 3.0% | 6.2% | ss_cold, 27 C, 1.32 V |
| Supply power while amplifying | at most 18 mW | 12.6 mW | | tt only |
| Gain of a 4 GHz tone, whole circuit | at least 12 dB | 14.85 dB | 14.03 dB | ff_cold |
| Trim search time at 50 MHz | at most 200 ns | 115 ns | 115 ns | every corner |
| IIP3 at 4 GHz (model, cubic term from a transistor sweep) | at least -12 dBm | -5.44 dBm | -8.11 dBm | ss_cold |
| Model S21 against transistors at 4 GHz | within 0.5 dB | 0.04 dB | 0.04 dB | ss_hot |
| Logic bench failures, every code against the model | 0 | 0 | | RTL |
| Trim codes checked by the logic bench | at least 16 | 16 | | RTL |
| Unknown outputs after reset | 0 | 0 | | RTL |
| Setup slack of the routed logic, slow and fast | at least 0 ns | 3.198 ns | | slow |
| Hold slack of the routed logic, slow and fast | at least 0 ns | 0.159 ns | | fast |
| Routing and rule violations of the logic | 0 | 0 | | |
| Noise figure, stretch | at most 4.5 dB | 4.81 dB, missed | | tt only |
| S11, stretch | at most -12 dB | -9.73 dB, missed | | tt only |

The project adds rows of its own, given in the table below from the same
run. The trim row holds mean plus and minus three sigma of the signed trim
error over the ten samples, so the limit also holds for a part at three
sigma and not only for the worst of ten samples. The two long-lead rows
take 0.4 nH and 0.2 ohm on every ground lead and 2 nH and 0.5 ohm on the
supply lead.

| Own row | Limit | Worst | Worst at |
|---|---|---|---|
| Trim error, mean and three sigma of ten samples | within 10% | -7.9% | ff_cold, 27 C, 1.08 V |
| Start-up from the zero-current state, supply up | 0.5 to 1.5 | 0.608 | ss_cold |
| Edwards-Sinsky mu, 0.1 to 20 GHz | above 1 | 1.010 | ff_hot |
| K with long package leads | above 1 | 1.317 | ff_hot |
| mu with long package leads | above 1 | 1.010 | ff_hot |
| vg2 feed margin, VDS - VDSAT at every code | at least 0 mV | 15 mV | ss_hot |
| Follower sink margin, VDS - VDSAT of M5 | at least 100 mV | 157 mV | ss_hot |
| S22, greatest in band (printed) | none | -4.30 dB | ff_hot |
| LU.b and wide-metal spacing violations (drawn core) | at most 0 | 0 | |
| Input-stage current of the core alone | 2.7 to 3.3 mA | 2.97 mA | ff_cold |
| Route paths and pairs over their budget (drawn core) | at most 0 | 0 (worst 0.998 of a budget) | |
| Logic bench failures on the routed netlist | 0 | 0 | |

vss is the core's RF ground: C1 and the damped decoupling return there
beside Cf, so the gain stage's signal current closes on the chip, and vss_in
holds only L1 and Cg1 (datasheet, section 1). The three grounds are bonded
separately. `make leads` shows that K and mu stay above 1 at every corner
with every ground lead at 0.1 nH, with one at 0.1 nH and the other two at
0.4 nH, and with all three at 0.4 nH, and that joining the three grounds on
one lead makes the amplifier oscillate (K 0.12).

The drawn core passes the kit's DRC and LVS in `signoff run
signoff/lna_core.toml`, which ends SIGNOFF PASS, holds the route check
(20 route paths and pairs, no violation, worst at 0.998 of its budget) and
catches the planted layout fault. Its area is 97,426 um2, and both ports of
every coil sit on one edge. The whole sign-off catches the planted faults
of the bias start-up, of C1 returned on the input ground (K -0.96 with long
leads) and of the search logic.

The sign-off extracts lna_core's capacitance only. `make review-rc` runs the
RF benches at every corner with the routes' resistance extracted as well
and the kit's RF model on M1, M2, M4 and M5 (run of commit 4999c18): the
replica ratio holds within 2% at tt and the fast corners and within 3.4% at
the slow ones, as the capacitance-only netlist does, and the trim error
stays within 4.7%, but S21 falls to 10.81 to 11.82 dB (11.47 dB at tt), the
noise figure rises to 5.96 to 6.97 dB (6.46 dB at tt) and S11 reaches
-8.997 dB at ff_hot, which stay open. Two passes of an RF floorplan on an
earlier core cut the noise figure there to 5.21 dB at tt but lost the upper
band edge of the capacitance-only core, and were not landed (design
failures, sections 5.10 and 5.11). The runs of the design review outside CI
(crossings of the ranges, 100 trim samples, a pad beyond rf_in, coil DC
resistance, the lead cases, the long tone sweeps) are given in the
datasheet and the design review. Every open finding, with its figure and
reason, is listed in `signoff/pending`, which CI prints.

## Tools

The project needs the sign-off command `signoff`, installed on the machine
(`signoff help`). It is the project's sign-off: only a last line of SIGNOFF
PASS is signed off. A run in which only rows of `signoff/pending` fail ends
SIGNOFF OPEN, and any other last line (SIGNOFF FAIL, SIGNOFF PARTIAL or
SIGNOFF ERROR) is not a sign-off either. The other tools are ngspice 45 with
XSPICE d_cosim, Icarus Verilog, Yosys, OpenROAD with the stock
OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Python
3 with NumPy, SciPy (the route check's sparse solve), pytest and the
KLayout module, and the IHP SG13G2 kit under
`$PDK_ROOT`. The datasheet plots need matplotlib (`make plots`).

## Use

The main job runs the whole circuit at the typical corner: power-up, the real
search at 50 MHz, then a 4 GHz tone with the code loaded through the fuses.
It prints the code, read back from code_out, the search time and the gain.
The search logic there is the routed netlist of `trim_sar` from the
OpenROAD flow.

    make sim

The tests draw the core (`make layout`, which writes build/gds/lna_core.gds),
run the OpenROAD flow of `trim_sar` (`make flow`, about a minute) and build
its gate-level image, and run the unit tests of the measurement code, the
rule script and the logic benches, the block decks, the sign-off of the
drawn core (`signoff run signoff/lna_core.toml`) and the whole sign-off
(`signoff run signoff/uwb_lna.toml`).

    make test

`make review` runs the design-review benches at every corner, `make
review-rc` runs S-parameters, noise and the replica ratio at every corner
and the trim search at 27 C with lna_core's route resistance extracted as
well (the sign-off extracts capacitance only), and `make plots` remakes the
datasheet curves and the layout picture. The sign-off's extraction carries
the kit's `rfmode` from the schematic onto the extracted fingers, and `make
rf-routes` (a step of review-rc) writes a copy of the resistance-extracted
core with `rfmode=1` set again on every finger of M1, M2, M4 and M5, whose
counts it checks, which review-rc simulates, and prints each RF route's
resistance (`tools/rf_netlist.py`). `make rf-sensitivity` runs S-parameters and noise
at tt on that copy with the resistance of every route, then of each RF
route alone, cut to 1%. The runs
of the design review outside CI are `make pad` (capacitance beyond the core
at rf_in), `make coil-dc` (coil DC resistance below its loss), `make
code-tie` (sense difference at every code), `make trim-100` (100 mismatch
samples of the trim), `make crossings` (the crossings of the ranges) and
`make iip3-sweep` (a single 4 GHz tone at ss_cold and ss_hot from -45 to
-15 dBm, about 25 CPU minutes) and `make leads` (K, mu and S11 at every
corner with other package leads). CI (`.ci/run`) installs what it
uses, runs `make test` and prints `signoff/pending`. Its run of commit
4999c18 in a fresh clone took 691 s on 8 cores, within the bound of 1800 s
(the design review gives each bench's time from an earlier run).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a file, the analog top `uwb_lna_analog` |
| layout | the layout script of `lna_core` and its route table |
| rtl | trim search logic, its co-simulation wrapper and the real-number model |
| flow | ORFS configuration, constraints and run script of `trim_sar` |
| benches | ngspice decks of the sign-off rows and their post steps |
| tools | measurement library of the benches, layout rule script, RF copy and route resistance of the extracted core, datasheet plots |
| signoff | configuration, the locked rows, the pending list |
| tests | unit tests, block decks (`tests/cases`), logic testbenches (`tests/logic`), planted faults |
| doc | datasheet, design review, design failures |
