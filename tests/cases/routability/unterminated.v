module block (a, c, y);
 input a;
 input c;
 output y;
 ug_cell store (.A(a),
    .CLK(c),
    .Y(y))
endmodule
