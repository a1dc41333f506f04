.subckt ladder refp refn t0 t1 t2 t3 t4 t5 t6 t7 vss

* STRING
* About 36 uA from the references. The tap segments are equal units; the end sections set the
* span to the summer's gain, (2k - 7) x 0.1 V x g between t<k> and t<7-k>.
* Ends at 42.45 um for g = 0.127 (40-unit summer), set between ss_hot, whose gain is 3% higher,
* and ff_hot, 3% lower: 0.036 V worst over the corners (36.72 um for the 33-unit summer).
xtop refp t7 vss sky130_fd_pr__res_high_po w=1.41 l=42.45
xseg7 t7 t6 vss sky130_fd_pr__res_high_po w=2.85 l=1.91
xseg6 t6 t5 vss sky130_fd_pr__res_high_po w=2.85 l=1.91
xseg5 t5 t4 vss sky130_fd_pr__res_high_po w=2.85 l=1.91
xseg4 t4 t3 vss sky130_fd_pr__res_high_po w=2.85 l=1.91
xseg3 t3 t2 vss sky130_fd_pr__res_high_po w=2.85 l=1.91
xseg2 t2 t1 vss sky130_fd_pr__res_high_po w=2.85 l=1.91
xseg1 t1 t0 vss sky130_fd_pr__res_high_po w=2.85 l=1.91
xbottom t0 refn vss sky130_fd_pr__res_high_po w=1.41 l=42.45

* DECOUPLING
* Each tap feeds two latch gates. Its capacitance per gate was matched to the summing node's with
* the 33-unit summer, so that the kickback moves both input pairs of a latch alike; it was not
* resized for the 40-unit summer, whose thresholds were measured instead.
xdecouple7 t7 vss sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 m=2
xdecouple6 t6 vss sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 m=2
xdecouple5 t5 vss sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 m=2
xdecouple4 t4 vss sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 m=2
xdecouple3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 m=2
xdecouple2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 m=2
xdecouple1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 m=2
xdecouple0 t0 vss sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 m=2

.ends ladder
