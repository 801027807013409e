// cgreg: two 8-bit words of ug_latp_1 latches, each written through its own clock gate.
module cgreg (
    input  wire       clk,
    input  wire       we,
    input  wire       waddr,
    input  wire [7:0] wdata,
    input  wire       raddr,
    output reg  [7:0] rdata
);
    // write data, registered on the rising edge
    reg [7:0] wdata_q;
    always @(posedge clk)
        wdata_q <= wdata;

    // enable decoder and clock gates
    // Each gate's latch takes its enable while clk is low, so the enable comes unregistered:
    // a write taken at an edge then opens its word in the high phase after that edge, and
    // the word closes on the falling edge with wdata_q.
    wire [1:0] enable = {we & waddr, we & ~waddr};
    wire [1:0] gclk;
    sky130_fd_sc_hd__dlclkp_1 gate0 (.CLK(clk), .GATE(enable[0]), .GCLK(gclk[0]));
    sky130_fd_sc_hd__dlclkp_1 gate1 (.CLK(clk), .GATE(enable[1]), .GCLK(gclk[1]));

    // storage
    wire [7:0] word0;
    wire [7:0] word1;
    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : latches
            ug_latp_1 store0 (.D(wdata_q[i]), .GATE(gclk[0]), .Q(word0[i]));
            ug_latp_1 store1 (.D(wdata_q[i]), .GATE(gclk[1]), .Q(word1[i]));
        end
    endgenerate

    // read port, registered
    always @(posedge clk)
        rdata <= raddr ? word1 : word0;
endmodule
