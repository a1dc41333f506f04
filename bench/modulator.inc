* 32 warm-up and 256 measured cycles, one sine period over the measured ones
.param cycles=291
* Loosen reltol for these runs alone: at tt, 2e-3 read err_pct 0.227% and 1.356 mA against 0.263%
* and 1.356 mA at the default, in 22% less CPU time. Block benches keep the default.
.options reltol=2e-3
* Largest step a 25th of the clock period: 1 ns in fast mode, as before, and 4 ns in low power,
* whose long quiet phases took most of its points (at tt in whole CI runs, 37 minutes in run ci2
* against 55 in run ci; err_pct 0.154% against 0.111%, the same supply current).
.param max_step={clock_period / 25}
.csparam max_step={max_step}
.include bench/whole.inc

.control
set num_threads=1
save v(clk_out) v(rst_n) v(code0) v(code1) v(code2) v(code3) v(sinep) v(sinen) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) i(vsupply) v(xdut.p2d) v(xdut.hin0) v(xdut.hin1) v(xdut.hin2) v(xdut.hin3) v(xdut.hin4) v(xdut.hin5) v(xdut.hin6) v(xdut.hin7)
tran 1n $&stop_time 0 $&max_step
let input = v(sinep) - v(sinen)
let v1 = v(xdut.o1p) - v(xdut.o1n)
let v2 = v(xdut.o2p) - v(xdut.o2n)
set wr_singlescale
set wr_vecnames
wrdata modulator.txt v(clk_out) v(rst_n) v(code0) v(code1) v(code2) v(code3) input v1 v2 v(xdut.p2d) v(xdut.hin0) v(xdut.hin1) v(xdut.hin2) v(xdut.hin3) v(xdut.hin4) v(xdut.hin5) v(xdut.hin6) v(xdut.hin7)
let measure_start = reset_time + 32 * sample_period
meas tran supply_current avg i(vsupply) from=$&measure_start to=$&stop_time
let idd_ma = -1000 * supply_current
echo "idd_ma = $&idd_ma"
.endc
