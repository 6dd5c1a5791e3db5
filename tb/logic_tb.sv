`timescale 1ns/1ps

module logic_tb;

    `include "column_params.svh"

    localparam int CYCLES = 2000;
    localparam int WORDS = 16;
    localparam int MESSAGES = 10;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        req = 1'b0, write = 1'b0, din = 1'b0;
    logic [3:0]  addr = '0;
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

    always #0.5 clk = !clk;

    // reference at the user's edges, with the cycle of the operation in flight (3 when idle)
    int          phase = 3;
    logic        op_write = 1'b0, op_din = 1'b0;
    logic [3:0]  op_addr = '0;
    int          released = 0;

    // the controls, and so the column, follow the reference one cycle later
    int          control_phase = 3;
    logic        control_write = 1'b0, control_din = 1'b0;
    logic [3:0]  control_addr = '0;

    logic        memory [WORDS];
    logic        known [WORDS];
    int          fill_next = 0;
    logic        running = 1'b0;

    // figures
    int          failures = 0;
    int          reads = 0, writes = 0, resets = 0;
    int          checked_reads = 0, unchecked_reads = 0, unknown_words = 0;
    int          reads_of_word [WORDS];
    int          writes_of_word [WORDS];
    int          resets_in [7];
    realtime     cycle_start = 0.0;
    realtime     dout_change = 0.0;
    realtime     dout_after_sae = 0.0;

    int          stimulus_seed = 11;
    int          reset_seed = 23;

    task automatic fail(input string what);
        failures++;
        if (failures <= MESSAGES)
            $display("logic: %t: %s", $realtime, what);
    endtask

    // $isunknown of a concatenation turns true on known bits in Icarus 13, so reduce to x instead
    function automatic logic unknown(input logic [22:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic int draw_input(input int range);
        return $unsigned($random(stimulus_seed)) % range;
    endfunction

    function automatic int draw_reset(input int range);
        return $unsigned($random(reset_seed)) % range;
    endfunction

    initial
        for (int word = 0; word < WORDS; word++) begin
            known[word] = 1'b0;
            reads_of_word[word] = 0;
            writes_of_word[word] = 0;
        end

    initial begin
        $timeformat(-9, 3, " ns", 0);
        foreach (resets_in[bin])
            resets_in[bin] = 0;
    end

    // reference and user, one clock edge at a time
    always @(posedge clk) begin
        logic taken;
        taken = 1'b0;
        cycle_start = $realtime;

        if (rst_n) begin
            // a user flip-flop on the same clock captures DOUT at the edge that ends cycle 2
            if (control_phase == 2 && !control_write) begin
                if (!known[control_addr])
                    unchecked_reads++;
                else begin
                    checked_reads++;
                    reads_of_word[control_addr]++;
                    if (dout !== memory[control_addr])
                        fail($sformatf("word %0d read %b, expected %b", control_addr, dout,
                                       memory[control_addr]));
                    else if ($realtime - dout_change < 0.1)
                        fail($sformatf("word %0d: DOUT moved %.0f ps before the sampling edge",
                                       control_addr, 1e3 * ($realtime - dout_change)));
                end
            end

            // the write is complete once its word line cycle has ended
            if (control_phase == 1 && control_write) begin
                memory[control_addr] = control_din;
                known[control_addr] = 1'b1;
                writes_of_word[control_addr]++;
            end

            control_phase = phase;
            control_write = op_write;
            control_din = op_din;
            control_addr = op_addr;

            // RST_N is released through two flip-flops, so a request at either of the first
            // two edges after it rises is ignored
            if (released < 3)
                released++;
            taken = req && phase >= 2 && released == 3;
            if (taken) begin
                phase = 0;
                op_write = write;
                op_din = din;
                op_addr = addr;
                if (write)
                    writes++;
                else
                    reads++;
                if (write && fill_next < WORDS)
                    fill_next++;
            end else if (phase < 3)
                phase++;
        end

        // inputs move 100 ps after the edge, as from the user's flip-flops
        #0.1;
        if (phase < 2) begin
            // while busy, present the opposite of the request taken, which the sequencer must ignore
            req   <= draw_input(2);
            write <= !op_write;
            addr  <= ~op_addr;
            din   <= !op_din;
        end else if (released < 2) begin
            // under reset and at the first two edges after it, requests that must be ignored
            req   <= 1'b1;
            write <= draw_input(2);
            addr  <= draw_input(WORDS);
            din   <= draw_input(2);
        end else if (fill_next < WORDS) begin
            req   <= 1'b1;
            write <= 1'b1;
            addr  <= fill_next;
            din   <= draw_input(2);
        end else begin
            req   <= draw_input(4) != 0;
            write <= draw_input(2);
            addr  <= draw_input(WORDS);
            din   <= draw_input(2);
        end
    end

    // reset cuts the operation in flight
    always @(negedge rst_n) begin
        if (running) begin
            resets++;
            resets_in[control_phase == 3 ? 6 : 3 * control_write + control_phase]++;
            // a write cut in its word line cycle leaves the word unknown
            if (control_phase == 1 && control_write && known[control_addr]) begin
                known[control_addr] = 1'b0;
                unknown_words++;
            end
        end
        phase = 3;
        control_phase = 3;
        released = 0;
    end

    always @(dout) begin
        dout_change = $realtime;
        if (running && rst_n) begin
            // the model reads a word cut by reset as unknown, as the column may
            if (dout !== 1'b0 && dout !== 1'b1 && (control_phase != 2 || control_write || known[control_addr]))
                fail("DOUT unknown");
            else if (control_phase != 2 || control_write)
                fail($sformatf("DOUT moved to %b outside a read", dout));
            else if ($realtime - cycle_start > dout_after_sae)
                dout_after_sae = $realtime - cycle_start;
        end
    end

    // control interlocks, 10 ps after every clock edge and every reset edge
    logic last_pae = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        #0.01;
        if (running) begin
            if (unknown({pre_b, wl, we, din_q, pae, sae, rst_b}))
                fail($sformatf("unknown control: pre_b %b wl %h we %b din_q %b pae %b sae %b rst_b %b",
                               pre_b, wl, we, din_q, pae, sae, rst_b));
            if ($countones(wl) > 1)
                fail($sformatf("word lines %h", wl));
            if (we && wl == '0)
                fail("write enable without a word line");
            if (wl != '0 && !pre_b)
                fail($sformatf("word lines %h during precharge", wl));
            if (sae && !pae)
                fail("sense enable with the preamplifier off");
            if (sae && !pre_b)
                fail("sense enable during precharge");
            if (pae && !last_pae && pre_b)
                fail("preamplifier switched on while the bitlines float");
            if (!rst_n && {pre_b, wl, we, din_q, pae, sae, rst_b} != '0)
                fail("controls not in reset while RST_N is low");
        end
        last_pae = pae;
    end

    // resets, each aimed at one cycle of a read or a write, or at an idle cycle, in turn
    initial begin
        int bin, wait_cycles;
        wait (fill_next == WORDS);
        forever begin
            repeat (60 + draw_reset(80)) @(posedge clk);
            bin = resets % 7;
            wait_cycles = 0;
            do begin
                @(posedge clk);
                #0.05;
                wait_cycles++;
            end while (wait_cycles < 50 &&
                       (bin == 6 ? control_phase != 3
                                 : control_phase != bin % 3 || control_write != (bin >= 3)));
            #(0.01 * draw_reset(86));
            rst_n = 1'b0;
            repeat (1 + draw_reset(3)) @(posedge clk);
            #(0.2 + 0.01 * draw_reset(60));
            rst_n = 1'b1;
        end
    end

    initial begin
        repeat (2) @(posedge clk);
        running = 1'b1;
        #0.3 rst_n = 1'b1;
        repeat (CYCLES) @(posedge clk);
        #0.5;

        // every word read and written, every reset bin hit
        for (int word = 0; word < WORDS; word++)
            if (reads_of_word[word] == 0 || writes_of_word[word] == 0)
                fail($sformatf("word %0d: %0d checked reads, %0d writes", word,
                               reads_of_word[word], writes_of_word[word]));
        foreach (resets_in[bin])
            if (resets_in[bin] == 0) begin
                if (bin == 6)
                    fail("no reset in an idle cycle");
                else
                    fail($sformatf("no reset in cycle %0d of a %s", bin % 3, bin >= 3 ? "write" : "read"));
            end

        $display("reads = %0d", reads);
        $display("writes = %0d", writes);
        $display("resets = %0d", resets);
        $display("checked_reads = %0d", checked_reads);
        $display("unchecked_reads = %0d", unchecked_reads);
        $display("unknown_words = %0d", unknown_words);
        $display("dout_after_sae_ps = %.1f", 1e3 * dout_after_sae);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
