# Shimra

Shimra is a second-order, nine-level switched-capacitor delta-sigma modulator for the
general-purpose ADC of a SKY130 microcontroller. It samples at 20 MHz with an oversampling ratio
of 16 in fast mode (625 kHz band), and at 5 MHz with OSR 32 in low-power mode, selected by a
static pin. Full scale is 0.8 V differential peak. Data weighted averaging (DWA) on an eight-unit
MIM feedback DAC shapes the unit mismatch out of band, so the multibit DAC stays linear.

Every analog block is a hand-written SPICE subcircuit of kit devices in `spice/`, sized from
gm/ID tables (`tables/gmid/`, written by `analysis/gmid.py`). The DWA logic is SystemVerilog
(`rtl/dwa.sv`) and runs inside the transistor simulation through ngspice's d_cosim with
Verilator.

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
                      +-------------+  level  +------------------+   +--------+
       code[3:0] <----| DWA logic   |<--------| 8 comparators    |<--| ladder |
                      | (d_cosim)   |         +------------------+   +--------+
                      +-------------+
   clk --> phase_gen: p1, p1d, p2, p2d, strobe, clk_out, rst          bias: vcmi and OTA bias
```

The loop is a feed-forward structure with direct input feed-forward, so the signal transfer is
one and the noise transfer is (1 - z^-1)^2. Its coefficients are c1 = 0.8, c2 = 2, a1 = 2.5 and
a2 = 0.625. The ports, levels and phases are in [doc/blocks.rst](doc/blocks.rst).

## Results

Every figure is from ngspice on the schematic (kit devices with junction areas and estimated wire
loads; nothing is drawn or extracted yet), and names its run:

- **whole-tt**: `signoff sim signoff/shimra.toml modulator --corner tt` (and `modulator_lp`,
  `modulator_late`), 2026-12-20.
- **whole-corners**: the same `modulator` bench at ss_cold, ss_hot and ff_hot, 2026-12-20.
- **blocks**: `signoff run` of this configuration without its three whole-circuit benches, every
  corner, 2026-12-20.

![Decimated output against the input, and both integrators, fast mode at tt](doc/modulator_tt.png)

`doc/modulator_tt.png` is written by `analysis/plot_modulator.py` (`make plot`) from the whole-tt
record.

| Figure | Limit | Result | Where | Run |
|---|---|---|---|---|
| err_pct, fast mode (`function`) | at most 1% | 0.166% | tt | whole-tt |
| err_pct, fast mode, every corner (`function_corners`) | at most 1% | 0.208% (ff_hot); 0.126% to 0.208% | every corner | whole-tt, whole-corners |
| err_pct, low-power mode (`function_lowpower`) | at most 1% | **3.11%, not met** | tt | whole-tt |
| err_pct, rst_n one clock later (`function_late`) | at most 1%, within 0.05% of `function` | **1.38%, not met** | tt | whole-tt |
| supply current, fast mode (`idd_fast`) | at most 3.2 mA | 1.34 mA (1.26 to 1.42 mA over corners) | tt | whole-tt, whole-corners |
| supply current, low-power mode (`idd_lowpower`) | at most 1.0 mA | 0.351 mA | tt | whole-tt |
| v1 swing, peak of the waveform (`swing1`) | at most 0.3 V | **0.364 V at ss_hot, not met**; 0.279 to 0.291 V elsewhere | every corner | whole-tt, whole-corners |
| v2 swing, peak of the waveform (`swing2`) | at most 0.3 V | 0.266 V (ss_hot) | every corner | whole-tt, whole-corners |
| OTA1 settling to 0.1% (`settle`) | at most 20 ns | 8.84 ns (tt), 11.98 ns (ss_hot) | every corner | blocks |
| v1 step for the 0.8 V transfer (`settle_step`) | 0.62 to 0.66 V | 0.638 to 0.639 V | every corner | blocks |
| phase margin, OTA1 / OTA2 | at least 60 deg | 71.9 / 69.2 deg | worst corner and mode | blocks |
| CMFB phase margin, OTA1 / OTA2 | at least 45 deg | 87.5 / 82.5 deg | worst corner and mode | blocks |
| start-up after the supply ramp (`startup`) | at most 32 cycles | 3 (fast), 13 (low power) at tt; 14 worst | every corner, both modes | blocks |
| OTA headroom, least Vds - Vdsat | at least 0.05 V | 0.091 V | tt, 8 samples | blocks |
| OTA DC gain | at least 60 dB | 62.7 dB | ff_hot | blocks |
| quantizer thresholds, worst error at the summer input | at most 0.05 V | 0.006 V (tt), 0.014 V (ss_hot) | every corner | blocks |
| comparator offset, sigma | at most 1.67 mV | **3.38 mV, not met** | tt, 16 samples | blocks |
| DAC input switch on-resistance | at most 1 kohm | 325 ohm | ss_hot | blocks |
| least phase gap, both edges | at least 0.3 ns | 0.42 ns | ff_hot | blocks |
| DWA bench | 0 failures over at least 65536 codes | 0 of 65810 | RTL | blocks |

The `quantizer` and `comparator_offset` benches still drive the summer from ideal pulse
sources through 50 ohm and from a behavioural stand-in for the bootstrapped gate, not from
`phase_gen` and `bootstrap`; their figures are of the quantizer under those clocks. The
whole-circuit runs use the real blocks. Driving both benches from the real blocks, through one
shared include (the two decks now repeat their supplies, clocks and loads), is still to do.

Other figures at tt (whole-tt and blocks): summer gain 0.143 from x to the latch inputs,
comparator input 85 fF and decision 1.2 ns for 1 mV, eight comparators 148 uA at 20 MHz, ladder
40 uA.

Low-power mode and the late-reset run miss the 1% row for one cause, listed in
`signoff/pending`: in about 1% of cycles the DAC feeds back one level more or less than the code
that the logic registers for the same cycle (3 of the 256 measured cycles in `modulator_lp` and
in `modulator_late`, none in `modulator` at any corner), which the noise shaping does not remove. We read this
from the recorded codes and the v1 steps. A rerun of `modulator_late` to its first slip, with the
logic nets saved, shows the cause in the simulation of the logic, not in the circuit: comparators
6, 5 and 4 fell 0.03 and 0.11 ns apart, the logic moved the count from 7 to 4, and d_cosim
delivered the changes of select7 and select6 but never the fall of select0, so phase 2 drove five
units while the register took 4. Four hundred random cycles of the logic alone, with changes
staggered by up to 1 ns and glitches on unchanged bits, gave no slip, so the loss needs changes
closer together than these. The fix is the next step; until then the fast-mode figures stand on
runs without a slip, not on a logic simulation known to be sound.

Not built yet, and listed in `signoff/pending`: the real-number model (SNDR, SFDR and the
agreement figure), the layout and extraction of the DAC array, the OpenROAD flow and reset test
of the DWA logic. Until the model exists, no SNDR or SFDR figure is claimed.

The swing figure is the peak of the whole waveform over the 256 measured cycles, transients at
the phase edges included, so the kick at the start of phase 2 sets it: 0.364 V at ss_hot, where
the settled v1 stays within 0.19 V. At tt the v1 peak (0.291 V) is a kick 2 ns into phase 2; from 5 ns
after the clk_out edge that starts phase 2 to the end of the cycle, v1 stays within 0.18 V and v2
within 0.21 V (whole-tt, read from the waveforms).

CPU time of one run at tt, one thread, with four other ngspice runs on the machine: `modulator`
50.5 minutes, `modulator_lp` 57.8 minutes (user time as `time` printed it).

## Use

Two commands do all the set-up on a fresh machine:

- `make` builds the gm/ID tables, the d_cosim library and the logic bench, then runs the whole
  modulator at tt and prints its figures.
- `make test` is what CI runs: the logic and the measurement tests, then
  `signoff run signoff/shimra.toml`.

The project needs `signoff`, the sign-off command installed on this machine. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, which lists every row, block and planted fault not yet built or met,
with its reason. CI also needs ngspice 45 (with d_cosim and vlnggen), Icarus Verilog and
Verilator, which the machine provides, and installs numpy, pytest and matplotlib.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `shimra.spice`, the top level with the estimated wire loads |
| `bench/` | ngspice decks of every bench |
| `rtl/`, `tb/` | DWA logic, its d_cosim wrapper, and its self-checking bench |
| `analysis/` | err_pct measurement, start-up figure, gm/ID generator, ideal-loop study, tests |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/faults/` | planted faults, each a patch that signoff applies to a copy |
| `doc/` | ports, design review, design failures |
