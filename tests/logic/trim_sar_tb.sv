// ----------------------------------------------------------------------------
// trim_sar_tb.sv    Self-checking bench of trim_sar against the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_sar_tb;

    localparam real        PERIOD      = 20.0;
    localparam real        SAMPLE      = 5.0;
    localparam real        VDD         = 1.2;
    localparam int         DONE_CYCLES = 5;
    localparam int         READ_CYCLES = 8;
    localparam logic [3:0] MIDSCALE    = 4'b1000;
    localparam logic [3:0] BLANK_CODE  = 4'b0101;
    localparam real        WATCHDOG    = 100000.0;

    // ------------------------------------------------------------------------
    // Device and model
    // ------------------------------------------------------------------------

    logic       clk        = 1'b0;
    logic       clock_run  = 1'b0;
    logic       rst_n      = 1'b1;
    logic       start      = 1'b0;
    logic       cmp        = 1'b0;
    logic [3:0] fuse_code  = 4'b0000;
    logic       fuse_valid = 1'b0;
    wire  [3:0] code;
    wire        trim_en;
    wire        done;
    wire        code_out;

    real        i_ref      = 0.0;
    real        vdd        = VDD;
    wire        model_cmp;

    trim_sar dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .cmp        (cmp),
        .fuse_code  (fuse_code),
        .fuse_valid (fuse_valid),
        .code       (code),
        .trim_en    (trim_en),
        .done       (done),
        .code_out   (code_out)
    );

    uwb_lna_model model (
        .code      (code),
        .i_ref     (i_ref),
        .vdd       (vdd),
        .i_stage   (),
        .i_replica (),
        .v_irep    (),
        .v_iref    (),
        .cmp       (model_cmp)
    );

    // Threshold probe
    logic [3:0] probe_code  = 4'b0000;
    real        probe_i_ref = 0.0;
    wire        probe_cmp;

    uwb_lna_model probe (
        .code      (probe_code),
        .i_ref     (probe_i_ref),
        .vdd       (vdd),
        .i_stage   (),
        .i_replica (),
        .v_irep    (),
        .v_iref    (),
        .cmp       (probe_cmp)
    );

    // ------------------------------------------------------------------------
    // Clock and comparator strobe
    // ------------------------------------------------------------------------

    // The clock parks low when clock_run falls, so resets with the clock
    // stopped always see it low.
    initial forever begin
        #(PERIOD / 2);
        clk = clock_run && !clk;
    end

    // The replica carries no current while trim_en is low, so the sense
    // node then sits above the reference and the decision is low.
    always @(negedge clk)
        cmp <= trim_en && model_cmp;

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int          failures     = 0;
    logic [15:0] code_checked = '0;
    real         threshold [0:16];

    task automatic fail(input string message);
        failures++;
        $display("FAIL: %.1f ns: %s", $realtime, message);
    endtask

    // The clock never stops by itself, so a search that hangs would run on
    // without end.
    initial begin
        #(WATCHDOG);
        $display("FAIL: watchdog at %.1f ns", $realtime);
        $fatal(1, "trim_sar_tb did not finish");
    end

    // ------------------------------------------------------------------------
    // Thresholds from the model
    // ------------------------------------------------------------------------

    // Each threshold is the tester current at which the probe's decision at
    // that code flips. Bisection on the decision keeps the sense ratio and
    // the comparator offset of the model in it, whatever their values.
    task automatic find_thresholds();
        real low;
        real high;
        for (int value = 1; value <= 15; value++) begin
            probe_code  = value[3:0];
            low         = 0.0;
            high        = 1e-4;
            probe_i_ref = low;
            #1;
            if (probe_cmp !== 1'b1)
                fail($sformatf("model decision at code %0d and no current is not high", value));

            probe_i_ref = high;
            #1;
            for (int doubling = 0; doubling < 40 && probe_cmp === 1'b1; doubling++) begin
                high        = 2.0 * high;
                probe_i_ref = high;
                #1;
            end
            if (probe_cmp !== 1'b0)
                fail($sformatf("model decision at code %0d never falls", value));

            for (int step = 0; step < 80; step++) begin
                probe_i_ref = 0.5 * (low + high);
                #1;
                if (probe_cmp === 1'b1)
                    low = probe_i_ref;
                else
                    high = probe_i_ref;
            end
            threshold[value] = 0.5 * (low + high);
        end

        for (int value = 2; value <= 15; value++)
            if (!(threshold[value] > threshold[value - 1]))
                fail($sformatf("thresholds at codes %0d and %0d do not rise", value - 1, value));
    endtask

    // Expected code of a search against the thresholds alone
    function automatic logic [3:0] reference_step(input logic [3:0] result, input int bit_index,
                                                  input real current);
        logic [3:0] trial = result;
        if (current < threshold[trial])
            trial[bit_index] = 1'b0;
        if (bit_index > 0)
            trial[bit_index - 1] = 1'b1;
        return trial;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic expect_outputs(input string where, input logic [3:0] want_code,
                                  input logic want_trim_en, input logic want_done);
        if (code !== want_code)
            fail($sformatf("%s: code %b, expected %b", where, code, want_code));
        if (trim_en !== want_trim_en)
            fail($sformatf("%s: trim_en %b, expected %b", where, trim_en, want_trim_en));
        if (done !== want_done)
            fail($sformatf("%s: done %b, expected %b", where, done, want_done));
    endtask

    // Reset with the clock stopped, fuses as given
    task automatic reset_stopped(input logic valid, input logic [3:0] fuses);
        logic [3:0] want;
        string      where;
        clock_run  = 1'b0;
        #(PERIOD);
        fuse_valid = valid;
        fuse_code  = fuses;
        want       = valid ? fuses : BLANK_CODE;
        where      = $sformatf("reset, fuse_valid %b, fuses %b", valid, fuses);

        #(SAMPLE) rst_n = 1'b0;
        #(SAMPLE) expect_outputs({where, ", in reset"}, want, 1'b0, valid);
        #(SAMPLE) rst_n = 1'b1;
        #(SAMPLE) expect_outputs({where, ", released"}, want, 1'b0, valid);
        if (code_out !== 1'b0)
            fail($sformatf("%s: code_out %b after reset", where, code_out));
        #(3 * PERIOD) expect_outputs({where, ", clock stopped"}, want, 1'b0, valid);
    endtask

    // One search at one tester current
    task automatic search(input int target, input real current);
        logic [3:0] want;
        logic [3:0] found;
        int         done_edge = -1;
        string      where;

        i_ref = current;
        @(negedge clk) start = 1'b1;
        want = MIDSCALE;

        for (int edge_index = 0; edge_index < DONE_CYCLES + READ_CYCLES; edge_index++) begin
            @(posedge clk);
            #(SAMPLE);
            where = $sformatf("code %0d at %.6g mA, edge %0d", target, 1e3 * current, edge_index);

            if (edge_index >= 2 && edge_index < DONE_CYCLES + 1)
                want = reference_step(want, DONE_CYCLES - edge_index, current);
            if (done === 1'b1 && done_edge < 0)
                done_edge = edge_index;
            expect_outputs(where, want, edge_index < DONE_CYCLES, edge_index >= DONE_CYCLES);

            if (edge_index >= DONE_CYCLES) begin
                found = want;
                if (code_out !== found[3 - (edge_index - DONE_CYCLES) % 4])
                    fail($sformatf("%s: code_out %b, expected bit %0d of %b", where, code_out,
                                   3 - (edge_index - DONE_CYCLES) % 4, found));
            end
        end

        if (want !== target[3:0])
            fail($sformatf("code %0d at %.6g mA: thresholds give code %0d", target, 1e3 * current,
                           want));
        if (done_edge != DONE_CYCLES)
            fail($sformatf("code %0d at %.6g mA: done rose at edge %0d, expected %0d", target,
                           1e3 * current, done_edge, DONE_CYCLES));

        // Code held after start falls
        @(negedge clk) start = 1'b0;
        repeat (2) begin
            @(posedge clk);
            #(SAMPLE);
            expect_outputs($sformatf("code %0d at %.6g mA, start low", target, 1e3 * current), want,
                           1'b0, 1'b1);
        end

        code_checked[target] = 1'b1;
        @(negedge clk);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    real quarter;

    initial begin
        find_thresholds();

        // Outer thresholds one step beyond the range, so that codes 0 and
        // 15 are searched at two currents like the others
        threshold[0]  = 2.0 * threshold[1] - threshold[2];
        threshold[16] = 2.0 * threshold[15] - threshold[14];

        // Reset code and fuse loads, clock stopped
        reset_stopped(1'b0, 4'b0011);
        for (int fuses = 0; fuses < 16; fuses++)
            reset_stopped(1'b1, fuses[3:0]);

        // Searches a quarter step inside both thresholds of every code
        reset_stopped(1'b0, 4'b0000);
        clock_run = 1'b1;
        repeat (2) @(negedge clk);
        for (int target = 0; target < 16; target++) begin
            quarter = 0.25 * (threshold[target + 1] - threshold[target]);
            search(target, threshold[target] + quarter);
            search(target, threshold[target + 1] - quarter);
        end

        // Fuse load after a search
        reset_stopped(1'b1, 4'b1010);

        $display("failures = %0d", failures);
        $display("codes_checked = %0d", $countones(code_checked));
        $display("end of trim_sar_tb");
        $finish;
    end

endmodule
