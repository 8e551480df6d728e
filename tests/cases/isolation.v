module isolation (data, sleep, sleep_b, clock, held, released, clock_b, raised, clock_kept);
  input [3:0] data;
  input sleep, sleep_b, clock;
  output [3:0] held;
  output [1:0] released;
  output clock_b;
  output raised;
  output clock_kept;
  assign held = data & {4{~sleep}};
  assign released = data[1:0] | {2{~sleep_b}};
  assign clock_b = ~clock;
  // ABC maps no buffer, so the level shifter and the kapwr clock buffer are
  // instantiated as library cells
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 shifter (.A(data[3]), .X(raised));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_1 keeper (.A(clock), .X(clock_kept));
endmodule
