// ==========================================================================
// fas_seq.sv : phase sequencer of the sampler
// ==========================================================================
`timescale 1ns/1ps

module fas_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] tm,
  output logic [7:0] trk,
  output logic [7:0] smp,
  output logic       xfa,
  output logic       xfb,
  output logic       rcf,
  output logic       vld,
  output logic [7:0] clr_n,
  output logic       preset
);

  // test modes
  localparam logic [1:0] MODE_NORMAL  = 2'b00;
  localparam logic [1:0] MODE_A_ALONE = 2'b01;
  localparam logic [1:0] MODE_B_ALONE = 2'b10;
  localparam logic [1:0] MODE_HOLD    = 2'b11;  // both sample, none transfers

  // reset: asserted at once, released on the falling edge
  logic [1:0] reset_sync;
  logic       released;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign released = reset_sync[1];

  // test mode synchroniser
  logic [1:0] mode_meta, mode_sync, mode_last;

  always_ff @(negedge clk) begin
    mode_meta <= tm;
    mode_sync <= mode_meta;
    mode_last <= mode_sync;
  end

  // accepted mode: two successive synchronised samples agree
  logic [1:0] mode, mode_next;
  assign mode_next = (mode_sync == mode_last) ? mode_sync : mode;

  // frame position and set state
  // position holds the number of the next falling edge, so the outputs taken
  // on edge f hold over interval f
  logic [2:0] position;
  logic [1:0] tag_a, tag_b;
  logic       armed_a, armed_b;

  // test-mode decode
  logic a_transfers, a_idle, b_transfers, b_idle;
  assign a_transfers = (tag_a == MODE_NORMAL) || (tag_a == MODE_A_ALONE);
  assign a_idle      = (tag_a == MODE_B_ALONE);
  assign b_transfers = (tag_b == MODE_NORMAL) || (tag_b == MODE_B_ALONE);
  assign b_idle      = (tag_b == MODE_A_ALONE);

  // frame decode
  logic [7:0] edge_select, sample_next;
  logic       start_a, start_b, window_a, window_b, report_a, report_b;
  assign edge_select = 8'b1 << position;
  assign sample_next = {edge_select[6:0], edge_select[7]};
  assign start_a  = (position == 3'd6);
  assign start_b  = (position == 3'd2);
  assign window_a = (position == 3'd3) || (position == 3'd4) || (position == 3'd5);
  assign window_b = (position == 3'd7) || (position == 3'd0) || (position == 3'd1);
  assign report_a = (position == 3'd5) && armed_a && (mode_next == tag_a) && !a_idle;
  assign report_b = (position == 3'd1) && armed_b && (mode_next == tag_b) && !b_idle;

  // Reset tags idle each set, so a window whose set started tracking before
  // the release becomes a reset of Cf.
  always_ff @(negedge clk or negedge released)
    if (!released) begin
      position <= 3'd0;
      mode     <= MODE_NORMAL;
      tag_a    <= MODE_B_ALONE;
      tag_b    <= MODE_A_ALONE;
      armed_a  <= 1'b0;
      armed_b  <= 1'b0;
      trk      <= 8'h00;
      smp      <= 8'h00;
      xfa      <= 1'b0;
      xfb      <= 1'b0;
      rcf      <= 1'b1;
      vld      <= 1'b0;
      clr_n    <= 8'hff;
    end else begin
      position <= position + 3'd1;
      mode     <= mode_next;

      // set lives: a change of the accepted mode during a life clears armed,
      // which withholds that set's vld
      if (start_a) begin
        tag_a   <= mode_next;
        armed_a <= 1'b1;
      end else if (mode_next != tag_a) begin
        armed_a <= 1'b0;
      end
      if (start_b) begin
        tag_b   <= mode_next;
        armed_b <= 1'b1;
      end else if (mode_next != tag_b) begin
        armed_b <= 1'b0;
      end

      // phases
      smp <= sample_next;
      trk <= sample_next | {sample_next[6:0], sample_next[7]};
      xfa <= window_a && a_transfers;
      xfb <= window_b && b_transfers;
      rcf <= (position == 3'd2) || (position == 3'd6)
             || (window_a && a_idle) || (window_b && b_idle);
      vld <= report_a || report_b;
      // An idle set clears its units' right plates to VCMI while SUM is held
      // in reset, so they start tracking as they do after a transfer. Each
      // unit's clear holds into its track, so BP falls only at a sample.
      for (int k = 0; k < 8; k++)
        clr_n[k] <= !((k < 4 ? window_a && a_idle : window_b && b_idle)
                      || (!clr_n[k] && position != 3'(k + 7)));
    end

  // CMFB preset: set at once by reset, cleared at the end of the first reset
  // phase after the first frame, while P2 still joins the sense and refresh
  // capacitors at the balance that the preset found
  logic frame_passed;

  always_ff @(negedge clk or negedge released)
    if (!released) begin
      preset       <= 1'b1;
      frame_passed <= 1'b0;
    end else begin
      if (position == 3'd7) frame_passed <= 1'b1;
      if (frame_passed && position == 3'd3) preset <= 1'b0;
    end

endmodule
