// ==========================================================================
// fas_seq_tb.sv : self-checking bench of the phase sequencer
// ==========================================================================
`timescale 1ns/1ps

module fas_seq_tb;

  localparam int  EDGES    = 100000;  // capacity of the history
  localparam int  SETTLE   = 24;      // three frames: both sets armed
  localparam int  SHOWN    = 20;      // mismatches written out in full
  localparam real LOW_PHASE  = 1.5;   // input change while clk is low
  localparam real HIGH_PHASE = 4.0;   // input change while clk is high
  localparam int  PRESET_EDGES = 11;  // first frame and intervals 0 to 2 of the next

  // device
  logic       clk = 1'b1;
  logic       rst_n = 1'b0;
  logic [1:0] tm = 2'b00;
  logic [7:0] trk, smp;
  logic [7:0] clr_n;
  logic       xfa, xfb, rcf, vld, preset;

  fas_seq dut (.clk, .rst_n, .tm, .trk, .smp, .xfa, .xfb, .rcf, .vld, .clr_n, .preset);

  // clock: rising at 0, falling at 2.5 ns, period 5 ns
  always #2.5 clk = ~clk;

  // history, one entry per falling edge
  logic [1:0] pin_tm    [EDGES];
  logic       pin_rst   [EDGES];
  logic       rst_kept  [EDGES];  // high at the edge, no low since the last
  logic       running   [EDGES];
  int         position  [EDGES];
  int         run_length[EDGES];  // run edges before this one in its run
  logic [1:0] accepted  [EDGES];
  logic [7:0] seen_trk  [EDGES];

  int   edge_count = 0;
  int   failures = 0;
  int   mismatches = 0;
  int   unsafe_vld = 0;
  logic low_seen = 1'b1;
  event modelled;

  // coverage: vld per set and tag, and vld held back by a mode change
  int reported_a [4];
  int reported_b [4];
  int withheld_a = 0;
  int withheld_b = 0;
  int idle_windows = 0;
  int clears_seen = 0;
  logic [7:0] held_clear = 8'h00;  // model: units whose clear holds
  int preset_releases = 0;   // after a reset in a run, not at power-up
  int power_up_release = 0;
  int late_presets = 0;
  int resets_seen = 0;

  always @(negedge rst_n) low_seen = 1'b1;

  // preset asserted at once by reset, before any clock edge
  always @(negedge rst_n) begin
    resets_seen++;
    #0.1;
    if (preset !== 1'b1) begin
      late_presets++;
      if (late_presets <= SHOWN)
        $display("late preset: %b 0.1 ns after rst_n fell at %0.1f ns", preset,
                 $realtime - 0.1);
    end
  end

  // the set's life that owns edge e: start edge and whether it began in this run
  function automatic int life_start(input int e, input int start_position);
    return e - ((position[e] - start_position + 8) % 8);
  endfunction

  function automatic logic life_in_run(input int e, input int start);
    return (e - start) <= run_length[e];
  endfunction

  function automatic logic one_mode(input int start, input int e);
    for (int j = start; j <= e; j++)
      if (accepted[j] !== accepted[start]) return 1'b0;
    return 1'b1;
  endfunction

  // model of every output at edge e
  task automatic model(input int e, output logic [7:0] m_trk, output logic [7:0] m_smp,
                       output logic m_xfa, output logic m_xfb, output logic m_rcf,
                       output logic m_vld, output logic [7:0] m_clr_n,
                       output logic m_preset);
    int         f, start_a, start_b;
    logic       live_a, live_b, whole_a, whole_b, clear_a, clear_b;
    logic [1:0] tag_a, tag_b;
    m_trk = 8'h00;
    m_smp = 8'h00;
    m_xfa = 1'b0;
    m_xfb = 1'b0;
    m_rcf = 1'b1;
    m_vld = 1'b0;
    m_clr_n = 8'hff;
    m_preset = 1'b1;
    clear_a = 1'b0;
    clear_b = 1'b0;
    if (!running[e]) begin
      held_clear = 8'h00;
      return;
    end
    f = position[e];

    // preset: the run's first frame and the reset phase that follows it
    m_preset = run_length[e] < PRESET_EDGES;
    if (run_length[e] == PRESET_EDGES) begin
      if (resets_seen > 0) preset_releases++;
      else power_up_release++;
    end

    // units: unit k samples at the rising edge after interval k-1
    for (int k = 0; k < 8; k++) begin
      m_trk[k] = (f == (k + 6) % 8) || (f == (k + 7) % 8);
      m_smp[k] = (f == (k + 7) % 8);
    end

    // set lives: A starts at edge 6, B at edge 2
    start_a = life_start(e, 6);
    start_b = life_start(e, 2);
    live_a  = life_in_run(e, start_a);
    live_b  = life_in_run(e, start_b);
    tag_a   = live_a ? accepted[start_a] : 2'b00;
    tag_b   = live_b ? accepted[start_b] : 2'b00;
    whole_a = live_a && one_mode(start_a, e);
    whole_b = live_b && one_mode(start_b, e);

    // reset before each set's transfer
    m_rcf = (f == 2) || (f == 6);

    // set A window: intervals 3, 4, 5
    if (f >= 3 && f <= 5) begin
      if (!live_a || tag_a == 2'b10) begin
        m_rcf = 1'b1;
        clear_a = 1'b1;
        if (f == 3) idle_windows++;
      end else if (tag_a == 2'b00 || tag_a == 2'b01) begin
        m_xfa = 1'b1;
      end
      if (f == 5 && live_a && tag_a != 2'b10) begin
        m_vld = whole_a;
        if (whole_a) reported_a[tag_a]++;
        else withheld_a++;
      end
    end

    // set B window: intervals 7, 0, 1
    if (f == 7 || f == 0 || f == 1) begin
      if (!live_b || tag_b == 2'b01) begin
        m_rcf = 1'b1;
        clear_b = 1'b1;
        if (f == 7) idle_windows++;
      end else if (tag_b == 2'b00 || tag_b == 2'b10) begin
        m_xfb = 1'b1;
      end
      if (f == 1 && live_b && tag_b != 2'b01) begin
        m_vld = whole_b;
        if (whole_b) reported_b[tag_b]++;
        else withheld_b++;
      end
    end

    // clears: from an idle window until the second interval of the unit's track
    for (int k = 0; k < 8; k++) begin
      held_clear[k] = (k < 4 ? clear_a : clear_b) || (held_clear[k] && f != (k + 7) % 8);
      m_clr_n[k] = !held_clear[k];
    end
  endtask

  // one output compared
  task automatic compare(input int e, input string name, input logic got, input logic want);
    if (got !== want) begin
      mismatches++;
      if (mismatches <= SHOWN)
        $display("mismatch: edge %0d position %0d %s = %b, model %b (tm %b, accepted %b)",
                 e, position[e], name, got, want, pin_tm[e], accepted[e]);
    end
  endtask

  // vld against the sequencer's own trk record, complete two edges back
  task automatic check_vld(input int e);
    int start, first_unit;
    if (vld !== 1'b1 || !running[e] || (position[e] != 5 && position[e] != 1)) begin
      unsafe_vld++;
      $display("unsafe vld: edge %0d, vld = %b outside a report interval", e, vld);
      return;
    end
    start = e - 7;
    first_unit = (position[e] == 5) ? 0 : 4;
    if (start < 1 || !life_in_run(e, start) || !one_mode(start, e)) begin
      unsafe_vld++;
      $display("unsafe vld: edge %0d, life from edge %0d not whole under one mode", e, start);
      return;
    end
    for (int k = 0; k < 4; k++) begin
      int on = start + k;
      if (seen_trk[on - 1][first_unit + k] !== 1'b0 || seen_trk[on][first_unit + k] !== 1'b1
          || seen_trk[on + 1][first_unit + k] !== 1'b1 || seen_trk[on + 2][first_unit + k] !== 1'b0) begin
        unsafe_vld++;
        $display("unsafe vld: edge %0d, unit %0d did not track two whole intervals", e,
                 first_unit + k);
      end
    end
  endtask

  // model and check at every falling edge
  always @(negedge clk) begin : check
    int         e;
    logic [7:0] m_trk, m_smp;
    logic [7:0] m_clr_n;
    logic       m_xfa, m_xfb, m_rcf, m_vld, m_preset;
    e = edge_count;
    if (e >= EDGES) $fatal(1, "history full at edge %0d", e);

    // pins and reset state
    pin_tm[e]   = tm;
    pin_rst[e]  = rst_n;
    rst_kept[e] = (rst_n === 1'b1) && !low_seen;
    low_seen    = 1'b0;
    running[e]  = (e >= 2) && pin_rst[e - 2] && rst_kept[e - 1] && rst_kept[e];
    run_length[e] = (running[e] && e > 0 && running[e - 1]) ? run_length[e - 1] + 1 : 0;
    position[e] = run_length[e] % 8;

    // accepted mode: two successive synchronised samples agree
    if (!running[e] || e < 3)
      accepted[e] = 2'b00;
    else if (pin_tm[e - 2] === pin_tm[e - 3])
      accepted[e] = pin_tm[e - 2];
    else
      accepted[e] = accepted[e - 1];

    model(e, m_trk, m_smp, m_xfa, m_xfb, m_rcf, m_vld, m_clr_n, m_preset);
    edge_count = e + 1;
    -> modelled;

    #1;
    seen_trk[e] = trk;
    if (vld !== 1'b0) check_vld(e);
    for (int k = 0; k < 8; k++) begin
      compare(e, $sformatf("trk[%0d]", k), trk[k], m_trk[k]);
      compare(e, $sformatf("smp[%0d]", k), smp[k], m_smp[k]);
    end
    compare(e, "xfa", xfa, m_xfa);
    compare(e, "xfb", xfb, m_xfb);
    compare(e, "rcf", rcf, m_rcf);
    compare(e, "vld", vld, m_vld);
    for (int k = 0; k < 8; k++) compare(e, $sformatf("clr_n[%0d]", k), clr_n[k], m_clr_n[k]);
    if (clr_n !== 8'hff) clears_seen++;
    compare(e, "preset", preset, m_preset);
  end

  // stimulus helpers
  task automatic edges(input int count);
    repeat (count) @(modelled);
  endtask

  task automatic at_position(input int wanted);
    do @(modelled); while (!(running[edge_count - 1] && position[edge_count - 1] == wanted));
  endtask

  task automatic settle(input logic [1:0] mode);
    @(modelled);
    #(LOW_PHASE) tm = mode;
    edges(SETTLE);
  endtask

  // stimulus
  initial begin : stimulus
    real phase;

    // power-up reset
    edges(6);
    #(LOW_PHASE) rst_n = 1'b1;

    // every mode held
    for (int mode = 0; mode < 4; mode++) settle(mode[1:0]);

    // every ordered pair of modes at every position, both clock phases
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++)
        for (int place = 0; place < 8; place++)
          for (int side = 0; side < 2; side++)
            if (from != to) begin
              phase = side ? HIGH_PHASE : LOW_PHASE;
              settle(from[1:0]);
              at_position(place);
              #(phase) tm = to[1:0];
              edges(SETTLE);
            end

    // mode glitches of one and two periods
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++)
        for (int place = 0; place < 8; place++)
          for (int length = 1; length <= 2; length++)
            if (from != to) begin
              settle(from[1:0]);
              at_position(place);
              #(LOW_PHASE) tm = to[1:0];
              edges(length);
              #(LOW_PHASE) tm = from[1:0];
            end

    // both bits changing one sample apart
    for (int from = 0; from < 4; from++)
      for (int place = 0; place < 8; place++) begin
        settle(from[1:0]);
        at_position(place);
        #(HIGH_PHASE) tm[0] = ~tm[0];
        @(modelled);
        #(HIGH_PHASE) tm[1] = ~tm[1];
        edges(SETTLE);
      end

    // reset asserted at every position, released 1..8 periods later
    for (int place = 0; place < 8; place++)
      for (int length = 1; length <= 8; length++)
        for (int side = 0; side < 2; side++) begin
          phase = side ? HIGH_PHASE : LOW_PHASE;
          settle((place + length) % 4);
          at_position(place);
          #(phase) rst_n = 1'b0;
          if (side) tm = (place + length + 1) % 4;
          edges(length);
          #(phase) rst_n = 1'b1;
          edges(SETTLE);
        end

    // mode changes in the first lives after a release
    for (int from = 0; from < 4; from++)
      for (int delay = 0; delay < 12; delay++) begin
        settle(from[1:0]);
        #(LOW_PHASE) rst_n = 1'b0;
        edges(3);
        #(LOW_PHASE) rst_n = 1'b1;
        edges(delay);
        #(LOW_PHASE) tm = from[1:0] + 2'b01;
        edges(SETTLE);
      end

    // reset asserted again while the preset of the last release still holds
    for (int delay = 0; delay < PRESET_EDGES + 2; delay++) begin
      settle(delay % 4);
      #(LOW_PHASE) rst_n = 1'b0;
      edges(2);
      #(LOW_PHASE) rst_n = 1'b1;
      edges(delay);
      #(HIGH_PHASE) rst_n = 1'b0;
      edges(1);
      #(LOW_PHASE) rst_n = 1'b1;
      edges(SETTLE);
    end

    // reset pulses shorter than a period
    for (int place = 0; place < 8; place++) begin
      settle(place % 4);
      at_position(place);
      #(LOW_PHASE) rst_n = 1'b0;
      #(HIGH_PHASE - LOW_PHASE) rst_n = 1'b1;
    end
    edges(SETTLE + 4);

    // coverage: a bench that never saw a case has not checked it
    foreach (reported_a[tag])
      if (tag != 2 && reported_a[tag] == 0) begin
        failures++;
        $display("coverage: no vld of set A under tag %0d", tag);
      end
    foreach (reported_b[tag])
      if (tag != 1 && reported_b[tag] == 0) begin
        failures++;
        $display("coverage: no vld of set B under tag %0d", tag);
      end
    if (withheld_a == 0 || withheld_b == 0) begin
      failures++;
      $display("coverage: no vld withheld after a mode change");
    end
    if (idle_windows == 0 || clears_seen == 0) begin
      failures++;
      $display("coverage: %0d idle windows, %0d intervals with a clear", idle_windows,
               clears_seen);
    end
    if (power_up_release != 1 || preset_releases == 0) begin
      failures++;
      $display("coverage: preset released %0d times after power-up, %0d after a reset",
               power_up_release, preset_releases);
    end

    failures += mismatches + unsafe_vld + late_presets;
    $display("checked %0d edges: %0d mismatches, %0d unsafe vld, vld withheld A %0d B %0d",
             edge_count, mismatches, unsafe_vld, withheld_a, withheld_b);
    $display("seq.failures = %0d", failures);
    $finish;
  end

endmodule
