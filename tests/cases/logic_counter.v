// Counter with fixed marker bits for checking the d_cosim bit order.
module logic_counter (
  input  wire [3:0] in,
  output wire [7:0] out
);

  wire       clk       = in[3];
  wire       clear_n   = in[2];
  wire [1:0] increment = in[1:0];

  reg  [5:0] count;

  always @(posedge clk or negedge clear_n)
    if (!clear_n)
      count <= 6'd0;
    else
      count <= count + {4'd0, increment};

  assign out = {count, 2'b10};

endmodule
