module buffered (data, sleep, held);
  input data, sleep;
  output held;
  wire inner;
  sky130_fd_sc_hd__lpflow_isobufsrc_1 first (.A(data), .SLEEP(sleep), .X(inner));
  sky130_fd_sc_hd__lpflow_isobufsrc_1 second (.A(inner), .SLEEP(sleep), .X(held));
endmodule
