// wisp_trim: the source-bias trim search of the wisp macro (VDD domain, sky130_fd_sc_hd).
//
// It finds the highest TRIM code at which the array holds its data in standby. Each code
// tested is a pass: in each of two rounds (a checkerboard, then its inverse, so that every
// cell is tested in both states) it writes every word full-swing (FSW = 1), enters standby at
// that code (SLEEP = 1, TRIM = code), holds HOLD_CYCLES, wakes (SLEEP = 0), waits
// WAKE_CYCLES, reads every word back and compares. A round that reads a bit wrong fails the
// code, and the inverse round is then skipped. VSL rises with the code, and a cell that loses
// its data at one code loses it above it too, so the codes pass up to one code and fail
// above it: the search sets the code's bits from the MSB down (4; then 6 or 2; then 7, 5, 3
// or 1), keeping a bit when the code with it holds. Three passes (three to six holds) find
// what an exhaustive sweep of the eight codes (sixteen holds) finds. Code 0 is never tested:
// 0 is returned when code 1 fails, whether code 0 holds or not (no lower code exists).
//
// Ports:
//   clk         the macro's clock (50 MHz): the search's registers load on its falling edge,
//               so the macro's pins change half a cycle before the macro takes them at the
//               rising edge (10 ns of set-up and of hold; wisp_ctrl needs 1 ns of hold)
//   rst_n       0: asynchronous reset: idle, done = 0, code = 0, the macro's pins idle
//               (CSB = 1, WEB = 1, SLEEP = 0, ADDR = 0, DIN = 0101, TRIM = 0; FSW is 1)
//   start       1 while idle (sampled at the falling edge) starts a search; done falls
//   done        1 once the search has ended, until the next start
//   code[2:0]   the highest code that held (valid while done = 1); TRIM then carries it too
//   CSB WEB FSW SLEEP ADDR[5:0] DIN[3:0] TRIM[2:0]   to the macro
//   DOUT[3:0]   from the macro: valid within 6 ns of the rising edge of a read, taken at the
//               next rising edge (dout_q) and compared at the falling edge after it
//
// Data: word a = {column, row}, bit b sits in physical column 4 column + b of row a[3:0];
// the checkerboard is DIN[b] = a[0] ^ b[0] ^ inv, i.e. 0101 or 1010 by the row's parity.
//
// Hold: HOLD_CYCLES covers the worst-corner VSL settling and a marginal cell's decay
// (derivation beside the parameter); WAKE_CYCLES the wake time before the first read.
//
// Reset: the state, the address, the round, the code bits, the pass's failure flag, done and
// the pins' registers reset. The hold counter (loaded on entering each wait, read only to end
// it) and dout_q (compared only for a read in flight, v_q) have no reset.

