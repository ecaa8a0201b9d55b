// Program-and-verify sequencer for hesfuse. A word is written one bit at a time, from bit 0 to
// bit 7: a blank margin read, a PGM pulse with the program supply up and settled, then a margin
// read with the supply back at 0 V, and one retry for a bit that misses. Every wait on the
// supply counts its datasheet settling time after FSHI changes and ends in a time-out.
module hesfuse_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [7:0] word,
  output logic       busy,
  output logic       done,
  output logic [7:0] fail,
  output logic [7:0] skipped,
  output logic [1:0] fault,
  output logic       fsource_req,
  input  logic       fshi,
  output logic       pgm,
  output logic       rd,
  output logic       saenb,
  output logic       mrg,
  output logic [2:0] a,
  output logic       din,
  input  logic [7:0] dout
);

  // lengths in clocks, which meet their rules with a clock up to 10% fast
  localparam int SETTLE_RISE = 560;
  localparam int PULSE_LENGTH = 11100;
  localparam int PROGRAM_HOLD_LENGTH = 6;
  localparam int SETTLE_FALL = 1120;
  localparam int FSHI_TIMEOUT = 4000;
  localparam int RESET_HOLD = 6;

  // read lengths from the datasheet read timing
  `include "hesfuse_timing_sequencer.svh"

  localparam int SENSE_LENGTH = SAE_CLOCKS;
  localparam int FIRE_LENGTH = RD_CLOCKS > SENSE_LENGTH ? RD_CLOCKS - SENSE_LENGTH : 1;

  // At least two clocks, so that CHECK still sees FSHI as sampled on the clock after RD fell
  // (two flip-flops behind the pin), and the FSHI watch covers the whole time RD is high.
  localparam int READ_HOLD_LENGTH = MODE_HOLD_CLOCKS > 2 ? MODE_HOLD_CLOCKS : 2;

  // RD stays low through READ_HOLD, CHECK and READ_SETUP between two reads
  localparam int READ_SETUP_LENGTH = RD_LOW_CLOCKS - READ_HOLD_LENGTH - 1 > MODE_SETUP_CLOCKS ?
                                     RD_LOW_CLOCKS - READ_HOLD_LENGTH - 1 : MODE_SETUP_CLOCKS;

  localparam logic [1:0] FAULT_NOT_READY = 2'd1;
  localparam logic [1:0] FAULT_NO_FALL = 2'd2;
  localparam logic [1:0] FAULT_MOVED = 2'd3;

  typedef enum logic [3:0] {
    IDLE, START_WAIT, READ_SETUP, READ_SENSE, READ_FIRE, READ_HOLD, CHECK,
    RISE_WAIT, PULSE, PROGRAM_HOLD, FALL_WAIT
  } state_t;

  state_t state, state_next;
  logic [13:0] timer;
  logic [11:0] timeout;
  logic [7:0] word_held;
  logic start_last, fshi_meta, fshi_sync;
  logic verify, retry, fshi_seen, fshi_low_seen, dout_bit;
  logic [RESET_HOLD-1:0] reset_delay;

  function automatic logic [13:0] length(state_t s);
    case (s)
      START_WAIT, FALL_WAIT: return 14'(SETTLE_FALL - 1);
      RISE_WAIT: return 14'(SETTLE_RISE - 1);
      PULSE: return 14'(PULSE_LENGTH - 1);
      PROGRAM_HOLD: return 14'(PROGRAM_HOLD_LENGTH - 1);
      READ_SETUP: return 14'(READ_SETUP_LENGTH - 1);
      READ_SENSE: return 14'(SENSE_LENGTH - 1);
      READ_FIRE: return 14'(FIRE_LENGTH - 1);
      READ_HOLD: return 14'(READ_HOLD_LENGTH - 1);
      default: return 14'd0;
    endcase
  endfunction

  // next state
  logic started, expired, entering, next_bit, bit_skipped, bit_failed, word_end, reading;
  logic [1:0] end_fault;
  logic [7:0] unproven;

  assign started = start && !start_last;
  assign expired = timer == 14'd0;
  assign reading = state == READ_SETUP || state == READ_SENSE ||
                   state == READ_FIRE || state == READ_HOLD;

  always_comb begin
    state_next = state;
    next_bit = 1'b0;
    bit_skipped = 1'b0;
    bit_failed = 1'b0;
    end_fault = 2'd0;

    case (state)
      IDLE:
        if (started) state_next = START_WAIT;

      START_WAIT:
        if (!fshi_sync && expired) state_next = READ_SETUP;
        else if (timeout == 12'd0) end_fault = FAULT_NOT_READY;

      READ_SETUP: if (expired) state_next = READ_SENSE;
      READ_SENSE: if (expired) state_next = READ_FIRE;
      READ_FIRE: if (expired) state_next = READ_HOLD;
      READ_HOLD: if (expired) state_next = CHECK;

      // An unknown DOUT in simulation compares false, so it never skips a bit or passes one.
      CHECK:
        if (fshi_seen || fshi_sync) end_fault = FAULT_MOVED;
        else if (dout_bit == din) begin
          next_bit = 1'b1;
          bit_skipped = !verify;
        end else if (!verify || !retry) state_next = RISE_WAIT;
        else begin
          next_bit = 1'b1;
          bit_failed = 1'b1;
        end

      RISE_WAIT:
        if (fshi_low_seen && fshi_sync && expired) state_next = PULSE;
        else if (timeout == 12'd0) end_fault = FAULT_NOT_READY;

      PULSE:
        if (!fshi_sync || expired) state_next = PROGRAM_HOLD;

      PROGRAM_HOLD:
        if (expired) begin
          if (fault != 2'd0) end_fault = fault;
          else state_next = FALL_WAIT;
        end

      FALL_WAIT:
        if (!fshi_sync && expired) state_next = READ_SETUP;
        else if (timeout == 12'd0) end_fault = FAULT_NO_FALL;

      default: state_next = IDLE;
    endcase

    if (next_bit) begin
      if (a == 3'd7) state_next = IDLE;
      else state_next = READ_SETUP;
    end
    if (end_fault != 2'd0) state_next = IDLE;
  end

  assign word_end = state != IDLE && state_next == IDLE;
  assign entering = state_next != state;
  assign unproven = state == START_WAIT ? 8'hff : 8'hff << a;

  // control registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      timeout <= '0;
      word_held <= '0;
      start_last <= 1'b1;
      fshi_meta <= 1'b0;
      fshi_sync <= 1'b0;
      verify <= 1'b0;
      retry <= 1'b0;
      fshi_seen <= 1'b0;
      fshi_low_seen <= 1'b0;
      dout_bit <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      fail <= '0;
      skipped <= '0;
      fault <= '0;
      fsource_req <= 1'b0;
      pgm <= 1'b0;
      rd <= 1'b0;
      saenb <= 1'b1;
    end else begin
      state <= state_next;
      start_last <= start;
      fshi_meta <= fshi;
      fshi_sync <= fshi_meta;

      // A settling run starts again on every clock that sees FSHI at its old level.
      if (entering)
        timer <= length(state_next);
      else if (((state == START_WAIT || state == FALL_WAIT) && fshi_sync) ||
               (state == RISE_WAIT && !(fshi_low_seen && fshi_sync)))
        timer <= length(state);
      else if (!expired)
        timer <= timer - 14'd1;

      if (entering && (state_next == START_WAIT || state_next == RISE_WAIT ||
                       state_next == FALL_WAIT))
        timeout <= 12'(FSHI_TIMEOUT - 1);
      else if (timeout != 12'd0)
        timeout <= timeout - 12'd1;

      // FSHI must be seen low inside each rise wait, so a stuck FSHI cannot start a pulse.
      if (entering && state_next == RISE_WAIT)
        fshi_low_seen <= 1'b0;
      else if (state == RISE_WAIT && !fshi_sync)
        fshi_low_seen <= 1'b1;

      if (entering && state_next == READ_SETUP)
        fshi_seen <= 1'b0;
      else if (reading && fshi_sync)
        fshi_seen <= 1'b1;

      if (state == READ_FIRE && expired)
        dout_bit <= dout[a];

      if (next_bit || state == START_WAIT) begin
        verify <= 1'b0;
        retry <= 1'b0;
      end else if (state == CHECK && state_next == RISE_WAIT) begin
        verify <= 1'b1;
        retry <= verify;
      end

      // word
      if (state == IDLE && started) begin
        word_held <= word;
        busy <= 1'b1;
        done <= 1'b0;
        fail <= '0;
        skipped <= '0;
        fault <= '0;
      end

      if (state == PULSE && !fshi_sync)
        fault <= FAULT_MOVED;

      if (bit_skipped) skipped[a] <= 1'b1;
      if (bit_failed) fail[a] <= 1'b1;

      if (word_end) begin
        busy <= 1'b0;
        done <= 1'b1;
        if (end_fault != 2'd0) begin
          fault <= end_fault;
          fail <= fail | unproven;
        end
      end

      fsource_req <= state_next == RISE_WAIT || state_next == PULSE ||
                     state_next == PROGRAM_HOLD;
      pgm <= state_next == PULSE;
      rd <= state_next == READ_SENSE || state_next == READ_FIRE;
      saenb <= state_next != READ_FIRE;
    end

  // A, DIN and MRG change only on the edges of a read or a bit. A reset clears them only
  // RESET_HOLD clocks after rst_n falls, to keep their holds after PGM and RD, which the reset
  // drops at once.
  always_ff @(posedge clk)
    reset_delay <= {reset_delay[RESET_HOLD-2:0], rst_n};

  always_ff @(posedge clk)
    if (!reset_delay[RESET_HOLD-1]) begin
      a <= 3'd0;
      din <= 1'b0;
      mrg <= 1'b0;
    end else begin
      if (state == START_WAIT && state_next == READ_SETUP) begin
        a <= 3'd0;
        din <= word_held[0];
      end else if (next_bit && state_next == READ_SETUP) begin
        a <= a + 3'd1;
        din <= word_held[a + 3'd1];
      end

      if (entering && state_next == READ_SETUP)
        mrg <= 1'b1;
      else if (state == READ_HOLD && state_next == CHECK)
        mrg <= 1'b0;
    end

endmodule
