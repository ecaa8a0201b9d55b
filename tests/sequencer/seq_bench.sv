`timescale 1ns/1ps

// Self-checking testbench of hesfuse_sequencer around the real-number model of the macro
module seq_bench;

  // clock and reset
  logic clk = 1'b0, rst_n = 1'b0;
  real half_period = 10.0;
  initial forever #(half_period) clk = ~clk;

  // sequencer
  logic start = 1'b0;
  logic [7:0] word = 8'h00;
  logic busy, done, fsource_req, pgm, rd, saenb, mrg, din;
  logic [7:0] fail, skipped, dout_in;
  logic [1:0] fault;
  logic [2:0] a;
  logic fshi_in;

  hesfuse_sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .start(start), .word(word), .busy(busy), .done(done),
    .fail(fail), .skipped(skipped), .fault(fault), .fsource_req(fsource_req), .fshi(fshi_in),
    .pgm(pgm), .rd(rd), .saenb(saenb), .mrg(mrg), .a(a), .din(din), .dout(dout_in)
  );

  // The bench takes the macro's read pins over for the read-back at the end of a case.
  logic own = 1'b0, bench_rd = 1'b0, bench_saenb = 1'b1, bench_mrg = 1'b0, bench_din = 1'b0;
  wire macro_rd = own ? bench_rd : rd;
  wire macro_saenb = own ? bench_saenb : saenb;
  wire macro_mrg = own ? bench_mrg : mrg;
  wire macro_din = own ? bench_din : din;
  wire macro_pgm = own ? 1'b0 : pgm;
  wire [2:0] macro_a = own ? 3'd0 : a;

  real VDD = 1.8, VSS = 0.0, IBIAS = 1.0e-6, FSOURCE = 0.0;
  logic [7:0] DOUT;
  logic FSHI;

  hesfuse_model macro (
    .VDD(VDD), .VSS(VSS), .FSOURCE(FSOURCE), .IBIAS(IBIAS),
    .RD(macro_rd), .SAENB(macro_saenb), .MRG(macro_mrg), .PGM(macro_pgm), .DIN(macro_din),
    .A(macro_a), .DOUT(DOUT), .FSHI(FSHI)
  );

  // FSHI as the sequencer sees it, with a stuck or glitching detector on demand
  logic fshi_forced = 1'b0;
  assign fshi_in = fshi_forced ? 1'b1 : FSHI;

  // A read started with FSOURCE above 10 mV leaves DOUT at its last value in silicon. The
  // model flags such a read and makes DOUT unknown, so with stale_dout set the sequencer is
  // shown the stale value instead.
  logic stale_dout = 1'b0, dout_blocked = 1'b0;
  logic [7:0] dout_kept = 8'h00, dout_last_read = 8'h00;

  always @(posedge macro_rd) begin
    dout_blocked = stale_dout && (FSHI || FSOURCE > 0.010 || FSOURCE < -0.010);
    dout_kept = dout_last_read;
  end

  always @(negedge macro_rd)
    dout_last_read = dout_blocked ? dout_kept : DOUT;

  assign dout_in = dout_blocked ? dout_kept : DOUT;

  // program supply
  real fshi_rise_ns, rise_settle_ns, v_high, fshi_fall_ns, fall_settle_ns, hang_v, v_low;
  logic stuck_on;
  integer supply_generation = 0;

  // a 1 us ramp each way, FSHI at 2.4 V
  task automatic supply_nominal();
    fshi_rise_ns = 571.0;
    rise_settle_ns = 429.0;
    v_high = 4.2;
    fshi_fall_ns = 429.0;
    fall_settle_ns = 571.0;
    hang_v = -1.0;
    v_low = 0.0;
    stuck_on = 1'b0;
  endtask

  // A ramp stops as soon as the request changes again.
  task automatic ramp(integer generation, real target, real duration);
    real from;
    integer steps;
    from = FSOURCE;
    steps = duration > 10.0 ? $rtoi(duration / 10.0) : 1;
    for (int i = 1; i <= steps; i++) begin
      #(duration / steps);
      if (generation != supply_generation)
        return;
      FSOURCE = i == steps ? target : from + (target - from) * i / steps;
    end
  endtask

  // FSHI (FSOURCE above 2.4 V) rises exactly fshi_rise_ns after the request and falls
  // exactly fshi_fall_ns after the withdrawal.
  task automatic supply_rise(integer generation);
    ramp(generation, 2.39, fshi_rise_ns - 10.0);
    ramp(generation, 2.41, 10.0);
    ramp(generation, v_high, rise_settle_ns);
  endtask

  task automatic supply_fall(integer generation);
    if (FSOURCE > 2.41) begin
      ramp(generation, FSOURCE, fshi_fall_ns - 200.0);
      ramp(generation, 2.41, 190.0);
      ramp(generation, 2.40, 10.0);
    end
    if (hang_v < 0.0)
      ramp(generation, v_low, fall_settle_ns);
    else begin
      ramp(generation, hang_v, 200.0);
      ramp(generation, hang_v, fall_settle_ns - 700.0);
      ramp(generation, v_low, 500.0);
    end
  endtask

  always @(fsource_req) begin
    supply_generation++;
    if (fsource_req === 1'b1)
      fork
        supply_rise(supply_generation);
      join_none
    else if (!stuck_on)
      fork
        supply_fall(supply_generation);
      join_none
  end

  task automatic supply_off();
    supply_generation++;
    stuck_on = 1'b0;
    ramp(supply_generation, 0.0, 1000.0);
  endtask

  // timing at the macro pins
  real t_address, t_pgm_rise, t_pgm_fall, t_rd_rise, t_rd_fall, t_mode, t_fshi_rise, t_fshi_fall;
  real min_pgm, min_pgm_setup, min_pgm_hold, min_sae, min_rd, min_rd_low, min_mode_setup;
  real min_mode_hold, min_rise_settle, min_fall_settle, min_fsource_pgm, max_fsource_read;
  logic hold_open, mode_hold_open, rise_pending, fall_pending;
  integer pulses [8];
  integer reads, early_reads, stale_at_pulse;

  function automatic real lesser(real x, real y);
    return x < y ? x : y;
  endfunction

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  task automatic clear_measures();
    t_address = -1.0e9;
    t_pgm_rise = -1.0e9;
    t_pgm_fall = -1.0e9;
    t_rd_rise = -1.0e9;
    t_rd_fall = -1.0e9;
    t_mode = -1.0e9;
    t_fshi_rise = -1.0e9;
    t_fshi_fall = -1.0e9;
    min_pgm = 1.0e12;
    min_pgm_setup = 1.0e12;
    min_pgm_hold = 1.0e12;
    min_sae = 1.0e12;
    min_rd = 1.0e12;
    min_rd_low = 1.0e12;
    min_mode_setup = 1.0e12;
    min_mode_hold = 1.0e12;
    min_rise_settle = 1.0e12;
    min_fall_settle = 1.0e12;
    min_fsource_pgm = 1.0e12;
    max_fsource_read = 0.0;
    hold_open = 1'b0;
    mode_hold_open = 1'b0;
    rise_pending = 1'b0;
    fall_pending = 1'b0;
    for (int b = 0; b < 8; b++)
      pulses[b] = 0;
    reads = 0;
    early_reads = 0;
    stale_at_pulse = 0;
  endtask

  always @(macro_a or macro_din) begin
    if (hold_open)
      min_pgm_hold = lesser(min_pgm_hold, $realtime - t_pgm_fall);
    hold_open = 1'b0;
    t_address = $realtime;
  end

  // DOUT[A] must hold the inverse of DIN whenever a pulse starts, so that a verify read that
  // did not take place cannot pass.
  always @(posedge macro_pgm) begin
    pulses[macro_a]++;
    min_pgm_setup = lesser(min_pgm_setup, $realtime - t_address);
    if (rise_pending)
      min_rise_settle = lesser(min_rise_settle, $realtime - t_fshi_rise);
    rise_pending = 1'b0;
    min_fsource_pgm = lesser(min_fsource_pgm, FSOURCE);
    if (dout_in[macro_a] !== !macro_din)
      stale_at_pulse++;
    t_pgm_rise = $realtime;
  end

  always @(negedge macro_pgm) begin
    min_pgm = lesser(min_pgm, $realtime - t_pgm_rise);
    t_pgm_fall = $realtime;
    hold_open = 1'b1;
  end

  always @(posedge FSHI) begin
    t_fshi_rise = $realtime;
    rise_pending = 1'b1;
  end

  always @(negedge FSHI) begin
    t_fshi_fall = $realtime;
    fall_pending = 1'b1;
  end

  always @(posedge macro_rd) begin
    reads++;
    min_rd_low = lesser(min_rd_low, $realtime - t_rd_fall);
    min_mode_setup = lesser(min_mode_setup, $realtime - t_mode);
    if (fall_pending)
      min_fall_settle = lesser(min_fall_settle, $realtime - t_fshi_fall);
    fall_pending = 1'b0;
    if (magnitude(FSOURCE) > max_fsource_read)
      max_fsource_read = magnitude(FSOURCE);
    if (FSHI || magnitude(FSOURCE) > 0.010)
      early_reads++;
    t_rd_rise = $realtime;
  end

  always @(negedge macro_saenb) if (macro_rd)
    min_sae = lesser(min_sae, $realtime - t_rd_rise);

  always @(negedge macro_rd) begin
    min_rd = lesser(min_rd, $realtime - t_rd_rise);
    t_rd_fall = $realtime;
    mode_hold_open = 1'b1;
  end

  always @(macro_mrg or macro_din) begin
    if (mode_hold_open)
      min_mode_hold = lesser(min_mode_hold, $realtime - t_rd_fall);
    mode_hold_open = 1'b0;
    t_mode = $realtime;
  end

  always @(FSOURCE) begin
    if (macro_rd === 1'b1 && magnitude(FSOURCE) > max_fsource_read)
      max_fsource_read = magnitude(FSOURCE);
    if (macro_pgm === 1'b1)
      min_fsource_pgm = lesser(min_fsource_pgm, FSOURCE);
  end

  // checks
  integer failures = 0, checks = 0, violations_before = 0, word_clocks = 0;
  string case_name = "";

  task automatic check(string name, logic ok);
    checks++;
    if (ok === 1'b1)
      $display("pass  %s: %s", case_name, name);
    else begin
      failures++;
      $display("MISS  %s: %s", case_name, name);
    end
  endtask

  task automatic check_rule(string rule, real shortest, real least);
    check($sformatf("%s: shortest %0.2f ns, at least %0.2f ns", rule, shortest, least),
          shortest >= least);
  endtask

  // Every case starts on a fresh macro with the nominal supply and a 50 MHz clock.
  task automatic begin_case(string name);
    case_name = name;
    for (int b = 0; b < 8; b++) begin
      macro.r_true[b] = 100.0;
      macro.r_comp[b] = 100.0;
      macro.r_blown_true[b] = 50.0e3;
      macro.r_blown_comp[b] = 50.0e3;
    end
    supply_nominal();
    half_period = 10.0;
    stale_dout = 1'b0;
    fshi_forced = 1'b0;
    clear_measures();
    violations_before = macro.violations;
  endtask

  task automatic program_word(logic [7:0] value, integer limit = 300000);
    @(negedge clk);
    word = value;
    start = 1'b1;
    repeat (2) @(negedge clk);
    start = 1'b0;
    word_clocks = 2;
    while (done !== 1'b1 && word_clocks < limit) begin
      @(posedge clk);
      word_clocks++;
    end
    check($sformatf("word 0x%02h ends within %0d clocks", value, limit), done === 1'b1);
    repeat (2) @(posedge clk);
  endtask

  task automatic expect_flags(logic [7:0] fail_expected, logic [7:0] skipped_expected,
                              logic [1:0] fault_expected);
    check($sformatf("fail = 0x%02h (0x%02h)", fail_expected, fail), fail === fail_expected);
    check($sformatf("skipped = 0x%02h (0x%02h)", skipped_expected, skipped),
          skipped === skipped_expected);
    check($sformatf("fault = %0d (%0d)", fault_expected, fault), fault === fault_expected);
    check("busy low and request low at the end", busy === 1'b0 && fsource_req === 1'b0);
  endtask

  function automatic string pulse_counts();
    string counts = "";
    for (int b = 0; b < 8; b++)
      counts = {counts, $sformatf("%0d", pulses[b])};
    return counts;
  endfunction

  task automatic expect_pulses(string expected);
    check($sformatf("pulses on bits 0 to 7: %s (%s)", expected, pulse_counts()),
          pulse_counts() == expected);
  endtask

  // every case ends with these
  task automatic end_case();
    check($sformatf("no model violations (%0d)", macro.violations - violations_before),
          macro.violations == violations_before);
    check($sformatf("every read with FSHI low and FSOURCE within 10 mV (%0d early)", early_reads),
          early_reads == 0);
    check($sformatf("DOUT[A] is the inverse of DIN at every PGM rise (%0d not)", stale_at_pulse),
          stale_at_pulse == 0);
  endtask

  // read-back by the bench
  task automatic bench_read(logic margin, logic value);
    own = 1'b1;
    #20 bench_mrg = margin;
    bench_din = value;
    #100 bench_rd = 1'b1;
    #90 bench_saenb = 1'b0;
    #45 bench_rd = 1'b0;
    bench_saenb = 1'b1;
    #20;
  endtask

  task automatic expect_readback(logic [7:0] value, logic [7:0] mask = 8'hff);
    bench_read(1'b1, 1'b1);
    check($sformatf("margin read, DIN = 1, gives 0x%02h under 0x%02h (0x%02h)", value, mask, DOUT),
          (DOUT & mask) === (value & mask));
    bench_read(1'b1, 1'b0);
    check($sformatf("margin read, DIN = 0, gives 0x%02h under 0x%02h (0x%02h)", value, mask, DOUT),
          (DOUT & mask) === (value & mask));
    bench_read(1'b0, 1'b0);
    check($sformatf("normal read gives 0x%02h under 0x%02h (0x%02h)", value, mask, DOUT),
          (DOUT & mask) === (value & mask));
    bench_mrg = 1'b0;
    bench_din = 1'b0;
    #20 own = 1'b0;
    #20;
  endtask

  // random words
  integer seed = 1;

  function automatic real uniform(real low, real high);
    return low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1.0e6;
  endfunction

  logic [7:0] value;
  logic stale_before_blank;

  initial begin
    supply_nominal();
    clear_measures();
    repeat (10) @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(negedge clk);

    // a word programmed and read back
    begin_case("word 0xA5");
    program_word(8'ha5);
    expect_flags(8'h00, 8'h00, 2'd0);
    expect_pulses("11111111");
    end_case();
    expect_readback(8'ha5);

    // Bit 2's true fuse never blows. Bit 7's first pulse does not start a blow, which the
    // retry mends.
    begin_case("fuse that never blows");
    macro.r_blown_true[2] = 100.0;
    macro.r_blown_true[7] = 100.0;
    fork
      begin
        wait (macro_pgm === 1'b1 && macro_a == 3'd7);
        @(negedge macro_pgm);
        #1 macro.r_blown_true[7] = 50.0e3;
      end
    join_none
    program_word(8'ha5);
    expect_flags(8'h04, 8'h00, 2'd0);
    expect_pulses("11211112");
    end_case();
    expect_readback(8'ha5, 8'hfb);

    // partly blown fuses of both values: bit 5 (1) and bit 6 (0)
    begin_case("fuses that blow only to 5 kohm");
    macro.r_blown_true[5] = 5.0e3;
    macro.r_blown_comp[6] = 5.0e3;
    program_word(8'ha5);
    expect_flags(8'h60, 8'h00, 2'd0);
    expect_pulses("11111221");
    end_case();
    expect_readback(8'ha5, 8'h9f);

    // FSOURCE holds at 1.0 V after FSHI falls and reaches 0 V only as the datasheet's 20 us
    // settling time ends. Before bit 1's blank read DOUT[1] is 0 from bit 0's read, equal to
    // the bit's value, and the sequencer is shown stale DOUT for any early read.
    begin_case("slow fall held near 1 V, stale DOUT");
    hang_v = 1.0;
    fall_settle_ns = 20.0e3;
    stale_dout = 1'b1;
    stale_before_blank = 1'b0;
    fork
      begin
        wait (macro_a == 3'd1 && macro_mrg === 1'b1);
        stale_before_blank = dout_in[1] === 1'b0;
      end
    join_none
    program_word(8'ha5);
    check("DOUT[1] held the bit's value before its blank read", stale_before_blank);
    expect_flags(8'h00, 8'h00, 2'd0);
    expect_pulses("11111111");
    check_rule("FSHI fall to RD rise", min_fall_settle, 20.0e3);
    end_case();
    expect_readback(8'ha5);

    begin_case("slow fall held near 1 V, stale DOUT, bit 1 never blows");
    hang_v = 1.0;
    fall_settle_ns = 20.0e3;
    stale_dout = 1'b1;
    macro.r_blown_comp[1] = 100.0;
    program_word(8'ha5);
    expect_flags(8'h02, 8'h00, 2'd0);
    expect_pulses("12111111");
    check_rule("FSHI fall to RD rise", min_fall_settle, 20.0e3);
    end_case();
    expect_readback(8'ha5, 8'hfd);

    // FSHI stuck high from before the start
    begin_case("FSHI stuck high");
    fshi_forced = 1'b1;
    repeat (5) @(posedge clk);
    program_word(8'ha5);
    expect_flags(8'hff, 8'h00, 2'd1);
    expect_pulses("00000000");
    check($sformatf("no read (%0d)", reads), reads == 0);
    check($sformatf("word ends at the 4,000-clock time-out (%0d clocks)", word_clocks),
          word_clocks >= 4000 && word_clocks <= 4006);
    end_case();
    fshi_forced = 1'b0;
    repeat (5) @(posedge clk);

    // FSHI sticks high after the blank read's last look at it, before the request rises
    begin_case("FSHI sticks high before the request");
    fork
      begin
        @(negedge macro_rd);
        @(posedge clk);
        #1 fshi_forced = 1'b1;
      end
    join_none
    program_word(8'ha5);
    expect_flags(8'hff, 8'h00, 2'd1);
    expect_pulses("00000000");
    check($sformatf("only the blank read (%0d)", reads), reads == 1);
    end_case();
    fshi_forced = 1'b0;
    supply_off();

    // the supply stays up after bit 0's pulse
    begin_case("supply stuck on");
    stuck_on = 1'b1;
    program_word(8'ha5);
    expect_flags(8'hff, 8'h00, 2'd2);
    expect_pulses("10000000");
    check($sformatf("only the blank read (%0d)", reads), reads == 1);
    end_case();
    supply_off();

    // FSHI glitches high for three clocks as bit 3's verify read starts
    begin_case("FSHI glitch in a verify read");
    fork
      begin
        wait (macro_pgm === 1'b1 && macro_a == 3'd3);
        @(posedge macro_rd);
        fshi_forced = 1'b1;
        repeat (3) @(posedge clk);
        fshi_forced = 1'b0;
      end
    join_none
    program_word(8'ha5);
    expect_flags(8'hf8, 8'h00, 2'd3);
    expect_pulses("11110000");
    end_case();

    // Bit 4 is already programmed to its value and is skipped. Bit 3 is programmed the other
    // way, so its blank read passes, both fuses end up blown and the bit fails.
    begin_case("bits already programmed");
    macro.r_comp[4] = 50.0e3;
    macro.r_true[3] = 50.0e3;
    program_word(8'ha5);
    expect_flags(8'h08, 8'h10, 2'd0);
    expect_pulses("11120111");
    end_case();
    expect_readback(8'ha5, 8'hf7);

    // A clock 10% fast, FSHI 20 us after each request edge, FSOURCE at exactly 3.99 V 10 us
    // after FSHI rises and at exactly 10 mV 20 us after FSHI falls
    begin_case("timing rules at their minimum");
    half_period = 9.090;
    fshi_rise_ns = 20.0e3;
    rise_settle_ns = 10.0e3;
    v_high = 3.99;
    fshi_fall_ns = 20.0e3;
    fall_settle_ns = 20.0e3;
    v_low = 0.010;
    program_word(8'ha5);
    expect_flags(8'h00, 8'h00, 2'd0);
    expect_pulses("11111111");
    check_rule("t_PGM", min_pgm, 200.0e3);
    check_rule("A and DIN setup before PGM rises", min_pgm_setup, 100.0);
    check_rule("A and DIN hold after PGM falls", min_pgm_hold, 100.0);
    check_rule("t_SAE", min_sae, 90.0);
    check_rule("t_RD", min_rd, 135.0);
    check_rule("t_RD,low", min_rd_low, 100.0);
    check_rule("t_mode,setup", min_mode_setup, 10.0);
    check_rule("t_mode,hold", min_mode_hold, 10.0);
    check_rule("FSHI rise to PGM rise", min_rise_settle, 10.0e3);
    check_rule("FSHI fall to RD rise", min_fall_settle, 20.0e3);
    check($sformatf("FSOURCE at least 3.99 V while PGM is high (%0.4f V)", min_fsource_pgm),
          min_fsource_pgm >= 3.99);
    check($sformatf("FSOURCE within 10 mV of 0 V while RD is high (%0.4f V)", max_fsource_read),
          max_fsource_read <= 0.010);
    end_case();
    expect_readback(8'ha5);

    // random words and supply timing inside the datasheet, fixed seed
    for (int n = 0; n < 8; n++) begin
      value = $random(seed);
      begin_case($sformatf("random word %0d, 0x%02h", n, value));
      fshi_rise_ns = uniform(50.0, 20.0e3);
      rise_settle_ns = uniform(10.0, 10.0e3);
      fshi_fall_ns = uniform(210.0, 20.0e3);
      fall_settle_ns = uniform(700.0, 20.0e3);
      hang_v = $random(seed) & 1 ? 1.0 : -1.0;
      program_word(value);
      expect_flags(8'h00, 8'h00, 2'd0);
      expect_pulses("11111111");
      end_case();
      expect_readback(value);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
