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

    logic        cycle0, cycle1;
    logic        op_write;
    logic [15:0] row;
    logic        take;

    // a request is taken when idle or in the last cycle of an operation
    assign take = req && !cycle0 && !cycle1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle0   <= 1'b0;
            cycle1   <= 1'b0;
            op_write <= 1'b0;
            din_q    <= 1'b0;
            row      <= '0;
            pre_b    <= 1'b0;
            wl       <= '0;
            we       <= 1'b0;
            pae      <= 1'b0;
            sae      <= 1'b0;
            rst_b    <= 1'b0;
        end else begin
            cycle0 <= take;
            cycle1 <= cycle0;

            // request capture, held until the next request is taken
            if (take) begin
                op_write <= write;
                din_q    <= din;
                row      <= 16'b1 << addr;
            end

            // controls of the cycle that starts at this edge
            pre_b <= cycle0 || (cycle1 && !op_write);
            wl    <= row & {16{cycle0}};
            we    <= cycle0 && op_write;
            sae   <= cycle1 && !op_write;
            rst_b <= 1'b1;

            // the tail stays on from read to read and switches only while precharge holds the bitlines
            if (take)
                pae <= !write;
            else
                pae <= (cycle0 || cycle1) && !op_write;
        end
    end

endmodule
