module latch_top (data, sleep_b, q);
  input data, sleep_b;
  output q;
  sky130_fd_sc_hd__lpflow_inputisolatch_1 hold (.D(data), .SLEEP_B(sleep_b), .Q(q));
endmodule
