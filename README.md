# Shimra

Shimra is a second-order, nine-level switched-capacitor delta-sigma modulator for the
general-purpose ADC of a SKY130 microcontroller. It samples at 20 MHz with an oversampling ratio
of 16 in fast mode (625 kHz band), and at 5 MHz with OSR 32 in low-power mode, selected by a
static pin. Full scale is 0.8 V differential peak. Data weighted averaging (DWA) on an eight-unit
MIM feedback DAC shapes the unit mismatch out of band, so the multibit DAC stays linear. The
eight comparators are rotated at random over the quantizer's thresholds every cycle, so that
their offsets become shaped noise instead of a static nonlinearity.

Every analog block is a hand-written SPICE subcircuit of kit devices in `spice/`, sized from
gm/ID tables (`tables/gmid/`, written by `analysis/gmid.py`). The DWA logic is SystemVerilog
(`rtl/dwa.sv`) and runs inside the transistor simulation through ngspice's d_cosim with
Verilator. The DAC array is drawn by `layout/dac_array.py` and simulated from its extracted
netlist in every bench that holds it.

## Block diagram

```
             +-----------+   s1   +------+  v1  +----------+   s2   +------+  v2
 inp/inn --->| bootstrap |-->[ dac_array ]--->| OTA1 |--+--->| int_caps |--->| OTA2 |--+
   |         +-----------+   ^  C_s = 1 pF    +------+  |    | C_s2     |    +------+  |
   |                         |  C_int1 = 1.5 pF          |    +----------+              |
   |                    hi/lo|                           |                              |
   |                 +------------+                      v                              v
   |                 | dac_driver |              +--------------------------------------+
   |                 +------------+              | summer: x + 3 v1 + v2 + d           |
   |                         ^ select            +--------------------------------------+
   +------------------------------------------------->|  sump/sumn
                             |                        v
                      +-------------+  level  +---------------+   +----------+   +--------+
       code[3:0] <----| DWA logic   |<--------| 8 comparators |<--| rotation |<--| ladder |
                      | (d_cosim)   |         +---------------+   +----------+   +--------+
                      +-------------+------------------------------------^ rotation[7:0]
   clk --> phase_gen: p1, p1d, p2, p2d, strobe, clk_out, rst          bias: vcmi and OTA bias
```

The loop is a feed-forward structure with direct input feed-forward, so the signal transfer is
one and the noise transfer is (1 - z^-1)^2. Its coefficients are c1 = 2/3, c2 = 1.5, a1 = 3 and
a2 = 1. The ports, levels and phases are in [doc/blocks.rst](doc/blocks.rst).

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), holds every row at every corner with the
run that made it. In short, from run ci3 (`.ci/run` on a clean clone of main at d4cc778,
2026-12-21, with an empty HOME). That run failed: eight of its 32 model runs stopped on a rotation
residual read a few ppm under zero, which the model refused. The model figures below take those
eight from the run's own block figures, run again through the mended model (1bba874); the whole
run was not repeated.

| Figure | Limit | Result | From |
|---|---|---|---|
| SNDR, fast mode, every corner and sample (`sndr_fast`) | at least 56 dB | 59.2 dB worst (ideal loop 61.2 dB) | model |
| SNDR, low-power mode (`sndr_lowpower`) | at least 68 dB | 72.9 dB worst (ideal loop 76.2 dB) | model |
| SFDR, fast mode, DWA on (`sfdr_fast`) | at least 74 dB | 80.0 dB worst | model |
| H3, fast mode, DWA on | printed | -95.3 dBc worst | model |
| model against transistors (`agreement`) | at most 0.5% | 0.195% to 0.293% | model against transistors, extracted array |
| one-step replay of the circuit's states (`replay_v1`, `replay_v2`, `replay_outside`) | 1.5 mV, 8 mV, 12.5% | 0.66 mV, 4.85 mV, 10.1% worst | model against transistors, extracted array |
| decimated error, fast mode (`function_corners`) | at most 1% | 0.17% to 0.21% | transistors, extracted array |
| decimated error, low power (`function_lowpower`) | at most 1% | 0.154% at tt | transistors, extracted array |
| supply current, fast / low power (`idd_fast`, `idd_lowpower`) | 3.2 / 1.0 mA | 1.357 / 0.355 mA at tt | transistors, extracted array |
| integrator swings (`swing1`, `swing2`) | at most 0.3 V | 0.217 V and 0.184 V worst | transistors, extracted array |
| integrator swings with dither, model (`swing1_model_dither`, `swing2_model_dither`) | at most 0.3 V | 0.254 V and 0.239 V worst | model |
| v1 settling to 0.1% (`settle`) | at most 20 ns | 14.8 ns worst (ss_hot) | extracted array |
| DWA logic, slow corner (`decision_to_dac`, `slack_slow`, `slack_fast`) | 5 ns, 0, 0 | 4.70 ns, +0.30 ns, +0.21 ns | routed logic |
| reset test (`reset_unknowns`) | 0 | 0 in 511,840 bit checks | gate-level logic |
| comparator offset in place (`comparator_offset`) | at most 1.67 mV | **1.19 to 5.13 mV rms, not met** | transistors, schematic |
| v1 swing with dither, transistors (`swing1_dither`) | at most 0.3 V | **0.304 and 0.321 V, not met** (swing2 0.236 and 0.296 V) | transistors, extracted array |

