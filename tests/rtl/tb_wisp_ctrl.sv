// tb_wisp_ctrl: self-checking Icarus bench of wisp_ctrl, for the RTL and for the
// synthesised gate-level netlist (the same bench; the make target picks the sources).
//
// A reference model of the control behaviour, written here from its definition (registers
// cs_q, we_q, fsw_q as defined, not as built), runs beside the design; every output is
// compared with it (===, so an X or Z fails) four times a cycle: 4, 9, 14 and 19 ns after
// each rising edge of a 20 ns (50 MHz) clock. Inputs change 10 ns after the edge; HOLD, when
// a cycle asks for it, rises 12 ns after an edge and falls 6 ns after the next one, so it is
// high across that edge.
//
// Sequence: reset with every other input unknown, idle cycles with the registers still
// unknown (the outputs masked), reads, a first CR write (preset), a CR burst down one column
// (consecutive addresses) with idle cycles inside it, a burst that crosses columns, AGED at a
// CR write, the first read after CR writes, full-swing writes, a write of word (r,0) then a
// read of (r,1) with HOLD across the edge, sleep (idle, a write and a read with CSB low), a
// reset in the middle of a write window, then seeded random cycles.
//
// Prints: checks, failures, unknown_outputs (output bits X or Z at the first check after
// each release of reset) and the count of cycles that exercised each case; exits non-zero
// ($fatal) on any failure, on an unknown output, or on a case never exercised.
`timescale 1ns / 1ps
`default_nettype none

