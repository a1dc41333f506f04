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
   |                         |  C_int1 = 1.25 pF         |    +----------+              |
   |                    hi/lo|                           |                              |
   |                 +------------+                      v                              v
   |                 | dac_driver |              +--------------------------------------+
   |                 +------------+              | summer: x + 2.5 v1 + 0.625 v2 + d   |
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
one and the noise transfer is (1 - z^-1)^2. Its coefficients are c1 = 0.8, c2 = 2, a1 = 2.5 and
a2 = 0.625. The ports, levels and phases are in [doc/blocks.rst](doc/blocks.rst).

## Results

Every figure is from ngspice with kit devices, junction areas and estimated wire loads, and the
DAC array from its extracted layout wherever a bench holds it (settle, reset_release, startup and
the whole-circuit runs); the other blocks are schematics. No model exists yet, so no SNDR or SFDR
is claimed. Each figure names its run:

- **ci**: `.ci/run` on a clean clone of main (59884f6, 2026-12-20) with an empty HOME, which runs
  `signoff run` on `signoff/dac_array.toml` (SIGNOFF PASS) and `signoff/shimra.toml` at every
  corner. The latter ended SIGNOFF FAIL on one item: the planted fault `unbootstrapped_switch`
  still patches the array's schematic, which the benches no longer simulate, and its run stopped
  at the start instead of failing its row. It now stands in `signoff/pending`; every other item
  that failed was already there.
- **otacorners**: `signoff sim signoff/shimra.toml ota_op --corner ss_cold,ss_hot,ff_hot` with
  eight samples, for the headroom rows added after the ci run.
- **crossed**: `make crossed` (doc/crossed_corners.rst).

![Decimated output against the input, and both integrators, fast mode at tt](doc/modulator_tt.png)

`doc/modulator_tt.png` is written by `analysis/plot_modulator.py` from the tt record of the ci run.

| Figure | Limit | Result | Where | Run |
|---|---|---|---|---|
| err_pct, fast mode (`function`, `function_corners`) | at most 1% | 0.195% at tt; 0.131% to 0.209% | every corner | ci |
| err_pct, low-power mode (`function_lowpower`) | at most 1% | 0.105% | tt | ci |
| err_pct, rst_n one clock later (`function_late`, goal `reset_shift_pct` 0.05%) | at most 1% | 0.179%, 0.017% from `function` | tt | ci |
| DAC against code (`dac_slips`, all whole-circuit benches) | 0 | 0 in every run | every run | ci |
| supply current, fast mode (`idd_fast`) | at most 3.2 mA | 1.356 mA (1.272 to 1.437 mA over corners) | tt | ci |
| supply current, low-power mode (`idd_lowpower`) | at most 1.0 mA | 0.355 mA | tt | ci |
| v1 swing, peak (`swing1`) | at most 0.3 V | 0.238 V (ss_cold); 0.187 to 0.238 V | every corner | ci |
| v2 swing, peak (`swing2`) | at most 0.3 V | 0.288 V (ss_cold); 0.226 to 0.288 V | every corner | ci |
| dither on, two mismatch samples (`function_dither`, `swing1_dither`, `swing2_dither`) | 1%, 0.3 V, 0.3 V | err_pct 0.365% and 0.486%; **swing1 0.268 and 0.369 V, swing2 0.340 and 0.364 V, not met** | ss_hot | ci |
| OTA1 settling to 0.1%, extracted array (`settle`) | at most 20 ns | 15.2 ns (ss_hot); 8.7 to 15.2 ns | every corner | ci |
| same with 10% more load (`settle_heavy`) | at most 20 ns | 16.0 ns (ss_hot) | every corner | ci |
| v1 step for the 0.8 V transfer (`settle_step`) | 0.62 to 0.66 V | 0.649 to 0.652 V | every corner | ci |
| v1 kick against that step | none | 120 to 146 mV (344 mV before the driver change) | every corner | ci |
| v1 and v2 at the end of the first phase 1 after reset (`v1_release`, `v2_release`) | at most 0.1 mV | at most 0.0016 mV | every corner, both modes | ci |
| phase margin, OTA1 / OTA2 (`pm_ota1`, `pm_ota2`) | at least 60 deg | 71.9 / 69.2 deg | worst corner and mode | ci |
| CMFB phase margin, OTA1 / OTA2 (`pm_cmfb1`, `pm_cmfb2`) | at least 45 deg | 87.5 / 82.5 deg | worst corner and mode | ci |
| start-up after the supply ramp (`startup`) | at most 32 cycles | 4 (fast), 12 (low power) at tt; 13 worst | every corner, both modes | ci |
| OTA headroom, least Vds - Vdsat, eight samples | at least 0.05 V | 0.063 V (ss_hot) | every corner, both modes | ci, otacorners |
| OTA DC gain | at least 60 dB | 62.7 dB | ff_hot | ci |
| quantizer thresholds, every rotation state at speed (`quantizer_thresholds`) | at most 0.05 V | 0.007 V (tt), 0.036 V (ff_hot) | every corner | ci |
| rotation error, two mismatch samples (`rotation_error`) | at most 20 mV | 9.1 mV | tt | ci |
| comparator offset, sigma of 16 samples (`comparator_offset`) | at most 1.67 mV | **3.9 mV, not met** (best 3.38 mV) | tt | ci |
| logic through d_cosim alone (`cosim_slips`) | 0 of at least 400 cycles | 0 of 1000 | logic | ci |
| DWA bench | 0 failures over at least 65536 codes | 0 of 65810 | RTL | ci |
| DAC array: DRC (KLayout, Magic), LVS, unit match | 0, match, at most 0.1% | 0, match, 0.0006% | tt, ss_hot, ff_cold | ci |

