`timescale 1ns/1ps

// Self-checking bench of the sequencer alone: random requests against the operation table.
// Inputs change 100 ps after the clock edge, as from a user's flip-flops, so DIN and ADDR
// move to the next request right after the edge that takes the current one.
module sequencer_tb;

    localparam int CYCLES = 2000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        req = 1'b0, write = 1'b0, din = 1'b0;
    logic [3:0]  addr = '0;
    logic        pre_b, we, din_q, pae, sae, rst_b;
    logic [15:0] wl;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .req(req), .write(write), .addr(addr), .din(din),
        .pre_b(pre_b), .wl(wl), .we(we), .din_q(din_q), .pae(pae), .sae(sae), .rst_b(rst_b)
    );

    always #0.5 clk = !clk;

    // reference state: cycle of the current operation, 3 when idle
    int          phase = 3;
    logic        op_write, op_din;
    logic [3:0]  op_addr;
    logic        out_of_reset = 1'b0;
    logic        last_pae = 1'b0;
    int          table_failures = 0;
    int          din_failures = 0;
    int          writes = 0, reads = 0;
    int          seed = 7;

    task automatic fail(input string what);
        table_failures++;
        if (table_failures <= 10)
            $display("control: %0t ns: %s", $time, what);
    endtask

    always @(posedge clk) begin
        logic taken;
        taken = rst_n && req && (phase == 2 || phase == 3);
        if (!rst_n)
            phase <= 3;
        else if (taken) begin
            phase    <= 0;
            op_write <= write;
            op_din   <= din;
            op_addr  <= addr;
        end else if (phase < 2)
            phase <= phase + 1;
        else
            phase <= 3;
        if (rst_n)
            out_of_reset <= 1'b1;

        // next request, presented after the edge
        #0.1;
        if (rst_n) begin
            req   <= $urandom(seed) % 4 != 0;
            write <= $urandom % 2;
            addr  <= $urandom % 16;
            din   <= $urandom % 2;
        end
    end

    // check the controls in the middle of every cycle
    always @(negedge clk) begin
        logic        exp_pre_b, exp_we, exp_pae, exp_sae;
        logic [15:0] exp_wl;
        exp_pre_b = phase == 1 || (phase == 2 && !op_write);
        exp_wl    = phase == 1 ? 16'b1 << op_addr : '0;
        exp_we    = phase == 1 && op_write;
        exp_pae   = phase != 3 && !op_write;
        exp_sae   = phase == 2 && !op_write;

        if ($isunknown({pre_b, wl, we, din_q, pae, sae, rst_b}))
            fail($sformatf("unknown output %b %h %b %b %b %b %b", pre_b, wl, we, din_q, pae, sae, rst_b));
        if (pre_b !== exp_pre_b) fail($sformatf("pre_b %b in cycle %0d", pre_b, phase));
        if (wl !== exp_wl) fail($sformatf("wl %h in cycle %0d", wl, phase));
        if (we !== exp_we) fail($sformatf("we %b in cycle %0d", we, phase));
        if (pae !== exp_pae) fail($sformatf("pae %b in cycle %0d", pae, phase));
        if (sae !== exp_sae) fail($sformatf("sae %b in cycle %0d", sae, phase));
        if (rst_b !== out_of_reset) fail($sformatf("rst_b %b", rst_b));
        if (pae && !last_pae && pre_b) fail("pae rose while the bitlines float");
        last_pae = pae;

        if (phase == 1 && op_write) begin
            writes++;
            if (din_q !== op_din) begin
                din_failures++;
                fail($sformatf("write of %b to word %0d drives %b", op_din, op_addr, din_q));
            end
        end
        if (phase == 2 && !op_write)
            reads++;
    end

    initial begin
        repeat (3) @(posedge clk);
        #0.3 rst_n = 1'b1;
        repeat (CYCLES) @(posedge clk);
        #0.7;
        $display("writes = %0d", writes);
        $display("reads = %0d", reads);
        $display("table_failures = %0d", table_failures);
        $display("din_failures = %0d", din_failures);
        $finish;
    end

endmodule
