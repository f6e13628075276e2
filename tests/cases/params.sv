// localparams for the RTL parameter reader
module params;
  localparam int Settle = 12;
  localparam int  Wide  = 300 ;
endmodule
