module block (a, c, y);
 input a;
 input c;
 output y;
 ug_cell store (a, c, y);
endmodule
