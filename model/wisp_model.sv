// wisp_model: real-number model of the wisp macro, its functional and standby part.
//
// Pins as the macro's (CLK CSB WEB ADDR DIN DOUT FSW SLEEP RSTB TRIM); the supplies are real
// parameters, and IBIAS is the bias loop's reference (its current is folded into VSL(code)).
//
// Access, at each rising edge of CLK (as wisp_ctrl decodes it, rtl/wisp_ctrl.sv):
//   access   = !CSB & !SLEEP
//   write    = access & !WEB          read = access & WEB
//   cr_write = write & !FSW           (a full-swing write when FSW = 1)
//   preset   = cr_write & (!crmode | aged)     the lines are preset before this CR write
//   restore  = access & (WEB | FSW) & crmode   the first read or full-swing write after CR
//                                               writes restores the lines to VDDA first
//   crmode  <= SLEEP ? 0 : !CSB ? (!WEB & !FSW) : crmode
//   aged     = time since the last preset > t_age (the macro's one age timer, wisp_age)
//   write:  mem[ADDR] <= DIN
//   read:   DOUT = mem[ADDR] from CLK + t_acc; unknown from CLK + t_doh until then
// Each edge leaves its decoded event on the ev_* signals until the next edge (ev_old and
// ev_new: the addressed word's data before and after the edge), and triggers access_ev:
// what a per-edge energy account reads.
//
// Standby (SLEEP = 1, a level changed only between accesses):
//   dVSL/dt = (VSL(TRIM) - VSL) / tau_vsl        VSL(code) = vsl0 .. vsl7
//   after SLEEP falls the active switch grounds VSL: dVSL/dt = -VSL / tau_off
//   each cell (w, b) has a failing source-line level vfail[w][b] and a weak state wstate[w][b]
//   (the loaded cell map); while its over-bias ov = VSL - vfail > 0 it decays:
//       t_d(ov) = t_decay * sqrt(dv_decay / ov)     (passage past a saddle-node: a cell
//                                                    just over its limit takes longest)
//       damage += dt / t_d(ov);  damage >= 1: the cell falls to its weak state
//   and while ov <= 0 the cell is bistable again (damage = 0).
//   An access (CSB = 0) within t_wake after SLEEP falls is an error: DOUT unknown, and a
//   write then leaves the word unknown.
//
// Hold answers from the transistors (plusarg +answers=FILE, lines "code pass|fail"): each
// standby at code c ends as the file says, in place of the equations above: pass, every cell
// holds; fail, the map's weakest cell (lowest vfail; word 0 bit 0 if no cell is listed) loses
// its value (it reads back inverted). A standby at a code the file does not list prints
// "ask_code = N" and the line "wisp_model: stopped, no answer for code N", then $finish. A
// driver runs the transistor hold test at that code, appends the answer and runs again:
//     : > ans.txt
//     while :; do
//       vvp -n build/rtl/sim/tb_trim_rtl.vvp +answers=ans.txt > run.log || exit 1
//       n=$(sed -n 's/^ask_code = //p' run.log); [ -z "$n" ] && break
//       v=$(hold_test_on_transistors "$n")     # prints pass or fail
//       echo "$n $v" >> ans.txt
//     done
//     grep '^trim_search.code = ' run.log
//
// Parameters: typed-in defaults below (each names its run), then a parameter file of
// "key = value" lines in SI units from +wisp_params=FILE ('#' starts a comment; an unknown key
// or a garbled line stops the run). A cell map from +cellmap=FILE:
//     default VFAIL WEAK          every cell not listed: failing level (V), weak state
//     cell WORD BIT VFAIL WEAK    one cell
// Tasks load_params(path), load_map(path) and clear() do the same from a bench.
//
// Errors (protocol slips seen at the pins) are printed and counted in n_err: an access within
// the wake time, SLEEP changed at an edge with CSB = 0, TRIM changed in standby, an unknown
// control pin at an edge, an access while RSTB = 0.
`timescale 1ns / 1ps
`default_nettype none

