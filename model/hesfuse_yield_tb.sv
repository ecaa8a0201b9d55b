`timescale 1ns/1ps

// Trip spread of hesfuse_model over random amplifier offset and side ratio, one line a draw
module hesfuse_yield_tb;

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

  real sigma_offset_v, sigma_ratio;
  integer draws = 10000;
  integer seed = 1;

  // parameters from the file, before any draw
  real v_offset [8];
  real i_load_t [8], i_load_c [8];
  real r_ref_t [8], r_ref_c [8];

  real offset, ratio, normal, margin_1, margin_0;
  real worst_normal, lowest_margin, highest_margin;

  // $dist_normal returns an integer, so it is drawn in millionths of one sigma
  function automatic real gauss(real sigma);
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real larger(real x, real y);
    return x > y ? x : y;
  endfunction

  function automatic real smaller(real x, real y);
    return x < y ? x : y;
  endfunction

  initial begin
    string file;
    if (!$value$plusargs("hesfuse_params=%s", file))
      $fatal(1, "hesfuse_yield_tb: no +hesfuse_params=FILE");
    if (!$value$plusargs("sigma_offset_v=%f", sigma_offset_v))
      $fatal(1, "hesfuse_yield_tb: no +sigma_offset_v=");
    if (!$value$plusargs("sigma_ratio=%f", sigma_ratio))
      $fatal(1, "hesfuse_yield_tb: no +sigma_ratio=");
    void'($value$plusargs("draws=%d", draws));
    void'($value$plusargs("seed=%d", seed));
    if (draws < 1 || sigma_offset_v < 0.0 || sigma_ratio < 0.0)
      $fatal(1, "hesfuse_yield_tb: draws must be positive and sigmas not negative");

    // The model reads its file at time 0, so the nominal values are taken a step later.
    #1;
    for (int b = 0; b < 8; b++) begin
      dut.r_true[b] = 100.0;
      dut.r_comp[b] = 100.0;
      v_offset[b] = dut.v_offset[b];
      i_load_t[b] = dut.i_load_t[b];
      i_load_c[b] = dut.i_load_c[b];
      r_ref_t[b] = dut.r_ref_t[b];
      r_ref_c[b] = dut.r_ref_c[b];
    end

    for (int d = 0; d < draws; d++) begin
      worst_normal = 0.0;
      lowest_margin = 1.0e12;
      highest_margin = 0.0;
      for (int b = 0; b < 8; b++) begin
        offset = gauss(sigma_offset_v);
        ratio = gauss(sigma_ratio);

        // The ratio error moves the load current and the reference of the true side by
        // +ratio/3 and those of the complement by -ratio/3. Both margin trips then move by
        // about ratio of their value, in opposite directions, as the trip bench's do.
        dut.v_offset[b] = v_offset[b] + offset;
        dut.i_load_t[b] = i_load_t[b] * (1.0 + ratio / 3.0);
        dut.r_ref_t[b] = r_ref_t[b] * (1.0 + ratio / 3.0);
        dut.i_load_c[b] = i_load_c[b] * (1.0 - ratio / 3.0);
        dut.r_ref_c[b] = r_ref_c[b] * (1.0 - ratio / 3.0);

        // the normal trip is the polarity that trips above the twin
        normal = larger(dut.trip_normal_ohm(b, 1), dut.trip_normal_ohm(b, 0));
        margin_1 = dut.trip_margin_ohm(b, 1);
        margin_0 = dut.trip_margin_ohm(b, 0);
        worst_normal = larger(worst_normal, normal);
        lowest_margin = smaller(lowest_margin, smaller(margin_1, margin_0));
        highest_margin = larger(highest_margin, larger(margin_1, margin_0));
      end
      $display("%0.3f %0.3f %0.3f", worst_normal, lowest_margin, highest_margin);
    end
    $display("end");
    $finish(0);
  end

endmodule
