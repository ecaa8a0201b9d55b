`timescale 1ns/1ps

// Trip resistances of hesfuse_model for the parameters in +hesfuse_params=FILE
module hesfuse_trip_tb;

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

  real margin_trip [2][8];
  logic [7:0] low_read, high_read;
  logic ok;
  integer bad = 0;

  // datasheet read, with MRG and DIN set well ahead of RD
  task automatic read(logic mrg, logic din);
    #20 MRG = mrg;
    DIN = din;
    #100 RD = 1'b1;
    #90 SAENB = 1'b0;
    #45 RD = 1'b0;
    SAENB = 1'b1;
  endtask

  // searched fuse of every bit at scale times its margin trip, twins at 100 ohm
  task automatic set_fuses(int din, real scale);
    for (int b = 0; b < 8; b++) begin
      dut.r_true[b] = din ? scale * margin_trip[din][b] : 100.0;
      dut.r_comp[b] = din ? 100.0 : scale * margin_trip[din][b];
    end
  endtask

  initial begin
    string file;
    if (!$value$plusargs("hesfuse_params=%s", file))
      $fatal(1, "hesfuse_trip_tb: no +hesfuse_params=FILE");

    // The model reads its file at time 0, so the trips are taken a step later.
    #1;
    for (int b = 0; b < 8; b++) begin
      dut.r_true[b] = 100.0;
      dut.r_comp[b] = 100.0;
    end

    // trips
    for (int b = 0; b < 8; b++)
      for (int din = 1; din >= 0; din--) begin
        margin_trip[din][b] = dut.trip_margin_ohm(b, din);
        $display("margin %0d %0d %0.3f", b, din, margin_trip[din][b]);
      end
    for (int b = 0; b < 8; b++)
      for (int side = 1; side >= 0; side--)
        $display("normal %0d %0d %0.3f", b, side, dut.trip_normal_ohm(b, side));

    // margin reads on either side of each trip
    for (int din = 1; din >= 0; din--) begin
      set_fuses(din, 0.95);
      read(1'b1, din[0]);
      low_read = DOUT;
      set_fuses(din, 1.05);
      read(1'b1, din[0]);
      high_read = DOUT;
      for (int b = 0; b < 8; b++) begin
        ok = low_read[b] === !din[0] && high_read[b] === din[0];
        bad += !ok;
        if (ok)
          $display("check %0d %0d ok", b, din);
        else
          $display("check %0d %0d bad", b, din);
      end
    end
    if (dut.violations != 0)
      $fatal(1, "hesfuse_trip_tb: %0d timing violations in the check reads", dut.violations);
    $display("end");
    if (bad > 0)
      $fatal(1, "hesfuse_trip_tb: %0d margin trips disagree with the reads", bad);
    $finish(0);
  end

endmodule
