module block (a, y);
 input a;
 output y;
 sky130_fd_sc_hd__buf_1 out (.A(a),
    .X(y));
endmodule