module wisp_model #(
  parameter real VDD  = 1.89,      // periphery supply (V): ff corner of signoff/wisp.limits.toml
  parameter real VDDA = 1.40       // array supply (V): ff corner
) (
  input  wire       CLK, CSB, WEB, FSW, SLEEP, RSTB,
  input  wire [5:0] ADDR,
  input  wire [3:0] DIN,
  input  wire [2:0] TRIM,
  output logic [3:0] DOUT
);

  // ---------------------------------------------------------------- parameters
  // Defaults: the transistor bench benches/standby.py at ff (85 C, 1.89 V, VDDA 1.40 V),
  // schematic ("signoff sim signoff/wisp.toml standby --corner ff"): vsl_mv = 955.4 at code 7,
  // settle_us = 9.678 (to within 5 mV), decay_us = 0 (no lone cell fails below VSL = 1.3 V
  // there), hold_us = 15.
  real p_vdd, p_vdda;
  real p_vsl[0:7];    // VSL at each code (V): 955.4 mV x (8 + code) / 15, the tap string's
                      // ratio VREF ~ (8 + code) (cells/wisp_bias.spice); code 0 0.509 V there
  real p_tau_vsl;     // VSL's first-order time constant in standby (s): settle_us 9.678 us to
                      // 5 mV of 955 mV = 5.25 tau, tau = 1.84 us (standby at ff)
  real p_tau_off;     // VSL's fall after wake through the active switch (s): 50 ns, an
                      // estimate (10 fingers of 2 um onto about 0.2 pF); not simulated
  real p_t_decay;     // decay time of a cell dv_decay over its failing level (s): 5 us, the
                      // model's value; see doc/trim.md: standby.py finds no failing lone cell
                      // at tt, ff and fs, so no transistor decay time exists at those corners
  real p_dv_decay;    // the over-bias of t_decay (V): half a code step, as standby.py steps it
  real p_t_wake;      // after SLEEP falls, no access for this long (s): 1 us, the time
                      // standby.py checks the cells after wake
  real p_t_acc;       // read access, CLK to DOUT (s): 5.6 ns, ss 85 C (architecture, read)
  real p_t_doh;       // DOUT held after CLK of a read (s): 1 ns, an estimate
  real p_t_age;       // the age timer's limit (s): 417 ns, age bench at ff (doc/datasheet-age.md)
  real p_t_step;      // integration step of the standby equations (s)

  task automatic set_defaults();
    p_vdd      = VDD;
    p_vdda     = VDDA;
    for (int c = 0; c < 8; c++) p_vsl[c] = 0.9554 * (8 + c) / 15.0;
    p_tau_vsl  = 1.84e-6;
    p_tau_off  = 50e-9;
    p_t_decay  = 5e-6;
    p_dv_decay = 0.5 * (p_vsl[7] - p_vsl[0]) / 7.0;
    p_t_wake   = 1e-6;
    p_t_acc    = 5.6e-9;
    p_t_doh    = 1e-9;
    p_t_age    = 417e-9;
    p_t_step   = 50e-9;
  endtask

  // "key = value" lines; fails (fatal) on an unknown key, a garbled line or a missing file
  task automatic load_params(input string path);
    int fd, n, line_no;
    string line, key;
    real v;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "wisp_model: cannot open parameter file %s", path);
    line_no = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0) break;
      line_no++;
      key = "";
      n = $sscanf(line, " %s = %f", key, v);
      if (key == "" || key.substr(0, 0) == "#") continue;
      if (n != 2) $fatal(1, "wisp_model: %s:%0d: garbled line: %s", path, line_no, line);
      case (key)
        "vdd":      p_vdd = v;
        "vdda":     p_vdda = v;
        "vsl0":     p_vsl[0] = v;
        "vsl1":     p_vsl[1] = v;
        "vsl2":     p_vsl[2] = v;
        "vsl3":     p_vsl[3] = v;
        "vsl4":     p_vsl[4] = v;
        "vsl5":     p_vsl[5] = v;
        "vsl6":     p_vsl[6] = v;
        "vsl7":     p_vsl[7] = v;
        "tau_vsl":  p_tau_vsl = v;
        "tau_off":  p_tau_off = v;
        "t_decay":  p_t_decay = v;
        "dv_decay": p_dv_decay = v;
        "t_wake":   p_t_wake = v;
        "t_acc":    p_t_acc = v;
        "t_doh":    p_t_doh = v;
        "t_age":    p_t_age = v;
        "t_step":   p_t_step = v;
        default: $fatal(1, "wisp_model: %s:%0d: unknown key %s", path, line_no, key);
      endcase
    end
    $fclose(fd);
    if (p_tau_vsl <= 0 || p_tau_off <= 0 || p_t_decay <= 0 || p_dv_decay <= 0 ||
        p_t_step <= 0 || p_t_wake < 0)
      $fatal(1, "wisp_model: %s: a time or level that must be positive is not", path);
    index_cells();
  endtask

  // ---------------------------------------------------------------- state
  logic [3:0] mem [0:63];          // the 64 x 4 store
  real        vfail [0:255];       // failing source-line level of cell 4 w + b (V)
  logic       wstate[0:255];       // the state it falls to
  real        damage[0:255];       // accumulated decay, 0..1
  real        vsl = 0.0;           // source line (V)
  real        vfail_min;           // the map's weakest cell: its level and index
  int         i_weakest;
  logic       crmode = 1'b0;
  realtime    t_preset = -1.0e9;   // time of the last preset (ns)
  realtime    t_wake_at = -1.0e9;  // when SLEEP last fell (ns)
  int         n_err = 0;           // protocol slips seen at the pins
  int         n_lost = 0;          // cells that fell to their weak state, since clear()

  // per-edge events: held from one rising edge to the next
  logic       ev_write = 0, ev_read = 0, ev_fsw = 0, ev_cr = 0, ev_preset = 0, ev_restore = 0;
  logic [5:0] ev_addr = '0;
  logic [3:0] ev_old = '0, ev_new = '0;
  event       access_ev;

  // hold answers from the transistors
  bit         use_answers = 0;
  int         answer [0:7];        // -1 unknown, 0 fail, 1 pass

  task automatic clear();          // power-up: store unknown, VSL grounded, no cell lost
    for (int w = 0; w < 64; w++) mem[w] = 'x;
    for (int i = 0; i < 256; i++) damage[i] = 0.0;
    vsl = 0.0;
    crmode = 1'b0;
    n_lost = 0;
    DOUT = 'x;
  endtask

  task automatic load_map(input string path);
    int fd, n, line_no, w, b, s;
    string line, kind;
    real v;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "wisp_model: cannot open cell map %s", path);
    for (int i = 0; i < 256; i++) begin vfail[i] = 1.0e3; wstate[i] = 1'b0; end
    line_no = 0;
    i_weakest = -1;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0) break;
      line_no++;
      kind = "";
      n = $sscanf(line, " %s", kind);
      if (kind == "" || kind.substr(0, 0) == "#") continue;
      if (kind == "default") begin
        n = $sscanf(line, " default %f %d", v, s);
        if (n != 2 || (s != 0 && s != 1))
          $fatal(1, "wisp_model: %s:%0d: garbled line: %s", path, line_no, line);
        for (int i = 0; i < 256; i++) begin vfail[i] = v; wstate[i] = s[0]; end
      end else if (kind == "cell") begin
        n = $sscanf(line, " cell %d %d %f %d", w, b, v, s);
        if (n != 4 || w < 0 || w > 63 || b < 0 || b > 3 || (s != 0 && s != 1))
          $fatal(1, "wisp_model: %s:%0d: garbled line: %s", path, line_no, line);
        vfail[4 * w + b] = v;
        wstate[4 * w + b]  = s[0];
      end else
        $fatal(1, "wisp_model: %s:%0d: garbled line: %s", path, line_no, line);
    end
    $fclose(fd);
    index_cells();
  endtask

  // the cells that any code can reach (vfail under the highest VSL), for the decay loop
  int n_reach;
  int reach [0:255];
  task automatic index_cells();
    real vtop;
    vtop = p_vsl[0];
    for (int c = 1; c < 8; c++) if (p_vsl[c] > vtop) vtop = p_vsl[c];
    vfail_min = 1.0e3;
    i_weakest = 0;
    n_reach = 0;
    for (int i = 0; i < 256; i++) begin
      if (vfail[i] < vfail_min) begin vfail_min = vfail[i]; i_weakest = i; end
      if (vfail[i] < vtop) begin reach[n_reach] = i; n_reach++; end
    end
  endtask

  task automatic load_answers(input string path);
    int fd, n, c;
    string line, verdict;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "wisp_model: cannot open answers %s", path);
    for (int k = 0; k < 8; k++) answer[k] = -1;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0) break;
      verdict = "";
      n = $sscanf(line, " %d %s", c, verdict);
      if (n <= 0) continue;
      if (n != 2 || c < 0 || c > 7 || (verdict != "pass" && verdict != "fail"))
        $fatal(1, "wisp_model: %s: garbled line: %s", path, line);
      answer[c] = (verdict == "pass");
    end
    $fclose(fd);
    use_answers = 1;
  endtask

  initial begin
    string path;
    set_defaults();
    clear();
    for (int i = 0; i < 256; i++) begin vfail[i] = 1.0e3; wstate[i] = 1'b0; end
    index_cells();
    if ($value$plusargs("wisp_params=%s", path)) begin load_params(path); index_cells(); end
    if ($value$plusargs("cellmap=%s", path)) load_map(path);
    if ($value$plusargs("answers=%s", path)) load_answers(path);
  end

  // ---------------------------------------------------------------- access, per edge
  function automatic bit known(input logic x);
    return x === 1'b0 || x === 1'b1;
  endfunction

  logic sleep_q = 1'b0;            // SLEEP at the last edge
  always @(posedge CLK) begin : access_decode
    logic access, aged, err;
    ev_write = 0; ev_read = 0; ev_fsw = 0; ev_cr = 0; ev_preset = 0; ev_restore = 0;
    err = 0;
    if (!known(CSB) || !known(SLEEP) || !known(RSTB)) begin
      if (RSTB !== 1'b0) begin
        err = 1;
        $display("wisp_model %0t: unknown control pin (CSB %b SLEEP %b RSTB %b)", $time, CSB, SLEEP, RSTB);
      end
    end else if (!RSTB) begin
      crmode = 1'b0;
      if (!CSB) begin
        err = 1;
        $display("wisp_model %0t: access while RSTB = 0", $time);
      end
    end else begin
      if (!CSB && SLEEP !== sleep_q) begin
        err = 1;
        $display("wisp_model %0t: SLEEP changed at an access", $time);
      end
      access = !CSB && !SLEEP;
      if (access && ($realtime - t_wake_at) < p_t_wake * 1e9) begin
        err = 1;
        $display("wisp_model %0t: access %0.1f ns after wake, within t_wake = %0.1f ns",
                 $time, $realtime - t_wake_at, p_t_wake * 1e9);
        if (!WEB) mem[ADDR] = 'x;
        DOUT = 'x;
      end else if (access) begin
        if (!known(WEB) || (!WEB && !known(FSW)) || (^ADDR === 1'bx)) begin
          err = 1;
          $display("wisp_model %0t: access with WEB %b FSW %b ADDR %b", $time, WEB, FSW, ADDR);
          if (WEB !== 1'b1 && !(^ADDR === 1'bx)) mem[ADDR] = 'x;
          DOUT = 'x;
        end else begin
          aged       = ($realtime - t_preset) > p_t_age * 1e9;
          ev_addr    = ADDR;
          ev_old     = mem[ADDR];
          ev_write   = !WEB;
          ev_read    = WEB;
          ev_fsw     = !WEB && FSW;
          ev_cr      = !WEB && !FSW;
          ev_preset  = ev_cr && (!crmode || aged);
          ev_restore = (WEB || FSW) && crmode;
          if (ev_preset) t_preset = $realtime;
          if (ev_write) mem[ADDR] = DIN;
          ev_new     = mem[ADDR];
          if (ev_read) read_out(mem[ADDR]);
        end
      end
      // "the last access was a CR write", cleared by standby
      if (SLEEP) crmode = 1'b0;
      else if (!CSB) crmode = !WEB && !FSW;
      sleep_q = SLEEP;
    end
    if (err) n_err++;
    -> access_ev;
  end

  // ---- write energy (model/wisp_energy.sv): each edge's access booked by its net classes.
  // Its parameters come from +wisp_energy_params=FILE (model/fit.py); a run without that
  // plusarg has no energy account and needs none. Compile with model/wisp_energy.sv.
  real e_write_j, e_write_bl_only_j;   // energy booked so far, all classes / bit lines alone (J)
  int  n_cr_writes, n_fsw_writes;
  bit  energy_on = 0;
  wisp_energy u_energy (.e_total_j(e_write_j), .e_bl_only_j(e_write_bl_only_j),
                        .n_cr(n_cr_writes), .n_fsw(n_fsw_writes));
  initial begin
    string path;
    energy_on = $value$plusargs("wisp_energy_params=%s", path);
  end
  always @(access_ev)
    if (energy_on)
      u_energy.account(ev_cr, ev_fsw, ev_read, ev_preset, ev_restore, ev_old, ev_new);
  // ---- end of the write-energy part

  // DOUT: unknown from t_doh after the edge, the word from t_acc
  int rd_seq = 0;
  task automatic read_out(input logic [3:0] data);
    int me;
    rd_seq++;
    me = rd_seq;
    fork
      begin
        #(p_t_doh * 1e9) if (rd_seq == me) DOUT = 'x;
        #((p_t_acc - p_t_doh) * 1e9) if (rd_seq == me) DOUT = data;
      end
    join_none
  endtask

  // ---------------------------------------------------------------- standby
  // VSL and the cells' decay, integrated in steps of t_step while SLEEP is high or VSL is
  // still above ground.
  real vsl_target;
  int  code_held;

  function automatic real t_d(input real ov);      // decay time at over-bias ov (s)
    return p_t_decay * $sqrt(p_dv_decay / ov);
  endfunction

  task automatic cell_decay(input real dt);
    real ov;
    int  w, b;
    if (vsl <= vfail_min) begin
      for (int i = 0; i < 256; i++) damage[i] = 0.0;
      return;
    end
    for (int k = 0; k < n_reach; k++) begin
      int i;
      i = reach[k];
      ov = vsl - vfail[i];
      if (ov <= 0.0) damage[i] = 0.0;
      else begin
        damage[i] += dt / t_d(ov);
        if (damage[i] >= 1.0) begin
          w = i / 4; b = i % 4;
          if (mem[w][b] !== wstate[i]) n_lost++;
          mem[w][b] = wstate[i];
          damage[i] = 0.0;
        end
      end
    end
  endtask

  bit in_standby = 0;
  always @(posedge SLEEP) if (SLEEP === 1'b1) begin : standby
    real dt;
    in_standby = 1;
    if (RSTB === 1'b1 && known(TRIM[0]) && known(TRIM[1]) && known(TRIM[2])) begin
      code_held = TRIM;
      if (use_answers && answer[code_held] < 0) begin
        $display("ask_code = %0d", code_held);
        $display("wisp_model: stopped, no answer for code %0d", code_held);
        $finish;
      end
    end else begin
      code_held = -1;
      if (RSTB === 1'b1) begin
        n_err++;
        $display("wisp_model %0t: standby with TRIM %b", $time, TRIM);
      end
    end
    dt = p_t_step;
    while (SLEEP === 1'b1 || vsl > 1e-3) begin
      #(dt * 1e9);
      if (SLEEP === 1'b1 && TRIM !== code_held[2:0]) begin
        n_err++;
        $display("wisp_model %0t: TRIM changed in standby (%b, held %0d)", $time, TRIM, code_held);
        code_held = TRIM;
      end
      if (SLEEP === 1'b1 && code_held >= 0) begin
        vsl_target = p_vsl[code_held];
        vsl = vsl_target + (vsl - vsl_target) * $exp(-dt / p_tau_vsl);
      end else
        vsl = vsl * $exp(-dt / p_tau_off);
      if (!use_answers) cell_decay(dt);
    end
    vsl = 0.0;
    for (int i = 0; i < 256; i++) damage[i] = 0.0;
  end

  always @(negedge SLEEP) if (in_standby && SLEEP !== 1'b1) begin
    in_standby = 0;
    t_wake_at = $realtime;
    if (use_answers && code_held >= 0 && answer[code_held] == 0) begin
      mem[i_weakest / 4][i_weakest % 4] = ~mem[i_weakest / 4][i_weakest % 4];
      n_lost++;
    end
  end

endmodule

`default_nettype wire
