.include spice/shimra.spice

* 4 clocks of reset, then the given number of sampling cycles; the sine has one period in 256
.param sample_period={2 * clock_period}
.param reset_time={(4 + reset_delay) * clock_period + 0.3 * clock_period}
.param stop_time={reset_time + cycles * sample_period}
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
* differential peak amplitude from a 50 ohm source on each side
vsinep sinep 0 sin(0.9 {amplitude / 2} {tone} 0 0 0)
vsinen sinen 0 sin(0.9 {-amplitude / 2} {tone} 0 0 0)
rsourcep sinep inp 50
rsourcen sinen inn 50

* CLOCK AND CONTROLS
vclock clock 0 pulse(0 {vdd} 0 200p 200p {clock_period / 2 - 200p} {clock_period})
rclock clock clk 50
vmode mode 0 {lowpower * vdd}
rmode mode lowpower 1k
vdwa dwa 0 {vdd}
rdwa dwa dwa_en 1k
vdither dither 0 {dither * vdd}
rdither dither dither_en 1k
vreset reset 0 pwl(0 0 {reset_time} 0 {reset_time + 200p} {vdd})
rreset reset rst_n 1k

xdut vdd 0 inp inn refp refn vcm ibias clk lowpower dwa_en dither_en rst_n code0 code1 code2 code3 clk_out shimra
ccode0 code0 0 50f
ccode1 code1 0 50f
ccode2 code2 0 50f
ccode3 code3 0 50f
cclock_out clk_out 0 100f
