.subckt dac_driver sel p2d hi hin lo lon vdd vss

* SELECT
* minimum inverter; it loads only the two low-side gates below
xsel_bar_n sel_bar sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsel_bar_p sel_bar sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HIGH REFERENCE
* hin drives a 12 um refp pfet, about 75 fF with the array's wiring; hi drives the 4 um refn gate
* of the n-side unit. Slow the turn-on edges (hin falling, hi rising) with weak L 0.5 devices, so
* that OTA1 follows the transfer: with 2 um at L 0.15 the DAC charge reached the summing node
* first and kicked v1 344 mV against a 0.8 V step (settle, tt). L 1 halved the kick again but
* took settling at ss_hot to 19.2 ns on the drawn array. Turn-off edges stay fast.
xhin_na hin sel hin_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhin_nb hin_mid p2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhin_pa hin sel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhin_pb hin p2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhi_n hi hin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhi_p hi hin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LOW REFERENCE
* the same NAND on sel_bar, the same slow turn-on; lo drives the 4 um refn nfet of the p-side unit
xlon_na lon sel_bar lon_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlon_nb lon_mid p2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlon_pa lon sel_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlon_pb lon p2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo_n lo lon vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlo_p lo lon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dac_driver
