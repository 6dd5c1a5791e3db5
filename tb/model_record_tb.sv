`timescale 1ns/1fs

// Read errors of the model against bitline split. Each read is a column of its own, with the
// offset that benches/model_record.py drew for it, and every column reads its own random bit
// at once. The word line closes once the split is reached and SAE rises 1 ns later.
module model_record_tb;

    `include "column_params.svh"

    // READS and OFFSET_NV, drawn from the measured sigma
    `include "record_offsets.svh"

    logic [15:0]      wl = '0;
    logic             pre_b = 1'b0, we = 1'b0;
    logic             pae = 1'b0, sae = 1'b0, rst_b = 1'b0;
    logic [READS-1:0] data = '0;
    logic [READS-1:0] dout;
    real              ibias = IBIAS_NOMINAL;
    real              vdd = SUPPLY;
    real              vdds = SUPPLY;

    realtime          decided_at [READS];

    for (genvar index = 0; index < READS; index++) begin : columns
        column #(.OFFSET(1e-9 * $signed(OFFSET_NV[32 * index +: 32]))) dut (
            .wl(wl), .pre_b(pre_b), .pre_bs(pre_b), .we(we), .din(data[index]), .pae(pae), .sae(sae), .rst_b(rst_b),
            .ibias(ibias), .vdd(vdd), .vdds(vdds), .dout(dout[index])
        );

        initial decided_at[index] = -1.0;
        always @(posedge dut.decided) decided_at[index] = $realtime;
    end

    real  split_mv = 5.0;
    int   seed = 1;
    int   errors = 0, late = 0;
    real  slowest = 0.0, achieved;
    real  sense_edge;

    initial begin
        if (!$value$plusargs("split_mv=%f", split_mv) || !$value$plusargs("seed=%d", seed)) begin
            $display("record: +split_mv and +seed are both needed");
            $fatal(1);
        end
        for (int index = 0; index < READS; index++)
            data[index] = $random(seed);

        #0.1 rst_b = 1'b1;

        // each column writes its bit into word 0 with the tail off, so that the
        // preamplifier starts the read from rest
        pre_b = 1'b1;
        wl[0] = 1'b1;
        we = 1'b1;
        #(TWRITE * 1e9 + 0.1);
        wl[0] = 1'b0;
        we = 1'b0;
        pre_b = 1'b0;
        pae = 1'b1;

        // the model takes its preamplifier as settled five time constants after
        // the bitlines are known again, about 3.3 ns at fs_hot
        #4.0;

        pre_b = 1'b1;
        wl[0] = 1'b1;
        wait ((columns[0].dut.bl - columns[0].dut.blb) >= 1e-3 * split_mv
              || (columns[0].dut.blb - columns[0].dut.bl) >= 1e-3 * split_mv);
        wl[0] = 1'b0;
        #1.0;

        // sense enable for one 1 ns cycle; DOUT is taken at its end
        sae = 1'b1;
        sense_edge = $realtime;
        achieved = columns[0].dut.bl - columns[0].dut.blb;
        achieved = (achieved < 0.0) ? -achieved : achieved;
        #1.0;
        for (int index = 0; index < READS; index++) begin
            if (decided_at[index] < sense_edge)
                late++;
            else if (decided_at[index] - sense_edge > slowest)
                slowest = decided_at[index] - sense_edge;
            if (decided_at[index] < sense_edge || dout[index] !== data[index])
                errors++;
        end

        $display("split_mv = %.3f", split_mv);
        $display("achieved_mv = %.4f", 1e3 * achieved);
        $display("reads = %0d", READS);
        $display("errors = %0d", errors);
        $display("late = %0d", late);
        $display("slowest_ps = %.1f", 1e3 * slowest);
        $finish;
    end

endmodule
