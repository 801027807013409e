// cgreg: two 8-bit words of ug_latp_1 latches, each written through its own clock gate.
module cgreg (
    input  wire       clk,
    input  wire       we,
    input  wire       waddr,
    input  wire [7:0] wdata,
    input  wire       raddr,
    output reg  [7:0] rdata
);
    // write port, launched on the rising edge
    reg       we_q;
    reg       waddr_q;
    reg [7:0] wdata_q;
    always @(posedge clk) begin
        we_q    <= we;
        waddr_q <= waddr;
        wdata_q <= wdata;
    end

    // enable decoder and clock gates: a word's latches are open in the high phase after
    // a write to it, and close on the falling edge with wdata_q
    wire [1:0] enable = {we_q & waddr_q, we_q & ~waddr_q};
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
