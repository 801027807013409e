// cgreg_tb: one-cycle writes and registered reads of cgreg, each read against a model.
`timescale 1ns / 1ps
`default_nettype none

module cgreg_tb;
    localparam PERIOD = 10.0;
    localparam CYCLES = 34;

    reg        clk = 1'b0;
    reg        we = 1'b0;
    reg        waddr = 1'b0;
    reg  [7:0] wdata = 8'h00;
    reg        raddr = 1'b0;
    wire [7:0] rdata;

    cgreg dut (.clk(clk), .we(we), .waddr(waddr), .wdata(wdata), .raddr(raddr), .rdata(rdata));

    always #(PERIOD / 2) clk = ~clk;

    // One row a cycle, {we, waddr, raddr, wdata}, applied 2 ns after a rising edge (the
    // block's input delay) and taken at the next. After each write the next row's wdata
    // differs from the write's, so that a word which takes the next cycle's data reads wrong.
    reg [10:0] vec [0:CYCLES-1];
    initial begin
        // writes alternating, back to back, each read of the word written one cycle before
        vec[0]  = {1'b1, 1'b0, 1'b1, 8'h5a};
        vec[1]  = {1'b1, 1'b1, 1'b0, 8'ha5};
        vec[2]  = {1'b1, 1'b0, 1'b1, 8'h3c};
        vec[3]  = {1'b1, 1'b1, 1'b0, 8'hc3};
        vec[4]  = {1'b1, 1'b0, 1'b1, 8'h0f};
        vec[5]  = {1'b1, 1'b1, 1'b0, 8'hf0};
        vec[6]  = {1'b0, 1'b0, 1'b1, 8'h0f};
        // writes to one word, back to back, each read of that word
        vec[7]  = {1'b1, 1'b1, 1'b1, 8'h81};
        vec[8]  = {1'b1, 1'b1, 1'b1, 8'h7e};
        vec[9]  = {1'b1, 1'b1, 1'b1, 8'h18};
        vec[10] = {1'b0, 1'b1, 1'b1, 8'he7};
        vec[11] = {1'b1, 1'b0, 1'b0, 8'h24};
        vec[12] = {1'b1, 1'b0, 1'b0, 8'hdb};
        vec[13] = {1'b1, 1'b0, 1'b0, 8'h99};
        vec[14] = {1'b0, 1'b0, 1'b0, 8'h66};
        // one-cycle writes between idle cycles, alternating
        vec[15] = {1'b1, 1'b0, 1'b1, 8'h01};
        vec[16] = {1'b0, 1'b0, 1'b0, 8'hfe};
        vec[17] = {1'b1, 1'b1, 1'b1, 8'h80};
        vec[18] = {1'b0, 1'b1, 1'b1, 8'h7f};
        vec[19] = {1'b1, 1'b0, 1'b0, 8'h55};
        vec[20] = {1'b0, 1'b0, 1'b1, 8'haa};
        vec[21] = {1'b1, 1'b1, 1'b0, 8'hcc};
        vec[22] = {1'b0, 1'b1, 1'b1, 8'h33};
        vec[23] = {1'b1, 1'b0, 1'b0, 8'he1};
        vec[24] = {1'b0, 1'b0, 1'b0, 8'h1e};
        vec[25] = {1'b1, 1'b1, 1'b1, 8'h2d};
        vec[26] = {1'b0, 1'b1, 1'b1, 8'hd2};
        // reads alone
        vec[27] = {1'b0, 1'b0, 1'b0, 8'h00};
        vec[28] = {1'b0, 1'b0, 1'b1, 8'h00};
        vec[29] = {1'b0, 1'b0, 1'b0, 8'h00};
        vec[30] = {1'b0, 1'b0, 1'b1, 8'h00};
        vec[31] = {1'b0, 1'b0, 1'b0, 8'hff};
        vec[32] = {1'b0, 1'b0, 1'b1, 8'hff};
        vec[33] = {1'b0, 1'b0, 1'b0, 8'h00};
    end

    // model of the port table: a write taken at an edge holds from the next falling edge,
    // and a read taken at an edge sees the writes of earlier edges only
    reg [7:0] mem [0:1];
    reg       known [0:1];
    reg [7:0] expected;
    reg       check;
    reg       read_addr;
    integer   c;
    integer   reads = 0;
    integer   wrong = 0;

    initial begin
        known[0] = 1'b0;
        known[1] = 1'b0;
        for (c = 0; c < CYCLES; c = c + 1) begin
            @(posedge clk);
            read_addr = raddr;
            check = known[raddr];
            expected = mem[raddr];
            if (we) begin
                mem[waddr] = wdata;
                known[waddr] = 1'b1;
            end
            #2.0;
            {we, waddr, raddr, wdata} = vec[c];
            #2.0;
            if (check) begin
                reads = reads + 1;
                if (rdata === expected) begin
                    $display("read at %0t ps: raddr %0d rdata %h expected %h", $time,
                        read_addr, rdata, expected);
                end else begin
                    wrong = wrong + 1;
                    $display("read at %0t ps: raddr %0d rdata %h expected %h WRONG", $time,
                        read_addr, rdata, expected);
                end
            end
        end
        $display("cgreg_tb: %0d reads, %0d wrong", reads, wrong);
        $finish;
    end
endmodule

`default_nettype wire
