comparator offset, input capacitance and decision time in the quantizer

.include bench/quantizer.inc

* Comparator 4 is measured in place, the rotation held in state 0, so on thresholds t4 and t3.
* Each trial runs two cycles. The second holds x = xtrial; the first holds xfirst, on the other
* side of the threshold, so that the latch and the SR latch start from a known decision.
.param xtrial=0.1 xfirst=-0.1

* Cycle 0 holds xfirst and cycle 1 xtrial; cycle 1's strobe rises at 75 ns.
vx x 0 pwl(0 {xfirst} 50n {xfirst} 51n {xtrial})

.control
save v(out4) v(outb4) v(sump) v(sumn) v(inp4) v(t4) v(t3) v(strobe) i(vcurrent)

* TRIP POINT
* Bisection on x with the previous decision low, then again over a narrow bracket with the
* previous decision high. Values that outlive a tran are kept in variables, since each tran
* opens a new plot. The odd maximum step keeps ngspice off the pulse corners. Seven steps over
* 0.2 V and five over 40 mV leave each trip point within 0.78 and 0.63 mV at the input, 0.11 mV
* at the latch against the 1.67 mV sigma limit. The decision is read at 86 ns, 11 ns after the
* strobe rises and before it falls.
set trips = ( )
set low = 0
set high = 0.2
set steps = 7
foreach first -0.2 0.2
  set iteration = 0
  while $iteration < $steps
    let trial = ($low + $high) / 2
    let before = trial + $first
    alterparam xtrial = $&trial
    alterparam xfirst = $&before
    reset
    tran 50p 87n 0 0.49n
    meas tran decided find v(out4) at=86n
    if decided gt 0.9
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
  set steps = 5
end

* LATCH-REFERRED OFFSET
* At the trip point, the summing nodes against the taps just before the strobe.
let trip = ($trips[1] + $trips[2]) / 2
let before = trip - 0.2
set trip = "$&trip"
alterparam xtrial = $&trip
alterparam xfirst = $&before
reset
tran 50p 75n 0 0.49n
meas tran latchp find v(sump) at=74.9n
meas tran latchn find v(sumn) at=74.9n
meas tran tapp find v(t4) at=74.9n
meas tran tapn find v(t3) at=74.9n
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
tran 50p 75n 0 0.49n
meas tran charge integ i(vcurrent) from=63n to=74.9n
meas tran inpstart find v(inp4) at=63n
meas tran inpend find v(inp4) at=74.9n
let cin = charge / (inpend - inpstart) * 1e15
echo "cin_ff = $&cin"

* DECISION TIME
* 1 mV beyond the trip point at the latch, both signs; from the strobe edge to the output edge.
* The steps at the latch's edges are set by the truncation error, not by the maximum step.
set decision = 0
foreach sign 1 -1
  let overdrive = $trip + $sign * 0.001 / $gain
  let before = overdrive - $sign * 0.2
  alterparam xtrial = $&overdrive
  alterparam xfirst = $&before
  reset
  tran 10p 87n 0 0.49n
  meas tran decided find v(out4) at=86n
  meas tran strobe_edge when v(strobe)=0.9 rise=2
  let delay = 100
  if $sign > 0
    if decided gt 0.9
      meas tran out_edge when v(out4)=0.9 rise=1 from=74n
      let delay = (out_edge - strobe_edge) * 1e9
    end
  else
    if decided lt 0.9
      meas tran outb_edge when v(outb4)=0.9 rise=1 from=74n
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
