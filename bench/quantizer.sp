quantizer thresholds referred to the summer input

.include spice/summer.spice
.include spice/ladder.spice
.include spice/comparator.spice

* INPUT STAIRCASE
* Cycle k holds x for 5 + 50k to 55 + 50k ns, with 1 ns edges. Two cycles at -0.8 V, then for
* each threshold j a window of 31 steps of 4 mV from 60 mV below its ideal value (2j - 7) x 0.1 V,
* then +0.8 V, so every output rises once.
.param steps=31 step=0.004 start=-0.06
.func xvalue(k) {k < 2 ? -0.8 : (k >= 2 + 8 * steps ? 0.8 :
+ (2 * floor((k - 2) / steps) - 7) * 0.1 + start + ((k - 2) - steps * floor((k - 2) / steps)) * step)}
.func cycle(t) {(t - 5n) / 50n}
.func ramp(t) {min(1, (cycle(t) - floor(cycle(t))) * 50)}
bx x 0 v = xvalue(floor(cycle(time)) - 1) + (xvalue(floor(cycle(time))) - xvalue(floor(cycle(time)) - 1)) * ramp(time)

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vsupplycomparators vddcomparators 0 {vdd}
vrefp refp_source 0 1.3
rrefp refp_source refp 10
crefp refp 0 1n
vrefn refn_source 0 0.5
rrefn refn_source refn 10
crefn refn 0 1n
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 10
cvcm vcm 0 1n

* SIGNAL SOURCES
* x from a 50 ohm source, loaded by the DAC array that samples it in phase 1; v1 and v2 held at
* vcm through 200 ohm, with the capacitance that the integrators put on the OTA outputs. Dither off.
bxp xp_source 0 v = 0.9 + v(x) / 2
bxn xn_source 0 v = 0.9 - v(x) / 2
rxp xp_source xp 50
rxn xn_source xn 50
cdacp xp 0 1p
cdacn xn 0 1p
vv1 v1_source 0 0.9
rv1p v1_source v1p 200
rv1n v1_source v1n 200
rv2p v1_source v2p 200
rv2n v1_source v2n 200
cota1p v1p 0 1p
cota1n v1n 0 1p
cota2p v2p 0 0.5p
cota2n v2n 0 0.5p
vdither dither 0 0

* BENCH CLOCKS AND BOOTSTRAP STAND-IN
* Replace with phase_gen and bootstrap. Phase 1 of cycle k starts at 25 + 50k ns: p1d 26 to 50,
* strobe 37.5 to 49.5, p2 50.5 to 74, p2d 51 to 74.5; 150 ps edges through 50 ohm. The gates
* follow their input plus vdd during p1d.
vp1d p1d_source 0 pulse(0 {vdd} 25.85n 150p 150p 23.85n 50n)
vp1db p1db_source 0 pulse({vdd} 0 25.85n 150p 150p 23.85n 50n)
vp2 p2_source 0 pulse({vdd} 0 23.85n 150p 150p 26.35n 50n)
vp2b p2b_source 0 pulse(0 {vdd} 23.85n 150p 150p 26.35n 50n)
vp2d p2d_source 0 pulse({vdd} 0 24.35n 150p 150p 26.35n 50n)
vp2db p2db_source 0 pulse(0 {vdd} 24.35n 150p 150p 26.35n 50n)
vstrobe strobe_source 0 pulse(0 {vdd} 37.5n 150p 150p 11.7n 50n)
rp1d p1d_source p1d 50
rp1db p1db_source p1db 50
rp2 p2_source p2 50
rp2b p2b_source p2b 50
rp2d p2d_source p2d 50
rp2db p2db_source p2db 50
rstrobe strobe_source strobe 50
bgatep gatep_source 0 v = (v(xp) + {vdd}) * v(p1d_source) / {vdd}
bgaten gaten_source 0 v = (v(xn) + {vdd}) * v(p1d_source) / {vdd}
rgatep gatep_source gatep 50
rgaten gaten_source gaten 50

