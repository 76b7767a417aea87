// ==========================================================================
// fas_seq_cosim.sv : sequencer wrapper for ngspice d_cosim
// ==========================================================================
// One input and one output vector: the d_cosim node lists map to the
// vectors MSB first, so a deck lists [tm1 tm0 rst_n clk] and
// [clrn7 .. clrn0 preset vld rcf xfb xfa smp7 .. smp0
// trk7 .. trk0].
//
//   din   bit   signal        dout  bit      signal
//         3     tm[1]               28..21   clr_n[7:0]
//                                   20       preset
//         2     tm[0]               19       vld
//         1     rst_n               18       rcf
//         0     clk                 17       xfb
//                                   16       xfa
//                                   15..8    smp[7:0]
//                                   7..0     trk[7:0]
//
// The outputs carry no delay here: d_cosim's own delay parameter adds the
// flop's clock-to-output, which XSPICE can roll back when ngspice rejects a
// time step, where a Verilog delay would run Icarus ahead of ngspice.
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

  assign dout = {clr_n, preset, vld, rcf, xfb, xfa, smp, trk};

endmodule
