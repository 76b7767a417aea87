// ==========================================================================
// fas_sampler_tb.sv : tone, clock and mode schedule for the model
// ==========================================================================
`timescale 1ns/1fs

module fas_sampler_tb;

  localparam real PERIOD = 5.0;
  parameter  real STEP   = 0.005;  // input update, ns
  localparam real RELEASE = 20.0;
  localparam real PI = 3.14159265358979323846;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [1:0] tm = 2'b00;
  real        vin = 0.0;
  real        vout;
  logic       vld;

  fas_sampler #(.INPUT_STEP(STEP)) dut (.clk, .rst_n, .tm, .vin, .vout, .vld);

  // ---- run settings ---------------------------------------------------------
  string record_path, schedule;
  real   stop, frequency, amplitude, phase, to_a, to_b;
  int    record;
  int    taken = 0;

  function automatic real required_real(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "fas_sampler_tb: no +%s=", name);
    return value;
  endfunction

  initial begin
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "fas_sampler_tb: no +record=FILE");
    if (!$value$plusargs("schedule=%s", schedule)) schedule = "normal";
    stop      = required_real("stop_ns");
    frequency = required_real("frequency_hz");
    amplitude = required_real("amplitude_v");
    phase     = required_real("phase_deg");
    if (schedule == "abtest") begin
      to_a = required_real("to_a_ns");
      to_b = required_real("to_b_ns");
      if (!(to_a > RELEASE && to_b > to_a && stop > to_b))
        $fatal(1, "fas_sampler_tb: mode changes at %.3f and %.3f ns in a %.3f ns run",
               to_a, to_b, stop);
    end else if (schedule != "normal") begin
      $fatal(1, "fas_sampler_tb: schedule '%s' is neither normal nor abtest", schedule);
    end
    if (!(stop > RELEASE)) $fatal(1, "fas_sampler_tb: stop_ns %.3f", stop);

    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "fas_sampler_tb: cannot write '%s'", record_path);
    $fdisplay(record, "# fas_sampler_tb: outputs taken at the rising CLK edge in vld");
    $fdisplay(record, "# tone %.6f Hz %.9f V %.6f deg, schedule %s", frequency, amplitude, phase,
              schedule);
    $fdisplay(record, "mode %.3f %b", $realtime, tm);
  end

  // ---- clock: rising at 0, 200 MHz ------------------------------------------
  initial begin
    #0 clk = 1'b1;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // ---- reset, released at 20 ns ----------------------------------------------
  initial #RELEASE rst_n = 1'b1;

  // ---- modes: as the A/B bench, normal then A alone then B alone ---------------
  initial if (schedule == "abtest") begin
    #(to_a) tm = 2'b01;
    #(to_b - to_a) tm = 2'b10;
  end

  always @(tm) $fdisplay(record, "mode %.3f %b", $realtime, tm);

  // ---- tone on a fixed step, half a step off the CLK edges ----------------------
  // The phase is taken modulo a turn, so it stays exact over long runs. A
  // constant input is written once: the model reads a gap as flat.
  initial begin
    real per_step, position, last, cycles;
    per_step = frequency * STEP * 1e-9;
    last = stop / STEP;
    #(STEP / 2);
    if (frequency == 0 || amplitude == 0) begin
      vin = amplitude * $cos(phase * PI / 180.0);
    end else begin
      for (position = 0.5; position <= last; position += 1.0) begin
        cycles = per_step * position + phase / 360.0;
        vin = amplitude * $cos(2.0 * PI * (cycles - $floor(cycles)));
        #(STEP);
      end
    end
  end

  // ---- outputs: the next stage takes vout at the rising CLK edge in vld -------------
  always @(posedge clk) if (vld === 1'b1 && $realtime < stop) begin
    string set;
    #0;
    if (dut.xfa === dut.xfb)
      $fatal(1, "fas_sampler_tb: no single set transfers at %.3f ns", $realtime);
    set = dut.xfa ? "A" : "B";
    $fdisplay(record, "out %.3f %s %.12e", $realtime, set, vout);
    taken++;
  end

  initial begin
    #(stop);
    $fdisplay(record, "end %.3f %0d", $realtime, taken);
    $fclose(record);
    $finish;
  end

endmodule