* QUANTIZER
xsummer xp xn gatep gaten v1p v1n v2p v2n vcm refp refn sump sumn p1d p1db p2 p2b p2d p2db
+ dither dither dither dither vdd 0 summer
xladder refp refn t0 t1 t2 t3 t4 t5 t6 t7 0 ladder
xcomparator0 sump sumn t0 t7 strobe out0 outb0 vddcomparators 0 comparator
xcomparator1 sump sumn t1 t6 strobe out1 outb1 vddcomparators 0 comparator
xcomparator2 sump sumn t2 t5 strobe out2 outb2 vddcomparators 0 comparator
xcomparator3 sump sumn t3 t4 strobe out3 outb3 vddcomparators 0 comparator
xcomparator4 sump sumn t4 t3 strobe out4 outb4 vddcomparators 0 comparator
xcomparator5 sump sumn t5 t2 strobe out5 outb5 vddcomparators 0 comparator
xcomparator6 sump sumn t6 t1 strobe out6 outb6 vddcomparators 0 comparator
xcomparator7 sump sumn t7 t0 strobe out7 outb7 vddcomparators 0 comparator

* ESTIMATED WIRE LOADS
* Summing nodes run past eight latches, the taps and the strobe line across them.
cwiresump sump 0 30f
cwiresumn sumn 0 30f
cwiret0 t0 0 10f
cwiret1 t1 0 10f
cwiret2 t2 0 10f
cwiret3 t3 0 10f
cwiret4 t4 0 10f
cwiret5 t5 0 10f
cwiret6 t6 0 10f
cwiret7 t7 0 10f
cwirestrobe strobe 0 50f

* LOGIC LOAD
* Each output drives two logic inputs and 10 fF of wire.
.subckt logic_load in vdd vss
xn1 y1 in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp1 y1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 y2 in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2 y2 in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire in vss 10f
.ends logic_load
xload0 out0 vdd 0 logic_load
xload1 out1 vdd 0 logic_load
xload2 out2 vdd 0 logic_load
xload3 out3 vdd 0 logic_load
xload4 out4 vdd 0 logic_load
xload5 out5 vdd 0 logic_load
xload6 out6 vdd 0 logic_load
xload7 out7 vdd 0 logic_load
xloadb0 outb0 vdd 0 logic_load
xloadb1 outb1 vdd 0 logic_load
xloadb2 outb2 vdd 0 logic_load
xloadb3 outb3 vdd 0 logic_load
xloadb4 outb4 vdd 0 logic_load
xloadb5 outb5 vdd 0 logic_load
xloadb6 outb6 vdd 0 logic_load
xloadb7 outb7 vdd 0 logic_load

.control
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(sump) v(sumn) v(x)
+ i(vsupplycomparators) i(vsupply) i(vrefp)
tran 0.1n 12.63u 0 0.47n

* THRESHOLDS
* Output k first rises in the cycle whose x is just above its threshold; the threshold is taken
* half a step below. The last rise is read too, so that an output that toggles counts against
* the error. The staircase constants repeat the parameters above.
let steps = 31
let step = 0.004
let start = -0.06
set worst = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran first_$k when v(out$k)=0.9 rise=1 from=110n
  meas tran last_$k when v(out$k)=0.9 rise=last from=110n
  let ideal = (2 * $k - 7) * 0.1
  let rises = vector(2)
  let rises[0] = first_$k
  let rises[1] = last_$k
  let index = floor((rises - 25n) / 50n) - 2
  let window = floor(index / steps)
  let level = (2 * window - 7) * 0.1 + start + (index - steps * window) * step
  let threshold = level - step / 2
  if index[0] >= 8 * steps
    let threshold[0] = 0.8
  end
  if index[1] >= 8 * steps
    let threshold[1] = 0.8
  end
  let error = vecmax(abs(threshold - ideal))
  if error > $worst
    set worst = "$&error"
  end
  let reported = threshold[0]
  echo thr{$k}_v = $&reported
end
echo "thr_error_v = $worst"

* GAIN AND CURRENTS
meas tran low_p find v(sump) at=87.4n
meas tran low_n find v(sumn) at=87.4n
meas tran high_p find v(sump) at=12.5874u
meas tran high_n find v(sumn) at=12.5874u
let gain = (high_p - high_n - low_p + low_n) / 1.6
echo "summer_gain = $&gain"
meas tran comparators_supply avg i(vsupplycomparators) from=1u to=2u
meas tran summer_supply avg i(vsupply) from=1u to=2u
meas tran reference_supply avg i(vrefp) from=1u to=2u
let comparators_ua = -comparators_supply * 1e6
let summer_ua = -summer_supply * 1e6
let reference_ua = -reference_supply * 1e6
echo "comparator_current_ua = $&comparators_ua"
echo "summer_current_ua = $&summer_ua"
echo "ladder_current_ua = $&reference_ua"
.endc

.end
