module block (a, y);
 input a;
 output y;
 ug_cell store (.A(a),
    .D(a),
    .Y(y));
endmodule
