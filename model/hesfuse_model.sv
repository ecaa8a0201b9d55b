`timescale 1ns/1ps

// Real-number model of the hesfuse macro. Every bit compares the settled voltages of its two
// sense lines, each a load current source with output conductance driving the fuse, the read
// device and the margin reference or its bypass. We check the datasheet read and program rules,
// count each violation and hold DOUT unknown after one until a good read. Parameters start at
// their typical values, and +hesfuse_params=FILE replaces them from lines of name and value.
`define HESFUSE_EIGHT(x) '{x, x, x, x, x, x, x, x}

module hesfuse_model (
  input  real        VDD,
  input  real        VSS,
  input  real        FSOURCE,
  input  real        IBIAS,
  input  logic       RD,
  input  logic       SAENB,
  input  logic       MRG,
  input  logic       PGM,
  input  logic       DIN,
  input  logic [2:0] A,
  output logic [7:0] DOUT,
  output logic       FSHI
);

  // datasheet read timing, generated
  `include "hesfuse_timing_model.svh"

  // program timing (ns) and FSOURCE levels (V)
  localparam real t_pgm_setup = 100.0;
  localparam real t_pgm_hold = 100.0;
  localparam real t_pgm = 200.0e3;
  localparam real v_fsource_read = 0.010;
  localparam real v_fsource_pgm = 3.99;

  // Edge times are compared 0.1 ps short of each limit, so an edge placed exactly on a limit
  // passes although $realtime differences carry rounding.
  localparam real t_tolerance = 1.0e-4;

  // fuses
  real r_true [8] = `HESFUSE_EIGHT(100.0);
  real r_comp [8] = `HESFUSE_EIGHT(100.0);
  real r_blown_true [8] = `HESFUSE_EIGHT(50.0e3);
  real r_blown_comp [8] = `HESFUSE_EIGHT(50.0e3);

  // per-bit parameters
  real i_load_t [8] = `HESFUSE_EIGHT(10.0e-6);
  real i_load_c [8] = `HESFUSE_EIGHT(10.0e-6);
  real g_load_t [8] = `HESFUSE_EIGHT(1.0e-7);
  real g_load_c [8] = `HESFUSE_EIGHT(1.0e-7);
  real r_read_t [8] = `HESFUSE_EIGHT(200.0);
  real r_read_c [8] = `HESFUSE_EIGHT(200.0);
  real v_read_t [8] = `HESFUSE_EIGHT(1.0e6);
  real v_read_c [8] = `HESFUSE_EIGHT(1.0e6);
  real r_bypass_t [8] = `HESFUSE_EIGHT(110.0);
  real r_bypass_c [8] = `HESFUSE_EIGHT(110.0);
  real r_ref_t [8] = `HESFUSE_EIGHT(10.0e3);
  real r_ref_c [8] = `HESFUSE_EIGHT(10.0e3);
  real v_offset [8] = `HESFUSE_EIGHT(0.0);

  // macro parameters
  real t_ready_ns = 40.0;
  real t_settle_ns = 14.0;
  real t_sense_ns = 4.5;
  real i_read_a = 120.0e-6;
  real i_standby_a = 7.4e-9;
  real fshi_above_v = 0.6;

  // results
  integer violations = 0;
  real i_vdd;
  real t_access_ns = 0.0;
  real e_read_pj = 0.0;

  // sense voltages
  // The read device is in triode with its gate at the word line's level at the sense edge.
  // Its conductance falls with its source voltage (the fuse's drop), reaching zero v_read
  // above VSS: r = r_read / (1 - V_fuse / v_read), with V_fuse = I * R_fuse.
  function automatic real sense_v(real r_fuse, real i_load, real g_load, real r_read, real v_read,
                                  real r_rest);
    real current = i_load, r_path = 0.0;
    repeat (8) begin
      r_path = r_fuse + r_read / (1.0 - current * r_fuse / v_read) + r_rest;
      current = i_load / (1.0 + g_load * r_path);
    end
    return current * r_path;
  endfunction

  function automatic real v_true(int b, logic reference);
    return sense_v(r_true[b], i_load_t[b], g_load_t[b], r_read_t[b], v_read_t[b],
                   reference ? r_ref_t[b] : r_bypass_t[b]);
  endfunction

  function automatic real v_comp(int b, logic reference);
    return sense_v(r_comp[b], i_load_c[b], g_load_c[b], r_read_c[b], v_read_c[b],
                   reference ? r_ref_c[b] : r_bypass_c[b]);
  endfunction

  function automatic logic read_bit(int b, logic margin, logic din);
    return v_true(b, margin && !din) - v_comp(b, margin && din) > v_offset[b];
  endfunction

  // trip resistances
  // The fuse that gives sense voltage v solves R + r_read / (1 - I R / v_read) = v / I - r_rest,
  // a quadratic in R whose smaller root is the one that meets R = v / I - r_read - r_rest
  // as v_read grows.
  function automatic real fuse_at_v(real v, real i_load, real g_load, real r_read, real v_read,
                                    real r_rest);
    real current, total, a, b, discriminant;
    current = i_load - g_load * v;
    if (current <= 0.0)
      return 1.0e9;
    total = v / current - r_rest;
    a = current / v_read;
    b = 1.0 + total * a;
    discriminant = b * b - 4.0 * a * (total - r_read);
    if (discriminant < 0.0)
      return 1.0e9;
    return (b - $sqrt(discriminant)) / (2.0 * a);
  endfunction

  function automatic real trip_normal_ohm(int b, int side);
    if (side == 1)
      return fuse_at_v(v_comp(b, 0) + v_offset[b], i_load_t[b], g_load_t[b],
                       r_read_t[b], v_read_t[b], r_bypass_t[b]);
    return fuse_at_v(v_true(b, 0) - v_offset[b], i_load_c[b], g_load_c[b],
                     r_read_c[b], v_read_c[b], r_bypass_c[b]);
  endfunction

  function automatic real trip_margin_ohm(int b, int din);
    if (din == 1)
      return fuse_at_v(v_comp(b, 1) + v_offset[b], i_load_t[b], g_load_t[b],
                       r_read_t[b], v_read_t[b], r_bypass_t[b]);
    return fuse_at_v(v_true(b, 1) - v_offset[b], i_load_c[b], g_load_c[b],
                     r_read_c[b], v_read_c[b], r_bypass_c[b]);
  endfunction

  // parameter file
  // Icarus cannot take a string as a case expression, so the names go through an if chain.
  task automatic set_param(string name, real value);
    string key = name.substr(0, name.len() - 2);
    int b = name.len() > 1 ? name[name.len() - 1] - "0" : -1;
    if (b < 0 || b > 7)
      key = "";
    if (name == "t_ready_ns") t_ready_ns = value;
    else if (name == "t_settle_ns") t_settle_ns = value;
    else if (name == "t_sense_ns") t_sense_ns = value;
    else if (name == "i_read_a") i_read_a = value;
    else if (name == "i_standby_a") i_standby_a = value;
    else if (name == "fshi_above_v") fshi_above_v = value;
    else if (key == "i_load_t") i_load_t[b] = value;
    else if (key == "i_load_c") i_load_c[b] = value;
    else if (key == "g_load_t") g_load_t[b] = value;
    else if (key == "g_load_c") g_load_c[b] = value;
    else if (key == "r_read_t") r_read_t[b] = value;
    else if (key == "r_read_c") r_read_c[b] = value;
    else if (key == "v_read_t") v_read_t[b] = value;
    else if (key == "v_read_c") v_read_c[b] = value;
    else if (key == "r_bypass_t") r_bypass_t[b] = value;
    else if (key == "r_bypass_c") r_bypass_c[b] = value;
    else if (key == "r_ref_t") r_ref_t[b] = value;
    else if (key == "r_ref_c") r_ref_c[b] = value;
    else if (key == "v_offset") v_offset[b] = value;
    else $fatal(1, "hesfuse_model: unknown parameter %s", name);
  endtask

  task automatic load_params(string file);
    integer fd;
    string line, name, rest;
    real value;
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "hesfuse_model: cannot open %s", file);
    while ($fgets(line, fd)) begin
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#" || line[i] == "\n") begin
          line = line.substr(0, i - 1);
          break;
        end
      if ($sscanf(line, "%s", name) < 1)
        continue;
      if ($sscanf(line, "%s %f %s", name, value, rest) != 2)
        $fatal(1, "hesfuse_model: %s: cannot parse \"%s\"", file, line);
      set_param(name, value);
    end
    $fclose(fd);
  endtask

  initial begin
    string file;
    if ($value$plusargs("hesfuse_params=%s", file))
      load_params(file);
  end

  // supply
  assign FSHI = FSOURCE > VDD + fshi_above_v;

  assign i_vdd = RD === 1'b1 ? i_read_a : i_standby_a;

  // violations
  logic read_bad = 1'b0;

  function automatic void violate(string rule);
    violations++;
    $display("hesfuse_model: violation of %s at %0.3f ns", rule, $realtime);
    DOUT = 'x;
    read_bad = 1'b1;
  endfunction

  function automatic logic too_soon(real since, real limit);
    return $realtime - since < limit - t_tolerance;
  endfunction

  // read
  logic reading = 1'b0;
  logic saenb_ready, sensed, fsource_flagged;
  integer read_count = 0;
  real t_rd_rise = -1.0e9, t_rd_fall = -1.0e9, t_mode_change = -1.0e9;

  always @(posedge RD) begin
    read_count++;
    read_bad = 1'b0;
    reading = !FSHI;
    saenb_ready = SAENB === 1'b1;
    sensed = 1'b0;
    fsource_flagged = 1'b0;
    if (reading) begin
      if (!saenb_ready)
        violate("SAENb high at RD rise");
      if (too_soon(t_rd_fall, t_rd_low))
        violate("t_RD,low");
      if (too_soon(t_mode_change, t_mode_setup))
        violate("t_mode,setup");
      check_fsource_read();
    end
    t_rd_rise = $realtime;
  end

  integer sensed_read;
  logic [7:0] sensed_data;
  real sae_wait_ns;

  always @(negedge SAENB) if (reading) begin
    sensed_read = read_count;
    sae_wait_ns = $realtime - t_rd_rise;
    sensed = 1'b1;
    t_access_ns = sae_wait_ns + t_sense_ns;
    for (int b = 0; b < 8; b++)
      sensed_data[b] = read_bit(b, MRG, DIN);
    DOUT = 'x;
    if (sae_wait_ns < t_sae - t_tolerance)
      violate("t_SAE");
    else if (sae_wait_ns < t_ready_ns + t_settle_ns - t_tolerance)
      violate("sense lines settled at SAENb fall");
    #(t_sense_ns);
    if (sensed_read == read_count && !read_bad)
      DOUT = sensed_data;
  end

  always @(negedge RD) if (reading) begin
    if (too_soon(t_rd_rise, t_rd))
      violate("t_RD");
    if (saenb_ready && !sensed)
      violate("SAENb fall before RD fall");
    e_read_pj = i_read_a * VDD * ($realtime - t_rd_rise) * 1.0e3;
    reading = 1'b0;
    t_rd_fall = $realtime;
  end

  always @(MRG or DIN) begin
    if (reading)
      violate("MRG and DIN steady while RD is high");
    else if (too_soon(t_rd_fall, t_mode_hold))
      violate("t_mode,hold");
    t_mode_change = $realtime;
  end

  task automatic check_fsource_read();
    if (reading && !fsource_flagged && (FSOURCE > v_fsource_read || FSOURCE < -v_fsource_read)) begin
      fsource_flagged = 1'b1;
      violate("FSOURCE within 10 mV of 0 V while RD is high");
    end
  endtask

  // program
  logic programming = 1'b0;
  logic program_good, program_inhibited, fsource_low, blow_undone;
  integer blown_bit;
  logic blown_din;
  real r_before_blow;
  real t_pgm_rise, t_pgm_fall = -1.0e9, t_address_change = -1.0e9;

  function automatic void program_violate(string rule);
    violate(rule);
    program_good = 1'b0;
  endfunction

  always @(posedge PGM) begin
    programming = 1'b1;
    program_good = !$isunknown(A) && !$isunknown(DIN);
    program_inhibited = RD !== 1'b0;
    fsource_low = 1'b0;
    if (RD === 1'b1)
      program_violate("PGM rise while RD is high");
    if (too_soon(t_address_change, t_pgm_setup))
      program_violate("A and DIN setup before PGM rise");
    check_fsource_program();
    t_pgm_rise = $realtime;
  end

  always @(posedge RD) if (programming)
    program_inhibited = 1'b1;

  always @(FSOURCE) begin
    check_fsource_read();
    check_fsource_program();
  end

  task automatic check_fsource_program();
    if (programming && !fsource_low && FSOURCE < v_fsource_pgm) begin
      fsource_low = 1'b1;
      program_violate("FSOURCE at least 3.99 V while PGM is high");
    end
  endtask

  always @(negedge PGM) if (programming) begin
    programming = 1'b0;
    if (too_soon(t_pgm_rise, t_pgm))
      program_violate("PGM pulse of 200 us");
    t_pgm_fall = $realtime;
    blow_undone = !program_good || program_inhibited;
    if (!blow_undone) begin
      blown_bit = A;
      blown_din = DIN;
      r_before_blow = DIN ? r_true[A] : r_comp[A];
      if (DIN)
        r_true[A] = r_blown_true[A];
      else
        r_comp[A] = r_blown_comp[A];
    end
  end

  // The fuse takes its blown value at PGM fall, so a hold violation after that puts back the
  // value it had.
  always @(A or DIN) begin
    if (programming)
      program_violate("A and DIN steady while PGM is high");
    else if (too_soon(t_pgm_fall, t_pgm_hold)) begin
      violate("A and DIN hold after PGM fall");
      if (!blow_undone) begin
        if (blown_din)
          r_true[blown_bit] = r_before_blow;
        else
          r_comp[blown_bit] = r_before_blow;
        blow_undone = 1'b1;
      end
    end
    t_address_change = $realtime;
  end

endmodule

`undef HESFUSE_EIGHT
