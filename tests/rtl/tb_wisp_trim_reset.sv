// tb_wisp_trim_reset: the reset test of wisp_trim in Icarus, for the RTL and for the
// synthesised gate-level netlist (kit functional models). It fails on any unknown output.
//
// Sequence (50 MHz clock running throughout): reset with every input unknown (start, DOUT);
// release with start = 0 and DOUT still unknown; 40 idle cycles; a search started with DOUT
// unknown, reset again in the middle of its writes and again in its hold, each followed by
// idle cycles with DOUT unknown. At every check (each rising and falling edge + 5 ns, from
// 5 ns after reset is asserted) each output bit that is X or Z counts once.
// Prints logic_reset.unknown_outputs = N and logic_reset.checks = N; exits non-zero ($fatal)
// if N > 0 or nothing was checked.
`timescale 1ns / 1ps
`default_nettype none

module tb_wisp_trim_reset;
  logic clk = 1'b0;
  always #10 clk = ~clk;

  logic       rst_n, start;
  logic [3:0] DOUT;
  wire        done, CSB, WEB, FSW, SLEEP;
  wire  [2:0] code, TRIM;
  wire  [5:0] ADDR;
  wire  [3:0] DIN;

  wisp_trim dut (
    .clk(clk), .rst_n(rst_n), .start(start), .done(done), .code(code),
    .CSB(CSB), .WEB(WEB), .FSW(FSW), .SLEEP(SLEEP), .ADDR(ADDR), .DIN(DIN), .TRIM(TRIM),
    .DOUT(DOUT)
  );

  wire [20:0] outs = {done, code, CSB, WEB, FSW, SLEEP, ADDR, DIN, TRIM};
  int  unknown_outputs = 0, checks = 0;
  bit  armed = 0;

  always @(clk) if (armed) begin
    #5;
    checks++;
    for (int i = 0; i < 21; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) unknown_outputs++;
    if (^outs === 1'bx && unknown_outputs <= 21)
      $display("unknown output at %0t: done %b code %b CSB %b WEB %b FSW %b SLEEP %b ADDR %b DIN %b TRIM %b",
               $time, done, code, CSB, WEB, FSW, SLEEP, ADDR, DIN, TRIM);
  end

  initial begin
    rst_n = 1'bx; start = 1'bx; DOUT = 'x;
    #3 rst_n = 1'b0;                 // reset with every other input unknown
    #2 armed = 1;
    repeat (3) @(posedge clk);
    #3 start = 1'b0;
    #2 rst_n = 1'b1;                 // released between edges, DOUT unknown
    repeat (40) @(posedge clk);
    // a search with DOUT unknown, reset in its writes
    #3 start = 1'b1;
    repeat (2) @(posedge clk);
    #3 start = 1'b0;
    repeat (20) @(posedge clk);
    #7 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #7 rst_n = 1'b1;
    repeat (20) @(posedge clk);
    // again, reset in the hold
    #3 start = 1'b1;
    repeat (2) @(posedge clk);
    #3 start = 1'b0;
    repeat (200) @(posedge clk);
    if (SLEEP !== 1'b1) $display("note: not in the hold at the second reset (SLEEP %b)", SLEEP);
    #7 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #7 rst_n = 1'b1;
    repeat (40) @(posedge clk);
    armed = 0;
    #20;
    $display("logic_reset.checks = %0d", checks);
    $display("logic_reset.unknown_outputs = %0d", unknown_outputs);
    if (checks == 0) $fatal(1, "wisp_trim reset test: nothing checked");
    if (unknown_outputs != 0) $fatal(1, "wisp_trim reset test: unknown outputs");
    $finish;
  end
endmodule

`default_nettype wire