`default_nettype none

module wisp_trim #(
  // Clock: 50 MHz, 20 ns a cycle.
  // Settling: the transistor bench's settling budget, 15 us (benches/standby.py fails a run
  //   whose VSL takes longer to settle to 5 mV of its level). Seen: at most 9.68 us at the
  //   five corners of the lock (ff 9.678, fs 9.449, tt 8.582, ss 7.792, sf 7.454 us) and
  //   7.41-10.07 us over 6 fixed-seed mismatch samples at ff (schematic). The model's
  //   tau_vsl (1.84 us) reaches 5 mV of code 7 in 9.7 us.
  // Decay: a marginal cell, half a code step (32 mV) over its failing level, loses its
  //   value in the model's t_decay = 5 us (model/wisp_model.sv; standby.py finds no lone
  //   cell that fails at any corner, doc/trim.md); it starts to decay once VSL passes its
  //   level, before VSL has settled, so settling plus decay is an upper bound.
  // HOLD_CYCLES = (15 us + 5 us) / 20 ns = 1000.
  parameter int HOLD_CYCLES = 1000,
  // Wake: no access within 1 us of SLEEP falling (the model's t_wake; standby.py checks the
  //   cells 1 us after wake). 1 us / 20 ns = 50 cycles; the first read reaches the macro at
  //   the rising edge half a cycle after the 50th falling edge, 1.01 us after SLEEP falls.
  parameter int WAKE_CYCLES = 50
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  output logic       done,
  output logic [2:0] code,
  output logic       CSB, WEB, FSW, SLEEP,
  output logic [5:0] ADDR,
  output logic [3:0] DIN,
  output logic [2:0] TRIM,
  input  logic [3:0] DOUT
);

  localparam int CW = $clog2(HOLD_CYCLES > WAKE_CYCLES ? HOLD_CYCLES : WAKE_CYCLES);

  typedef enum logic [2:0] {
    IDLE,       // waiting for start
    WRITE,      // writing word addr (the pins show it)
    ENTER,      // one idle cycle after the last write, then SLEEP rises
    HOLD,       // standby at the code under test
    WAKE,       // SLEEP low, no access yet
    READ,       // reading word addr (the pins show it); earlier reads compared
    FLUSH       // the last read compared; the round's verdict
  } state_t;

  state_t          st;
  logic [5:0]      addr;       // word address
  logic            inv;        // 0: checkerboard, 1: its inverse
  logic [2:0]      keep;       // code bits kept so far
  logic [2:0]      bitm;       // the bit under test (one-hot), 0 once the search has ended
  logic            bad;        // a bit read wrong in this pass
  logic            csb_q, web_q, sleep_q;
  logic [CW-1:0]   cnt;        // hold and wake counter, no reset
  logic [3:0]      dout_q;     // DOUT, taken at the rising edge, no reset
  logic            v_q;        // dout_q holds a read's word (its address's parity: a0_q)
  logic            a0_q;

  // the checkerboard of a word's row parity
  function automatic logic [3:0] pattern(input logic a0, input logic i);
    pattern = (a0 ^ i) ? 4'b1010 : 4'b0101;
  endfunction

  // the word read at the last rising edge but one, compared at this falling edge
  logic wrong, bad_now;
  assign wrong   = v_q && (dout_q != pattern(a0_q, inv));
  assign bad_now = bad || wrong;

  always_ff @(posedge clk) dout_q <= DOUT;

  localparam int HOLD_LAST = HOLD_CYCLES - 1;
  localparam int WAKE_LAST = WAKE_CYCLES - 1;
  localparam logic [CW-1:0] HOLD_LOAD = HOLD_LAST[CW-1:0];
  localparam logic [CW-1:0] WAKE_LOAD = WAKE_LAST[CW-1:0];
  always_ff @(negedge clk) begin
    if (st == ENTER)                  cnt <= HOLD_LOAD;
    else if (st == HOLD && cnt == '0) cnt <= WAKE_LOAD;
    else                              cnt <= cnt - 1'b1;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st      <= IDLE;
      addr    <= '0;
      inv     <= 1'b0;
      keep    <= '0;
      bitm    <= '0;
      bad     <= 1'b0;
      done    <= 1'b0;
      csb_q   <= 1'b1;
      web_q   <= 1'b1;
      sleep_q <= 1'b0;
      v_q     <= 1'b0;
      a0_q    <= 1'b0;
    end else begin
      // a read is on the pins: its word comes back at the next rising edge but one
      v_q  <= !csb_q && web_q;
      a0_q <= addr[0];
      bad  <= bad_now;
      case (st)
        IDLE: if (start) begin
          done  <= 1'b0;
          keep  <= '0;
          bitm  <= 3'b100;
          inv   <= 1'b0;
          bad   <= 1'b0;
          addr  <= '0;
          csb_q <= 1'b0;              // write word 0
          web_q <= 1'b0;
          st    <= WRITE;
        end
        WRITE: if (addr == 6'd63) begin
          csb_q <= 1'b1;
          web_q <= 1'b1;
          addr  <= '0;
          st    <= ENTER;
        end else
          addr <= addr + 1'b1;
        ENTER: begin
          sleep_q <= 1'b1;            // between accesses
          st      <= HOLD;
        end
        HOLD: if (cnt == '0) begin
          sleep_q <= 1'b0;
          st      <= WAKE;
        end
        WAKE: if (cnt == '0) begin
          csb_q <= 1'b0;              // read word 0
          st    <= READ;
        end
        READ: if (addr == 6'd63) begin
          csb_q <= 1'b1;
          addr  <= '0;
          st    <= FLUSH;
        end else
          addr <= addr + 1'b1;
        FLUSH: begin
          bad <= 1'b0;
          if (!bad_now && !inv) begin
            inv   <= 1'b1;            // the inverse round at the same code
            csb_q <= 1'b0;
            web_q <= 1'b0;
            st    <= WRITE;
          end else begin
            inv  <= 1'b0;
            if (!bad_now) keep <= keep | bitm;
            bitm <= bitm >> 1;
            if (bitm == 3'b001) begin
              done <= 1'b1;
              st   <= IDLE;
            end else begin
              csb_q <= 1'b0;
              web_q <= 1'b0;
              st    <= WRITE;
            end
          end
        end
        default: st <= IDLE;
      endcase
    end
  end

  assign code  = keep;
  assign TRIM  = keep | bitm;
  assign CSB   = csb_q;
  assign WEB   = web_q;
  assign FSW   = 1'b1;
  assign SLEEP = sleep_q;
  assign ADDR  = addr;
  assign DIN   = pattern(addr[0], inv);

endmodule

`default_nettype wire
