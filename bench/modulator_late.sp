* Shimra whole modulator, fast mode, -6 dBFS sine, rst_n released one clock period late
.param lowpower=0 clock_period=25n reset_delay=1 amplitude=0.4 dither=0
.include bench/modulator.inc
.end
