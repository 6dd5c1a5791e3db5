`timescale 1ns/1ps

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

    // reference at the user's edges: cycle of the current operation, 3 when idle
    int          phase = 3;
    logic        op_write, op_din;
    logic [3:0]  op_addr;
    int          released = 0;

    // the controls follow the reference one cycle later
    int          control_phase = 3;
    logic        control_write, control_din;
    logic [3:0]  control_addr;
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

        // RST_N is released through two flip-flops, so a request at either of the first
        // two edges after it rises is ignored and RST_B rises at the third
        if (!rst_n)
            released = 0;
        else if (released < 3)
            released++;
        out_of_reset <= released == 3;

        control_phase <= phase;
        control_write <= op_write;
        control_din   <= op_din;
        control_addr  <= op_addr;

        taken = released == 3 && req && (phase == 2 || phase == 3);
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

        // next request 100 ps after the edge, as from the user's flip-flops, so DIN and ADDR
        // move on right after the edge that takes the current request. REQ is held high under
        // reset and at the first two edges after it, so the ignored requests are checked too.
        #0.1;
        req   <= released < 2 || $urandom(seed) % 4 != 0;
        write <= $urandom % 2;
        addr  <= $urandom % 16;
        din   <= $urandom % 2;
    end

    // check the controls in the middle of every cycle
    always @(negedge clk) begin
        logic        exp_pre_b, exp_we, exp_pae, exp_sae;
        logic [15:0] exp_wl;
        exp_pre_b = control_phase == 1 || (control_phase == 2 && !control_write);
        exp_wl    = control_phase == 1 ? 16'b1 << control_addr : '0;
        exp_we    = control_phase == 1 && control_write;
        exp_pae   = control_phase != 3 && !control_write;
        exp_sae   = control_phase == 2 && !control_write;

        // $isunknown of a concatenation turns true on known bits in Icarus 13, so reduce to x instead
        if ((^{pre_b, wl, we, din_q, pae, sae, rst_b}) === 1'bx)
            fail($sformatf("unknown output %b %h %b %b %b %b %b", pre_b, wl, we, din_q, pae, sae, rst_b));
        if (pre_b !== exp_pre_b) fail($sformatf("pre_b %b in cycle %0d", pre_b, control_phase));
        if (wl !== exp_wl) fail($sformatf("wl %h in cycle %0d", wl, control_phase));
        if (we !== exp_we) fail($sformatf("we %b in cycle %0d", we, control_phase));
        if (pae !== exp_pae) fail($sformatf("pae %b in cycle %0d", pae, control_phase));
        if (sae !== exp_sae) fail($sformatf("sae %b in cycle %0d", sae, control_phase));
        if (rst_b !== out_of_reset) fail($sformatf("rst_b %b", rst_b));
        if (pae && !last_pae && pre_b) fail("pae rose while the bitlines float");
        last_pae = pae;

        if (control_phase == 1 && control_write) begin
            writes++;
            if (din_q !== control_din) begin
                din_failures++;
                fail($sformatf("write of %b to word %0d drives %b", control_din, control_addr, din_q));
            end
        end
        if (control_phase == 2 && !control_write)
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
