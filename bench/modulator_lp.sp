* Shimra whole modulator, low-power mode, -6 dBFS sine
.param lowpower=1 clock_period=100n reset_delay=0 amplitude=0.4 dither=0
.include bench/modulator.inc
.end
