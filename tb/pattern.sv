`timescale 1ns/1ps

// Checkerboard writes to words 0 to 15 (1 in word 0), then reads in address order.
// The next request is presented right after the edge that takes the current one, as a
// user would, so a write that used DIN after that edge would store the next word's data.
module pattern (
    input  logic       clk,
    input  logic       rst_n,
    output logic       req,
    output logic       write,
    output logic [3:0] addr,
    output logic       din
);

    localparam int OPERATIONS = 32;

    logic [5:0] operation;
    logic [1:0] wait_count;

    // The sequencer ignores requests at the first two edges after reset, so the first
    // operation advances at the third.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            operation  <= '0;
            wait_count <= 2'd2;
        end else if (wait_count == 0) begin
            if (operation < OPERATIONS)
                operation <= operation + 1'b1;
            wait_count <= 2'd2;
        end else begin
            wait_count <= wait_count - 1'b1;
        end
    end

    assign req   = operation < OPERATIONS;
    assign write = operation < 16;
    assign addr  = operation[3:0];
    assign din   = write ? !operation[0] : 1'b0;

endmodule
