module block (a, c, y);
 input [1:0] a;
 input c;
 output y;
 ug_cell store (.A(a[1:0]),
    .CLK(c),
    .Y(y));
endmodule
