`timescale 1ns/1fs

// Illegal control states and short timing on the model, one case at a time, each from a
// precharged column whose DOUT has been reset to a known 0.
module model_x_tb;

    `include "column_params.svh"

    logic [15:0] wl = '0;
    logic        pre_b = 1'b0, we = 1'b0, din = 1'b0;
    logic        pae = 1'b1, sae = 1'b0, rst_b = 1'b0;
    real         ibias = IBIAS_NOMINAL;
    real         vdd = SUPPLY;
    real         vdds = SUPPLY;
    logic        dout;

    // PRE_BS follows PRE_B unless a case drives it apart
    logic        apart = 1'b0, pre_bs_apart = 1'b0;
    wire         pre_bs = apart ? pre_bs_apart : pre_b;

    column dut (
        .wl(wl), .pre_b(pre_b), .pre_bs(pre_bs), .we(we), .din(din), .pae(pae), .sae(sae), .rst_b(rst_b),
        .ibias(ibias), .vdd(vdd), .vdds(vdds), .dout(dout)
    );

    int cases = 0;
    int failures = 0;
    int warnings_before;

    task automatic check(input string name, input logic got, input logic expected);
        cases++;
        if (got !== expected) begin
            failures++;
            $display("x_case: %s: got %b, expected %b", name, got, expected);
        end
    endtask

    // an illegal case must also print a warning
    task automatic check_warned(input string name);
        cases++;
        if (dut.warnings == warnings_before) begin
            failures++;
            $display("x_case: %s: no warning", name);
        end
    endtask

    // precharge with legal controls, DOUT reset to 0
    task automatic start(input string name);
        {wl, we, din, sae} = '0;
        pre_b = 1'b0;
        apart = 1'b0;
        pae = 1'b1;
        ibias = IBIAS_NOMINAL;
        rst_b = 1'b0;
        #1.0 rst_b = 1'b1;
        #1.0;
        warnings_before = dut.warnings;
    endtask

    task automatic write_word(input int row, input logic data, input real overlap = 1.0);
        pre_b = 1'b1;
        din = data;
        wl[row] = 1'b1;
        we = 1'b1;
        #(overlap);
        wl[row] = 1'b0;
        we = 1'b0;
        pre_b = 1'b0;
        #1.0;
    endtask

    // word line for a cycle with precharge off
    task automatic develop(input int row);
        pre_b = 1'b1;
        wl[row] = 1'b1;
        #1.0;
        wl[row] = 1'b0;
    endtask

    // sense enable down and precharge for a cycle
    task automatic end_read();
        sae = 1'b0;
        pre_b = 1'b0;
        #1.0;
    endtask

    // the sequencer's read: word line for a cycle, then SAE for a cycle, then precharge
    task automatic read_word(input int row);
        develop(row);
        sae = 1'b1;
        #1.0;
        end_read();
    endtask

    initial begin
        #1.0;

        // legal reads of both data, with no warning
        start("legal");
        write_word(3, 1'b1);
        write_word(4, 1'b0);
        read_word(3);
        check("legal read of 1", dout, 1'b1);
        read_word(4);
        check("legal read of 0", dout, 1'b0);
        check("legal reads warn nothing", dut.warnings == warnings_before, 1'b1);

        // unknown word line during a read
        start("word line unknown");
        write_word(3, 1'b1);
        pre_b = 1'b1;
        wl[3] = 1'bx;
        #1.0;
        wl[3] = 1'b0;
        sae = 1'b1;
        #1.0;
        check("word line x: DOUT", dout, 1'bx);
        check("word line x: word", dut.stored[3], 1'bx);
        check_warned("word line x");
        end_read();

        // floating word line of another row
        start("word line floating");
        write_word(3, 1'b1);
        write_word(5, 1'b1);
        pre_b = 1'b1;
        wl[3] = 1'b1;
        wl[5] = 1'bz;
        #1.0;
        wl[3] = 1'b0;
        wl[5] = 1'b0;
        sae = 1'b1;
        #1.0;
        check("word line z: DOUT", dout, 1'bx);
        check("word line z: word", dut.stored[5], 1'bx);
        check_warned("word line z");
        end_read();

        // unknown precharge, then a read without a clean precharge
        start("precharge unknown");
        write_word(3, 1'b1);
        pre_b = 1'bx;
        #1.0;
        read_word(3);
        check("pre_b x: DOUT", dout, 1'bx);
        check_warned("pre_b x");

        // unknown write enable with a word line high
        start("write enable unknown");
        write_word(3, 1'b1);
        pre_b = 1'b1;
        wl[3] = 1'b1;
        we = 1'bx;
        #1.0;
        wl[3] = 1'b0;
        we = 1'b0;
        pre_b = 1'b0;
        #1.0;
        check("we x: word", dut.stored[3], 1'bx);
        read_word(3);
        check("we x: DOUT of the next read", dout, 1'bx);
        check_warned("we x");

        // write with unknown data
        start("write data unknown");
        write_word(3, 1'b0);
        write_word(3, 1'bx);
        check("din x: word", dut.stored[3], 1'bx);
        read_word(3);
        check("din x: DOUT of the next read", dout, 1'bx);
        check_warned("din x");

        // unknown preamplifier enable
        start("preamplifier enable unknown");
        write_word(3, 1'b1);
        pae = 1'bx;
        #1.0;
        pae = 1'b1;
        read_word(3);
        check("pae x: DOUT", dout, 1'bx);
        check_warned("pae x");

        // unknown sense enable
        start("sense enable unknown");
        write_word(3, 1'b1);
        read_word(3);
        sae = 1'bx;
        #0.5;
        check("sae x: DOUT", dout, 1'bx);
        check_warned("sae x");
        sae = 1'b0;
        #1.0;

        // floating sense enable rising to high
        start("sense enable floating");
        write_word(3, 1'b1);
        develop(3);
        sae = 1'bz;
        #0.5 sae = 1'b1;
        #1.0;
        check("sae z then high: DOUT", dout, 1'bx);
        check_warned("sae z");
        end_read();

        // unknown output latch reset
        start("output latch reset unknown");
        rst_b = 1'bx;
        #0.5;
        check("rst_b x: DOUT", dout, 1'bx);
        check_warned("rst_b x");
        rst_b = 1'b1;

        // two word lines of opposite data
        start("two word lines");
        write_word(3, 1'b1);
        write_word(4, 1'b0);
        pre_b = 1'b1;
        wl[3] = 1'b1;
        wl[4] = 1'b1;
        #1.0;
        wl = '0;
        sae = 1'b1;
        #1.0;
        check("two word lines: DOUT", dout, 1'bx);
        check("two word lines: first word", dut.stored[3], 1'bx);
        check("two word lines: second word", dut.stored[4], 1'bx);
        check_warned("two word lines");
        end_read();

        // word line high while precharge is on
        start("word line in precharge");
        write_word(3, 1'b1);
        wl[3] = 1'b1;
        #0.5;
        pre_b = 1'b1;
        #0.5;
        wl[3] = 1'b0;
        sae = 1'b1;
        #1.0;
        check("word line in precharge: word", dut.stored[3], 1'bx);
        check("word line in precharge: DOUT", dout, 1'bx);
        check_warned("word line in precharge");
        end_read();

        // sense enable with the preamplifier off
        start("sense without preamplifier");
        write_word(3, 1'b1);
        develop(3);
        pae = 1'b0;
        sae = 1'b1;
        #1.0;
        check("sae without pae: DOUT", dout, 1'bx);
        check_warned("sae without pae");
        end_read();

        // preamplifier switched off before the latch decided
        start("preamplifier off before the decision");
        write_word(3, 1'b1);
        develop(3);
        sae = 1'b1;
        #0.01 pae = 1'b0;
        #1.0;
        check("pae off before the decision: DOUT", dout, 1'bx);
        check_warned("pae off before the decision");
        end_read();

        // reference off, and below the floor
        start("bias off");
        write_word(3, 1'b1);
        ibias = 0.0;
        read_word(3);
        check("ibias off: DOUT", dout, 1'bx);
        check_warned("ibias off");

        start("bias low");
        write_word(3, 1'b1);
        ibias = 0.4 * IBIAS_NOMINAL;
        read_word(3);
        check("ibias at 40 %: DOUT", dout, 1'bx);
        check_warned("ibias at 40 %");

        // bias back, and a legal read once the preamplifier has settled
        ibias = IBIAS_NOMINAL;
        #2.0;
        read_word(3);
        check("ibias restored: DOUT", dout, 1'b1);

        // unknown sense precharge during precharge, then a read before the preamplifier settled
        start("sense precharge unknown");
        write_word(3, 1'b1);
        apart = 1'b1;
        pre_bs_apart = 1'bx;
        #1.0;
        apart = 1'b0;
        read_word(3);
        check("pre_bs x: DOUT", dout, 1'bx);
        check_warned("pre_bs x");

        // unknown sense precharge while the word line is high
        start("sense precharge unknown in a read");
        write_word(3, 1'b1);
        apart = 1'b1;
        pre_bs_apart = 1'bx;
        develop(3);
        pre_bs_apart = 1'b1;
        sae = 1'b1;
        #1.0;
        check("pre_bs x in a read: DOUT", dout, 1'bx);
        check_warned("pre_bs x in a read");
        end_read();

        // SAE rises as the equalizers short the split
        start("sense with the equalizers on");
        write_word(3, 1'b1);
        develop(3);
        apart = 1'b1;
        pre_bs_apart = 1'b0;
        sae = 1'b1;
        #1.0;
        check("sae with pre_bs low: DOUT", dout, 1'bx);
        check_warned("sae with pre_bs low");
        end_read();

        // equalizers on before the decision
        start("equalizers on before the decision");
        write_word(3, 1'b1);
        develop(3);
        apart = 1'b1;
        pre_bs_apart = 1'b1;
        sae = 1'b1;
        #0.01 pre_bs_apart = 1'b0;
        #1.0;
        check("pre_bs low before the decision: DOUT", dout, 1'bx);
        check_warned("pre_bs low before the decision");
        end_read();

        // equalizers on while the word line develops the split, off again before SAE
        start("equalizers on in a read");
        write_word(3, 1'b1);
        apart = 1'b1;
        pre_bs_apart = 1'b0;
        develop(3);
        pre_bs_apart = 1'b1;
        sae = 1'b1;
        #1.0;
        check("pre_bs low in a read: DOUT", dout, 1'bx);
        check_warned("pre_bs low in a read");
        end_read();

        // equalizers off through a precharge: a warning, and the read that follows is legal
        start("equalizers off in precharge");
        write_word(3, 1'b1);
        apart = 1'b1;
        pre_bs_apart = 1'b1;
        #1.0;
        apart = 1'b0;
        check_warned("pre_bs high in precharge");
        read_word(3);
        check("pre_bs high in precharge: DOUT of the next read", dout, 1'b1);

        // write overlap shorter than the write time
        start("short write");
        write_word(3, 1'b0);
        write_word(3, 1'b1, 0.5 * TWRITE * 1e9);
        check("short write: word", dut.stored[3], 1'bx);
        check_warned("short write");
        read_word(3);
        check("short write: DOUT of the next read", dout, 1'bx);

        // an overlap just over the write time writes
        start("write at the write time");
        write_word(3, 1'b0);
        write_word(3, 1'b1, TWRITE * 1e9 + 0.002);
        check("write just over the write time: word", dut.stored[3], 1'b1);

        // read with no word line: the latch sees only the last read's residue
        start("no word line");
        write_word(3, 1'b1);
        read_word(3);
        rst_b = 1'b0;
        #0.5 rst_b = 1'b1;
        #0.5;
        pre_b = 1'b1;
        #1.0;
        sae = 1'b1;
        #1.0;
        check("no word line: DOUT", dout, 1'bx);
        check_warned("no word line");
        end_read();

        // SAE falls before the decision that the latch law gives
        start("short sense enable");
        write_word(3, 1'b1);
        develop(3);
        sae = 1'b1;
        #(0.5 * T0 * 1e9);
        sae = 1'b0;
        #1.0;
        check("sae shorter than the decision: DOUT", dout, 1'bx);
        check_warned("sae shorter than the decision");
        pre_b = 1'b0;
        #1.0;

        // recovery: a clean precharge, a write and a read
        start("recovery");
        write_word(3, 1'b0);
        read_word(3);
        check("recovery: DOUT", dout, 1'b0);
        check("recovery warns nothing", dut.warnings == warnings_before, 1'b1);

        $display("x_cases = %0d", cases);
        $display("x_case_failures = %0d", failures);
        $finish;
    end

endmodule
