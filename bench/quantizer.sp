quantizer thresholds in every rotation state, referred to the summer input

.include bench/quantizer.inc
.csparam supply={vdd}

* x holds for cycle m from 50m + 1 to 50(m + 1) ns; the control section writes it
vx x 0 pwl(0 0)

.control

* METHOD
* One transient from reset, stopped after each pass so that the control section can place the
* next. Cycle m strobes at 25 + 50m ns; its decisions are read 3 ns after the strobe rises.
* A comparator decides against the difference of its two reference gates as they are cut from the
* matrix at the strobe, so its threshold moves with that difference divided by the summer's gain.
* Warm-up: six cycles that no comparator's figure reads, since the ladder taps recover from reset
*   with a time constant of about 45 ns (at the first strobes 64, 21 and 6.7 mV low at the input);
*   the last two put comparator 0 5 mV below and 2 mV above its tap at the latch, for the slope of
*   its latch response (latchb - latcha, read when the larger reaches 0.1 V).
* Alone: the rotation held in state 0, comparator k on threshold k. Pass 1 puts x on threshold k;
*   pass 2 puts it across the trip estimated from pass 1's response. A threshold is taken only
*   between two cycles that decide apart, from the secant of their responses; where they decide
*   alike, up to two rounds of further cycles follow. A comparator never bracketed has no
*   threshold and counts as 1 V. Every cycle also records the gate differences and the summing
*   nodes 0.1 ns before the strobe rises, where the trip is read, and at 24.9 + 50m ns, for each
*   comparator's gate difference alone and for the summer's gain. The reference gates' sampling
*   switches already turn off as the strobe starts to rise: gate differences read 0.1 ns before
*   its midpoint are 0.45% wider than at 24.9 ns (tt).
* Rotating: 32 cycles at speed in a fixed-seed random order of states, each state four times,
*   the first in state 0 (the alone passes end in state 0). Comparator k in state r holds threshold
*   j = (k + r) mod 8: its threshold there is its threshold alone plus the change of its gate
*   difference over the gain, read at every strobe; each pair (j, r) keeps its worst cycle.
*   Each cycle also tests one pair by its decision, at its threshold alone moved to threshold j,
*   plus or minus 20 mV in turn; a wrong decision is a miss.
setplot const
set rndseed=1
let warm = 6
let most = 90
let rotating_tests = 32
let margin = 0.02
let clamp = 0.025
let push = 0.0003
let fraction = 0.3
let place_v = 0.1
let half = supply / 2
let ideal = 0 * vector(8)
let k = 0
while k lt 8
  let ideal[k] = (2 * k - 7) * 0.1
  let k = k + 1
end
let cycle_x = 0 * vector(most)
let cycle_comparator = 0 * vector(most)
let cycle_state = 0 * vector(most)
let cycle_latch = 0 * vector(most)
let cycle_summed = 0 * vector(most)
let cycle_gate = 0 * vector(most)
let cycle_excess = 0 * vector(most)
let cycle_response = 0 * vector(most)
let cycle_decision = 0 * vector(most)
let gate_alone = 0 * vector(8)
let gate_count = 0
let alone_error = 0 * vector(8)
let alone_out = 0 * vector(8)
let slope0 = 0 * vector(8)
let deviation = 0 * vector(64)
let samples = 0 * vector(64)
let tested = 0 * vector(most) - 1
let misses = 0
let measured = 0
let wait = 1n

* WARM-UP AND PASS 1
let cycle_x[0] = ideal[0]
let cycle_x[1] = ideal[0]
let cycle_x[2] = ideal[0]
let cycle_x[3] = ideal[0]
let cycle_x[4] = ideal[0] - 0.005 / 0.127
let cycle_x[5] = ideal[0] + 0.002 / 0.127
let k = 0
while k lt 8
  let cycle_x[warm + k] = ideal[k]
  let cycle_comparator[warm + k] = k
  let k = k + 1