Every row, corner by corner, is in [doc/results.rst](doc/results.rst), made by `make results`
from the values of run ci3. What is not met stands in `signoff/pending`, with its reason.

![Decimated output against the input, and both integrators, fast mode at tt](doc/modulator_tt.png)

`doc/modulator_tt.png` is written by `analysis/plot_modulator.py` from the record of run ci's
`modulator` run at tt (extracted array).

## Layout

![DAC array](doc/dac_array.png)

`layout/dac_array.py` draws the sixteen units in a common-centroid 6 x 6 grid with a ring of
tied dummies, each unit's switches beside it, and the p and n columns as mirror images, so that
every coupling to the phase lines, the gate lines and the top plates is the same on both sides
(p/n differences under 0.05 fF on the top plates and summing nodes, extracted). The array is
184.9 x 87.5 um, 16,179 um^2 (bounding box of the GDS); the rest of the circuit is not drawn.

## Simulation time

Wall time of one run in run ci3, one thread, with up to seven other runs on the machine:

| Bench | Runs | Minutes a run | Time-out |
|---|---|---|---|
| `modulator` (whole circuit, then block figures, model and replay) | 4 | 42 to 45 | 120 |
| `modulator_lp` | 1 | 43 | 180 |
| `modulator_late`, `modulator_dither` | 1, 2 | 40 to 42 | 120 |
| `model` (block figures, then fourteen 2^18-cycle records) | 33 | 3.2 to 4.9 | 20 |
| `startup` | 8 | 5.4 to 7.1 | 60 |
| `quantizer` | 6 | 4.9 to 5.8 | 30 (signoff's default) |
| `flow` | 1 | 7.0 | 30 |
| `reset_release`, low power | 4 | 2.6 to 3.4 | 30 |

The whole ci3 run took 88 minutes of wall time on 8 cores (about 600 CPU minutes): 2 to build and
test, 78 for the rows and 9 for the planted faults, against 85 aimed at. The whole-circuit runs
took 40 to 45 minutes against 31 to 37 in run ci2 on the same circuit, of which the longer block
figures explain about 1.5 in the `modulator` runs, so part of the rise is the machine. The rest is the block
figures: their quantizer deck reads 38 cycles of 50 ns (six after reset and sixteen readings of
two cycles each, in two rotation states) at about 5 CPU seconds a cycle, so a `model` run takes
3.2 to 4.9 minutes against 2.2 to 3.0 before, and signoff starts the locked rows' whole-circuit
runs only once the 32 model runs are under way, 17 minutes in (8 in ci2). The project's late and
dither runs start 37 minutes in and end the rows at 78.

## Use

Two commands do all the set-up on a fresh machine:

- `make` installs the Python packages (`requirements.txt`), builds the gm/ID tables, the d_cosim
  library, the logic bench and the array's GDS, then runs the whole modulator at tt. The builds
  take about a minute; the modulator prints its figures only when it ends, after about 40 CPU
  minutes here (up to two hours on a machine three times slower, within its 120-minute time-out).
- `make test` is what CI runs: the packages, the builds, the logic and measurement tests, then
  `signoff run` on every configuration in `signoff/` (`dac_array.toml`, then `shimra.toml`).

Other targets: `make layout` (GDS under `build/layout/` and `doc/dac_array.png`), `make model` (the
model's Verilator build), `make plot` (`doc/modulator_tt.png` from the record of `make modulator`),
`make settle-plot` (`doc/settle_tt.png`), `make records` (the model's long records and their plots,
outside CI, about 3 CPU minutes, `doc/model_records.rst`), `make reset-study` (how err_pct spreads
in the model when rst_n is released later, outside CI, from the block figures of `make records`),
`make results` (`doc/results.rst` from a whole signoff run's values), `make crossed` (the crossed
corners, outside CI, about 40 CPU minutes, table in `doc/crossed_corners.rst`). The DWA logic's
stock OpenROAD flow (`flow/run.sh`) and its reset test (`tb/dwa_reset.sh`) run as benches of
`signoff/shimra.toml`.

The project needs `signoff`, the sign-off command installed on this machine. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, which lists every row, block and planted fault not yet built or met,
with its reason. CI also needs ngspice 45 (with d_cosim and vlnggen), Icarus Verilog, Verilator,
Magic, netgen, KLayout, Yosys and OpenROAD with its flow scripts (`$FLOW_HOME`), which the machine provides, and installs numpy, pytest, matplotlib
and gdstk.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; `shimra.spice`, the top level with the estimated wire loads; `dwa_logic.spice`, the logic's bridges, d_cosim and buffers |
| `bench/` | ngspice decks of every bench |
| `rtl/`, `tb/` | DWA logic with the rotation pointer, its d_cosim wrapper, its self-checking bench and its reset test |
| `layout/` | the gdstk script that draws the DAC array |
| `model/` | the real-number model of the loop and its runner |
| `flow/` | the stock OpenROAD flow of the DWA logic, its constraints and its figures |
| `analysis/` | err_pct and DAC-slip measurement, whole-circuit and model benches, block figures, spectrum measurement, long model records, area estimate, logic-only d_cosim bench, start-up figure, gm/ID generator, ideal-loop study, tests |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `crossed/` | the crossed-corner configuration and its script, run outside CI |
| `tests/faults/`, `tests/cases/` | planted faults, each a patch that signoff applies to a copy; inputs of the measurement tests |
| `doc/` | datasheet, ports, design review, design failures, crossed corners, plots |
