`timescale 1ns/1fs

module column #(
    // input-referred offset of the sense path (V)
    parameter real OFFSET = 0.0
) (
    input  logic [15:0] wl,
    input  logic        pre_b,
    input  logic        pre_bs,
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

    // slope factor from the small-signal gain, gain = I_tail R / (2 n kT/q)
    localparam real N_SLOPE = ITAIL * RLOAD / (2.0 * VT * GAIN);

    // The parameters hold at the 10 uA they were measured at, and the tail follows IBIAS only
    // near it, so a reference below half of that is taken as off.
    localparam real IBIAS_FLOOR = 0.5;

    // the preamplifier output counts as settled five time constants after its inputs are legal
    localparam real PREAMP_RECOVERY = 5.0 * TAU_PREAMP * 1e9;

    localparam real WRITE_TIME = TWRITE * 1e9;

    // cells, 1 stores a high on the bl side; unknown until written
    logic [15:0] stored = 'x;

    real bl, blb;
    real split_in, itail, preamp_out, preamp_target;
    real latch_in;
    real sense_delay;
    logic outp = 1'b1, outn = 1'b1;
    logic decided = 1'b0;
    int decision = 0;

    // what a read may rely on, kept by the control checks
    logic    bitlines_known = 1'b0;
    logic    cell_on_bitlines = 1'b0;
    logic    preamp_disturbed = 1'b1;
    realtime preamp_settled = 0.0;
    logic    pending = 1'b0;
    logic    decision_legal = 1'b0;
    logic    sae_before = 1'b0;
    realtime sense_start = 0.0;

    // writes in progress, one a row
    logic    writing [16];
    logic    written [16];
    logic    write_data [16];
    realtime write_start [16];

    // warnings, counted for the testbenches
    int warnings = 0;
    logic [7:0] raised = '0;

    localparam int UNKNOWN_CONTROL = 0;
    localparam int WORD_LINES = 1;
    localparam int WORD_LINE_IN_PRECHARGE = 2;
    localparam int WRITE_DATA = 3;
    localparam int SENSE_WITHOUT_PREAMP = 4;
    localparam int BIAS_OFF = 5;
    localparam int PRECHARGE_APART = 6;
    localparam int SENSE_EQUALIZED = 7;

    initial begin
        bl = 0.0;
        blb = 0.0;
        preamp_out = 0.0;
        for (int row = 0; row < 16; row++) begin
            writing[row] = 1'b0;
            written[row] = 1'b0;
            write_data[row] = 1'b0;
            write_start[row] = 0.0;
        end
    end

    task automatic warn(input string message);
        string scope;
        scope = $sformatf("%m");
        warnings++;
        $display("column warning: %s at %.4f ns: %s", scope.substr(0, scope.len() - 6), $realtime, message);
    endtask

    // a state warns once as it begins
    task automatic state(input int index, input logic active, input string message);
        if (active && !raised[index])
            warn(message);
        raised[index] = active;
    endtask

    function automatic logic unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    // bitlines, one step at a time
    always #(STEP) begin
        real dv_bl, dv_blb;
        dv_bl = 0.0;
        dv_blb = 0.0;
        if (wl !== '0)
            for (int row = 0; row < 16; row++)
                if (wl[row] === 1'b1) begin
                    if (stored[row]) dv_blb += IREAD / CBL * STEP * 1e-9;
                    else           dv_bl  += IREAD / CBL * STEP * 1e-9;
                    if (pre_b === 1'b1 && we === 1'b0) begin
                        cell_on_bitlines = 1'b1;
                        if (unknown(stored[row]))
                            bitlines_known = 1'b0;
                    end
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
        split_in = bl - blb + OFFSET;
        itail = ITAIL * ibias / IBIAS_NOMINAL;
        if (pae === 1'b1)
            preamp_target = itail * RLOAD * $tanh(split_in / (2.0 * N_SLOPE * VT));
        else
            preamp_target = 0.0;

        // equalizers short the outputs while PRE_BS is low
        if (pre_bs === 1'b0)
            preamp_out = 0.0;
        else
            preamp_out += (preamp_target - preamp_out) * STEP * 1e-9 / TAU_PREAMP;
    end

    // control checks
    // Each change is checked half a step later, so that controls which switch together at a
    // clock edge are not taken for an overlap. Glitches shorter than that are not seen.
    always @(wl, pre_b, pre_bs, we, din, pae, sae, rst_b, ibias)
        fork
            begin
                #(STEP / 2.0);
                check_controls();
            end
        join_none

    initial begin
        #(STEP / 2.0);
        check_controls();
    end

    task automatic lose(input int row);
        stored[row] = 1'bx;
        writing[row] = 1'b0;
    endtask

    task automatic end_write(input int row);
        if (writing[row] && !written[row]) begin
            warn($sformatf("word line %0d and WE overlapped %.1f ps, less than the write time of %.1f ps; word %0d unknown",
                           row, 1e3 * ($realtime - write_start[row]), 1e3 * WRITE_TIME, row));
            stored[row] = 1'bx;
        end
        writing[row] = 1'b0;
    endtask

    task automatic write_row(input int row);
        if (!writing[row] || write_data[row] !== din) begin
            if (writing[row] && !written[row])
                end_write(row);
            writing[row] = 1'b1;
            written[row] = 1'b0;
            write_data[row] = din;
            write_start[row] = $realtime;
            fork
                begin
                    #(WRITE_TIME);
                    check_controls();
                end
            join_none
        end else if (!written[row] && $realtime - write_start[row] >= WRITE_TIME - STEP / 4.0) begin
            stored[row] = write_data[row];
            written[row] = 1'b1;
        end
    endtask

    task automatic check_controls();
        int high;
        logic any_unknown, precharge, preamp_bad;
        high = 0;
        any_unknown = unknown(pre_b) || unknown(pre_bs) || unknown(we) || unknown(pae) || unknown(sae) || unknown(rst_b);
        for (int row = 0; row < 16; row++)
            if (wl[row] === 1'b1)
                high++;
            else if (wl[row] !== 1'b0)
                any_unknown = 1'b1;

        state(UNKNOWN_CONTROL, any_unknown,
              $sformatf("control unknown: wl %b pre_b %b pre_bs %b we %b pae %b sae %b rst_b %b",
                        wl, pre_b, pre_bs, we, pae, sae, rst_b));
        state(WORD_LINES, high > 1, $sformatf("word lines %b high together; their words unknown", wl));
        state(WORD_LINE_IN_PRECHARGE, wl !== '0 && pre_b !== 1'b1,
              $sformatf("word lines %b with PRE_B %b; their words unknown", wl, pre_b));
        state(WRITE_DATA, wl !== '0 && we !== 1'b0 && unknown(din),
              $sformatf("write with DIN %b; word unknown", din));
        state(SENSE_WITHOUT_PREAMP, sae === 1'b1 && pae !== 1'b1 && pending,
              $sformatf("SAE high with PAE %b before the latch decided; DOUT unknown", pae));
        state(BIAS_OFF, pae === 1'b1 && ibias < IBIAS_FLOOR * IBIAS_NOMINAL,
              $sformatf("IBIAS %.2f uA with PAE high, below %.0f %% of nominal; reads unknown",
                        1e6 * ibias, 100.0 * IBIAS_FLOOR));
        state(PRECHARGE_APART, !unknown(pre_b) && !unknown(pre_bs) && pre_bs !== pre_b,
              $sformatf("PRE_BS %b apart from PRE_B %b", pre_bs, pre_b));
        state(SENSE_EQUALIZED, sae === 1'b1 && pre_bs !== 1'b1 && pending,
              $sformatf("SAE high with PRE_BS %b before the latch decided; DOUT unknown", pre_bs));

        // cells
        for (int row = 0; row < 16; row++) begin
            if (wl[row] === 1'b0) begin
                end_write(row);
                continue;
            end
            if (wl[row] !== 1'b1 || high > 1 || pre_b !== 1'b1 || unknown(we))
                lose(row);
            else if (we === 1'b1) begin
                if (unknown(din))
                    lose(row);
                else
                    write_row(row);
            end else
                end_write(row);
        end

        // bitlines: a clean precharge restores them, anything unknown on them spoils them
        // While SAE is low, PRE_BS low pulls the bitlines together through the switches
        // and the pair-gate equalizers by an amount that the model does not know.
        precharge = pre_b === 1'b0 && wl === '0 && we === 1'b0;
        if (precharge) begin
            bitlines_known = 1'b1;
            cell_on_bitlines = 1'b0;
        end else if (any_unknown || high > 1 || (we === 1'b1 && unknown(din)))
            bitlines_known = 1'b0;
        else if (pre_bs === 1'b0 && sae === 1'b0)
            bitlines_known = 1'b0;
        else if (pre_b === 1'b1 && we === 1'b0)
            for (int row = 0; row < 16; row++)
                if (wl[row] === 1'b1 && unknown(stored[row]))
                    bitlines_known = 1'b0;

        // preamplifier: settled a while after its tail, bias and inputs are legal again
        preamp_bad = unknown(pae) || unknown(pre_bs) || (pae === 1'b1 && (ibias < IBIAS_FLOOR * IBIAS_NOMINAL || !bitlines_known));
        if (preamp_bad)
            preamp_disturbed = 1'b1;
        else if (preamp_disturbed) begin
            preamp_disturbed = 1'b0;
            preamp_settled = $realtime + PREAMP_RECOVERY;
        end

        // sense latch and output latch
        if (pending && sae === 1'b1 && (pae !== 1'b1 || pre_bs !== 1'b1))
            decision_legal = 1'b0;
        if (unknown(sae) && rst_b === 1'b1)
            dout = 1'bx;
    endtask

    // sense latch: decides at t0 + tau ln(V_thr / dV) after sense enable
    // The decision window is every latch input whose decision by that law would end after SAE
    // falls, so a read whose SAE falls first, or whose input is exactly zero, gives DOUT unknown.
    always @(sae) begin
        decision++;
        if (pending && sae !== 1'b1) begin
            warn($sformatf("SAE left high %.1f ps after it rose, before the latch decided on %.3f mV; DOUT unknown",
                           1e3 * ($realtime - sense_start), 1e3 * latch_in));
            fork
                begin
                    #(STEP / 2.0);
                    if (rst_b === 1'b1)
                        dout = 1'bx;
                end
            join_none
        end
        pending = 1'b0;
        outp = 1'b1;
        outn = 1'b1;
        decided = 1'b0;
        if (sae === 1'b1 && sae_before === 1'b0) begin
            latch_in = preamp_out;
            sense_start = $realtime;
            pending = 1'b1;
            fork
                decide(decision, latch_in);
            join_none
        end else if (sae === 1'b1) begin
            warn($sformatf("SAE rose from %b; DOUT unknown", sae_before));
            fork
                begin
                    #(STEP / 2.0);
                    if (rst_b === 1'b1)
                        dout = 1'bx;
                end
            join_none
        end
        sae_before = sae;
    end

    task automatic decide(input int token, input real sampled);
        real magnitude;
        logic legal;
        magnitude = (sampled < 0.0) ? -sampled : sampled;
        if (magnitude > 0.0) begin
            sense_delay = T0 + TAU_LATCH * $ln(vdds / 2.0 / magnitude);
            if (sense_delay < T0)
                sense_delay = T0;
        end else
            sense_delay = T0;

        // legality half a step after the edge, where controls that moved with it have settled
        #(STEP / 2.0);
        legal = 1'b1;
        if (pae !== 1'b1) begin
            warn($sformatf("SAE rose with PAE %b; DOUT unknown", pae));
            legal = 1'b0;
        end else if (pre_bs !== 1'b1) begin
            warn($sformatf("SAE rose with PRE_BS %b, the equalizers shorting the split; DOUT unknown", pre_bs));
            legal = 1'b0;
        end else if (!bitlines_known) begin
            warn("SAE rose on unknown bitlines (unknown control, cell or data since the last precharge); DOUT unknown");
            legal = 1'b0;
        end else if (!cell_on_bitlines) begin
            warn("SAE rose with no word line since the last precharge; DOUT unknown");
            legal = 1'b0;
        end else if (preamp_disturbed || $realtime < preamp_settled) begin
            warn("SAE rose before the preamplifier settled from unknown PAE, IBIAS or bitlines; DOUT unknown");
            legal = 1'b0;
        end else if (magnitude == 0.0) begin
            warn("SAE rose on a zero latch input, which the latch cannot decide; DOUT unknown");
            legal = 1'b0;
        end
        if (token == decision)
            decision_legal = legal;

        #(sense_delay * 1e9 - STEP / 2.0);
        if (token == decision && sae === 1'b1) begin
            pending = 1'b0;
            if (decision_legal) begin
                outp = (sampled > 0.0);
                outn = !(sampled > 0.0);
            end else begin
                outp = 1'bx;
                outn = 1'bx;
            end
            decided = 1'b1;
        end
    endtask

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