end
let count = warm + 8
let stage = 0
let extra_round = 0
let open = 1
let running = 1
while running gt 0
  * SOURCES
  let points = 4 * count - 2
  let source = 0 * vector(points)
  let source[1] = cycle_x[0]
  let m = 0
  while m lt count - 1
    let source[4 * m + 2] = 50n * (m + 1)
    let source[4 * m + 3] = cycle_x[m]
    let source[4 * m + 4] = 50n * (m + 1) + 1n
    let source[4 * m + 5] = cycle_x[m + 1]
    let m = m + 1
  end
  alter @vx[pwl] = [ $&source ]
  let points = 4 * count + 2
  foreach line 0 1 2 3 4 5 6 7
    let line_source = 0 * vector(points)
    let line_source[1] = supply * (cycle_state[0] eq $line)
    let m = 1
    while m le count
      let line_source[4 * m - 2] = 29n + 50n * (m - 1)
      let line_source[4 * m - 1] = supply * (cycle_state[m - 1] eq $line)
      let line_source[4 * m] = 29.2n + 50n * (m - 1)
      let line_source[4 * m + 1] = supply * (cycle_state[m] eq $line)
      let m = m + 1
    end
    let line$line = line_source
  end
  alter @vrotation0[pwl] = [ $&line0 ]
  alter @vrotation1[pwl] = [ $&line1 ]
  alter @vrotation2[pwl] = [ $&line2 ]
  alter @vrotation3[pwl] = [ $&line3 ]
  alter @vrotation4[pwl] = [ $&line4 ]
  alter @vrotation5[pwl] = [ $&line5 ]
  alter @vrotation6[pwl] = [ $&line6 ]
  alter @vrotation7[pwl] = [ $&line7 ]
  let stop_time = 50n * (count - 1) + 30n
  * delete all clears the save list too, which the first transient would then ignore
  delete all
  save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(sump) v(sumn) v(strobe) v(xcomparator0.refgatep) v(xcomparator0.refgaten) v(xcomparator1.refgatep) v(xcomparator1.refgaten) v(xcomparator2.refgatep) v(xcomparator2.refgaten) v(xcomparator3.refgatep) v(xcomparator3.refgaten) v(xcomparator4.refgatep) v(xcomparator4.refgaten) v(xcomparator5.refgatep) v(xcomparator5.refgaten) v(xcomparator6.refgatep) v(xcomparator6.refgaten) v(xcomparator7.refgatep) v(xcomparator7.refgaten) v(xcomparator0.latcha) v(xcomparator0.latchb) v(xcomparator1.latcha) v(xcomparator1.latchb) v(xcomparator2.latcha) v(xcomparator2.latchb) v(xcomparator3.latcha) v(xcomparator3.latchb) v(xcomparator4.latcha) v(xcomparator4.latchb) v(xcomparator5.latcha) v(xcomparator5.latchb) v(xcomparator6.latcha) v(xcomparator6.latchb) v(xcomparator7.latcha) v(xcomparator7.latchb) i(vsupplycomparators) i(vrefp)
  stop when time > $&stop_time
  if stage eq 0
    let end_time = most * 50n + 5n
    tran 50n $&end_time
  else
    resume
  end
  if stage eq 3
    let running = 0
  end

  * READINGS
  if stage lt 3
    let latchdiff = v(sump) - v(sumn)
    foreach line 0 1 2 3 4 5 6 7
      let gatediff$line = v(xcomparator{$line}.refgatep) - v(xcomparator{$line}.refgaten)
      let latched$line = v(xcomparator{$line}.latchb) - v(xcomparator{$line}.latcha)
    end
    if stage eq 0
      let rise = warm - 1
      meas tran edge4 when v(strobe)=$&half rise=$&rise
      let rise = warm
      meas tran edge5 when v(strobe)=$&half rise=$&rise
      let magnitude = abs(latched0)
      meas tran cross4 when magnitude=$&place_v rise=1 from=$&edge4
      meas tran cross5 when magnitude=$&place_v rise=1 from=$&edge5
      let wait4 = cross4 - edge4
      let wait5 = cross5 - edge5
      let wait = (wait4 + wait5 - abs(wait4 - wait5)) / 2
    end
    let m = measured
    while m lt count
      let rise = m + 1
      meas tran edge when v(strobe)=$&half rise=$&rise
      let before = edge - 0.1n
      let read_at = edge + wait
      let decide = edge + 3n
      meas tran latch find latchdiff at=$&before
      foreach line 0 1 2 3 4 5 6 7
        if cycle_comparator[m] eq $line
          meas tran gate find gatediff$line at=$&before
          meas tran response find latched$line at=$&read_at
          meas tran level find v(out$line) at=$&decide
        end
      end
      let cycle_latch[m] = latch
      let cycle_gate[m] = gate
      let cycle_excess[m] = latch - gate
      let cycle_response[m] = response
      let cycle_decision[m] = level gt half
      if m ge warm
        let strobe_time = 24.9n + 50n * m
        meas tran summed find latchdiff at=$&strobe_time
        let cycle_summed[m] = summed
        foreach line 0 1 2 3 4 5 6 7
          meas tran gate find gatediff$line at=$&strobe_time
          let gate_alone[$line] = gate_alone[$line] + gate
        end
        let gate_count = gate_count + 1
      end
      let m = m + 1
    end
    let measured = count
  end

  * PASS 2 ACROSS THE TRIP ESTIMATED FROM PASS 1
  if stage eq 0
    let slope = abs((cycle_response[5] - cycle_response[4]) / (cycle_excess[5] - cycle_excess[4]))
    let gain_placed = (cycle_latch[5] - cycle_latch[4]) / (cycle_x[5] - cycle_x[4])
    let k = 0
    while k lt 8
      let m = warm + k
      let estimate = cycle_excess[m] - cycle_response[m] / slope
      let offset = estimate - cycle_excess[m]
      let offset = (offset + clamp - abs(offset - clamp)) / 2
      let offset = (offset - clamp + abs(offset + clamp)) / 2
      let estimate = cycle_excess[m] + offset
      let target = estimate + (1 - 2 * cycle_decision[m]) * (push + fraction * abs(offset))
      let cycle_x[m + 8] = cycle_x[m] + (target - cycle_excess[m]) / gain_placed
      let cycle_comparator[m + 8] = k
      let k = k + 1
    end
    let count = warm + 16
    let stage = 1
  else
    if stage eq 1
      * BRACKETS
      let seen_low = 0 * vector(8)
      let seen_high = 0 * vector(8)
      let below = 0 * vector(8) - 1
      let above = 0 * vector(8) + 1
      let low_cycle = 0 * vector(8)
      let high_cycle = 0 * vector(8)
      let last = 0 * vector(8)
      let previous = 0 * vector(8)
      let m = warm
      while m lt count
        let k = cycle_comparator[m]
        if cycle_decision[m]
          if cycle_excess[m] lt above[k]
            let above[k] = cycle_excess[m]
            let high_cycle[k] = m
          end
          let seen_high[k] = 1
        else
          if cycle_excess[m] gt below[k]
            let below[k] = cycle_excess[m]
            let low_cycle[k] = m
          end
          let seen_low[k] = 1
        end
        let previous[k] = last[k]
        let last[k] = m
        let m = m + 1
      end
      let open = 8 - 8 * mean(seen_low * seen_high)
      if open gt 0.5 and extra_round lt 2
        let k = 0
        while k lt 8
          if seen_low[k] * seen_high[k] eq 0
            let one = last[k]
            let two = previous[k]
            let own = (cycle_response[one] - cycle_response[two]) / (cycle_excess[one] - cycle_excess[two] + 1e-9)
            if own le 0
              let own = slope
            end
            let estimate = cycle_excess[one] - cycle_response[one] / own
            let offset = estimate - cycle_excess[one]
            let offset = (offset + clamp - abs(offset - clamp)) / 2
            let offset = (offset - clamp + abs(offset + clamp)) / 2
            let estimate = cycle_excess[one] + offset
            let stride = (push + fraction * abs(offset)) * 2 ^ (extra_round + 1)
            if seen_high[k]
              let target = (estimate + above[k] - abs(estimate - above[k])) / 2 - stride
            else
              let target = (estimate + below[k] + abs(estimate - below[k])) / 2 + stride
            end
            let cycle_x[count] = cycle_x[one] + (target - cycle_excess[one]) / gain_placed
            let cycle_comparator[count] = k
            let count = count + 1
          end
          let k = k + 1
        end
        let extra_round = extra_round + 1
      else
        * THRESHOLDS ALONE
        * Secant of the bracketing pair's responses; x at the trip from the pair's inputs.
        let k = 0
        while k lt 8
          if seen_low[k] * seen_high[k] eq 0
            let alone_out[k] = 1
          else
            let one = low_cycle[k]
            let two = high_cycle[k]
            let span = cycle_excess[two] - cycle_excess[one]
            let trip = cycle_excess[one] - cycle_response[one] * span / (cycle_response[two] - cycle_response[one] + 1e-12)
            * a secant root more than twice the bracket's span outside it is no threshold
            if abs(trip - cycle_excess[one] - span / 2) gt 2.5 * span
              let alone_out[k] = 1
            end
            let trip = (trip + cycle_excess[one] + abs(trip - cycle_excess[one])) / 2
            let trip = (trip + cycle_excess[two] - abs(trip - cycle_excess[two])) / 2
            let fraction_x = (trip - cycle_excess[one]) / (cycle_excess[two] - cycle_excess[one])
            let alone_error[k] = cycle_x[one] + fraction_x * (cycle_x[two] - cycle_x[one]) - ideal[k]
          end
          let k = k + 1
        end
        let gate_alone = gate_alone / gate_count
        * summer gain, least squares over every cycle after the warm-up
        let fit_x = 0 * vector(count - warm)
        let fit_y = 0 * vector(count - warm)
        let m = warm
        while m lt count
          let fit_x[m - warm] = cycle_x[m]
          let fit_y[m - warm] = cycle_summed[m]
          let m = m + 1
        end
        let gain = (mean(fit_x * fit_y) - mean(fit_x) * mean(fit_y)) / (mean(fit_x * fit_x) - mean(fit_x) ^ 2)

        * ROTATING
        * states: a fixed-seed shuffle of four copies of 0 to 7, with a state 0 brought to the
        * front; the pair tested by decision in each cycle takes the thresholds of its state in
        * a fixed-seed shuffled order
        let order = vector(rotating_tests)
        let order = order - 8 * floor(order / 8)
        let m = rotating_tests - 1
        while m gt 0
          let other = rnd(m + 1)
          let swap = order[m]
          let order[m] = order[other]
          let order[other] = swap
          let m = m - 1
        end
        let m = 0
        while order[m] ne 0
          let m = m + 1
        end
        let order[m] = order[0]
        let order[0] = 0
        let choice = vector(64)
        let choice = choice - 8 * floor(choice / 8)
        let r = 0
        while r lt 8
          let m = 7
          while m gt 0
            let other = rnd(m + 1)
            let swap = choice[8 * r + m]
            let choice[8 * r + m] = choice[8 * r + other]
            let choice[8 * r + other] = swap
            let m = m - 1
          end
          let r = r + 1
        end
        let first_rotating = count
        let seen = 0 * vector(8)
        let m = 0
        while m lt rotating_tests
          let r = order[m]
          let j = choice[8 * r + seen[r]]
          let seen[r] = seen[r] + 1
          let k = j - r - 8 * floor((j - r) / 8)
          let sign = 2 * (m - 2 * floor(m / 2)) - 1
          let cycle_state[count] = r
          let cycle_comparator[count] = k
          let tested[count] = 8 * j + r
          let cycle_x[count] = ideal[j] + alone_error[k] + sign * margin
          let count = count + 1
          let m = m + 1
        end
        let cycle_state[count] = cycle_state[count - 1]
        let stage = 3
      end
    end
  end
