comparator offset, input capacitance and decision time in the quantizer

.include spice/summer.spice
.include spice/ladder.spice
.include spice/comparator.spice

* Comparator 4 is measured in place: summer, ladder and all eight latches as in the quantizer.
* Each trial runs two cycles. The second holds x = xtrial; the first holds xfirst, on the other
* side of the threshold, so that the latch and the SR latch start from a known decision.
.param xtrial=0.1 xfirst=-0.1

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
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
vxp xp_source 0 pwl(0 {0.9 + xfirst / 2} 55n {0.9 + xfirst / 2} 56n {0.9 + xtrial / 2})
vxn xn_source 0 pwl(0 {0.9 - xfirst / 2} 55n {0.9 - xfirst / 2} 56n {0.9 - xtrial / 2})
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
* inp of comparator 4 is reached through a 0 V source that reads its charge, and 10 ohm of
* wire; without the resistor the source's current stalled the time step at pulse corners.
xsummer xp xn gatep gaten v1p v1n v2p v2n vcm refp refn sump sumn p1d p1db p2 p2b p2d p2db
+ dither dither dither dither vdd 0 summer
xladder refp refn t0 t1 t2 t3 t4 t5 t6 t7 0 ladder
vcurrent sump sense 0
rsense sense inp4 10
xcomparator4 inp4 sumn t4 t3 strobe out outb vdd 0 comparator
xcomparator0 sump sumn t0 t7 strobe out0 outb0 vdd 0 comparator
xcomparator1 sump sumn t1 t6 strobe out1 outb1 vdd 0 comparator
xcomparator2 sump sumn t2 t5 strobe out2 outb2 vdd 0 comparator
xcomparator3 sump sumn t3 t4 strobe out3 outb3 vdd 0 comparator
xcomparator5 sump sumn t5 t2 strobe out5 outb5 vdd 0 comparator
xcomparator6 sump sumn t6 t1 strobe out6 outb6 vdd 0 comparator
xcomparator7 sump sumn t7 t0 strobe out7 outb7 vdd 0 comparator

* ESTIMATED WIRE LOADS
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
xload out vdd 0 logic_load
xloadb outb vdd 0 logic_load
xload0 out0 vdd 0 logic_load
xloadb0 outb0 vdd 0 logic_load
xload1 out1 vdd 0 logic_load
xloadb1 outb1 vdd 0 logic_load
xload2 out2 vdd 0 logic_load
xloadb2 outb2 vdd 0 logic_load
xload3 out3 vdd 0 logic_load
xloadb3 outb3 vdd 0 logic_load
xload5 out5 vdd 0 logic_load
xloadb5 outb5 vdd 0 logic_load
xload6 out6 vdd 0 logic_load
xloadb6 outb6 vdd 0 logic_load
xload7 out7 vdd 0 logic_load
xloadb7 outb7 vdd 0 logic_load

.control
save v(out) v(outb) v(sump) v(sumn) v(inp4) v(t4) v(t3) v(strobe) i(vcurrent)

* TRIP POINT
* Bisection on x with the previous decision low, then again over a narrow bracket with the
* previous decision high. Values that outlive a tran are kept in variables, since each tran
* opens a new plot. The odd maximum step keeps ngspice off the pulse corners.
set trips = ( )
set low = 0
set high = 0.2
set steps = 12
foreach first -0.2 0.2
  set iteration = 0
  while $iteration < $steps
    let trial = ($low + $high) / 2
    let before = trial + $first
    alterparam xtrial = $&trial
    alterparam xfirst = $&before
    reset
    tran 50p 100n 0 0.19n
    meas tran decided find v(out) at=99n
    if decided > 0.9
      set high = "$&trial"
    else
      set low = "$&trial"
    end
    let next = $iteration + 1
    set iteration = "$&next"
  end
  let middle = ($low + $high) / 2
  let below = middle - 0.02
  let above = middle + 0.02
  set trips = ( $trips "$&middle" )
  set low = "$&below"
  set high = "$&above"
  set steps = 9
end

* LATCH-REFERRED OFFSET
* At the trip point, the summing nodes against the taps just before the strobe.
let trip = ($trips[1] + $trips[2]) / 2
let before = trip - 0.2
set trip = "$&trip"
alterparam xtrial = $&trip
alterparam xfirst = $&before
reset
tran 50p 100n 0 0.19n
meas tran latchp find v(sump) at=87.4n
meas tran latchn find v(sumn) at=87.4n
meas tran tapp find v(t4) at=87.4n
meas tran tapn find v(t3) at=87.4n
let gain = (latchp - latchn) / $trip
let offset = (latchp - latchn - tapp + tapn) * 1000
let hysteresis = ($trips[2] - $trips[1]) * gain * 1000
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
set gain = "$&gain"

* INPUT CAPACITANCE
* Charge into inp over its swing from the reset level while the summer forms x = 0.6 V.
alterparam xtrial = 0.6
alterparam xfirst = -0.6
reset
tran 10p 100n 0 30p
meas tran charge integ i(vcurrent) from=75.5n to=87.4n
meas tran inpstart find v(inp4) at=75.5n
meas tran inpend find v(inp4) at=87.4n
let cin = charge / (inpend - inpstart) * 1e15
echo "cin_ff = $&cin"

* DECISION TIME
* 1 mV beyond the trip point at the latch, both signs; from the strobe edge to the output edge.
set decision = 0
foreach sign 1 -1
  let overdrive = $trip + $sign * 0.001 / $gain
  let before = overdrive - $sign * 0.2
  alterparam xtrial = $&overdrive
  alterparam xfirst = $&before
  reset
  tran 10p 100n 0 30p
  meas tran decided find v(out) at=99n
  meas tran strobe_edge when v(strobe)=0.9 rise=2
  let delay = 100
  if $sign > 0
    if decided > 0.9
      meas tran out_edge when v(out)=0.9 rise=1 from=87n
      let delay = (out_edge - strobe_edge) * 1e9
    end
  else
    if decided < 0.9
      meas tran outb_edge when v(outb)=0.9 rise=1 from=87n
      let delay = (outb_edge - strobe_edge) * 1e9
    end
  end
  if delay > $decision
    set decision = "$&delay"
  end
end
echo "decision_ns = $decision"
.endc

.end
