`timescale 1ns/1fs

module column (
    input  logic [15:0] wl,
    input  logic        pre_b,
    input  logic        we,
    input  logic        din,
    input  logic        pae,
    input  logic        sae,
    input  logic        rst_b,
    input  real         ibias,
    input  real         vdd,
    input  real         vdds,
    output logic        dout
);

    // measured at one corner, written by benches/model.py
    `include "column_params.svh"

    localparam real STEP = 0.001;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;
    localparam real VT = BOLTZMANN * (TEMP_C + 273.15) / CHARGE;

    // input-referred offset of the sense path, set by a bench for mismatch records
    real offset = 0.0;

    // slope factor from the small-signal gain, gain = I_tail R / (2 n kT/q)
    localparam real N_SLOPE = ITAIL * RLOAD / (2.0 * VT * GAIN);

    // cells, 1 stores a high on the bl side
    logic [15:0] stored = '0;

    real bl, blb;
    real split_in, itail, preamp_out, preamp_target;
    real latch_in;
    real sense_delay;
    logic outp = 1'b1, outn = 1'b1;
    logic decided = 1'b0;
    int decision = 0;

    initial begin
        bl = 0.0;
        blb = 0.0;
        preamp_out = 0.0;
    end

    // bitlines, one step at a time
    always #(STEP) begin
        real dv_bl, dv_blb;
        dv_bl = 0.0;
        dv_blb = 0.0;
        for (int row = 0; row < 16; row++)
            if (wl[row] === 1'b1) begin
                if (stored[row]) dv_blb += IREAD / CBL * STEP * 1e-9;
                else           dv_bl  += IREAD / CBL * STEP * 1e-9;
            end

        if (pre_b === 1'b0) begin
            bl  = vdd;
            blb = vdd;
        end else if (we === 1'b1) begin
            bl  = din ? vdd : 0.0;
            blb = din ? 0.0 : vdd;
        end else begin
            bl  = (bl  > dv_bl)  ? bl  - dv_bl  : 0.0;
            blb = (blb > dv_blb) ? blb - dv_blb : 0.0;
        end

        // preamplifier, first order toward its tanh of the split
        // tail current scales with the bias it is mirrored from
        split_in = bl - blb + offset;
        itail = ITAIL * ibias / IBIAS_NOMINAL;
        if (pae === 1'b1)
            preamp_target = itail * RLOAD * $tanh(split_in / (2.0 * N_SLOPE * VT));
        else
            preamp_target = 0.0;
        preamp_out += (preamp_target - preamp_out) * STEP * 1e-9 / TAU_PREAMP;
    end

    // write: the cell flips once word line and write enable have overlapped for its write time
    for (genvar row = 0; row < 16; row++) begin : write_port
        always @(posedge wl[row] or posedge we) begin
            if (wl[row] === 1'b1 && we === 1'b1) begin
                logic data;
                data = din;
                #(TWRITE * 1e9);
                if (wl[row] === 1'b1 && we === 1'b1)
                    stored[row] = data;
            end
        end
    end

    // sense latch: decides at t0 + tau ln(V_thr / dV) after sense enable
    always @(posedge sae) begin
        int token;
        real magnitude;
        decision++;
        token = decision;
        latch_in = preamp_out;
        magnitude = (latch_in < 0.0) ? -latch_in : latch_in;
        if (magnitude < 1e-9)
            magnitude = 1e-9;
        sense_delay = T0 + TAU_LATCH * $ln(vdds / 2.0 / magnitude);
        if (sense_delay < T0)
            sense_delay = T0;
        #(sense_delay * 1e9);
        if (token == decision && sae === 1'b1) begin
            outp = (latch_in > 0.0);
            outn = !(latch_in > 0.0);
            decided = 1'b1;
        end
    end

    always @(negedge sae) begin
        decision++;
        outp = 1'b1;
        outn = 1'b1;
        decided = 1'b0;
    end

    // output latch: set by a decision, cleared by reset, held otherwise
    always @(posedge decided) begin
        logic data;
        data = outp;
        #(TOUT * 1e9);
        if (rst_b === 1'b1)
            dout = data;
    end

    always @(rst_b) begin
        if (rst_b === 1'b0)
            dout = 1'b0;
        else if (rst_b !== 1'b1)
            dout = 1'bx;
    end

endmodule