The swing figure is the peak of the whole waveform over the 256 measured cycles, edges included.
The DAC drivers now turn the reference switches on slowly, so OTA1 follows the transfer and the
kick at the start of phase 2 no longer sets the peak (0.364 V at ss_hot before).

With dither on and mismatch, the swings pass 0.3 V (listed in `signoff/pending`): the rotated
comparator offsets and the dither add to the quantization error that both integrators carry.
The coefficient set c1 = 0.7, c2 = 1.79, a1 = 2.86, a2 = 0.8 keeps the noise transfer and takes
that headroom; it is not built yet.

The crossed corners hold everything but the quantizer at ss, 1.71 V, -40 C with resistors and
capacitors low, where the thresholds sit 9 to 20% outward; its cause is not found yet.

## Layout

![DAC array](doc/dac_array.png)

`layout/dac_array.py` draws the sixteen units in a common-centroid 6 x 6 grid with a ring of
tied dummies, each unit's switches beside it, and the p and n columns as mirror images, so that
every coupling to the phase lines, the gate lines and the top plates is the same on both sides
(p/n differences under 0.05 fF on the top plates and summing nodes, extracted). The array is
184.9 x 87.5 um, 16,179 um^2 (bounding box of the GDS); the rest of the circuit is not drawn.

## Simulation time

CPU time of one run, one thread, with seven other runs on the machine (ci, read with `ps` near
each run's end): `modulator` about 39 minutes at each corner, `modulator_lp` about 47,
`modulator_late` and `modulator_dither` about 35 each. The benches allow 120 minutes
(180 for `modulator_lp`, 60 for `startup`, whose low-power run takes about 15). The whole ci run
took 1 h 35 min of wall time on 8 cores, above the 40 minutes aimed at: nine
whole-circuit runs set it.

## Use

Two commands do all the set-up on a fresh machine:

- `make` installs the Python packages (`requirements.txt`), builds the gm/ID tables, the d_cosim
  library, the logic bench and the array's GDS, then runs the whole modulator at tt. The builds
  take about a minute; the modulator prints its figures only when it ends, after about 40 CPU
  minutes here (up to two hours on a machine three times slower, within its 120-minute time-out).
- `make test` is what CI runs: the packages, the builds, the logic and measurement tests, then
  `signoff run` on every configuration in `signoff/` (`dac_array.toml`, then `shimra.toml`).

Other targets: `make layout` (GDS under `build/layout/` and `doc/dac_array.png`), `make plot`
(`doc/modulator_tt.png` from the record of `make modulator`), `make crossed` (the crossed
corners, outside CI, about 40 CPU minutes, table in `doc/crossed_corners.rst`).

The project needs `signoff`, the sign-off command installed on this machine. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, which lists every row, block and planted fault not yet built or met,
with its reason. CI also needs ngspice 45 (with d_cosim and vlnggen), Icarus Verilog, Verilator,
Magic, netgen and KLayout, which the machine provides, and installs numpy, pytest, matplotlib
and gdstk.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; `shimra.spice`, the top level with the estimated wire loads; `dwa_logic.spice`, the logic's bridges, d_cosim and buffers |
| `bench/` | ngspice decks of every bench |
| `rtl/`, `tb/` | DWA logic with the rotation pointer, its d_cosim wrapper, and its self-checking bench |
| `layout/` | the gdstk script that draws the DAC array |
| `analysis/` | err_pct and DAC-slip measurement, logic-only d_cosim bench, start-up figure, gm/ID generator, ideal-loop study, tests |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `crossed/` | the crossed-corner configuration and its script, run outside CI |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy |
| `doc/` | ports, design review, design failures, crossed corners, plots |