end

* ROTATING READINGS
let stop_time = 50n * (count - 1) + 25n
meas tran comparator_supply avg i(vsupplycomparators) from=100n to=$&stop_time
meas tran reference_supply avg i(vrefp) from=100n to=$&stop_time
let comparator_ua = -1e6 * comparator_supply
let reference_ua = -1e6 * reference_supply
let m = first_rotating
while m lt count
  let r = cycle_state[m]
  let rise = m + 1
  meas tran edge when v(strobe)=$&half rise=$&rise
  let strobe_time = 24.9n + 50n * m
  let decide = edge + 3n
  foreach line 0 1 2 3 4 5 6 7
    meas tran gate_p find v(xcomparator{$line}.refgatep) at=$&strobe_time
    meas tran gate_n find v(xcomparator{$line}.refgaten) at=$&strobe_time
    let k = $line
    let j = k + r - 8 * floor((k + r) / 8)
    let pair = 8 * j + r
    let shift = (gate_p - gate_n - gate_alone[k]) / gain - (ideal[j] - ideal[k])
    if abs(shift) ge abs(deviation[pair])
      let deviation[pair] = shift
    end
    let samples[pair] = samples[pair] + 1
  end
  let pair = tested[m]
  let j = floor(pair / 8)
  let r = pair - 8 * j
  let k = j - r - 8 * floor((j - r) / 8)
  let expected = cycle_x[m] gt ideal[j] + alone_error[k]
  foreach line 0 1 2 3 4 5 6 7
    if k eq $line
      meas tran level find v(out$line) at=$&decide
      let decided = level gt half
    end
  end
  if decided ne expected
    let misses = misses + 1
  end
  let m = m + 1
end

* FIGURES
* Errors against (2j - 7) x 0.1 V. A comparator never bracketed has no measured threshold, and
* counts as 1 V.
let pair_error = 0 * vector(64)
let pair = 0
while pair lt 64
  let j = floor(pair / 8)
  let r = pair - 8 * j
  let k = j - r - 8 * floor((j - r) / 8)
  let pair_error[pair] = abs(alone_error[k] + deviation[pair])
  if alone_out[k] gt 0
    let pair_error[pair] = 1
  end
  let pair = pair + 1
end
foreach line 0 1 2 3 4 5 6 7
  let level = ideal[$line] + alone_error[$line]
  echo "thr{$line}_v = $&level"
end
let thr_error_v = vecmax(pair_error)
let rotation_error_mv = 1000 * vecmax(abs(deviation))
let unsampled = 64 - mean(samples gt 0) * 64
echo "thr_error_v = $&thr_error_v"
echo "rotation_error_mv = $&rotation_error_mv"
echo "rotation_decision_misses = $&misses"
echo "unsampled_pairs = $&unsampled"
echo "summer_gain = $&gain"
echo "comparator_current_ua = $&comparator_ua"
echo "ladder_current_ua = $&reference_ua"
.endc

.end
