`timescale 1ns/1ps

module reset_tb;

    `include "column_params.svh"

    localparam int BITS = 23;
    localparam int MESSAGES = 10;

    // no initial values: every input starts unknown
    logic        clk, rst_n, req, write, din;
    logic [3:0]  addr;
    logic        pre_b, we, din_q, pae, sae, rst_b;
    logic [15:0] wl;
    logic        dout;
    real         ibias = IBIAS_NOMINAL;
    real         vdd = SUPPLY;
    real         vdds = SUPPLY;

    sequencer control (
        .clk(clk), .rst_n(rst_n), .req(req), .write(write), .addr(addr), .din(din),
        .pre_b(pre_b), .wl(wl), .we(we), .din_q(din_q), .pae(pae), .sae(sae), .rst_b(rst_b)
    );

    column model (
        .wl(wl), .pre_b(pre_b), .pre_bs(pre_b), .we(we), .din(din_q), .pae(pae), .sae(sae), .rst_b(rst_b),
        .ibias(ibias), .vdd(vdd), .vdds(vdds), .dout(dout)
    );

    int             checks = 0;
    int             messages = 0;
    logic [BITS-1:0] unknown_bits = '0;

    // $isunknown of a concatenation turns true on known bits in Icarus 13, so compare bit by bit
    task automatic check(input string when);
        logic [BITS-1:0] bits;
        logic            any;
        bits = {pre_b, wl, we, din_q, pae, sae, rst_b, dout};
        any = 1'b0;
        checks++;
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            if (bits[bit_index] !== 1'b0 && bits[bit_index] !== 1'b1) begin
                unknown_bits[bit_index] = 1'b1;
                any = 1'b1;
            end
        if (any && messages < MESSAGES) begin
            messages++;
            $display("reset: %t, %s: pre_b %b wl %b we %b din_q %b pae %b sae %b rst_b %b dout %b",
                     $realtime, when, pre_b, wl, we, din_q, pae, sae, rst_b, dout);
        end
    endtask

    // one clock cycle, with the next inputs presented 100 ps after the rising edge
    task automatic cycle(input string when, input logic [6:0] next);
        clk = 1'b1;
        #0.01 check({when, ", after the rising edge"});
        #0.09 {req, write, addr, din} = next;
        #0.4 clk = 1'b0;
        #0.49 check({when, ", before the rising edge"});
        #0.01;
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // unknown, then floating, with no reset
        #1.0;
        {clk, rst_n, req, write, addr, din} = 'z;
        #1.0;
        {clk, rst_n, req, write, addr, din} = 'x;
        #1.0;

        // reset asserted while the clock and every other input are unknown
        rst_n = 1'b0;
        #0.01 check("reset asserted");
        #0.5 check("reset held, clock unknown");
        clk = 1'b1;
        #0.5 clk = 1'bx;
        #0.5 check("reset held, clock back to unknown");
        clk = 1'bz;
        #0.5 clk = 1'b0;
        #0.5;

        // clock running under reset, inputs unknown or floating
        for (int count = 0; count < 4; count++)
            cycle("reset held", count % 2 ? 'z : 'x);
        cycle("reset held", '0);

        // release in the middle of the low phase, inputs defined
        // The synchroniser holds the sequencer in reset for two more edges.
        rst_n = 1'b1;
        #0.01 check("reset released");
        #0.49;
        for (int count = 0; count < 3; count++)
            cycle("idle after reset", '0);

        // one write and one read of the same word, each starting a cycle after it is taken
        cycle("idle after reset", {1'b1, 1'b1, 4'd9, 1'b1});
        cycle("write taken", '0);
        repeat (2) cycle("write", '0);
        cycle("write", {1'b1, 1'b0, 4'd9, 1'b0});
        cycle("read taken", '0);
        repeat (6) cycle("read", '0);

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", $countones(unknown_bits));
        $finish;
    end

endmodule
