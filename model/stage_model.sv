// Real-number model of the residue stage, clocked by the bench's phases.
`timescale 1ns / 1fs

module stage_model #(
    // SUB-ADC
    parameter real VREF           = 0.8,     // vrefp - vrefn, V
    parameter real THRESHOLD_HIGH = 0.2,     // differential input, V
    parameter real THRESHOLD_LOW  = -0.2,
    parameter real DECIDE_DELAY   = 0.5,     // ns after the phi1e fall

    // SAMPLING
    // each side is sampled at the phi1e fall plus APERTURE plus a polynomial of its level, and the
    // differential sample is off by a straight line in each decision region
    parameter real APERTURE      = -0.084,   // ns
    parameter real VCM_IN        = 0.9,      // V, input common mode the delay is taken about
    parameter real DELAY_SLOPE   = 0.0,      // ns/V
    parameter real DELAY_CURVE   = 0.26,     // ns/V^2
    parameter real DELAY_CUBE    = 0.0,      // ns/V^3
    parameter real DELAY_QUARTIC = 0.0,      // ns/V^4
    parameter real ERROR_INNER   = -1.4e-3,  // V/V at d = 0
    parameter real ERROR_OUTER   = -1.9e-3,  // V/V at d = +-1
    parameter real ERROR_STEP    = 0.1e-3,   // V, the outer line at zero input, d = +1

    // CAPACITOR NETWORK, EACH SIDE
    // CU holds every capacitance from the opposite output to the summing node, less any from the
    // same output, and CP the rest of the summing node, OTA input included
    parameter real CRATIO = 0.0,             // Cs/Cf error
    parameter real CS     = 283.4,           // fF
    parameter real CF     = 330.6,           // fF
    parameter real CD     = 23.6,            // fF
    parameter real CU     = 23.5,            // fF
    parameter real CP     = 228.0,           // fF

    // OPEN-LOOP GAIN
    // 1/A(v) = INV_GAIN_0 + INV_GAIN_1 v + ... + INV_GAIN_8 v^8, v the differential output
    parameter real INV_GAIN_0 = 3.6e-4,
    parameter real INV_GAIN_1 = 0.0,
    parameter real INV_GAIN_2 = 0.0,
    parameter real INV_GAIN_3 = 0.0,
    parameter real INV_GAIN_4 = 0.0,
    parameter real INV_GAIN_5 = 0.0,
    parameter real INV_GAIN_6 = 0.0,
    parameter real INV_GAIN_7 = 0.0,
    parameter real INV_GAIN_8 = 0.0,

    // SETTLING, FROM THE PHI2 RISE
    parameter real T_START    = 1.8,         // ns
    parameter real SLEW_RATE  = 0.45,        // V/ns
    parameter real TAU_LINEAR = 1.4,         // ns
    parameter real TAU_TAIL   = 2.0,         // ns
    parameter real TAIL_BREAK = 0.01,        // error, as a fraction of the step, where the tail takes over
    parameter real STEP       = 0.05,        // ns between output updates

    // OFFSET AND TRIM, AT THE OTA INPUT
    parameter real OFFSET   = 0.0,           // V
    parameter real TRIM_LSB = 0.55e-3,       // V per code

    // CALIBRATION
    parameter real CAL_RATE   = 4.0,         // open-loop output slope per volt of input, 1/ns
    parameter real VSWING     = 0.9,         // V, differential output limit
    parameter real CMP_DELAY  = 0.74,        // ns, phi2 fall to cmp
    parameter real CMP_OFFSET = 0.0          // V at the OTA output
) (
    input  logic       phi1e,
    input  logic       phi2,
    input  real        vinp,
    input  real        vinm,
    input  logic       cal,
    input  logic       hold,
    input  logic       round,
    input  logic [4:0] trim,
    output logic       dhi,
    output logic       dlo,
    output logic       cmp,
    output real        vod
);

  localparam int  DEPTH = 1024;
  localparam real SAMPLE_WAIT = 1.5;         // ns after the phi1e fall, the latest sampling time

  // CHARGE BALANCE
  // cratio widens each Cs unit, so Cs/Cf moves by exactly (1 + CRATIO)
  localparam real CS_WIDE     = CS * (1.0 + CRATIO);
  localparam real FEEDBACK    = CF - CU;
  localparam real GAIN_SIGNAL = (CS_WIDE + CF) / FEEDBACK;
  localparam real GAIN_DAC    = (CS_WIDE + CD) / FEEDBACK;
  localparam real BETA        = FEEDBACK / (CS_WIDE + CF + CD + CU + CP);

  // INPUT HISTORY
  // The sampling instant can fall before or after the phi1e edge, so the input is kept and
  // interpolated.
  real history_time [0:DEPTH-1];
  real history_p    [0:DEPTH-1];
  real history_m    [0:DEPTH-1];
  int  newest = 0;

  real vin_sampled = 0.0;
  int  decision = 0;

  initial begin
    dhi = 1'b0;
    dlo = 1'b0;
    cmp = 1'b0;
    vod = 0.0;
    for (int index = 0; index < DEPTH; index++) begin
      history_time[index] = -1.0e9;
      history_p[index] = VCM_IN;
      history_m[index] = VCM_IN;
    end
  end

  always @(vinp or vinm) begin
    newest = (newest + 1) % DEPTH;
    history_time[newest] = $realtime;
    history_p[newest] = vinp;
    history_m[newest] = vinm;
  end

  function automatic real input_at(input real when, input bit plus);
    int  later, earlier;
    real weight;
    later = newest;
    for (int count = 0; count < DEPTH - 1; count++) begin
      earlier = (later + DEPTH - 1) % DEPTH;
      if (history_time[earlier] <= when) begin
        weight = (history_time[later] > history_time[earlier])
            ? (when - history_time[earlier]) / (history_time[later] - history_time[earlier]) : 1.0;
        if (weight > 1.0) weight = 1.0;
        return plus ? history_p[earlier] + weight * (history_p[later] - history_p[earlier])
                    : history_m[earlier] + weight * (history_m[later] - history_m[earlier]);
      end
      later = earlier;
    end
    $fatal(1, "stage_model: input history does not reach %0.3f ns", when);
  endfunction

  function automatic real sampling_delay(input real level);
    real away;
    away = level - VCM_IN;
    return APERTURE + away * (DELAY_SLOPE + away * (DELAY_CURVE + away * (DELAY_CUBE
        + away * DELAY_QUARTIC)));
  endfunction

  // KICKBACK
  // The comparators decide while the top plates open, and what they leave on the input follows
  // their decisions.
  function automatic real kickback(input real vin, input int d);
    return (d == 0) ? ERROR_INNER * vin : ERROR_OUTER * vin + d * ERROR_STEP;
  endfunction

  // OFFSET AND TRIM
  // A higher code pulls outp - outm down. Code 16 with the rounding unit on cancels.
  function automatic real ota_offset();
    return OFFSET - TRIM_LSB * ($itor(trim) - 15.5 - (round ? 0.5 : 0.0));
  endfunction

  // STATIC RESIDUE
  // The OTA input that holds the output at v is the integral of 1/A from 0 to v, so the
  // closed loop settles where v + (integral - offset)/BETA reaches the ideal residue.
  function automatic real inverse_gain(input real v);
    return INV_GAIN_0 + v * (INV_GAIN_1 + v * (INV_GAIN_2 + v * (INV_GAIN_3 + v * (INV_GAIN_4
        + v * (INV_GAIN_5 + v * (INV_GAIN_6 + v * (INV_GAIN_7 + v * INV_GAIN_8)))))));
  endfunction

  function automatic real held_input(input real v);
    return v * (INV_GAIN_0 + v * (INV_GAIN_1 / 2.0 + v * (INV_GAIN_2 / 3.0 + v * (INV_GAIN_3 / 4.0
        + v * (INV_GAIN_4 / 5.0 + v * (INV_GAIN_5 / 6.0 + v * (INV_GAIN_6 / 7.0
        + v * (INV_GAIN_7 / 8.0 + v * INV_GAIN_8 / 9.0))))))));
  endfunction

  function automatic real ideal_residue(input real vin, input int d);
    return GAIN_SIGNAL * vin - GAIN_DAC * d * VREF;
  endfunction

  function automatic real settled_residue(input real target, input real offset);
    real v, error;
    v = target;
    for (int iteration = 0; iteration < 50; iteration++) begin
      error = v + (held_input(v) - offset) / BETA - target;
      v = v - error / (1.0 + inverse_gain(v) / BETA);
      if (error < 1.0e-12 && error > -1.0e-12) return v;
    end
    $fatal(1, "stage_model: residue for %f V does not converge", target);
  endfunction

  // SETTLING
  // Slewing until the linear response can take over at the slew rate, then one time constant,
  // then the tail.
  function automatic real settling(input real final_value, input real t);
    real size, slew_end, error, linear_end, tail_start_error;
    size = (final_value < 0.0) ? -final_value : final_value;
    if (t <= T_START || size == 0.0) return 0.0;
    t = t - T_START;
    slew_end = (size > SLEW_RATE * TAU_LINEAR) ? (size - SLEW_RATE * TAU_LINEAR) / SLEW_RATE : 0.0;
    if (t < slew_end) return final_value * SLEW_RATE * t / size;
    error = (slew_end > 0.0) ? SLEW_RATE * TAU_LINEAR : size;
    tail_start_error = TAIL_BREAK * size;
    if (error <= tail_start_error) begin
      error = error * $exp(-(t - slew_end) / TAU_TAIL);
    end else begin
      linear_end = slew_end + TAU_LINEAR * $ln(error / tail_start_error);
      if (t < linear_end) error = error * $exp(-(t - slew_end) / TAU_LINEAR);
      else error = tail_start_error * $exp(-(t - linear_end) / TAU_TAIL);
    end
    return final_value - ((final_value < 0.0) ? -error : error);
  endfunction

  // SUB-ADC
  always @(negedge phi1e) begin
    real vin_now;
    if (!cal) begin
      vin_now = vinp - vinm;
      #(DECIDE_DELAY);
      dhi = vin_now > THRESHOLD_HIGH;
      dlo = vin_now < THRESHOLD_LOW;
      cmp = vin_now > THRESHOLD_LOW;
    end else begin
      dhi = 1'b0;
      dlo = 1'b0;
    end
  end

  // SAMPLING
  always @(negedge phi1e) begin
    real edge_time, level_p, level_m;
    edge_time = $realtime;
    level_p = input_at(edge_time, 1'b1);
    level_m = input_at(edge_time, 1'b0);
    if (sampling_delay(level_p) > SAMPLE_WAIT || sampling_delay(level_m) > SAMPLE_WAIT)
      $fatal(1, "stage_model: sampling delay beyond %0.2f ns", SAMPLE_WAIT);
    #(SAMPLE_WAIT);
    vin_sampled = input_at(edge_time + sampling_delay(level_p), 1'b1)
                - input_at(edge_time + sampling_delay(level_m), 1'b0);
    vin_sampled = vin_sampled + kickback(vin_sampled, dhi ? 1 : (dlo ? -1 : 0));
  end

  // AMPLIFYING PHASE
  always @(posedge phi2) begin
    real start, final_value;
    if (!cal) begin
      start = $realtime;
      decision = dhi ? 1 : (dlo ? -1 : 0);
      final_value = settled_residue(ideal_residue(vin_sampled, decision), ota_offset());
      while (phi2) begin
        vod = settling(final_value, $realtime - start);
        #(STEP);
      end
      vod = 0.0;
    end
  end

  // CALIBRATION
  // The OTA integrates its own offset open loop while hold is low and is reset while it is high.
  // The reused comparator reads the output at the phi2 fall.
  always @(posedge cal) begin
    vod = 0.0;
    while (cal) begin
      #(STEP);
      if (hold) vod = 0.0;
      else vod = vod + CAL_RATE * ota_offset() * STEP;
      if (vod > VSWING) vod = VSWING;
      if (vod < -VSWING) vod = -VSWING;
    end
    vod = 0.0;
  end

  always @(negedge phi2) begin
    bit decided;
    if (cal) begin
      decided = vod > CMP_OFFSET;
      #(CMP_DELAY) cmp = decided;
    end
  end

endmodule
