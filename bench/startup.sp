* Shimra start-up from a supply ramp with the clock running
.include spice/shimra.spice
.param lowpower=0
.param clock_period={25n * (1 + 3 * lowpower)}
.param ramp_time=1u
* 44 cycles: 28 to settle and the 16 that the post script needs after it
.param stop_time={ramp_time + 44 * 2 * clock_period}
.csparam stop_time={stop_time}
* reltol and largest step as in the whole-circuit runs: at tt 13.8 CPU minutes for both modes
* against 19.4, ready after 5 and 13 cycles against 5 and 12
.options reltol=2e-3
.param max_step={clock_period / 25}
.csparam max_step={max_step}

* SUPPLY AND REFERENCES
vsupply supply 0 pwl(0 0 {ramp_time} {vdd})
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

* INPUT AT MID-SCALE
vinput input 0 0.9
rsourcep input inp 50
rsourcen input inn 50

* CLOCK AND CONTROLS
* reset is released at the end of the ramp
vclock clock 0 pulse(0 {vdd} 0 200p 200p {clock_period / 2 - 200p} {clock_period})
rclock clock clk 50
vmode mode 0 {lowpower * vdd}
rmode mode lowpower 1k
vdwa dwa 0 {vdd}
rdwa dwa dwa_en 1k
vdither dither 0 0
rdither dither dither_en 1k
vreset reset 0 pwl(0 0 {ramp_time} 0 {ramp_time + 200p} {vdd})
rreset reset rst_n 1k

xdut vdd 0 inp inn refp refn vcm ibias clk lowpower dwa_en dither_en rst_n code0 code1 code2 code3 clk_out shimra
ccode0 code0 0 50f
ccode1 code1 0 50f
ccode2 code2 0 50f
ccode3 code3 0 50f
cclock_out clk_out 0 100f

.control
set num_threads=1
save v(vdd) v(clk_out) v(xdut.vcmi) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) i(vsupply)
tran 1n $&stop_time 0 $&max_step
let common1 = (v(xdut.o1p) + v(xdut.o1n)) / 2
let common2 = (v(xdut.o2p) + v(xdut.o2n)) / 2
let supply_current = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) v(clk_out) v(xdut.vcmi) common1 common2 supply_current
.endc
.end
