`timescale 1ns/1fs

// Read errors of the model against bitline split, each read on a column of its
// own offset drawn from the measured offset sigma. A read closes its word line
// once the split is reached and holds it 1 ns before sense enable.
module model_record_tb;

    `include "column_params.svh"

    logic [15:0] wl = '0;
    logic        pre_b = 1'b0, we = 1'b0, din = 1'b0;
    logic        pae = 1'b0, sae = 1'b0, rst_b = 1'b0;
    real         ibias = IBIAS_NOMINAL;
    real         vdd = SUPPLY;
    real         vdds = SUPPLY;
    logic        dout;

    column dut (
        .wl(wl), .pre_b(pre_b), .we(we), .din(din), .pae(pae), .sae(sae), .rst_b(rst_b),
        .ibias(ibias), .vdd(vdd), .vdds(vdds), .dout(dout)
    );

    real  split_mv = 5.0, sigma_mv = 5.0;
    int   reads = 100, seed = 1;
    int   errors = 0, late = 0;
    real  slowest = 0.0, achieved = 0.0;
    logic data;
    real  sense_edge;

    initial begin
        if (!$value$plusargs("split_mv=%f", split_mv) || !$value$plusargs("sigma_mv=%f", sigma_mv)
            || !$value$plusargs("reads=%d", reads) || !$value$plusargs("seed=%d", seed)) begin
            $display("record: +split_mv, +sigma_mv, +reads and +seed are all needed");
            $fatal(1);
        end

        #1.0 rst_b = 1'b1;
        pae = 1'b1;
        #1.0;

        for (int read = 0; read < reads; read++) begin
            // a column of its own: offset in microvolts from the seeded normal draw
            dut.offset = 1e-9 * sigma_mv * $dist_normal(seed, 0, 1000000);
            data = $random(seed);
            dut.stored[0] = data;

            pre_b = 1'b1;
            wl[0] = 1'b1;
            wait ((dut.bl - dut.blb) >= 1e-3 * split_mv || (dut.blb - dut.bl) >= 1e-3 * split_mv);
            wl[0] = 1'b0;
            #1.0;

            // sense enable for one 1 ns cycle; DOUT is taken at its end
            sae = 1'b1;
            sense_edge = $realtime;
            achieved += (dut.bl > dut.blb) ? dut.bl - dut.blb : dut.blb - dut.bl;
            fork
                @(posedge dut.decided) if ($realtime - sense_edge > slowest) slowest = $realtime - sense_edge;
                #1.0;
            join_any
            disable fork;
            if (!dut.decided)
                late++;
            #(sense_edge + 1.0 - $realtime);
            if (!dut.decided || dout !== data)
                errors++;

            sae = 1'b0;
            pre_b = 1'b0;
            rst_b = 1'b0;
            #0.5 rst_b = 1'b1;
        end

        $display("split_mv = %.3f", split_mv);
        $display("achieved_mv = %.4f", 1e3 * achieved / reads);
        $display("reads = %0d", reads);
        $display("errors = %0d", errors);
        $display("late = %0d", late);
        $display("slowest_ps = %.1f", 1e3 * slowest);
        $finish;
    end

endmodule
