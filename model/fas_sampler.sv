// ==========================================================================
// fas_sampler.sv : real-number model of the sampler
// ==========================================================================
`timescale 1ns/1fs

module fas_sampler #(
  parameter real INPUT_STEP = 0.005  // ns between the testbench's updates of vin
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] tm,
  input  real        vin,
  output real        vout,
  output logic       vld
);

  localparam real LATENCY    = 1.0;  // ns from the CLK edge to every unit's sample
  localparam real FULL_SCALE = 0.2;  // V, differential amplitude of 0.4 Vpp
  localparam int  NOISE_SEED = 20261;
  localparam int  COUNT      = 30;   // parameters in the file

  // ==========================================================================
  // sequencer
  // ==========================================================================
  // The idle set's clears need no model: every track starts from the reset
  // state. The CMFB preset has no counterpart either.
  logic [7:0] trk, smp;
  logic       xfa, xfb, rcf;

  fas_seq sequencer (.clk, .rst_n, .tm, .trk, .smp, .xfa, .xfb, .rcf, .vld, .clr_n(),
                     .preset());

  // ==========================================================================
  // state
  // ==========================================================================
  // parameters, in V and ns
  real weight  [8];
  real tau     [8];
  real instant [8];
  real offset_a, offset_b;
  real ota_tau;
  real ota_slew;            // V/ns
  real gain_error;
  real noise;               // rms
  bit  loaded = 1'b0;

  // last input update
  real input_time  = 0.0;
  real input_value = 0.0;

  // sample of each unit
  real held[8];

  // output
  real output_start  = 0.0;
  real output_target = 0.0;
  bit  transferring  = 1'b0;
  int  noise_seed    = NOISE_SEED;

  // ==========================================================================
  // parameter file
  // ==========================================================================
  function automatic string parameter_name(int index);
    string names[6];
    names = '{"offset_a_mv", "offset_b_mv", "ota_tau_ns", "ota_slew_v_per_ns",
              "ota_gain_error", "noise_uv"};
    if (index < 8)  return $sformatf("unit%0d_weight", index);
    if (index < 16) return $sformatf("unit%0d_tau_ps", index - 8);
    if (index < 24) return $sformatf("unit%0d_instant_ps", index - 16);
    return names[index - 24];
  endfunction

  // space, tab, carriage return, line feed (Icarus reads "\r" as r)
  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd13 || c == 8'd10;
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic string trimmed(string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  // [sign] digits [. digits] [e [sign] digits], a digit on one side of the point
  function automatic bit is_number(string text);
    int index, digits;
    index = 0;
    digits = 0;
    if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
    while (index < text.len() && is_digit(text[index])) begin index++; digits++; end
    if (index < text.len() && text[index] == ".") begin
      index++;
      while (index < text.len() && is_digit(text[index])) begin index++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
      digits = 0;
      while (index < text.len() && is_digit(text[index])) begin index++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return index == text.len();
  endfunction

  task automatic refuse(string path, int line, string message);
    $fatal(1, "fas_sampler: %s line %0d: %s", path, line, message);
  endtask

  task automatic load_parameters(string path);
    int    file, line, cut, index, found;
    string text, name, value;
    real   number[COUNT];
    bit    seen[COUNT];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "fas_sampler: cannot read parameter file '%s'", path);
    line = 0;
    while (!$feof(file)) begin
      text = "";
      if ($fgets(text, file) == 0) break;
      line++;

      // comment and blanks
      for (cut = 0; cut < text.len(); cut++)
        if (text[cut] == "#") break;
      if (cut == 0) continue;
      text = trimmed(text.substr(0, cut - 1));
      if (text == "") continue;

      // name = value
      for (cut = 0; cut < text.len(); cut++)
        if (text[cut] == "=") break;
      if (cut == 0 || cut >= text.len() - 1)
        refuse(path, line, $sformatf("not a 'name = value' line: %s", text));
      name  = trimmed(text.substr(0, cut - 1));
      value = trimmed(text.substr(cut + 1, text.len() - 1));

      found = -1;
      for (index = 0; index < COUNT; index++)
        if (name == parameter_name(index)) found = index;
      if (found < 0)
        refuse(path, line, $sformatf("unknown parameter '%s'", name));
      if (seen[found])
        refuse(path, line, $sformatf("parameter '%s' given twice", name));
      if (!is_number(value))
        refuse(path, line, $sformatf("parameter '%s' is not a number: '%s'", name, value));
      seen[found] = 1'b1;
      number[found] = value.atoreal();
    end
    $fclose(file);

    for (index = 0; index < COUNT; index++)
      if (!seen[index])
        $fatal(1, "fas_sampler: %s: parameter '%s' missing", path, parameter_name(index));

    for (index = 0; index < 8; index++) begin
      weight[index]  = number[index];
      tau[index]     = number[8 + index] * 1e-3;
      instant[index] = number[16 + index] * 1e-3;
    end
    offset_a   = number[24] * 1e-3;
    offset_b   = number[25] * 1e-3;
    ota_tau    = number[26];
    ota_slew   = number[27];
    gain_error = number[28];
    noise      = number[29] * 1e-6;

    // ranges the equations need
    for (index = 0; index < 8; index++) begin
      if (!(tau[index] > 0))
        $fatal(1, "fas_sampler: %s: unit%0d_tau_ps must be above 0", path, index);
      // the sample must fall between its CLK edge and the end of its track
      if (!(instant[index] > -LATENCY && instant[index] < LATENCY))
        $fatal(1, "fas_sampler: %s: unit%0d_instant_ps must lie inside -1000 .. 1000 ps",
               path, index);
    end
    if (!(ota_tau > 0))  $fatal(1, "fas_sampler: %s: ota_tau_ns must be above 0", path);
    if (!(ota_slew > 0)) $fatal(1, "fas_sampler: %s: ota_slew_v_per_ns must be above 0", path);
    if (noise < 0)       $fatal(1, "fas_sampler: %s: noise_uv must not be negative", path);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("parameters=%s", path))
      $fatal(1, "fas_sampler: no +parameters=FILE");
    load_parameters(path);
    loaded = 1'b1;
  end

  // ==========================================================================
  // input: piecewise linear between updates
  // ==========================================================================
  // The testbench updates vin every INPUT_STEP, half a step off the CLK edges,
  // so a unit that starts on an edge reads a settled input. An update that
  // repeats the value makes no event: a gap longer than a step was flat until
  // one step before the next change.
  always @(vin) begin
    input_time  = $realtime;
    input_value = vin;
  end

  // ==========================================================================
  // units: first-order tracking, sample at the latched edge
  // ==========================================================================
  // Icarus runs static tasks and scalar variables far faster than automatic
  // tasks and indexed arrays, so each unit keeps its own.
  for (genvar k = 0; k < 8; k++) begin : unit
    real a, b0, b1;          // one full step: v1 = a v0 + b0 u0 + b1 u1
    real v, v_time;          // capacitor voltage and its time
    real last_time, last_value;  // last input point taken in
    real due;                // sample time
    bit  tracking = 1'b0;
    bit  pending  = 1'b0;
    real now, h, slope, start, stop, u, lag;

    // Exact response of v' = (u - v) / tau to the ramp (t0, u0) .. (t1, u1),
    // up to the sample, which it holds.
    task ramp(input real t0, input real u0, input real t1, input real u1);
      if (t1 > t0) begin
        slope = (u1 - u0) / (t1 - t0);
        start = v_time > t0 ? v_time : t0;
        stop  = pending && due < t1 ? due : t1;
        h     = stop - start;
        if (h > 0) begin
          u   = u0 + slope * (start - t0);
          lag = slope * tau[k];
          v   = u + slope * h - lag + (v - u + lag) * $exp(-h / tau[k]);
          v_time = stop;
        end
      end
      if (pending && due <= t1) begin
        held[k]  = v;
        pending  = 1'b0;
        tracking = 1'b0;
      end
    endtask

    // From the last input point to (t1, u1), flat across a gap.
    task follow(input real t1, input real u1);
      if (t1 - last_time > 1.5 * INPUT_STEP) begin
        ramp(last_time, last_value, t1 - INPUT_STEP, last_value);
        last_time = t1 - INPUT_STEP;
      end
      ramp(last_time, last_value, t1, u1);
      last_time  = t1;
      last_value = u1;
    endtask

    // A track starts from the reset state that a transfer, or an idle set's
    // clear, leaves on the capacitor.
    always @(posedge trk[k]) if (loaded) begin
      if (input_time == $realtime)
        $fatal(1, "fas_sampler: input updated on a CLK edge at %.3f ns", $realtime);
      a          = $exp(-INPUT_STEP / tau[k]);
      b1         = 1.0 - (1.0 - a) * tau[k] / INPUT_STEP;
      b0         = (1.0 - a) * tau[k] / INPUT_STEP - a;
      v          = 0.0;
      v_time     = $realtime;
      held[k]    = 0.0;
      last_time  = input_time;
      last_value = input_value;
      pending    = 1'b0;
      tracking   = 1'b1;
    end

    // The unit driver latches the sampling edge. One step after the sample an
    // update has reached it, or the input was flat since the last one.
    always @(posedge clk) if (loaded && smp[k] === 1'b1 && tracking && !pending) begin
      due     = $realtime + LATENCY + instant[k];
      pending = 1'b1;
      #(LATENCY + instant[k] + INPUT_STEP);
      if (pending) ramp(last_time, last_value, due, last_value);
    end

    // Only a tracking unit waits on the input; a full step short of the
    // sample takes the recurrence.
    always begin
      wait (tracking);
      @(vin);
      if (tracking) begin
        now = $realtime;
        h   = now - last_time;
        if (v_time == last_time && h > 0.999999 * INPUT_STEP && h < 1.000001 * INPUT_STEP
            && !(pending && due <= now)) begin
          v          = a * v + b0 * last_value + b1 * vin;
          v_time     = now;
          last_time  = now;
          last_value = vin;
        end else begin
          follow(now, vin);
        end
      end
    end

    always @(negedge trk[k]) tracking = 1'b0;
  end

  // ==========================================================================
  // transfer and output
  // ==========================================================================
  // Gaussian of unit variance (Box-Muller on two 32-bit draws)
  function automatic real gaussian();
    real first, second;
    first  = ($unsigned($random(noise_seed)) + 0.5) / 4294967296.0;
    second = ($unsigned($random(noise_seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979323846 * second);
  endfunction

  // From the reset (0 V): slew while the error exceeds slew x tau, then settle
  // exponentially, the slope continuous where the two meet.
  function automatic real output_at(real now);
    real elapsed, direction, slewing;
    if (!transferring) return 0.0;
    elapsed   = now - output_start;
    direction = output_target < 0 ? -1.0 : 1.0;
    slewing   = (direction * output_target - ota_slew * ota_tau) / ota_slew;
    if (slewing <= 0) return output_target * (1.0 - $exp(-elapsed / ota_tau));
    if (elapsed < slewing) return direction * ota_slew * elapsed;
    return output_target - direction * ota_slew * ota_tau * $exp(-(elapsed - slewing) / ota_tau);
  endfunction

  task automatic transfer(int first, real offset);
    real sum;
    sum = 0.0;
    for (int k = first; k < first + 4; k++) sum += weight[k] * held[k];
    output_target = sum * (1.0 - gain_error * (sum / FULL_SCALE) ** 2) + offset;
    if (noise > 0) output_target += noise * gaussian();
    output_start = $realtime;
    transferring = 1'b1;
    vout = output_at($realtime);
  endtask

  always @(posedge xfa) if (loaded) transfer(0, offset_a);
  always @(posedge xfb) if (loaded) transfer(4, offset_b);

  always @(posedge rcf) begin
    transferring = 1'b0;
    vout = 0.0;
  end

  // the next stage reads vout at the rising CLK edge
  always @(clk) if (loaded) vout = output_at($realtime);

  initial vout = 0.0;

endmodule
