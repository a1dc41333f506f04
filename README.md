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

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), holds every row at every corner with the
run that made it. In short, from run @@RUN@@:

@@SUMMARY@@

![Decimated output against the input, and both integrators, fast mode at tt](doc/modulator_tt.png)

`doc/modulator_tt.png` is written by `analysis/plot_modulator.py` from a tt record of the
whole circuit.

## Layout

![DAC array](doc/dac_array.png)

`layout/dac_array.py` draws the sixteen units in a common-centroid 6 x 6 grid with a ring of
tied dummies, each unit's switches beside it, and the p and n columns as mirror images, so that
every coupling to the phase lines, the gate lines and the top plates is the same on both sides
(p/n differences under 0.05 fF on the top plates and summing nodes, extracted). The array is
184.9 x 87.5 um, 16,179 um^2 (bounding box of the GDS); the rest of the circuit is not drawn.

## Simulation time

@@SIMTIME@@

## Use

Two commands do all the set-up on a fresh machine:

- `make` installs the Python packages (`requirements.txt`), builds the gm/ID tables, the d_cosim
  library, the logic bench and the array's GDS, then runs the whole modulator at tt. The builds
  take about a minute; the modulator prints its figures only when it ends, after about 40 CPU
  minutes here (up to two hours on a machine three times slower, within its 120-minute time-out).
- `make test` is what CI runs: the packages, the builds, the logic and measurement tests, then
  `signoff run` on every configuration in `signoff/` (`dac_array.toml`, then `shimra.toml`).

Other targets: `make layout` (GDS under `build/layout/` and `doc/dac_array.png`), `make model`
(the model's Verilator build), `make plot` (`doc/modulator_tt.png` from the record of
`make modulator`), `make settle-plot` (`doc/settle_tt.png`), `make records` (the model's long
records and their plots, outside CI, about 3 CPU minutes, `doc/model_records.rst`), `make
results` (`doc/results.rst` from a whole signoff run's values), `make crossed` (the crossed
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
