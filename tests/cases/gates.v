module gates (a, b, c, d, nand_two, nand_three, nand_four, nor_two, nor_three, nor_four);
  input a, b, c, d;
  output nand_two, nand_three, nand_four, nor_two, nor_three, nor_four;
  assign nand_two = ~(a & b);
  assign nand_three = ~(a & b & c);
  assign nand_four = ~(a & b & c & d);
  assign nor_two = ~(a | b);
  assign nor_three = ~(a | b | c);
  assign nor_four = ~(a | b | c | d);
endmodule
