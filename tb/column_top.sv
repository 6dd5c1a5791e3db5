`timescale 1ns/1ps

// One input and one output vector, so the port order is the same under either cosimulator.
// The first node of a d_cosim port list is the vector's most significant bit.
module column_top (
    input  logic [1:0]  ins,
    output logic [21:0] outs
);

    logic       clk, rst_n;
    logic       req, write, din;
    logic [3:0] addr;
    logic       pre_b, we, din_q, pae, sae, rst_b;
    logic [15:0] wl;

    assign {clk, rst_n} = ins;

    pattern driver (
        .clk(clk), .rst_n(rst_n), .req(req), .write(write), .addr(addr), .din(din)
    );

    sequencer control (
        .clk(clk), .rst_n(rst_n), .req(req), .write(write), .addr(addr), .din(din),
        .pre_b(pre_b), .wl(wl), .we(we), .din_q(din_q), .pae(pae), .sae(sae), .rst_b(rst_b)
    );

    assign outs = {pre_b, we, din_q, pae, sae, rst_b, wl};

endmodule
