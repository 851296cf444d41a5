// ----------------------------------------------------------------------------
// trim_sar.sv    Successive-approximation search of the bias trim code
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic [3:0] fuse_code,
    input  logic       fuse_valid,
    output logic [3:0] code,
    output logic       trim_en,
    output logic       done,
    output logic       code_out
);

    localparam logic [3:0] MIDSCALE = 4'b1000;

    // A blank part powers up below midscale. The reference current rises
    // with temperature, so code 5 keeps the start-up current inside its
    // window from slow and cold to fast and hot, where midscale is 1.51
    // times nominal.
    localparam logic [3:0] BLANK_CODE = 4'b0101;

    logic       start_last;
    logic       searched;
    logic       busy;
    logic       settle;
    logic       finished;
    logic [3:0] trial;
    logic [3:0] result;
    logic [3:0] decided;
    logic       last_bit;
    logic [3:0] readout;

    // Next code
    assign decided  = (cmp ? (result & ~trial) : result) | (trial >> 1);
    assign last_bit = busy && !settle && trial[0];

    // Search state
    // Every flop resets to a constant, so the fuse load below needs no
    // asynchronous-load flop and works with the clock stopped.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_last <= 1'b0;
            searched   <= 1'b0;
            busy       <= 1'b0;
            settle     <= 1'b0;
            finished   <= 1'b0;
            trial      <= 4'b0000;
            result     <= MIDSCALE;
        end else begin
            start_last <= start;

            if (busy) begin
                if (settle) begin
                    // The replica turns on with trim_en, so the first cycle
                    // only lets it settle and its decision is not used.
                    settle <= 1'b0;
                end else begin
                    result <= decided;
                    trial  <= trial >> 1;
                    if (trial[0]) begin
                        busy     <= 1'b0;
                        finished <= 1'b1;
                    end
                end
            end else if (start && !start_last) begin
                searched <= 1'b1;
                busy     <= 1'b1;
                settle   <= 1'b1;
                finished <= 1'b0;
                trial    <= MIDSCALE;
                result   <= MIDSCALE;
            end
        end
    end

    // Code readout
    // The register loads on the edge that raises done and rotates left on
    // every later edge, so code_out gives code[3] down to code[0] in turn.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            readout <= 4'b0000;
        else if (last_bit)
            readout <= decided;
        else
            readout <= {readout[2:0], readout[3]};
    end

    assign code_out = readout[3];

    // Outputs
    // Until the first search the fuses drive the DAC directly. The fuse
    // inputs are static, so this path has no timing of its own.
    always_comb begin
        if (searched) begin
            code = result;
            done = finished;
        end else if (fuse_valid) begin
            code = fuse_code;
            done = 1'b1;
        end else begin
            code = BLANK_CODE;
            done = 1'b0;
        end
        trim_en = busy;
    end

endmodule