module tb_wisp_ctrl;

  // ---- design under test
  logic CLK = 1'b0, CSB, WEB, FSW, SLEEP, RSTB, HOLD, AGED;
  logic [5:0] ADDR;
  logic [3:0] DIN;
  wire  [3:0] RA, CSEL, XD;
  wire        CRW, FSWW, PRESET, FIRSTR, WSEL, TQ;

  wisp_ctrl dut (
    .CLK(CLK), .CSB(CSB), .WEB(WEB), .FSW(FSW), .SLEEP(SLEEP), .RSTB(RSTB),
    .ADDR(ADDR), .DIN(DIN), .AGED(AGED), .HOLD(HOLD),
    .RA(RA), .CSEL(CSEL), .XD(XD),
    .CRW(CRW), .FSWW(FSWW), .PRESET(PRESET), .FIRSTR(FIRSTR), .WSEL(WSEL), .TQ(TQ)
  );

  always #10 CLK = ~CLK;            // 50 MHz, rising edges at 10, 30, 50, ... ns

  // ---- case coverage: each must be seen at least once (counted in the model, before it
  // updates, at each edge out of reset)
  integer n_masked = 0, n_preset = 0, n_age_preset = 0, n_firstr = 0, n_hold_edge = 0,
          n_wsel_idle = 0, n_sleep = 0, n_sleep_load = 0, n_fsw = 0, n_read = 0,
          n_write = 0, n_col_change = 0;

  // ---- reference model, from the definition
  // registered state; m_a, m_d, m_we, m_fsw have no reset (unknown until an access loads
  // them), m_v is "an access has been taken since reset"
  logic [5:0] m_a;
  logic [3:0] m_d;
  logic m_we, m_fsw, m_cs, m_cr, m_preset, m_firstr, m_tq, m_v;

  always @(posedge CLK or negedge RSTB) begin : model_regs
    logic access, cr_write;
    if (!RSTB) begin
      {m_cs, m_cr, m_preset, m_firstr, m_tq, m_v} = '0;
    end else begin
      access   = !CSB && !SLEEP;
      cr_write = !WEB && !FSW;
      if (!m_v) n_masked++;
      if (access && cr_write && (!m_cr || AGED)) n_preset++;
      if (access && cr_write && m_cr && AGED) n_age_preset++;
      if (access && (WEB || FSW) && m_cr) n_firstr++;
      if (HOLD) n_hold_edge++;
      if (CSB && !SLEEP && m_cr) n_wsel_idle++;
      if (SLEEP) n_sleep++;
      if (SLEEP && !CSB) n_sleep_load++;
      if (access && !WEB && FSW) n_fsw++;
      if (access && WEB) n_read++;
      if (access && !WEB) n_write++;
      if (!CSB && m_v && ADDR[5:4] !== m_a[5:4]) n_col_change++;
      // a CR write presets when the last access was not a CR write or the levels are old
      m_preset = access && cr_write && (!m_cr || AGED);
      // the first read or full-swing write after CR writes precharges fully
      m_firstr = access && (WEB || FSW) && m_cr;
      // the read toggle moves on read accesses only
      m_tq     = m_tq ^ (access && WEB);
      m_cs     = access;
      // "the last access was a CR write"
      if (SLEEP)     m_cr = 1'b0;
      else if (!CSB) m_cr = cr_write;
      if (!CSB) begin
        m_a   = ADDR;
        m_d   = DIN;
        m_we  = !WEB;
        m_fsw = FSW;
        m_v   = 1'b1;
      end
    end
  end

  // what the array should see: the registers through latches open while HOLD = 0, reset
  // from reset until the first access; FIRSTR and WSEL are not held
  logic [3:0] e_ra, e_csel, e_xd;
  logic e_crw, e_fsww, e_preset, e_tq;
  always @* begin
    if (!RSTB || !m_v) begin
      {e_ra, e_xd, e_crw, e_fsww, e_preset, e_tq} = '0;
      e_csel = 4'b0001;
    end else if (!HOLD) begin
      e_ra = m_a[3:0];
      case (m_a[5:4])
        2'd0: e_csel = 4'b0001;
        2'd1: e_csel = 4'b0010;
        2'd2: e_csel = 4'b0100;
        2'd3: e_csel = 4'b1000;
        default: e_csel = 4'bxxxx;
      endcase
      e_xd     = m_d;
      e_crw    = m_cs && m_we && !m_fsw;
      e_fsww   = m_cs && m_we && m_fsw;
      e_preset = m_preset;
      e_tq     = m_tq;
    end
  end

  // ---- comparison
  wire [17:0] got = {RA, CSEL, XD, CRW, FSWW, PRESET, FIRSTR, WSEL, TQ};
  wire [17:0] exp = {e_ra, e_csel, e_xd, e_crw, e_fsww, e_preset, m_firstr, m_cr, e_tq};

  integer checks = 0, failures = 0, unknown_outputs = 0, cycle = 0;
  bit     first_after_reset = 1'b0;
  string  phase = "reset";

  task automatic check(input string at);
    checks++;
    if (got !== exp) begin
      failures++;
      if (failures <= 20)
        $display("FAIL cycle %0d (%s, %s): got RA=%b CSEL=%b XD=%b CRW=%b FSWW=%b PRESET=%b FIRSTR=%b WSEL=%b TQ=%b, expected RA=%b CSEL=%b XD=%b CRW=%b FSWW=%b PRESET=%b FIRSTR=%b WSEL=%b TQ=%b",
                 cycle, phase, at, RA, CSEL, XD, CRW, FSWW, PRESET, FIRSTR, WSEL, TQ,
                 e_ra, e_csel, e_xd, e_crw, e_fsww, e_preset, m_firstr, m_cr, e_tq);
    end
    if (^got === 1'bx) begin
      // never an unknown output, in reset or after it
      failures++;
      if (failures <= 20) $display("FAIL cycle %0d (%s, %s): unknown output %b", cycle, phase, at, got);
    end
    if (first_after_reset) begin
      for (int i = 0; i < 18; i++)
        if (got[i] !== 1'b0 && got[i] !== 1'b1) unknown_outputs++;
      first_after_reset = 1'b0;
    end
  endtask

  always @(posedge CLK) begin
    cycle++;
    #4 check("edge+4");
    #5 check("edge+9");
    #5 check("edge+14");
    #5 check("edge+19");
  end

  // ---- stimulus
  // one cycle: called 10 ns after a rising edge, sets the inputs for the next edge, and
  // returns 10 ns after it. hold = 1 keeps HOLD high across that edge.
  task automatic step(input bit csb, input bit web, input bit fsw, input bit slp,
                      input logic [5:0] addr, input logic [3:0] din, input logic aged,
                      input bit hold);
    CSB = csb; WEB = web; FSW = fsw; SLEEP = slp; ADDR = addr; DIN = din; AGED = aged;
    #2 if (hold) HOLD = 1'b1;       // edge - 8 ns: the write window opens
    #8;                             // the edge
    #6 HOLD = 1'b0;                 // edge + 6 ns: the window closes
    #4;
  endtask

  // word (r, c) is ADDR = {c, r}
  task automatic rd(input logic [5:0] addr);                 // read
    step(0, 1, 0, 0, addr, ~addr[3:0], 1'b0, 0);   // DIN loads in a read too
  endtask
  task automatic crw(input logic [5:0] addr, input logic [3:0] din,
                     input logic aged = 1'b0);                // CR write, window across the edge
    step(0, 0, 0, 0, addr, din, aged, 1);
  endtask
  task automatic fsww(input logic [5:0] addr, input logic [3:0] din); // full-swing write
    step(0, 0, 1, 0, addr, din, 1'b0, 1);
  endtask
  task automatic idle(input bit hold = 0);
    step(1, 1'bx, 1'bx, 0, 6'hxx, 4'hx, 1'bx, hold);
  endtask

  initial begin
    // reset with every other input unknown; HOLD unknown too
    {CSB, WEB, FSW, SLEEP, HOLD, AGED} = 6'bxxxxxx;
    ADDR = 'x; DIN = 'x;
    RSTB = 1'b0;
    #20;                             // t = 20: 10 ns after the first edge
    repeat (2) #20;
    // known control inputs, then release reset between edges; address and data stay unknown
    CSB = 1'b1; SLEEP = 1'b0; HOLD = 1'b0;
    #1 RSTB = 1'b1;                  // t = 61, between edges
    #1 first_after_reset = 1'b1;     // the next check (t = 64) counts unknown outputs
    #18;                             // t = 80, 10 ns after an edge
    phase = "idle after reset, registers unknown";
    idle(); idle(); idle(1);         // HOLD across an edge too: the outputs stay masked
    phase = "reads";
    rd(6'd0); rd(6'd5); rd(6'd26); rd(6'd63);
    phase = "first CR write";
    crw(6'd16, 4'b0101);             // word (0, 1)
    phase = "CR burst down one column";
    crw(6'd17, 4'b1010); crw(6'd18, 4'b0011);
    idle(1);                         // idle inside the burst: the last write's window
    idle(); idle();
    crw(6'd19, 4'b1100); crw(6'd20, 4'b1111); crw(6'd21, 4'b0000);
    phase = "CR burst across columns";
    crw(6'd31, 4'b1001); crw(6'd32, 4'b0110); crw(6'd48, 4'b0110); crw(6'd0, 4'b1110);
    phase = "AGED";
    crw(6'd1, 4'b1001, 1'b1);        // crmode set, AGED: preset
    crw(6'd2, 4'b0110, 1'b0);        // no preset
    crw(6'd3, 4'b0111, 1'b1);        // preset
    phase = "first read after CR writes";
    rd(6'd3); rd(6'd2);
    phase = "CR then full-swing writes";
    crw(6'd33, 4'b0001);             // preset (last access was a read)
    fsww(6'd34, 4'b0010);            // first full-swing write after CR: FIRSTR
    fsww(6'd35, 4'b0100);
    crw(6'd36, 4'b1000);             // preset again
    phase = "write (r,0) then read (r,1), HOLD across the edge";
    crw(6'd4, 4'b1011);
    rd(6'd20);
    crw(6'd9, 4'b0100); idle(1); rd(6'd25);
    phase = "sleep";
    crw(6'd44, 4'b0111);
    step(1, 1, 0, 1, 6'hxx, 4'hx, 1'bx, 1);    // SLEEP while the last window is open
    step(1, 1, 0, 1, 6'hxx, 4'hx, 1'bx, 0);
    step(0, 0, 0, 1, 6'd45, 4'b1110, 1'b0, 0); // CSB low in sleep: registers load, no access
    step(0, 1, 0, 1, 6'd46, 4'b0001, 1'b0, 0); // a read in sleep: no access, TQ stays
    step(1, 1, 0, 0, 6'hxx, 4'hx, 1'bx, 0);    // wake
    crw(6'd47, 4'b0001);             // preset: crmode was cleared by sleep
    phase = "reset mid-window";
    crw(6'd50, 4'b0010);
    CSB = 1'b0; WEB = 1'b0; FSW = 1'b0; ADDR = 6'd51; DIN = 4'b1101; AGED = 1'b0;
    #2 HOLD = 1'b1;                  // edge - 8: a window is open across the edge
    #3 RSTB = 1'b0;                  // edge - 5: reset with HOLD high
    #3 check("reset+3");
    #6;                              // edge + 4, in reset
    CSB = 1'b1; HOLD = 1'b0;
    #1 RSTB = 1'b1;                  // edge + 5
    #1 first_after_reset = 1'b1;
    #4;                              // back on the step grid (edge + 10)
    phase = "after reset";
    idle(); idle(); crw(6'd9, 4'b1010); rd(6'd9);
    phase = "random";
    repeat (400) begin
      logic [3:0] k;
      k = $urandom % 16;             // Icarus's $urandom: a fixed seed, the same every run
      step(k < 3, $urandom % 3 == 0, $urandom % 4 == 0, k == 15 && ($urandom % 2),
           $urandom, $urandom, $urandom % 5 == 0, $urandom % 2);
    end
    phase = "end";
    idle(); idle();

    $display("checks = %0d", checks);
    $display("cases: masked %0d, preset %0d, age_preset %0d, firstr %0d, hold_edge %0d, wsel_idle %0d, sleep %0d, sleep_load %0d, fsw %0d, read %0d, write %0d, col_change %0d",
             n_masked, n_preset, n_age_preset, n_firstr, n_hold_edge, n_wsel_idle, n_sleep,
             n_sleep_load, n_fsw, n_read, n_write, n_col_change);
    if (n_masked == 0 || n_preset == 0 || n_age_preset == 0 || n_firstr == 0 ||
        n_hold_edge == 0 || n_wsel_idle == 0 || n_sleep == 0 || n_sleep_load == 0 ||
        n_fsw == 0 || n_read == 0 || n_write == 0 || n_col_change == 0) begin
      $display("a case was never exercised");
      failures++;
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    if (failures != 0 || unknown_outputs != 0) $fatal(1, "wisp_ctrl bench failed");
    $finish;
  end

endmodule

`default_nettype wire
