/* a bus with its LSB at the left */
module seq(clk, trim_in);
  input clk;
  input [0:5] trim_in;
endmodule
