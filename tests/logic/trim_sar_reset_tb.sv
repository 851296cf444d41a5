// ----------------------------------------------------------------------------
// trim_sar_reset_tb.sv    Unknown output bits of trim_sar after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// One reset case
// ----------------------------------------------------------------------------

// Every case has its own device, so each one leaves power-up with every
// flop unknown.
module trim_sar_reset_case #(
    parameter bit CLOCK_RUNNING = 1'b1,
    parameter bit FUSE_VALID    = 1'b0
) (
    output int unknown_bits
);

    localparam real PERIOD = 20.0;
    localparam real SAMPLE = 5.0;

    logic       clk        = 1'b0;
    logic       rst_n      = 1'b1;
    logic       start      = 1'b0;
    logic       cmp        = 1'b0;
    logic [3:0] fuse_code  = 4'b0110;
    logic       fuse_valid = FUSE_VALID;
    wire  [3:0] code;
    wire        trim_en;
    wire        done;
    wire        code_out;
    logic [6:0] unknown    = '0;
    logic       checking   = 1'b0;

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

    // Clock
    if (CLOCK_RUNNING) begin : running
        always #(PERIOD / 2) clk = !clk;
    end

    // Output check every 5 ns once reset is asserted, between clock edges
    wire [6:0] outputs = {code_out, done, trim_en, code};

    initial begin
        #(SAMPLE / 2);
        forever begin
            if (checking)
                for (int bit_index = 0; bit_index < 7; bit_index++)
                    if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
                        unknown[bit_index] = 1'b1;
                        $display("UNKNOWN: clock %s, fuse_valid %b, output bit %0d at %.1f ns",
                                 CLOCK_RUNNING ? "running" : "stopped", FUSE_VALID, bit_index,
                                 $realtime);
                    end
            #(SAMPLE);
        end
    end

    assign unknown_bits = $countones(unknown);

    // Reset, then a search against an alternating decision
    initial begin
        #(2 * PERIOD + 2.0) rst_n = 1'b0;
        checking = 1'b1;
        #(2 * PERIOD) rst_n = 1'b1;
        #(4 * PERIOD) start = 1'b1;
        repeat (14) begin
            #(PERIOD) cmp = !cmp;
        end
        start = 1'b0;
        #(2 * PERIOD);
        checking = 1'b0;
    end

endmodule

// ----------------------------------------------------------------------------
// Four cases
// ----------------------------------------------------------------------------

module trim_sar_reset_tb;

    int running_blank;
    int running_fused;
    int stopped_blank;
    int stopped_fused;

    trim_sar_reset_case #(.CLOCK_RUNNING(1'b1), .FUSE_VALID(1'b0)) case_running_blank (running_blank);
    trim_sar_reset_case #(.CLOCK_RUNNING(1'b1), .FUSE_VALID(1'b1)) case_running_fused (running_fused);
    trim_sar_reset_case #(.CLOCK_RUNNING(1'b0), .FUSE_VALID(1'b0)) case_stopped_blank (stopped_blank);
    trim_sar_reset_case #(.CLOCK_RUNNING(1'b0), .FUSE_VALID(1'b1)) case_stopped_fused (stopped_fused);

    initial begin
        #1000;
        $display("unknown_outputs = %0d", running_blank + running_fused + stopped_blank + stopped_fused);
        $display("end of trim_sar_reset_tb");
        $finish;
    end

endmodule
