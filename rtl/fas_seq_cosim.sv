// ==========================================================================
// fas_seq_cosim.sv : sequencer wrapper for ngspice d_cosim
// ==========================================================================
`timescale 1ns/1ps

module fas_seq_cosim (
  input  logic [3:0]  din,
  output logic [28:0] dout
);

  logic [7:0] trk, smp;
  logic [7:0] clr_n;
  logic       xfa, xfb, rcf, vld, preset;

  fas_seq sequencer (
    .clk   (din[0]),
    .rst_n (din[1]),
    .tm    (din[3:2]),
    .trk   (trk),
    .smp   (smp),
    .xfa   (xfa),
    .xfb   (xfb),
    .rcf   (rcf),
    .vld   (vld),
    .clr_n (clr_n),
    .preset(preset)
  );

  // No delay here: d_cosim's own delay parameter adds the clock-to-output,
  // which XSPICE can roll back when ngspice rejects a time step, where a
  // Verilog delay would run Icarus ahead of ngspice.
  assign dout = {clr_n, preset, vld, rcf, xfb, xfa, smp, trk};

endmodule
