// wisp_ctrl: the control logic of the wisp macro (VDD domain, sky130_fd_sc_hd).
//
// It registers the access (address, data, mode) on the rising edge of CLK, tracks whether
// the macro is in charge-recycling (CR) write mode, and decides for each access whether the
// bit lines need a read-to-write preset (PRESET) or a full precharge (FIRSTR) first, and
// which rail the wordlines use (WSEL). What reaches the array and must not move while the
// last write's wordline, EV switches or column rails are still on passes a hold latch; the
// rest leaves its register directly. It is simulated as the kit's transistors in every
// whole-macro run, so it is built from the fewest kit cells that do the job: no output
// buffers, one clock gate instead of a load multiplexer on every access register, and no
// reset on a register whose outputs are masked after reset (below).
//
// Ports (all VDD logic):
//   CLK        clock; every register loads on its rising edge
//   CSB        0: an access this cycle (loads the address and data registers)
//   WEB        0: write, 1: read
//   FSW        1: full-swing write (the ordinary write), 0: CR write
//   SLEEP      1: standby; a level, changed only between accesses
//   RSTB       0: asynchronous reset (below)
//   ADDR[5:0]  word address: row ADDR[3:0], column address ADDR[5:4], so consecutive
//              addresses walk down one column and a burst keeps its column mux
//   DIN[3:0]   write data
//   AGED       1: the parked CR write levels are older than the droop allows (from the
//              macro's one age timer); sampled at the edge
//   HOLD       1 while a write window is open (from the phase block): the hold latches hold
//   RA[3:0]    row address ADDR[3:0], held                    load about 10 fF (row decoder)
//   CSEL[3:0]  one-hot column address from ADDR[5:4], decoded after its hold latches
//                                         load about 25 fF (row decoder, 4 muxes, 2 CR groups)
//   XD[3:0]    write data, held                               load about 15 fF (one CR group)
//   CRW        this cycle is a CR write, held                  load about 15 fF
//   FSWW       this cycle is a full-swing write, held          load about 15 fF
//   PRESET     this CR write presets the lines first, held     load about 10 fF
//   FIRSTR     this access is the first read or full-swing write after CR writes: the
//              lines need a full precharge first; not held     load about 10 fF
//   WSEL       wordline rail select and precharge enable: 1 through a CR burst and the idle
//              cycles inside it; not held                      load about 20 fF
//   TQ         toggles at each read access, through the same register and hold latch path
//              as RA: the phase block takes its change as the sign that this read's
//              address has arrived; held                       load about 10 fF
//   (Loads: the next stages' gates and their wire, estimated from the blocks' netlists.)
//
// Behaviour, at each CLK rising edge, with access = !CSB & !SLEEP, cr_write = !WEB & !FSW:
//   a_q <= ADDR, d_q <= DIN, we_q <= !WEB, fsw_q <= FSW   only when CSB = 0, else held
//   cs_q     <= access
//   crmode   <= SLEEP ? 0 : !CSB ? cr_write : crmode       "the last access was a CR write"
//   preset_q <= access & cr_write & (!crmode | AGED)
//   firstr_q <= access & (WEB | FSW) & crmode
//   tq_q     <= tq_q ^ (access & WEB)                      toggles on read accesses only
//   RA = held a_q[3:0]; CSEL = onehot(held a_q[5:4]); XD = held d_q;
//   CRW = held (cs_q & we_q & !fsw_q); FSWW = held (cs_q & we_q & fsw_q);
//   PRESET = held preset_q; TQ = held tq_q; FIRSTR = firstr_q; WSEL = crmode.
// As built, CRW and FSWW are registered directly (crw_q <= access & cr_write, fsww_q <=
// access & !WEB & FSW: the same values at every edge), so cs_q, we_q and fsw_q are not
// built; a_q and d_q load through the clock gate, the other registers at every edge.
//
// Reset (RSTB = 0, asynchronous): crmode, firstr_q and tq_q reset to 0, and so does an
// access flag v_q, which is set by the first edge with CSB = 0. While v_q = 0 the hold
// latches are reset: RA = 0, CSEL = 0001, XD = 0, CRW = FSWW = PRESET = TQ = 0, whatever
// HOLD is. a_q, d_q, crw_q, fsww_q and preset_q have no reset (a dfxtp is 4 transistors
// fewer than a dfrtp): they are unknown after reset, but nothing of theirs reaches an
// output before the first access loads them, at the same edge that sets v_q. Every output is
// therefore 0 (CSEL 0001) from reset until the first access, and known after it.
//
// Timing contract:
//   - Inputs are sampled at CLK rising. ADDR, DIN and (for the first access flag and TQ)
//     CSB, WEB and SLEEP are taken by registers on the gated clock, which rises one
//     clock-gate delay after CLK (0.26 ns at tt, 0.38 ns at ss -40 C in the kit's Liberty):
//     hold the inputs at least 1 ns after CLK rising (the macro's benches hold them 12 ns).
//     CSB must be steady before CLK rises (the clock gate's latch is open while CLK is low).
//   - Held outputs: register, then a level latch (dlrtn) that is transparent while HOLD = 0
//     and holds while HOLD = 1; CSEL adds its decode (an inverter and a NOR2) after its two
//     latches. With HOLD = 0 an output follows its register one latch delay after
//     clock-to-Q (RA, XD and TQ from the gated clock, so TQ arrives with RA: same clock, a
//     register of the same family, same latch). HOLD must be high at the latches before the
//     registers change (it rises before CLK rising, at the start of a write window) and
//     falls only once the last write's wordline, EV switches and column rails are off; the
//     outputs then take the registers' values. The registers keep loading while HOLD = 1:
//     only what the array sees is frozen.
//   - CSEL follows TQ by its decode (about 0.3 ns at tt, 0.4 ns at ss -40 C on the kit's
//     transistors, tests/rtl/ctrl_timing.py): the phase block's read start waits after TQ
//     for the row decoder (RA through predecode and row select) before the word enable and
//     the column precharge use CSEL.
//   - FIRSTR and WSEL leave their registers (dfrtp) directly, at clock-to-Q: WSEL moves the
//     bit lines' precharge, which should start as soon as a read follows CR writes, and the
//     wordline rail, whose last write wordline is off one gate delay after CLK rising.
//   - No output buffers: each output is the Q of a kit latch (dlrtn_1) or register
//     (dfrtp_1), or a decode gate: NOR2_2 for CSEL, whose 25 fF a NOR2_1's series PMOS
//     would raise 0.23 ns later at ss -40 C (synth.tcl).

