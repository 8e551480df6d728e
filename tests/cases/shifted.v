module shifted (data, raised);
  input data;
  output raised;
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 shifter (.A(data), .X(raised));
endmodule
