quantizer thresholds in every rotation state, referred to the summer input

.include bench/quantizer.inc
.csparam supply={vdd}

* x holds for cycle m from 50m + 1 to 50(m + 1) ns; the control section writes it for each run
vx x 0 pwl(0 0)

.control
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(sump) v(sumn)
+ v(xcomparator0.refgatep) v(xcomparator0.refgaten) v(xcomparator1.refgatep) v(xcomparator1.refgaten)
+ v(xcomparator2.refgatep) v(xcomparator2.refgaten) v(xcomparator3.refgatep) v(xcomparator3.refgaten)
+ v(xcomparator4.refgatep) v(xcomparator4.refgaten) v(xcomparator5.refgatep) v(xcomparator5.refgaten)
+ v(xcomparator6.refgatep) v(xcomparator6.refgaten) v(xcomparator7.refgatep) v(xcomparator7.refgaten)
+ i(vsupplycomparators) i(vrefp)

* METHOD
* Cycle m strobes at 25 + 50m ns and its decisions are read at 50(m + 1) ns from the SR latches.
* A comparator decides against the difference of its two reference gates as they are cut from the
* matrix at the strobe, so its threshold moves with that difference divided by the summer's gain.
* Alone: the rotation held in state 0, comparator k on threshold k. Four runs of two lead-in
*   cycles and one cycle a comparator halve a +-64 mV window around each threshold to 8 mV, from
*   the decisions (with one lead-in cycle the first comparator read 60 mV high at ss_cold). A
*   threshold outside the window fails the 50 mV row, as it would with its own figure. The 8 mV
*   bracket leaves each threshold within 4 mV at the input (0.6 mV at the latch). Every
*   cycle also records the gate differences and the summing nodes at the strobe, for each
*   comparator's gate difference alone and for the summer's gain.
* Rotating: one run at speed from state 0, two lead-in cycles, then 32 cycles in a fixed-seed
*   random order of states, each state four times. Comparator k in state r holds threshold
*   j = (k + r) mod 8: its threshold there is its threshold alone plus the change of its gate
*   difference over the gain, read at every strobe; each pair (j, r) keeps its worst cycle.
*   Each cycle also tests one pair by its decision, at its threshold alone moved to threshold j,
*   plus or minus 20 mV in turn; a wrong decision is a miss.
setplot const
set rndseed=1
let alone_runs = 4
let window = 0.064
let alone_lead = 2
let rotating_lead = 2
let rotating_tests = 32
let margin = 0.02
let ideal = 0 * vector(8)
let alone_low = 0 * vector(8)
let alone_high = 0 * vector(8)
let gate_alone = 0 * vector(8)
let gate_count = 0
let fit_x = 0 * vector(alone_runs * 8)
let fit_y = 0 * vector(alone_runs * 8)
let fits = 0
let deviation = 0 * vector(64)
let samples = 0 * vector(64)
let misses = 0
let order = 0
let choice = 0
let cycles = 0
let levels = 0
let states = 0
let tested = 0
let source = 0
let line_source = 0
let line0 = 0
let line1 = 0
let line2 = 0
let line3 = 0
let line4 = 0
let line5 = 0
let line6 = 0
let line7 = 0
let stop_time = 0
let strobe_time = 0
let run = 0
let m = 0
let k = 0
let j = 0
let r = 0
let pair = 0
let swap = 0
let other = 0
let sign = 0
let level = 0
let decided = 0
let expected = 0
let previous = 0
let current = 0
let gate = 0
let shift = 0
let summed = 0
let gain = 0
let offset = 0
let comparator_ua = 0
let reference_ua = 0
while k lt 8
  let ideal[k] = (2 * k - 7) * 0.1
  let alone_low[k] = ideal[k] - window
  let alone_high[k] = ideal[k] + window
  let k = k + 1
end

