// wisp_energy: the write energy of the wisp macro per word, as the sum over net classes of
// C x V x dV (R14), with the preset and restore energies, the CR chain's switch resistance,
// the cell's write threshold and the array's leakage against source bias.
//
// Parameters: a file of "key = value" lines in SI units, from +wisp_energy_params=FILE (model/fit.py
// writes it from the model bench's block runs at the corner: model/bench.py). '#' starts a
// comment; a missing file, a garbled line, an unknown key or a key left unset stops the run.
//
// Net classes (k), each with its fitted capacitance c_k_MODE, its supply V_k and its swing:
//   lines       bit line + mux + data line of each written bit: charged by the CR chain's top
//               switch from VDDAL (CR) or by the precharge from VDDAP (full swing)
//   rails       VDDA  cells, floating column rails, wells             dV = VDDA
//   gates       VDD   CR group logic: steered switch gates, EQ, EV, COLF; write drivers (FSW)
//   boot        VDDA  column power gates, the equalisers' gate GK and its kick
//   phases      VDD   wisp_phases: write window, WLEN, HOLD, PCH, ACC, TO
//   wordline    VDD   row decoder, word drivers, the CR write's wordline
//   wordline_a  VDDA  the wordline rail's VDDA (the full-swing write's wordline)
//   mux         VDD   mux selects and precharge gate drivers
// Per word (two stacks of two bits, four bits):
//   CR write:   E = N_STACKS x VDDA x c_bl_upper x dv_lines_cr   (each stack's top line rises
//                                                                  by dv_lines_cr from VDDAL,
//                                                                  ideally VDDA/4; the link and
//                                                                  the bottom switch draw
//                                                                  nothing from a supply)
//                 + sum_k c_k_cr x V_k x V_k x f_k               f_rails = bits flipped / 4,
//   FSW write:  E = N_BITS x VDDA x c_bl x dv_lines_fsw          (one line a bit discharged and
//                                                                  restored, about VDDA)
//                 + sum_k c_k_fsw x V_k x V_k x f_k              f = 1 for the other classes
//   preset:     + e_preset on the CR write that carries it (the fitted preset write's cycle
//                 less one CR write)
//   its tail:   + e_tail_k on each class in the first CR write after a preset (ALL falls and
//                 the other column addresses' mux selects settle in that cycle)
//   restore:    + N_COLS x c_bl x VDDA x VDDA on the first read or full-swing write after CR
//                 writes: 8 upper pairs x c_bl VDDA^2/2 + 8 lower pairs x 3 c_bl VDDA^2/2
//   bit lines alone (the case kept as a listed miss, R14): E_bl = the lines class alone
// Beside the energy:
//   tau_top = r_sw x c_bl_upper; the upper pair's written differential after the window t_ev:
//   dv_upper = VDDA/2 - VDDA/4 x exp(-t_ev / tau_top); write margin = dv_upper - v_write_upper
//   leakage(VSB) = N_CELLS x leak_i0 x exp(-VSB / leak_v)  (the array, A)
//
// account(cr, fsw, read, preset, restore, old, new): one access, called at each rising edge
// (wisp_model's access_ev); it books the access's energy on the class accumulators.
`timescale 1ns / 1ps
`default_nettype none

