`timescale 1ns/1ps

// Self-checking testbench of hesfuse_model alone
module hesfuse_model_tb;

  real VDD = 1.8, VSS = 0.0, FSOURCE = 0.0, IBIAS = 1.0e-6;
  logic RD = 1'b0, SAENB = 1'b1, MRG = 1'b0, PGM = 1'b0, DIN = 1'b0;
  logic [2:0] A = 3'd0;
  logic [7:0] DOUT;
  logic FSHI;

  hesfuse_model dut (
    .VDD(VDD), .VSS(VSS), .FSOURCE(FSOURCE), .IBIAS(IBIAS),
    .RD(RD), .SAENB(SAENB), .MRG(MRG), .PGM(PGM), .DIN(DIN), .A(A),
    .DOUT(DOUT), .FSHI(FSHI)
  );

  localparam logic [7:0] byte_written = 8'h08;
  localparam real step = 0.001;
  `include "hesfuse_timing_model.svh"

  integer failures = 0, cases = 0, violations_before;

  task automatic check(string name, logic ok);
    cases++;
    if (ok === 1'b1)
      $display("pass  %s", name);
    else begin
      failures++;
      $display("MISS  %s", name);
    end
  endtask

  function automatic logic close(real value, real expected);
    return value > expected * 0.999999 && value < expected * 1.000001;
  endfunction

  // counting violations case by case
  task automatic mark();
    violations_before = dut.violations;
  endtask

  task automatic expect_violations(string name, integer count);
    #1;
    check($sformatf("%s: %0d violation(s)", name, count), dut.violations - violations_before == count);
  endtask

  // Reads start 20 ns after the call, which covers t_mode,hold after the read before, and set MRG
  // and DIN 100 ns ahead of RD, which covers t_mode,setup and, with those 20 ns, t_RD,low.
  task automatic read(logic mrg, logic din, real sae = t_sae, real rd = t_rd);
    #20 MRG = mrg;
    DIN = din;
    #100 RD = 1'b1;
    #(sae) SAENB = 1'b0;
    #(rd - sae) RD = 1'b0;
    SAENB = 1'b1;
  endtask

  task automatic expect_byte(string name, logic mrg, logic din, logic [7:0] expected);
    read(mrg, din);
    check($sformatf("%s reads 0x%02h (got 0x%02h)", name, expected, DOUT), DOUT === expected);
  endtask

  // good read after a violation
  task automatic recover(string name);
    expect_byte({name, ", then a good read"}, 1'b0, 1'b0, byte_written);
  endtask

  // FSOURCE is raised around each pulse and dropped again, with the program setup and hold
  // counted from the last change of A and DIN.
  task automatic program_pulse(logic [2:0] address, logic din, real setup = 100.0,
                               real width = 200.0e3, real hold = 100.0, real fsource = 4.2);
    #20 A = ~address;
    DIN = ~din;
    FSOURCE = fsource;
    #1000 A = address;
    DIN = din;
    #(setup) PGM = 1'b1;
    #(width) PGM = 1'b0;
    #(hold) A = 3'd0;
    #1000 FSOURCE = 0.0;
    #1000;
  endtask

  // bit 7 is programmed to 1 and put back in the program cases
  task automatic expect_blown(string name, logic blown);
    if (blown)
      check({name, ": fuse blown"}, dut.r_true[7] == 50.0e3);
    else
      check({name, ": fuse left as it was"}, dut.r_true[7] == 100.0);
    dut.r_true[7] = 100.0;
  endtask

  real trips [8];
  string mode;

  initial begin
    // bits other than 3 hold 0 from the start
    for (int b = 0; b < 8; b++)
      if (b != 3)
        dut.r_comp[b] = 50.0e3;
    #200;

    // programming bit 3 to 1
    read(1'b1, 1'b1);
    check("bit 3 fails a margin read before programming", DOUT === 8'h00);
    mark();
    program_pulse(3'd3, 1'b1);
    expect_violations("program bit 3", 0);
    check("true fuse of bit 3 blown", dut.r_true[3] == 50.0e3 && dut.r_comp[3] == 100.0);
    expect_byte("margin read, DIN = 1,", 1'b1, 1'b1, byte_written);
    expect_byte("margin read, DIN = 0,", 1'b1, 1'b0, byte_written);
    expect_byte("normal read", 1'b0, 1'b0, byte_written);
    check("t_access_ns = 94.5", close(dut.t_access_ns, 94.5));
    check("e_read_pj = 29.16", close(dut.e_read_pj, 120.0e-6 * 1.8 * 135.0e3));
    #1 check("i_vdd standby", dut.i_vdd == 7.4e-9);
    fork
      #200 check("i_vdd during a read", dut.i_vdd == 120.0e-6);
      read(1'b0, 1'b0);
    join

    // SAENb high at RD rise
    mark();
    #20 SAENB = 1'b0;
    #100 RD = 1'b1;
    #135 RD = 1'b0;
    SAENB = 1'b1;
    expect_violations("SAENb low at RD rise", 1);
    check("DOUT unknown after a violation", $isunknown(DOUT));
    recover("SAENb low at RD rise");
    mark();
    #20 SAENB = 1'b0;
    #(100 - step) SAENB = 1'b1;
    #(step) RD = 1'b1;
    #90 SAENB = 1'b0;
    #45 RD = 1'b0;
    SAENB = 1'b1;
    expect_violations("SAENb high one step before RD rise", 0);
    check("and the read is good", DOUT === byte_written);

    // t_SAE
    mark();
    read(1'b0, 1'b0, 90.0 - step);
    expect_violations("t_SAE one step short", 1);
    recover("t_SAE one step short");
    mark();
    read(1'b0, 1'b0, 90.0);
    expect_violations("t_SAE exactly", 0);
    check("and the read is good", DOUT === byte_written);

    // SAENb must fall before RD falls
    mark();
    #120 RD = 1'b1;
    #135 RD = 1'b0;
    #(step) SAENB = 1'b0;
    #10 SAENB = 1'b1;
    expect_violations("SAENb falls one step after RD", 1);
    recover("SAENb falls one step after RD");
    mark();
    read(1'b0, 1'b0, 135.0 - step);
    #5;
    expect_violations("SAENb falls one step before RD", 0);
    check("and the read is good", DOUT === byte_written);

    // t_RD
    mark();
    read(1'b0, 1'b0, 90.0, 135.0 - step);
    expect_violations("t_RD one step short", 1);
    recover("t_RD one step short");
    mark();
    read(1'b0, 1'b0, 90.0, 135.0);
    expect_violations("t_RD exactly", 0);

    // t_RD,low
    mark();
    read(1'b0, 1'b0);
    #(t_rd_low - step) RD = 1'b1;
    #(t_sae) SAENB = 1'b0;
    #(t_rd - t_sae) RD = 1'b0;
    SAENB = 1'b1;
    expect_violations("t_RD,low one step short", 1);
    recover("t_RD,low one step short");
    mark();
    read(1'b0, 1'b0);
    #(t_rd_low) RD = 1'b1;
    #(t_sae) SAENB = 1'b0;
    #(t_rd - t_sae) RD = 1'b0;
    SAENB = 1'b1;
    expect_violations("t_RD,low exactly", 0);
    check("and the read is good", DOUT === byte_written);

    // t_mode,setup
    mark();
    #100 MRG = 1'b1;
    #(10 - step) RD = 1'b1;
    #90 SAENB = 1'b0;
    #45 RD = 1'b0;
    SAENB = 1'b1;
    expect_violations("t_mode,setup one step short", 1);
    recover("t_mode,setup one step short");
    mark();
    #100 MRG = 1'b1;
    #10 RD = 1'b1;
    #90 SAENB = 1'b0;
    #45 RD = 1'b0;
    SAENB = 1'b1;
    expect_violations("t_mode,setup exactly", 0);
    check("and the margin read is good", DOUT === byte_written);

    // MRG and DIN while RD is high
    mark();
    #20 MRG = 1'b0;
    #100 RD = 1'b1;
    #50 DIN = 1'b1;
    #40 SAENB = 1'b0;
    #45 RD = 1'b0;
    SAENB = 1'b1;
    expect_violations("DIN moves while RD is high", 1);
    recover("DIN moves while RD is high");

    // t_mode,hold
    mark();
    read(1'b0, 1'b0);
    #(10 - step) DIN = 1'b1;
    expect_violations("t_mode,hold one step short", 1);
    check("DOUT unknown after a hold violation", $isunknown(DOUT));
    recover("t_mode,hold one step short");
    mark();
    read(1'b0, 1'b0);
    #10 DIN = 1'b1;
    expect_violations("t_mode,hold exactly", 0);
    check("and DOUT keeps the read", DOUT === byte_written);

    // FSOURCE at RD rise
    mark();
    #20 FSOURCE = 0.010 + 1.0e-6;
    read(1'b0, 1'b0);
    FSOURCE = 0.0;
    expect_violations("FSOURCE 1 uV above 10 mV at RD rise", 1);
    recover("FSOURCE 1 uV above 10 mV at RD rise");
    mark();
    #20 FSOURCE = -0.010;
    read(1'b0, 1'b0);
    FSOURCE = 0.0;
    expect_violations("FSOURCE at -10 mV at RD rise", 0);
    check("and the read is good", DOUT === byte_written);

    // FSOURCE while RD is high
    mark();
    fork
      read(1'b0, 1'b0);
      #170 FSOURCE = 0.010 + 1.0e-6;
    join
    FSOURCE = 0.0;
    expect_violations("FSOURCE 1 uV above 10 mV while RD is high", 1);
    recover("FSOURCE 1 uV above 10 mV while RD is high");
    mark();
    fork
      read(1'b0, 1'b0);
      #170 FSOURCE = 0.010;
    join
    FSOURCE = 0.0;
    expect_violations("FSOURCE at 10 mV while RD is high", 0);
    check("and the read is good", DOUT === byte_written);

    // program setup
    mark();
    program_pulse(3'd7, 1'b1, 100.0 - step);
    expect_violations("program setup one step short", 1);
    expect_blown("program setup one step short", 1'b0);
    recover("program setup one step short");
    mark();
    program_pulse(3'd7, 1'b1, 100.0);
    expect_violations("program setup exactly", 0);
    expect_blown("program setup exactly", 1'b1);

    // program hold
    mark();
    program_pulse(3'd7, 1'b1, 100.0, 200.0e3, 100.0 - step);
    expect_violations("program hold one step short", 1);
    expect_blown("program hold one step short", 1'b0);
    recover("program hold one step short");
    mark();
    program_pulse(3'd7, 1'b1, 100.0, 200.0e3, 100.0);
    expect_violations("program hold exactly", 0);
    expect_blown("program hold exactly", 1'b1);

    // A and DIN while PGM is high
    mark();
    fork
      program_pulse(3'd7, 1'b1);
      #50_000 DIN = 1'b0;
    join
    expect_violations("DIN moves during PGM", 1);
    expect_blown("DIN moves during PGM", 1'b0);
    recover("DIN moves during PGM");

    // FSOURCE during PGM
    mark();
    program_pulse(3'd7, 1'b1, 100.0, 200.0e3, 100.0, 3.99 - 1.0e-6);
    expect_violations("FSOURCE 1 uV below 3.99 V at PGM rise", 1);
    expect_blown("FSOURCE 1 uV below 3.99 V at PGM rise", 1'b0);
    recover("FSOURCE 1 uV below 3.99 V at PGM rise");
    mark();
    fork
      program_pulse(3'd7, 1'b1);
      #100_000 FSOURCE = 3.99 - 1.0e-6;
      #100_100 FSOURCE = 4.2;
    join
    expect_violations("FSOURCE dips 1 uV below 3.99 V during PGM", 1);
    expect_blown("FSOURCE dips 1 uV below 3.99 V during PGM", 1'b0);
    recover("FSOURCE dips 1 uV below 3.99 V during PGM");
    mark();
    program_pulse(3'd7, 1'b1, 100.0, 200.0e3, 100.0, 3.99);
    expect_violations("FSOURCE at 3.99 V during PGM", 0);
    expect_blown("FSOURCE at 3.99 V during PGM", 1'b1);

    // PGM pulse width
    mark();
    program_pulse(3'd7, 1'b1, 100.0, 200.0e3 - step);
    expect_violations("PGM pulse one step short", 1);
    expect_blown("PGM pulse one step short", 1'b0);
    recover("PGM pulse one step short");
    mark();
    program_pulse(3'd7, 1'b1, 100.0, 200.0e3);
    expect_violations("PGM pulse exactly 200 us", 0);
    expect_blown("PGM pulse exactly 200 us", 1'b1);

    // PGM rise while RD is high, on a read that FSHI blocks (PGM rises 1120 ns into the call)
    mark();
    fork
      program_pulse(3'd7, 1'b1);
      #1050 RD = 1'b1;
      #(1120 + step) RD = 1'b0;
    join
    expect_violations("PGM rises one step before RD falls", 1);
    expect_blown("PGM rises one step before RD falls", 1'b0);
    recover("PGM rises one step before RD falls");
    mark();
    fork
      program_pulse(3'd7, 1'b1);
      #1050 RD = 1'b1;
      #(1120 - step) RD = 1'b0;
    join
    expect_violations("PGM rises one step after RD falls", 0);
    expect_blown("PGM rises one step after RD falls", 1'b1);

    // RD and PGM high
    mark();
    fork
      program_pulse(3'd7, 1'b1);
      #50_000 RD = 1'b1;
      #50_200 RD = 1'b0;
    join
    expect_violations("RD rises during PGM", 0);
    expect_blown("RD rises during PGM", 1'b0);
    recover("RD rises during PGM");

    // FSHI and the blocked read
    FSOURCE = 1.8 + 0.6 - 0.001;
    #1 check("FSHI low 1 mV below VDD + 0.6 V", FSHI === 1'b0);
    FSOURCE = 1.8 + 0.6 + 0.001;
    #1 check("FSHI high 1 mV above VDD + 0.6 V", FSHI === 1'b1);
    VDD = 1.98;
    #1 check("FSHI follows VDD", FSHI === 1'b0);
    VDD = 1.8;
    FSOURCE = 4.2;
    dut.r_true[0] = 50.0e3;
    dut.r_comp[0] = 100.0;
    mark();
    read(1'b0, 1'b0);
    expect_violations("read with FSOURCE high", 0);
    check("blocked read keeps DOUT", DOUT === byte_written);
    FSOURCE = 0.0;
    expect_byte("read after FSOURCE drops", 1'b0, 1'b0, byte_written | 8'h01);
    dut.r_true[0] = 100.0;
    dut.r_comp[0] = 50.0e3;

    // trip resistances against reads, with a few parameters off their typical values
    dut.v_offset[2] = 0.4e-3;
    dut.v_offset[5] = -0.5e-3;
    dut.g_load_t[1] = 5.0e-7;
    dut.i_load_c[6] = 11.0e-6;
    dut.r_ref_c[4] = 12.0e3;
    dut.r_ref_t[4] = 8.0e3;
    for (int margin = 1; margin >= 0; margin--)
      for (int din = 1; din >= 0; din--)
        for (int k = 0; k < 2; k++) begin
          for (int b = 0; b < 8; b++) begin
            dut.r_true[b] = 100.0;
            dut.r_comp[b] = 100.0;
            trips[b] = margin ? dut.trip_margin_ohm(b, din) : dut.trip_normal_ohm(b, din);
            if (din)
              dut.r_true[b] = trips[b] * (k ? 1.02 : 0.98);
            else
              dut.r_comp[b] = trips[b] * (k ? 1.02 : 0.98);
          end
          read(margin[0], din[0]);
          if (margin)
            mode = din ? "margin DIN = 1" : "margin DIN = 0";
          else
            mode = din ? "normal, true side" : "normal, complement side";
          for (int b = 0; b < 8; b++)
            check($sformatf("%s, bit %0d, trip %0.1f ohm, fuse at %0.2fx reads %s", mode, b,
                            trips[b], k ? 1.02 : 0.98, k ? "right" : "wrong"),
                  DOUT[b] === (k ? din[0] : !din[0]));
        end

    // summary
    $display("model_tb.cases = %0d", cases);
    $display("model_tb.violations = %0d", dut.violations);
    $display("model_tb.failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "hesfuse_model_tb: %0d failed case(s)", failures);
    $finish(0);
  end

  // A run that stalls in simulated time cannot pass.
  initial begin
    #20_000_000;
    $display("model_tb.failures = %0d", failures + 1);
    $fatal(1, "hesfuse_model_tb: no end by 20 ms");
  end

endmodule
