.include spice/shimra.spice

* 4 clocks of reset, 64 lead-in and 256 measured cycles, one sine period over the measured ones
.param sample_period={2 * clock_period}
.param reset_time={(4 + reset_delay) * clock_period + 0.3 * clock_period}
.param stop_time={reset_time + 323 * sample_period}
.param tone={1 / (256 * sample_period)}
.csparam sample_period={sample_period}
.csparam reset_time={reset_time}
.csparam stop_time={stop_time}

* SUPPLY AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vref_high ref_high 0 1.3
vref_low ref_low 0 0.5
vref_mid ref_mid 0 0.9
rrefp ref_high refp 10
rrefn ref_low refn 10
rvcm ref_mid vcm 10
crefp refp 0 1n
crefn refn 0 1n
cvcm vcm 0 1n
ibias vdd ibias 10u

* INPUT
* -6 dBFS: 0.4 V differential peak from a 50 ohm source on each side
vsinep sinep 0 sin(0.9 0.2 {tone} 0 0 0)
vsinen sinen 0 sin(0.9 -0.2 {tone} 0 0 0)
rsourcep sinep inp 50
rsourcen sinen inn 50

* CLOCK AND CONTROLS
vclock clock 0 pulse(0 {vdd} 0 200p 200p {clock_period / 2 - 200p} {clock_period})
rclock clock clk 50
vmode mode 0 {lowpower * vdd}
rmode mode lowpower 1k
vdwa dwa 0 {vdd}
rdwa dwa dwa_en 1k
vdither dither 0 0
rdither dither dither_en 1k
vreset reset 0 pwl(0 0 {reset_time} 0 {reset_time + 200p} {vdd})
rreset reset rst_n 1k

xdut vdd 0 inp inn refp refn vcm ibias clk lowpower dwa_en dither_en rst_n code0 code1 code2 code3 clk_out shimra
ccode0 code0 0 50f
ccode1 code1 0 50f
ccode2 code2 0 50f
ccode3 code3 0 50f
cclock_out clk_out 0 100f

.control
set num_threads=1
save v(clk_out) v(rst_n) v(code0) v(code1) v(code2) v(code3) v(sinep) v(sinen) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) i(vsupply)
tran 1n $&stop_time
let input = v(sinep) - v(sinen)
let v1 = v(xdut.o1p) - v(xdut.o1n)
let v2 = v(xdut.o2p) - v(xdut.o2n)
set wr_singlescale
set wr_vecnames
wrdata modulator.txt v(clk_out) v(rst_n) v(code0) v(code1) v(code2) v(code3) input v1 v2
let measure_start = reset_time + 64 * sample_period
meas tran supply_current avg i(vsupply) from=$&measure_start to=$&stop_time
let idd_ma = -1000 * supply_current
echo "idd_ma = $&idd_ma"
.endc
