module block (clk,
    wdata,
    q);
 input clk;
 input [1:0] wdata;
 output q;

 wire \word[0] ;
 wire \gclk[0] ;
 wire n1;

 (* keep *)
 ug_cell \store[0]  (.A(wdata[0]),
    .CLK(\gclk[0] ),
    .Y(\word[0] ),
    .VPWR(VPWR),
    .VGND(VGND));
 ug_cell \store[1]  (.A(wdata[1]), .CLK(\gclk[0] ),
    .Y(n1));
 // tied and open
 ug_cell store2 (.A(1'b0),
    .CLK(\n1 ),
    .Y());
 sky130_fd_sc_hd__buf_1 out (.A(n1),
    .X(q));
 assign \gclk[0]  = clk;
endmodule
