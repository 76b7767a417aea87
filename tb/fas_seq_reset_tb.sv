// ==========================================================================
// fas_seq_reset_tb.sv : unknown outputs around reset of the sequencer
// ==========================================================================
`timescale 1ns/1ps

module fas_seq_reset_tb;

  localparam int CHECKS = 100;

  // device
  logic       clk = 1'b1;
  logic       rst_n = 1'bx;
  logic [1:0] tm = 2'bxx;
  logic [7:0] trk, smp;
  logic [7:0] clr_n;
  logic       xfa, xfb, rcf, vld, preset;

  fas_seq dut (.clk, .rst_n, .tm, .trk, .smp, .xfa, .xfb, .rcf, .vld, .clr_n, .preset);

  always #2.5 clk = ~clk;

  int unknowns = 0;
  int reports = 0;
  int after_release = 0;

  // reset and test mode
  initial begin : stimulus
    #1 rst_n = 1'b0;
    repeat (4) @(negedge clk);
    #1.5 tm = 2'b01;
    repeat (4) @(negedge clk);
    #1.5 rst_n = 1'b1;
  end

  // checks
  initial begin : check
    logic [28:0] outputs;
    wait (rst_n === 1'b0);
    while (after_release < CHECKS) begin
      @(negedge clk);
      if (rst_n === 1'b1) after_release++;
      #1;
      outputs = {clr_n, preset, vld, rcf, xfb, xfa, smp, trk};
      for (int bit_index = 0; bit_index < 29; bit_index++)
        if ($isunknown(outputs[bit_index])) unknowns++;
      if (vld === 1'b1) reports++;
    end

    // a sequencer that never reports has not left reset: no figure
    if (reports == 0) $fatal(1, "no vld in %0d periods after reset", CHECKS);
    $display("seq.unknowns = %0d", unknowns);
    $finish;
  end

endmodule
