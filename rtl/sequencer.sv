`timescale 1ns/1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        req,
    input  logic        write,
    input  logic [3:0]  addr,
    input  logic        din,
    output logic        pre_b,
    output logic [15:0] wl,
    output logic        we,
    output logic        din_q,
    output logic        pae,
    output logic        sae,
    output logic        rst_b
);

    logic [1:0]  reset_stage;
    logic        reset_n;
    logic        write_in, din_in;
    logic [3:0]  low_in, high_in;
    logic [3:0]  low_word, high_word;
    logic        taken, cycle0, cycle1;
    logic        op_write;

    // reset synchroniser
    // RST_N clears the sequencer through one gate but is released through two flip-flops, so
    // that recovery is timed from a register rather than from the user's flip-flop. Clearing
    // through the synchroniser's clear-to-Q as well would land after the next edge at the slow
    // corner and let a word line start.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_stage <= 2'b00;
        else
            reset_stage <= {reset_stage[0], 1'b1};
    end

    assign reset_n = reset_stage[1] && rst_n;

    // inputs, registered at every edge
    // Each input meets at most its predecode, or for REQ the acceptance term below, before its
    // first register, and the sequencer acts on the registers one cycle later. The word halves
    // need no reset, because LOW_WORD is zero outside cycle 0 and is cleared at the edges that
    // release the reset.
    always_ff @(posedge clk) begin
        write_in  <= write;
        din_in    <= din;
        low_in    <= 4'b1 << addr[1:0];
        high_in   <= 4'b1 << addr[3:2];
        low_word  <= low_in & {4{taken}};
        high_word <= high_in;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            taken    <= 1'b0;
            cycle0   <= 1'b0;
            cycle1   <= 1'b0;
            op_write <= 1'b0;
            din_q    <= 1'b0;
            pre_b    <= 1'b0;
            wl       <= '0;
            we       <= 1'b0;
            pae      <= 1'b0;
            sae      <= 1'b0;
            rst_b    <= 1'b0;
        end else begin
            // taken unless the next edge starts cycle 0 or 1 of the operation before
            taken  <= req && !taken && !cycle0;
            cycle0 <= taken;
            cycle1 <= cycle0;

            // request capture, held until the next request is taken
            if (taken) begin
                op_write <= write_in;
                din_q    <= din_in;
            end

            // controls of the cycle that starts at this edge
            pre_b <= cycle0 || (cycle1 && !op_write);
            for (int row = 0; row < 16; row++)
                wl[row] <= low_word[row % 4] && high_word[row / 4];
            we    <= cycle0 && op_write;
            sae   <= cycle1 && !op_write;
            rst_b <= 1'b1;

            // the tail stays on from read to read and switches only while precharge holds the bitlines
            if (taken)
                pae <= !write_in;
            else
                pae <= (cycle0 || cycle1) && !op_write;
        end
    end

endmodule
