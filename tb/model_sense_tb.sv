`timescale 1ns/1fs

// Reads of the model at a set bitline split, as the sense bench makes them:
// the split is held on the bitlines for 2 ns before sense enable rises.
// A third read follows the sequencer's timing, word line to DOUT.
module model_sense_tb;

    `include "column_params.svh"

    logic [15:0] wl = '0;
    logic        pre_b = 1'b0, we = 1'b0, din = 1'b0;
    logic        pae = 1'b0, sae = 1'b0, rst_b = 1'b0;
    real         ibias = IBIAS_NOMINAL;
    real         vdd = SUPPLY;
    real         vdds = SUPPLY;
    logic        dout;

    column dut (
        .wl(wl), .pre_b(pre_b), .pre_bs(pre_b), .we(we), .din(din), .pae(pae), .sae(sae), .rst_b(rst_b),
        .ibias(ibias), .vdd(vdd), .vdds(vdds), .dout(dout)
    );

    real split = 0.05;
    real sense_delay[2], dout_delay[2], preamp_split[2];
    real sense_edge, word_line_rise, access;
    int  errors = 0;

    // read of one row down to the split, then sense enable after a 1 ns hold
    task automatic read_at_split(input int row, input logic expected, input int index);
        pre_b = 1'b1;
        wl[row] = 1'b1;
        wait ((dut.bl - dut.blb) >= split || (dut.blb - dut.bl) >= split);
        wl[row] = 1'b0;
        #2.0;
        sae = 1'b1;
        sense_edge = $realtime;
        fork
            begin
                @(posedge dut.decided);
                sense_delay[index] = $realtime - sense_edge;
                preamp_split[index] = dut.latch_in;
                wait (dout === expected);
                dout_delay[index] = $realtime - sense_edge;
            end
            begin
                #3.0;
            end
        join_any
        disable fork;
        if (dout !== expected) begin
            errors++;
            $display("model: row %0d read %b, expected %b", row, dout, expected);
        end
        #0.5;
        sae = 1'b0;
        pre_b = 1'b0;
        #1.0;
    endtask

    initial begin
        if ($value$plusargs("split=%f", split))
            ;
        dut.stored = 16'b01;

        #1.0 rst_b = 1'b1;
        pae = 1'b1;
        #1.0;

        // bl high, then blb high
        read_at_split(0, 1'b1, 0);
        read_at_split(1, 1'b0, 1);

        // sequencer timing: word line for one 1 ns cycle, sense enable at the next edge
        pre_b = 1'b1;
        wl[0] = 1'b1;
        word_line_rise = $realtime;
        #1.0;
        wl[0] = 1'b0;
        sae = 1'b1;
        fork
            wait (dout === 1'b1);
            #3.0;
        join_any
        disable fork;
        access = $realtime - word_line_rise;
        if (dout !== 1'b1) begin
            errors++;
            $display("model: row 0 read %b in the timed read", dout);
        end

        $display("delay_ps = %.3f", 1e3 * ((sense_delay[0] > sense_delay[1]) ? sense_delay[0] : sense_delay[1]));
        $display("dout_ps = %.3f", 1e3 * ((dout_delay[0] > dout_delay[1]) ? dout_delay[0] : dout_delay[1]));
        $display("access_ns = %.4f", access);
        $display("preamp_split_mv = %.3f", 1e3 * preamp_split[0]);
        $display("preamp_split_blb_mv = %.3f", 1e3 * preamp_split[1]);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
