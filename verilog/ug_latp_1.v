// ug_latp_1: positive-level D latch, transparent while GATE is high (Q follows D), holding
// Q while GATE is low. Behavioural model; its specify block (delays, setup and hold) comes
// from the Liberty files once the characteriser writes them.
`ifndef UG_LATP_1_V
`define UG_LATP_1_V
`timescale 1ns / 1ps
`default_nettype none

module ug_latp_1 (
    Q,
    D,
    GATE
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND
`endif
);
    output Q;
    input  D;
    input  GATE;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
`endif
    reg Q;
    always @(D or GATE)
        if (GATE) Q = D;
endmodule

`default_nettype wire
`endif
