/* ports of a routed netlist, buses declared once */
module seq(clk, trim_in, ready, trim_out);
  input clk;
  input [5:0] trim_in;
  output ready;
  output [1:0] trim_out;
endmodule
