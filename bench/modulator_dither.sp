* Shimra whole modulator, fast mode, -6 dBFS sine, dither on
.param lowpower=0 clock_period=25n reset_delay=0 amplitude=0.4 dither=1
.include bench/modulator.inc
.end
