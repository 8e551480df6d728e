module kept (clock, clock_kept);
  input clock;
  output clock_kept;
  sky130_fd_sc_hd__lpflow_clkbufkapwr_1 keeper (.A(clock), .X(clock_kept));
endmodule
