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
                 │                        │ x (C1 to vss_in)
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

The figures below come from the CI run of this commit in a fresh clone
(`bash .ci/run`, which runs `make test`, 1654 s on 8 cores), whose whole
sign-off run `signoff run signoff/uwb_lna.toml` ends SIGNOFF PASS. lna_core
is simulated from its extracted netlist (capacitance), and bias_gen,
trim_dac and trim_comparator from their schematics with wire loads, which is
why signoff labels the rows "on the schematic". The RF benches feed the
macro through the package leads of the datasheet. The corners are tt (1.2 V,
27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V,
-20 C).

The table below gives each row of the specification with its limit, the
value at tt and the worst value over the corners (and over the mismatch
samples where the row has them).

| Row | Limit | tt | Worst | Worst at |
|---|---|---|---|---|
| S21, least in band | at least 12 dB | 14.36 dB | 13.47 dB | ss_cold |
| S21 ripple in band | at most 3 dB | 0.78 dB | 1.29 dB | ss_cold |
| S11, greatest in band | at most -9 dB | -12.11 dB | -11.92 dB | ss_hot |
| S11 before trim (printed) | none | -12.11 dB | -12.07 dB | |
| Stability factor K, 0.1 to 20 GHz | above 1 | 1.91 | 1.72 | ss_hot |
| Noise figure, greatest in band | at most 5.5 dB | 4.66 dB | 4.81 dB | ss_hot |
| Start-up, I_S over 3 mA (ramp and forced-off) | 0.5 to 1.5 | 1.005 | 0.688 | ss_cold |
| Stack margin, VDS - VDSAT of M1 and M2 | at least 50 mV | 122 mV | 75 mV | ss_cold |
| Trim error, every sample (10 a point) | at most 10% | 3.1% | 6.6% | ff_cold, 27 C, 1.08 V |
| Supply power while amplifying | at most 18 mW | 12.8 mW | | tt only |
| Gain of a 4 GHz tone, whole circuit | at least 12 dB | 14.40 dB | 13.71 dB | ff_cold |
| Trim search time at 50 MHz | at most 200 ns | 115 ns | 115 ns | every corner |
| IIP3 at 4 GHz (model, cubic term from a transistor sweep) | at least -12 dBm | -6.31 dBm | -8.81 dBm | ss_cold |
| Model S21 against transistors at 4 GHz | within 0.5 dB | 0.03 dB | 0.04 dB | ff_cold |
| Logic bench failures, every code against the model | 0 | 0 | | RTL |
| Trim codes checked by the logic bench | at least 16 | 16 | | RTL |
| Unknown outputs after reset | 0 | 0 | | RTL |
| Setup slack of the routed logic, slow and fast | at least 0 ns | 3.217 ns | | slow |
| Hold slack of the routed logic, slow and fast | at least 0 ns | 0.159 ns | | fast |
| Routing and rule violations of the logic | 0 | 0 | | |
| Noise figure, stretch | at most 4.5 dB | 4.66 dB, missed | | tt only |
| S11, stretch | at most -12 dB | -12.11 dB, met | | tt only |

The project adds rows of its own, given in the table below from the same
run. The trim row holds mean plus and minus three sigma of the signed trim
error over the ten samples, so the limit also holds for a part at three
sigma and not only for the worst of ten samples.

| Own row | Limit | Worst | Worst at |
|---|---|---|---|
| Trim error, mean and three sigma of ten samples | within 10% | -8.4% | ff_cold, 27 C, 1.08 V |
| Start-up from the zero-current state, supply up | 0.5 to 1.5 | 0.688 | ss_cold |
| Edwards-Sinsky mu, 0.1 to 20 GHz | above 1 | 1.012 | ff_cold |
| vg2 feed margin, VDS - VDSAT at every code | at least 0 mV | 15 mV | ss_hot |
| LU.b and wide-metal spacing violations (drawn core) | at most 0 | 0 | |
| Input-stage current of the core alone | 2.7 to 3.3 mA | 2.97 mA | ff_cold |
| Logic bench failures on the routed netlist | 0 | 0 | |

The drawn core passes the kit's DRC and LVS in `signoff run
signoff/lna_core.toml`, which ends SIGNOFF PASS and catches the planted
layout fault. Its area is 76,449 um2. The whole sign-off also catches the
planted faults of the bias start-up, the gain stage and the search logic.
The runs of the design review outside CI (crossings of the ranges, 100 trim
samples, a pad beyond rf_in, coil DC resistance, the long tone sweep) are
given in the datasheet and the design review. The two open findings of those
runs, the coil DC resistance and the vg2 feed at one crossing of the ranges,
are listed with their reasons in `signoff/pending`, which CI prints.

## Tools

The project needs the sign-off command `signoff`, installed on the machine
(`signoff help`). It is the project's sign-off: only a last line of SIGNOFF
PASS is signed off. A run in which only rows of `signoff/pending` fail ends
SIGNOFF OPEN, and any other last line (SIGNOFF FAIL, SIGNOFF PARTIAL or
SIGNOFF ERROR) is not a sign-off either. The other tools are ngspice 45 with
XSPICE d_cosim, Icarus Verilog, Yosys, OpenROAD with the stock
OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Python
3 with NumPy, pytest and the KLayout module, and the IHP SG13G2 kit under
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

`make review` runs the design-review benches at every corner, and
`make plots` remakes the datasheet curves and the layout picture. The runs
of the design review outside CI are `make pad` (capacitance beyond the core
at rf_in), `make coil-dc` (coil DC resistance below its loss), `make
code-tie` (sense difference at every code), `make trim-100` (100 mismatch
samples of the trim) and `make crossings` (the crossings of the ranges) and `make iip3-sweep` (a
single 4 GHz tone at ss_cold from -45 to -15 dBm, about 20 CPU minutes). CI (`.ci/run`) installs what it
uses, runs `make test` and prints `signoff/pending`. Its run in a fresh clone
took 28 min on 8 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a file, the analog top `uwb_lna_analog` |
| layout | the layout script of `lna_core` |
| rtl | trim search logic, its co-simulation wrapper and the real-number model |
| flow | ORFS configuration, constraints and run script of `trim_sar` |
| benches | ngspice decks of the sign-off rows and their post steps |
| tools | measurement library of the benches, layout rule script, datasheet plots |
| signoff | configuration, the locked rows, the pending list |
| tests | unit tests, block decks (`tests/cases`), logic testbenches (`tests/logic`), planted faults |
| doc | datasheet, design review, design failures |
