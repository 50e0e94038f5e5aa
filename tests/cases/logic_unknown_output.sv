// Top with every output tied off except locked, which is left undriven.
`default_nettype none
module pam4rx_logic (
  input  wire         clk250,
  input  wire         clk125,
  input  wire         reset,
  input  wire [127:0] rx_word,
  input  wire [3:0]   reg_address,
  input  wire         reg_write,
  input  wire [15:0]  reg_write_data,
  output wire [15:0]  reg_read_data,
  output wire         trim,
  output wire [2:0]   ctle_code,
  output wire [6:0]   code_i_low,
  output wire [6:0]   code_i_mid,
  output wire [6:0]   code_i_high,
  output wire [6:0]   code_q_low,
  output wire [6:0]   code_q_mid,
  output wire [6:0]   code_q_high,
  output wire         done,
  output wire         locked
);
  assign reg_read_data = 16'd0;
  assign trim = 1'b0;
  assign ctle_code = 3'd2;
  assign code_i_low = 7'd0;
  assign code_i_mid = 7'd0;
  assign code_i_high = 7'd0;
  assign code_q_low = 7'd0;
  assign code_q_mid = 7'd0;
  assign code_q_high = 7'd0;
  assign done = 1'b0;
endmodule
`default_nettype wire
