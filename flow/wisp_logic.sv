// wisp_logic: the flow's top (flow/run.sh), the macro's two logic blocks side by side in one
// placed and routed block. It adds no logic. wisp_ctrl keeps its own port names; wisp_trim's
// ports carry the prefix trim_. Both run on the macro's clock CLK (50 MHz): wisp_trim drives
// the macro's pins and reads DOUT, so it shares the macro's clock.
`default_nettype none

module wisp_logic (
  // wisp_ctrl
  input  logic CLK, CSB, WEB, FSW, SLEEP, RSTB,
  input  logic [5:0] ADDR,
  input  logic [3:0] DIN,
  input  logic AGED, HOLD,
  output logic [3:0] RA, CSEL, XD,
  output logic CRW, FSWW, PRESET, FIRSTR, WSEL, TQ,
  // wisp_trim
  input  logic trim_rst_n, trim_start,
  output logic trim_done,
  output logic [2:0] trim_code,
  output logic trim_CSB, trim_WEB, trim_FSW, trim_SLEEP,
  output logic [5:0] trim_ADDR,
  output logic [3:0] trim_DIN,
  output logic [2:0] trim_TRIM,
  input  logic [3:0] trim_DOUT
);

  wisp_ctrl u_ctrl (.*);

  wisp_trim u_trim (
    .clk(CLK), .rst_n(trim_rst_n), .start(trim_start), .done(trim_done), .code(trim_code),
    .CSB(trim_CSB), .WEB(trim_WEB), .FSW(trim_FSW), .SLEEP(trim_SLEEP), .ADDR(trim_ADDR),
    .DIN(trim_DIN), .TRIM(trim_TRIM), .DOUT(trim_DOUT)
  );

endmodule

`default_nettype wire