`default_nettype none

// Clock gate: a plain latch and AND in RTL (the latch open while CLK is low, so GCLK
// carries only whole pulses); synthesis turns each instance into the kit's dlclkp_2 (same
// pin names: CLK, GATE, GCLK).
module wisp_cgate (
  input  logic CLK, GATE,
  output logic GCLK
);
  logic en;
  always_latch begin
    if (!CLK) en = GATE;
  end
  assign GCLK = CLK & en;
endmodule

module wisp_ctrl (
  input  logic CLK, CSB, WEB, FSW, SLEEP, RSTB,
  input  logic [5:0] ADDR,
  input  logic [3:0] DIN,
  input  logic AGED,
  input  logic HOLD,
  output logic [3:0] RA,
  output logic [3:0] CSEL,
  output logic [3:0] XD,
  output logic CRW, FSWW, PRESET, FIRSTR, WSEL, TQ
);

  logic access, cr_write, csb_n, gclk;
  logic crmode, firstr_q;
  assign access   = !CSB && !SLEEP;
  assign cr_write = !WEB && !FSW;
  assign csb_n    = !CSB;

  // ---- clock gate: the access registers load only at edges with CSB = 0
  wisp_cgate u_cg (.CLK(CLK), .GATE(csb_n), .GCLK(gclk));

  // ---- access registers, no reset (masked by the hold latches until v_q is set)
  logic [5:0] a_q;
  logic [3:0] d_q;
  always_ff @(posedge gclk) begin
    a_q <= ADDR;
    d_q <= DIN;
  end

  // ---- first-access flag and read toggle, on the gated clock, with reset.
  // csb_n is 1 at every edge of gclk: it sets v_q without a tie cell.
  logic v_q, tq_q;
  always_ff @(posedge gclk or negedge RSTB) begin
    if (!RSTB) begin
      v_q  <= 1'b0;
      tq_q <= 1'b0;
    end else begin
      v_q  <= csb_n;
      tq_q <= tq_q ^ (WEB && !SLEEP);
    end
  end

  // ---- mode registers at every edge. crw_q, fsww_q, preset_q: no reset (masked)
  logic crw_q, fsww_q, preset_q;
  always_ff @(posedge CLK) begin
    crw_q    <= access && cr_write;
    fsww_q   <= access && !WEB && FSW;
    preset_q <= access && cr_write && (!crmode || AGED);
  end

  // crmode and firstr_q reach outputs directly: reset
  always_ff @(posedge CLK or negedge RSTB) begin
    if (!RSTB) begin
      crmode   <= 1'b0;
      firstr_q <= 1'b0;
    end else begin
      crmode   <= !SLEEP && (CSB ? crmode : cr_write);
      firstr_q <= access && (WEB || FSW) && crmode;
    end
  end

  // ---- hold latches: transparent while HOLD = 0; reset until the first access
  logic [13:0] nxt, held;
  assign nxt = {tq_q, preset_q, fsww_q, crw_q, d_q, a_q[5:4], a_q[3:0]};
  always_latch begin
    if (!v_q)       held = '0;
    else if (!HOLD) held = nxt;
  end

  // ---- outputs: straight from the latches, the column decode, or the registers
  assign RA     = held[3:0];
  assign CSEL   = 4'b0001 << held[5:4];   // four NOR2s of the latches and their inverses
  assign XD     = held[9:6];
  assign CRW    = held[10];
  assign FSWW   = held[11];
  assign PRESET = held[12];
  assign TQ     = held[13];
  assign FIRSTR = firstr_q;
  assign WSEL   = crmode;

endmodule

`default_nettype wire
