* Shimra whole modulator, low-power mode, -6 dBFS sine
.param lowpower=1 clock_period=100n
.include bench/modulator.inc
.end