module wisp_energy (
  output real e_total_j,         // all write, preset and restore energy booked so far (J)
  output real e_bl_only_j,       // the same with the bit-line class alone (J)
  output int  n_cr, n_fsw        // CR and full-swing writes booked
);
  localparam int N_STACKS = 2, N_BITS = 4, N_COLS = 16, N_CELLS = 256;
  localparam int NK = 8;         // classes, in this order
  localparam int K_LINES = 0, K_RAILS = 1, K_GATES = 2, K_BOOT = 3, K_PHASES = 4,
                 K_WORDLINE = 5, K_WORDLINE_A = 6, K_MUX = 7;
  localparam real T_EV = 9.0e-9; // the EV window: CLK low at 50 MHz less its gaps (s)

  // ---------------------------------------------------------------- parameters
  real vdd, vdda;                // supplies (V)
  real c_bl, c_bl_upper;         // bit-line capacitance: full swing, the upper top quarter (F)
  real dv_lines_cr, dv_lines_fsw;  // the lines' fitted swing in each mode (V)
  real r_sw, r_link, r_bot;      // the CR chain's switches (ohm)
  real v_write_upper, v_write_lower;   // write threshold (V)
  real e_preset;                 // preset energy (J)
  real e_tail [0:NK-1];          // the preset's tail on the next CR write, per class (J)
  bit  tail_due;                 // a preset was booked and no CR write since
  real leak_i0, leak_v;          // leakage against source bias (A a cell, V)
  real c_cr  [0:NK-1];           // fitted capacitance a CR write charges, per class (F)
  real c_fsw [0:NK-1];           // the same for a full-swing write (F)
  real v_cls [0:NK-1];           // each class's supply (V)

  // ---------------------------------------------------------------- accumulators
  real e_cls [0:NK-1];           // energy booked per class (J), writes only
  real e_preset_sum, e_restore_sum;
  real e_tail_sum;               // the preset tails booked (J), inside e_cls
  real e_bl;
  initial begin
    n_cr = 0; n_fsw = 0; tail_due = 0;
    e_preset_sum = 0.0; e_restore_sum = 0.0; e_bl = 0.0; e_tail_sum = 0.0;
    for (int k = 0; k < NK; k++) e_cls[k] = 0.0;
  end
  assign e_total_j = e_cls[0] + e_cls[1] + e_cls[2] + e_cls[3] + e_cls[4] + e_cls[5] +
                     e_cls[6] + e_cls[7] + e_preset_sum + e_restore_sum;
  assign e_bl_only_j = e_bl + e_preset_sum + e_restore_sum;

  function automatic string cls_name(input int k);
    case (k)
      K_LINES: return "lines";         K_RAILS: return "rails";
      K_GATES: return "gates";         K_BOOT: return "boot";
      K_PHASES: return "phases";       K_WORDLINE: return "wordline";
      K_WORDLINE_A: return "wordline_a";
      default: return "mux";
    endcase
  endfunction

  task automatic load_params(input string path);
    int fd, n, line_no, k, seen;
    string line, key;
    real v;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "wisp_energy: cannot open parameter file %s", path);
    vdd = -1; vdda = -1; c_bl = -1; c_bl_upper = -1; dv_lines_cr = -1; dv_lines_fsw = -1;
    r_sw = -1; r_link = -1; r_bot = -1; v_write_upper = 1e9; v_write_lower = 1e9;
    e_preset = -1; leak_i0 = -1; leak_v = -1;
    // unset: -1e30 (a fitted class may come out a few aF below zero: integration noise)
    for (k = 0; k < NK; k++) begin c_cr[k] = -1e30; c_fsw[k] = -1e30; e_tail[k] = -1e30; end
    c_cr[K_LINES] = 0; c_fsw[K_LINES] = 0;  // charged from c_bl, not fitted
    line_no = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0) break;
      line_no++;
      key = "";
      n = $sscanf(line, " %s = %f", key, v);
      if (key == "" || key.substr(0, 0) == "#") continue;
      if (n != 2) $fatal(1, "wisp_energy: %s:%0d: garbled line: %s", path, line_no, line);
      seen = 1;
      if (key == "vdd") vdd = v;
      else if (key == "vdda") vdda = v;
      else if (key == "c_bl") c_bl = v;
      else if (key == "c_bl_upper") c_bl_upper = v;
      else if (key == "dv_lines_cr") dv_lines_cr = v;
      else if (key == "dv_lines_fsw") dv_lines_fsw = v;
      else if (key == "r_sw") r_sw = v;
      else if (key == "r_link") r_link = v;
      else if (key == "r_bot") r_bot = v;
      else if (key == "v_write_upper") v_write_upper = v;
      else if (key == "v_write_lower") v_write_lower = v;
      else if (key == "e_preset") e_preset = v;
      else if (key == "leak_i0") leak_i0 = v;
      else if (key == "leak_v") leak_v = v;
      else if (key == "c_rails_cr") c_cr[K_RAILS] = v;
      else if (key == "c_rails_fsw") c_fsw[K_RAILS] = v;
      else if (key == "c_gates_cr") c_cr[K_GATES] = v;
      else if (key == "c_gates_fsw") c_fsw[K_GATES] = v;
      else if (key == "c_boot_cr") c_cr[K_BOOT] = v;
      else if (key == "c_boot_fsw") c_fsw[K_BOOT] = v;
      else if (key == "c_phases_cr") c_cr[K_PHASES] = v;
      else if (key == "c_phases_fsw") c_fsw[K_PHASES] = v;
      else if (key == "c_wordline_cr") c_cr[K_WORDLINE] = v;
      else if (key == "c_wordline_fsw") c_fsw[K_WORDLINE] = v;
      else if (key == "c_wordline_a_cr") c_cr[K_WORDLINE_A] = v;
      else if (key == "c_wordline_a_fsw") c_fsw[K_WORDLINE_A] = v;
      else if (key == "c_mux_cr") c_cr[K_MUX] = v;
      else if (key == "c_mux_fsw") c_fsw[K_MUX] = v;
      else if (key == "e_tail_lines") e_tail[K_LINES] = v;
      else if (key == "e_tail_rails") e_tail[K_RAILS] = v;
      else if (key == "e_tail_gates") e_tail[K_GATES] = v;
      else if (key == "e_tail_boot") e_tail[K_BOOT] = v;
      else if (key == "e_tail_phases") e_tail[K_PHASES] = v;
      else if (key == "e_tail_wordline") e_tail[K_WORDLINE] = v;
      else if (key == "e_tail_wordline_a") e_tail[K_WORDLINE_A] = v;
      else if (key == "e_tail_mux") e_tail[K_MUX] = v;
      else seen = 0;
      if (!seen) $fatal(1, "wisp_energy: %s:%0d: unknown key %s", path, line_no, key);
    end
    $fclose(fd);
    if (vdd <= 0 || vdda <= 0 || c_bl <= 0 || c_bl_upper <= 0 || dv_lines_cr <= 0 ||
        dv_lines_fsw <= 0 || r_sw <= 0 || r_link <= 0 ||
        r_bot <= 0 || leak_i0 <= 0 || leak_v <= 0 || v_write_upper > 1e8 || v_write_lower > 1e8)
      $fatal(1, "wisp_energy: %s: a parameter is missing or not positive", path);
    for (k = 1; k < NK; k++)
      if (c_cr[k] < -1e29 || c_fsw[k] < -1e29)
        $fatal(1, "wisp_energy: %s: c_%s_cr or c_%s_fsw missing", path, cls_name(k), cls_name(k));
    for (k = 0; k < NK; k++)
      if (e_tail[k] < -1e29) $fatal(1, "wisp_energy: %s: e_tail_%s missing", path, cls_name(k));
    if (e_preset < 0) $fatal(1, "wisp_energy: %s: e_preset missing or negative", path);
    v_cls[K_LINES] = vdda;  v_cls[K_RAILS] = vdda;   v_cls[K_GATES] = vdd;
    v_cls[K_BOOT] = vdda;   v_cls[K_PHASES] = vdd;   v_cls[K_WORDLINE] = vdd;
    v_cls[K_WORDLINE_A] = vdda;                      v_cls[K_MUX] = vdd;
  endtask

  initial begin
    string path;
    // without the plusarg nothing is booked (wisp_model calls account only with it)
    if ($value$plusargs("wisp_energy_params=%s", path)) load_params(path);
  end

  // ---------------------------------------------------------------- the equations
  // a class's energy in one write of the mode (J); flips = bits of the word that change
  function automatic real e_class(input int k, input bit cr, input int flips);
    real c, f;
    if (k == K_LINES)
      return cr ? N_STACKS * vdda * c_bl_upper * dv_lines_cr
                : N_BITS * vdda * c_bl * dv_lines_fsw;
    c = cr ? c_cr[k] : c_fsw[k];
    f = (k == K_RAILS) ? flips / 4.0 : 1.0;
    return c * v_cls[k] * v_cls[k] * f;
  endfunction

  function automatic real e_write(input bit cr, input int flips);
    real e = 0.0;
    for (int k = 0; k < NK; k++) e += e_class(k, cr, flips);
    return e;
  endfunction

  function automatic real e_restore();
    return N_COLS * c_bl * vdda * vdda;
  endfunction

  function automatic real tau_top();
    return r_sw * c_bl_upper;
  endfunction

  function automatic real dv_upper();
    return vdda / 2.0 - (vdda / 4.0) * $exp(-T_EV / tau_top());
  endfunction

  function automatic real write_margin_upper();
    return dv_upper() - v_write_upper;
  endfunction

  function automatic real leakage(input real vsb);
    return N_CELLS * leak_i0 * $exp(-vsb / leak_v);
  endfunction

  // ---------------------------------------------------------------- booking
  task automatic account(input bit cr, input bit fsw, input bit rd, input bit preset,
                         input bit restore, input logic [3:0] old, input logic [3:0] new_);
    int flips;
    flips = 0;
    for (int b = 0; b < 4; b++) if (old[b] !== new_[b]) flips++;
    if (restore) e_restore_sum += e_restore();
    if (preset) e_preset_sum += e_preset;
    if (cr || fsw) begin
      for (int k = 0; k < NK; k++) e_cls[k] += e_class(k, cr, flips);
      e_bl += e_class(K_LINES, cr, flips);
      if (cr) n_cr++; else n_fsw++;
    end
    // the preset's tail falls on the next CR write, not on the preset write itself
    if (cr && tail_due && !preset) begin
      for (int k = 0; k < NK; k++) begin
        e_cls[k] += e_tail[k];
        e_tail_sum += e_tail[k];
      end
      tail_due = 0;
    end
    if (preset) tail_due = 1;
    else if (!cr && (fsw || rd)) tail_due = 0;
  endtask
endmodule
