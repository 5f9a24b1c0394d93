// tb_wisp_energy: the model bench's write sequence on wisp_model and its energy account
// (model/wisp_energy.sv), as the transistor run of model/bench.py writes it: a CR write with
// preset (row 0, column address 0), eight CR writes (rows 1-8, every bit flipping), a
// full-swing write (row 0: the restore), eight full-swing writes of the same rows, an idle
// cycle. CLK 50 MHz, inputs 8 ns before the rising edge that takes them.
// Run: vvp -n tb_wisp_energy.vvp +wisp_energy_params=params.txt
// Prints (pJ a word): model.cr_pj, model.fsw_pj, model.cr_CLASS_pj, model.fsw_CLASS_pj,
// model.blonly_cr_pj, model.preset_pj, model.preset_tail_pj (inside the CR window: its
// first write), model.restore_pj, model.tau_top_ns,
// model.write_margin_upper_mv; "error: ..." and exit code 1 when the sequence went wrong.
`timescale 1ns / 1ps
`default_nettype none

module tb_wisp_energy;
  localparam int NK = 8;
  logic CLK = 0, CSB = 1, WEB = 1, FSW = 0, SLEEP = 0, RSTB = 1;
  logic [5:0] ADDR = '0;
  logic [3:0] DIN = '0;
  logic [2:0] TRIM = '0;
  wire  [3:0] DOUT;

  wisp_model dut (.CLK, .CSB, .WEB, .FSW, .SLEEP, .RSTB, .ADDR, .DIN, .TRIM, .DOUT);

  // the burst's words (benches/stimulus.py BURST): rows 1-8, data 0101 on odd rows
  function automatic logic [3:0] burst_data(input int r);
    return (r % 2) ? 4'b0101 : 4'b1010;
  endfunction

  real snap_cr0 [0:NK-1], snap_cr8 [0:NK-1], snap_f0 [0:NK-1], snap_f8 [0:NK-1];
  real bl_cr0, bl_cr8, pre0, pre1, res0, res1;

  // which: 0 after CR write 0, 1 after CR write 8, 2 after full-swing write 0, 3 after 8
  task automatic snapshot(input int which);
    for (int k = 0; k < NK; k++)
      case (which)
        0: snap_cr0[k] = dut.u_energy.e_cls[k];
        1: snap_cr8[k] = dut.u_energy.e_cls[k];
        2: snap_f0[k]  = dut.u_energy.e_cls[k];
        default: snap_f8[k] = dut.u_energy.e_cls[k];
      endcase
  endtask

  // one cycle: inputs set 2 ns after CLK falls, taken at the next rising edge
  task automatic cycle(input bit access, input bit write, input bit fsw, input int row,
                       input logic [3:0] data);
    CSB = !access; WEB = !write; FSW = fsw; ADDR = {2'b00, row[3:0]}; DIN = data;
    #8 CLK = 1;
    #10 CLK = 0;
    #2;
  endtask

  int fails = 0;
  initial begin
    string path;
    if (!$value$plusargs("wisp_energy_params=%s", path)) begin
      $display("error: no +wisp_energy_params=FILE");
      $finish(1);
    end
    #2;
    cycle(1, 1, 0, 0, 4'b1010);                                   // CR write 0, with preset
    snapshot(0); bl_cr0 = dut.e_write_bl_only_j;
    pre0 = dut.u_energy.e_preset_sum;
    for (int r = 1; r <= 8; r++) cycle(1, 1, 0, r, ~burst_data(r));   // eight CR writes
    snapshot(1); bl_cr8 = dut.e_write_bl_only_j;
    res0 = dut.u_energy.e_restore_sum;
    cycle(1, 1, 1, 0, 4'b0101);                                   // full-swing write 0: restore
    snapshot(2);
    res1 = dut.u_energy.e_restore_sum;
    for (int r = 1; r <= 8; r++) cycle(1, 1, 1, r, burst_data(r));    // eight full-swing writes
    snapshot(3);
    cycle(0, 0, 0, 0, 4'b0000);                                   // idle
    pre1 = dut.u_energy.e_preset_sum;
    if (dut.n_cr_writes != 9 || dut.n_fsw_writes != 9) begin
      $display("error: %0d CR and %0d full-swing writes booked, 9 and 9 expected",
               dut.n_cr_writes, dut.n_fsw_writes);
      fails++;
    end
    if (dut.n_err != 0) begin
      $display("error: wisp_model saw %0d protocol slips", dut.n_err);
      fails++;
    end
    begin
      real cr, fsw;
      cr = 0.0; fsw = 0.0;
      for (int k = 0; k < NK; k++) begin
        real a, b;
        a = (snap_cr8[k] - snap_cr0[k]) / 8.0;
        b = (snap_f8[k] - snap_f0[k]) / 8.0;
        cr += a; fsw += b;
        $display("model.cr_%s_pj = %.6g", dut.u_energy.cls_name(k), a * 1e12);
        $display("model.fsw_%s_pj = %.6g", dut.u_energy.cls_name(k), b * 1e12);
      end
      $display("model.cr_pj = %.6g", cr * 1e12);
      $display("model.fsw_pj = %.6g", fsw * 1e12);
      $display("model.blonly_cr_pj = %.6g", (bl_cr8 - bl_cr0) / 8.0 * 1e12);
      $display("model.preset_pj = %.6g", (pre1 - 0.0) * 1e12);
      $display("model.preset_tail_pj = %.6g", dut.u_energy.e_tail_sum * 1e12);
      $display("model.restore_pj = %.6g", (res1 - res0) * 1e12);
      $display("model.tau_top_ns = %.6g", dut.u_energy.tau_top() * 1e9);
      $display("model.write_margin_upper_mv = %.6g", dut.u_energy.write_margin_upper() * 1e3);
      if (pre1 != pre0) begin
        $display("error: a second preset was booked");
        fails++;
      end
    end
    $finish(fails != 0);
  end
endmodule
