* Shimra integrators at reset release, input at mid-scale
.param lowpower=0
.param clock_period={25n + 75n * lowpower}
* The readings fall at the first clk_out fall after release, about 1.7 clock periods in; the run
* stops 1.3 periods later.
.param reset_delay=0 amplitude=0 dither=0 cycles=1.5
.include bench/whole.inc

.control
set num_threads=1
save v(clk_out) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
tran 0.1n $&stop_time
let v1 = v(xdut.o1p) - v(xdut.o1n)
let v2 = v(xdut.o2p) - v(xdut.o2n)
* end of the first phase 1 after release: what the loop carries into its first transfer
meas tran v1_release find v1 when v(clk_out)=0.9 fall=1 td=$&reset_time
meas tran v2_release find v2 when v(clk_out)=0.9 fall=1 td=$&reset_time
let v1_release_mv = 1000 * abs(v1_release)
let v2_release_mv = 1000 * abs(v2_release)
echo "v1_release_mv = $&v1_release_mv"
echo "v2_release_mv = $&v2_release_mv"
.endc
.end
