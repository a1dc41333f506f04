// Real-number model of the Shimra loop, one sampling cycle for each rising edge of clk.
module shimra_model (
    input  logic clk,
    input  logic rst_n,
    input  real  x,              // differential input sampled at the end of phase 1
    input  logic replay,         // take each cycle's code, v1 and v2 from a record
    input  logic [3:0] replay_code,
    input  real  replay_v1,
    input  real  replay_v2,
    output logic [3:0] code,     // y[n] during cycle n + 1, as the circuit registers it
    output real  v1,             // integrator outputs, differential
    output real  v2,
    output real  quantizer_input,  // of cycle n, in replay
    output real  interval_low,     // where the quantizer puts quantizer_input for y[n], in replay
    output real  interval_high
);

  localparam real FULL_SCALE = 0.8;
  localparam real STEP       = 0.2;
  localparam real OPEN       = 1.0e30;   // no threshold below code 0 or above code 8

  // PARAMETERS
  // Set by the runner from the block figures of the corner and sample before reset is released.
  real settle_time;                   // phase 2 less the non-overlap gaps
  real gain1, gain2;                  // OTA open-loop DC gain
  real ugb1, ugb2;                    // loop-gain unity frequency, phase-2 configuration
  real slew1, slew2;                  // differential output slew rate
  real out_max1, out_max2;            // differential output where the gain has halved
  real noise1, noise2;                // OTA input-referred rms noise per sample
  real ktc;                           // sampling noise referred to x, rms per sample
  real flicker_pole, flicker_step;    // in-band flicker excess referred to x
  real unit_cap [8];                  // unit capacitors, mean of both sides
  real c_int1, c_s2, c_int2;
  real c1, c2;                        // integrator gains, settled transfers
  real a1, a2;                        // summer weights relative to x
  real dither_amplitude;              // largest dither, in x units
  real tap_scale;                     // threshold spacing over nominal
  real threshold_error [8];           // error that stays with threshold j, referred to x
  real comparator_error [8];          // comparator k's offset referred to x
  real rotation_residual;             // share of a rotation move left at the next strobe
  logic [2:0] reset_pointer;          // DWA pointer at reset, 0 as in the logic
  bit  dwa_en, dither_en, rotate_en;
  bit  settling_on, noise_on;
  int  seed;

  // STATE
  logic [15:0] random;
  logic [2:0]  turn;
  logic [2:0]  previous_turn;
  logic [2:0]  pointer;
  real         flicker;

  // SEEDED NORMAL SAMPLES
  // Our own generator, so that Icarus and Verilator draw the same sequence.
  longint unsigned state;

  function automatic real uniform();
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    state = state ^ (state << 17);
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // QUANTIZER
  // Threshold j as the taps set it, whatever comparator holds it.
  function automatic real tap(int j);
    return tap_scale * (real'(j) - 3.5) * STEP + threshold_error[j];
  endfunction

  // Comparator k holds threshold j = (k + rotation) mod 8 and fires above it plus its own offset.
  // Moved from threshold i at this strobe, it still sits rotation_residual (T_i - T_j) off. The
  // logic counts the comparators that fired.
  function automatic int quantize(real level, logic [2:0] rotation, logic [2:0] previous);
    int fired;
    int i, j;
    real threshold;
    fired = 0;
    for (int k = 0; k < 8; k++) begin
      j = (k + (rotate_en ? int'(rotation) : 0)) % 8;
      i = (k + (rotate_en ? int'(previous) : 0)) % 8;
      threshold = tap(j) + comparator_error[k] + rotation_residual * (tap(i) - tap(j));
      if (level > threshold) fired++;
    end
    return fired;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Largest distance of threshold j's comparator from tap(j). A record holds no rotation state,
  // so any comparator and any move to j are allowed for.
  function automatic real margin(int j);
    real largest_error, largest_move;
    largest_error = 0.0;
    largest_move = 0.0;
    for (int k = 0; k < 8; k++) begin
      if (magnitude(comparator_error[k]) > largest_error) largest_error = magnitude(comparator_error[k]);
      if (magnitude(tap(k) - tap(j)) > largest_move) largest_move = magnitude(tap(k) - tap(j));
    end
    return largest_error + rotation_residual * largest_move;
  endfunction

  // UNIT SELECTION
  function automatic logic [7:0] units(int level, logic [2:0] start);
    logic [15:0] span;
    span = {8'd0, 8'hff >> (8 - level)};
    span = span << start;
    return span[7:0] | span[15:8];
  endfunction

  // SWITCHED-CAPACITOR INTEGRATOR
  // Finite gain moves the pole (ratio c = Cs/Cint, loop gain gain/(1 + c)). The step is the
  // settled change from a start of zero, as the transient figures measure c1 and c2, so the
  // finite gain's loss of step is already in it. Phase 2 slews until the remaining error decays
  // at the loop's time constant, and the output clips.
  function automatic real integrate(real start, real step, real ratio, real gain, real ugb,
                                    real slew, real out_max);
    real pole, target, jump, tau, sign, slewing, value;
    pole = (1.0 + 1.0 / gain) / (1.0 + (1.0 + ratio) / gain);
    target = pole * start + step;
    jump = target - start;
    tau = 1.0 / (6.283185307179586 * ugb);
    sign = jump < 0.0 ? -1.0 : 1.0;
    if (!settling_on) value = target;
    else if (sign * jump <= slew * tau) value = target - jump * $exp(-settle_time / tau);
    else begin
      slewing = sign * jump / slew - tau;
      if (slewing >= settle_time) value = start + sign * slew * settle_time;
      else value = target - sign * slew * tau * $exp(-(settle_time - slewing) / tau);
    end
    if (value > out_max) value = out_max;
    if (value < -out_max) value = -out_max;
    return value;
  endfunction

  // LOOP
  // Decision in phase 1 on x + a1 v1 + a2 v2 + d, then in phase 2 the selected units transfer
  // to integrator 1 and v1 to integrator 2. The thresholds in use were sampled at the previous strobe.
  // In replay the cycle starts from the record's v1 and v2 and takes its code, so v1 and v2 after
  // the edge are the one-step prediction of the record's next cycle.
  //
  // An integrator keeps an OTA's input noise v_n as the charge C_s v_n, so v1 takes
  // noise1 C_s / C_int1 and v2 noise2 C_s2 / C_int2 a cycle, not the momentary phase-2 output
  // v_n (1 + C_s / C_int). The flicker excess is a slow first-order noise added to the sampled
  // input, where it passes unshaped as OTA1's does in band; the runner sets its in-band power.
  always @(posedge clk or negedge rst_n) begin
    real dither;
    real sampled;
    real start1, start2;
    real summed;
    int count;
    logic [7:0] selected;
    real sum_cap;
    real step;
    real v1_next;
    if (!rst_n) begin
      v1 <= 0.0;
      v2 <= 0.0;
      code <= 4'd4;
      quantizer_input <= 0.0;
      interval_low <= 0.0;
      interval_high <= 0.0;
      pointer <= reset_pointer;
      turn <= 3'd0;
      previous_turn <= 3'd0;
      random <= 16'hace1;
      flicker = 0.0;
      state = 64'h9e3779b97f4a7c15 ^ longint'(seed);
    end else begin
      random <= {random[14:0], random[15] ^ random[13] ^ random[12] ^ random[10] ^ (random == 16'd0)};
      turn <= {random[14], random[9], random[4]};
      previous_turn <= turn;

      dither = dither_en ? dither_amplitude * (2.0 * (random[7] ? 1.0 : -1.0) + (random[0] ? 1.0 : -1.0)) / 3.0 : 0.0;
      if (noise_on) flicker = flicker_pole * flicker + flicker_step * normal();
      sampled = x + (noise_on ? ktc * normal() + flicker : 0.0);
      start1 = replay ? replay_v1 : v1;
      start2 = replay ? replay_v2 : v2;
      summed = sampled + a1 * start1 + a2 * start2 + dither;
      count = replay ? int'(replay_code) : quantize(summed, turn, previous_turn);
      if (replay) begin
        quantizer_input <= summed;
        interval_low <= count == 0 ? -OPEN : tap(count - 1) - margin(count - 1);
        interval_high <= count == 8 ? OPEN : tap(count) + margin(count);
      end
      selected = units(count, dwa_en ? pointer : 3'd0);
      if (dwa_en) pointer <= pointer + 3'(count);
      code <= 4'(count);

      // FIRST INTEGRATOR
      // Each unit takes its share of the array in the measured c1, so the units' spread is the
      // DAC's mismatch and c1 their mean gain.
      sum_cap = 0.0;
      for (int k = 0; k < 8; k++) sum_cap += unit_cap[k];
      step = 0.0;
      for (int k = 0; k < 8; k++)
        step += c1 * unit_cap[k] / sum_cap * (sampled - (selected[k] ? FULL_SCALE : -FULL_SCALE));
      if (noise_on) step += sum_cap / c_int1 * noise1 * normal();
      v1_next = integrate(start1, step, sum_cap / c_int1, gain1, ugb1, slew1, out_max1);

      // SECOND INTEGRATOR
      step = c2 * start1;
      if (noise_on) step += c_s2 / c_int2 * noise2 * normal();
      v2 <= integrate(start2, step, c_s2 / c_int2, gain2, ugb2, slew2, out_max2);
      v1 <= v1_next;
    end
  end

endmodule