* ALONE
alter @vrotation0[pwl] = [ 0 $&supply ]
alter @vrotation1[pwl] = [ 0 0 ]
alter @vrotation2[pwl] = [ 0 0 ]
alter @vrotation3[pwl] = [ 0 0 ]
alter @vrotation4[pwl] = [ 0 0 ]
alter @vrotation5[pwl] = [ 0 0 ]
alter @vrotation6[pwl] = [ 0 0 ]
alter @vrotation7[pwl] = [ 0 0 ]
while run lt alone_runs
  let cycles = alone_lead + 8
  let levels = 0 * vector(cycles)
  let m = alone_lead
  while m lt cycles
    let k = m - alone_lead
    let levels[m] = (alone_low[k] + alone_high[k]) / 2
    let m = m + 1
  end
  let levels[0] = levels[alone_lead]
  let source = 0 * vector(4 * cycles)
  let source[1] = levels[0]
  let m = 0
  while m lt cycles
    let source[4 * m + 2] = 50n * (m + 1)
    let source[4 * m + 3] = levels[m]
    if m lt cycles - 1
      let source[4 * m + 4] = 50n * (m + 1) + 1n
      let source[4 * m + 5] = levels[m + 1]
    end
    let m = m + 1
  end
  alter @vx[pwl] = [ $&source ]
  let stop_time = cycles * 50n + 5n
  tran 50n $&stop_time
  let m = alone_lead
  while m lt cycles
    let k = m - alone_lead
    let strobe_time = 24.9n + 50n * m
    meas tran summed_p find v(sump) at=$&strobe_time
    meas tran summed_n find v(sumn) at=$&strobe_time
    let fit_x[fits] = levels[m]
    let fit_y[fits] = summed_p - summed_n
    let fits = fits + 1
    foreach line 0 1 2 3 4 5 6 7
      meas tran gate_p find v(xcomparator{$line}.refgatep) at=$&strobe_time
      meas tran gate_n find v(xcomparator{$line}.refgaten) at=$&strobe_time
      let gate_alone[$line] = gate_alone[$line] + gate_p - gate_n
    end
    let gate_count = gate_count + 1
    let m = m + 1
  end
  linearize v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
  let m = alone_lead
  while m lt cycles
    let k = m - alone_lead
    foreach line 0 1 2 3 4 5 6 7
      if k eq $line
        let decided = v(out$line)[m + 1] gt supply / 2
      end
    end
    if decided
      let alone_high[k] = levels[m]
    else
      let alone_low[k] = levels[m]
    end
    let m = m + 1
  end
  let run = run + 1
  setplot const
end
let alone_error = (alone_low + alone_high) / 2 - ideal
let alone_out = (alone_low le ideal - window + 1e-6) + (alone_high ge ideal + window - 1e-6)
let gate_alone = gate_alone / gate_count
* summer gain, least squares over every alone cycle
let gain = (mean(fit_x * fit_y) - mean(fit_x) * mean(fit_y)) / (mean(fit_x * fit_x) - mean(fit_x) ^ 2)

* ROTATING
* states: a fixed-seed shuffle of four copies of 0 to 7; the pair tested by decision in each cycle
* takes the thresholds of its state in a fixed-seed shuffled order
let cycles = rotating_lead + rotating_tests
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
let states = 0 * vector(cycles)
let levels = 0 * vector(cycles)
let tested = 0 * vector(cycles) - 1
let seen = 0 * vector(8)
let m = rotating_lead
while m lt cycles
  let r = order[m - rotating_lead]
  let j = choice[8 * r + seen[r]]
  let seen[r] = seen[r] + 1
  let k = j - r - 8 * floor((j - r) / 8)
  let sign = 2 * (m - 2 * floor(m / 2)) - 1
  let states[m] = r
  let tested[m] = 8 * j + r
  let levels[m] = ideal[j] + alone_error[k] + sign * margin
  let m = m + 1
end
let levels[0] = levels[rotating_lead]
let levels[1] = levels[rotating_lead]
* Each line moves 4 ns after a strobe rises, as the logic moves it, so the state that the strobe of
* cycle m sees is loaded at 29 + 50(m - 1) ns.
foreach line 0 1 2 3 4 5 6 7
  let line_source = 0 * vector(4 * cycles - 2)
  let line_source[1] = supply * ($line eq 0)
  let m = 1
  while m lt cycles
    let previous = line_source[4 * m - 3]
    let current = supply * (states[m] eq $line)
    let line_source[4 * m - 2] = 29n + 50n * (m - 1)
    let line_source[4 * m - 1] = previous
    let line_source[4 * m] = 29.2n + 50n * (m - 1)
    let line_source[4 * m + 1] = current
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
let source = 0 * vector(4 * cycles)
let source[1] = levels[0]
let m = 0
while m lt cycles
  let source[4 * m + 2] = 50n * (m + 1)
  let source[4 * m + 3] = levels[m]
  if m lt cycles - 1
    let source[4 * m + 4] = 50n * (m + 1) + 1n
    let source[4 * m + 5] = levels[m + 1]
  end
  let m = m + 1
end
alter @vx[pwl] = [ $&source ]
let stop_time = cycles * 50n + 5n
tran 50n $&stop_time
meas tran comparator_supply avg i(vsupplycomparators) from=100n to=$&stop_time
meas tran reference_supply avg i(vrefp) from=100n to=$&stop_time
let comparator_ua = -1e6 * comparator_supply
let reference_ua = -1e6 * reference_supply
let m = rotating_lead
while m lt cycles
  let r = states[m]
  let strobe_time = 24.9n + 50n * m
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
  let m = m + 1
end
linearize v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
let m = rotating_lead
while m lt cycles
  let pair = tested[m]
  let j = floor(pair / 8)
  let r = pair - 8 * j
  let k = j - r - 8 * floor((j - r) / 8)
  let expected = levels[m] gt ideal[j] + alone_error[k]
  foreach line 0 1 2 3 4 5 6 7
    if k eq $line
      let decided = v(out$line)[m + 1] gt supply / 2
    end
  end
  if decided ne expected
    let misses = misses + 1
  end
  let m = m + 1
end
setplot const

* FIGURES
* Errors against (2j - 7) x 0.1 V. A comparator whose decisions leave its window has no measured
* threshold, and counts as 1 V.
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
