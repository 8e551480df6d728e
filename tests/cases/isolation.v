module isolation (data, sleep, sleep_b, clock, held, released, clock_b);
  input [3:0] data;
  input sleep, sleep_b, clock;
  output [3:0] held;
  output [1:0] released;
  output clock_b;
  assign held = data & {4{~sleep}};
  assign released = data[1:0] | {2{~sleep_b}};
  assign clock_b = ~clock;
endmodule
