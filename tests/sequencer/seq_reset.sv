`timescale 1ns/1ps

// Reset test of hesfuse_sequencer: known outputs after reset, and the A, DIN and MRG holds of
// a reset in the middle of a pulse or a read
module seq_reset;

  // A clock 10% fast, the shortest hold that the design allows
  logic clk = 1'b0, rst_n = 1'b0;
  initial forever #9.090 clk = ~clk;

  logic start = 1'b0;
  logic [7:0] word = 8'hff;
  logic busy, done, fsource_req, pgm, rd, saenb, mrg, din;
  logic [7:0] fail, skipped;
  logic [1:0] fault;
  logic [2:0] a;

  // FSHI follows the request 1 us later. DOUT reads 0, so every bit of 0xFF gets both pulses.
  logic fshi = 1'b0;
  always @(fsource_req) fshi <= #1000 fsource_req;

  hesfuse_sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .start(start), .word(word), .busy(busy), .done(done),
    .fail(fail), .skipped(skipped), .fault(fault), .fsource_req(fsource_req), .fshi(fshi),
    .pgm(pgm), .rd(rd), .saenb(saenb), .mrg(mrg), .a(a), .din(din), .dout(8'h00)
  );

  wire [28:0] outputs = {busy, done, fail, skipped, fault, fsource_req, pgm, rd, saenb, mrg, a, din};
  localparam logic [28:0] RESET_VALUES = {1'b0, 1'b0, 8'h00, 8'h00, 2'd0, 1'b0, 1'b0, 1'b0,
                                          1'b1, 1'b0, 3'd0, 1'b0};

  integer unknown_outputs = 0, reset_misses = 0;

  task automatic miss(string name);
    reset_misses++;
    $display("MISS  %s", name);
  endtask

  task automatic expect_known(string when);
    integer unknown = 0;
    for (int i = 0; i < 29; i++)
      if ($isunknown(outputs[i]))
        unknown++;
    unknown_outputs += unknown;
    if (unknown != 0)
      $display("MISS  %s: %0d outputs unknown (%b)", when, unknown, outputs);
    else
      $display("pass  %s: every output known", when);
  endtask

  task automatic expect_reset_values(string when);
    expect_known(when);
    if (outputs !== RESET_VALUES)
      miss($sformatf("%s: outputs %b, reset values %b", when, outputs, RESET_VALUES));
  endtask

  // first change of A, DIN or MRG after rst_n falls
  real t_reset, t_released;
  logic watching = 1'b0;

  always @(a or din or mrg) if (watching) begin
    t_released = $realtime;
    watching = 1'b0;
  end

  task automatic reset_during(string name);
    logic [4:0] held;
    held = {a, din, mrg};
    rst_n = 1'b0;
    t_reset = $realtime;
    t_released = -1.0;
    watching = 1'b1;
    #0.1;
    if ({pgm, fsource_req, rd, saenb} !== 4'b0001)
      miss($sformatf("%s: PGM, request, RD, SAENb %b at once, 0001 expected", name,
                     {pgm, fsource_req, rd, saenb}));
    if ({busy, done} !== 2'b00)
      miss($sformatf("%s: busy and done not cleared at once", name));
    repeat (10) @(posedge clk);
    #1;
    if (t_released < 0.0 && held != 5'd0)
      miss($sformatf("%s: A, DIN and MRG never cleared", name));
    else if (t_released >= 0.0 && t_released - t_reset < 100.0)
      miss($sformatf("%s: A, DIN and MRG changed %0.2f ns after reset, 100 ns hold", name,
                     t_released - t_reset));
    else
      $display("pass  %s: A, DIN and MRG held %0.2f ns", name,
               t_released < 0.0 ? 0.0 : t_released - t_reset);
    expect_reset_values({name, ", in reset"});
    @(negedge clk) rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1 expect_reset_values({name, ", after release"});
  endtask

  task automatic start_word();
    @(negedge clk) start = 1'b1;
    repeat (2) @(negedge clk);
    start = 1'b0;
  endtask

  initial begin
    // power-up with the clock running
    repeat (8) @(posedge clk);
    #1 expect_reset_values("power-up, 8 clocks in reset");
    @(negedge clk) rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1 expect_reset_values("power-up, after release");

    start_word();
    wait (pgm === 1'b1);
    @(posedge clk) #17.68 reset_during("reset during the first pulse, 0.5 ns before a clock edge");

    start_word();
    wait (rd === 1'b1);
    @(posedge clk) #7.0 reset_during("reset during a blank read, SAENb high");

    start_word();
    wait (saenb === 1'b0);
    @(posedge clk) #1.0 reset_during("reset during a blank read, SAENb low");

    start_word();
    wait (mrg === 1'b1);
    #5.0 reset_during("reset before RD rises");

    // the verify read of bit 0 follows its pulse
    start_word();
    wait (pgm === 1'b1);
    wait (rd === 1'b1);
    @(posedge clk) #8.0 reset_during("reset during a verify read");

    start_word();
    wait (pgm === 1'b1);
    @(negedge pgm) #4.0 reset_during("reset with the request still up after the pulse");

    // A start straight after the release runs as usual.
    start_word();
    wait (mrg === 1'b1);
    if (a !== 3'd0 || din !== word[0] || busy !== 1'b1)
      miss("start at once after release: bit 0's blank read not under way");
    else
      $display("pass  start at once after release");
    #1 expect_known("a word after a reset");

    $display("reset_misses = %0d", reset_misses);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
