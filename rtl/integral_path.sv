`timescale 1ps / 1ps

module integral_path #(
    // zero where early and late arrive already synchronised to ref_clk
    parameter bit SYNCHRONISE = 1'b1
) (
    input  logic       ref_clk,
    input  logic       rstb,
    input  logic       early,
    input  logic       late,
    input  logic       enable,
    input  logic [3:0] dead_zone,
    input  logic [6:0] fine_init,
    input  logic       load,
    output logic [6:0] fine,
    output logic       near_end
);

    localparam int unsigned NEAR_STEPS = 8;

    // early and late synchronisers
    logic early_sync;
    logic late_sync;

    if (SYNCHRONISE) begin : synchroniser
        logic early_meta;
        logic late_meta;

        always_ff @(posedge ref_clk or negedge rstb) begin
            if (!rstb) begin
                early_meta <= 1'b0;
                early_sync <= 1'b0;
                late_meta  <= 1'b0;
                late_sync  <= 1'b0;
            end else begin
                early_meta <= early;
                early_sync <= early_meta;
                late_meta  <= late;
                late_sync  <= late_meta;
            end
        end
    end else begin : direct
        assign early_sync = early;
        assign late_sync  = late;
    end

    // detector vote
    logic signed [5:0] vote;

    always_comb begin
        if (early_sync && !late_sync)
            vote = 6'sd1;
        else if (late_sync && !early_sync)
            vote = -6'sd1;
        else
            vote = 6'sd0;
    end

    // accumulator against the dead zone
    // the sum stays within plus or minus dead_zone, and its next value reaches
    // plus or minus 16 at dead_zone = 15, so it is kept six bits wide.
    logic signed [5:0] sum;
    logic signed [5:0] sum_next;
    logic signed [5:0] threshold;
    logic              step_up;
    logic              step_down;

    assign sum_next  = sum + vote;
    assign threshold = $signed({2'b00, dead_zone});
    assign step_up   = sum_next > threshold;
    assign step_down = sum_next < -threshold;

    always_ff @(posedge ref_clk or negedge rstb) begin
        if (!rstb)
            sum <= '0;
        else if (load || !enable || step_up || step_down)
            sum <= '0;
        else
            sum <= sum_next;
    end

    // start-up hold
    // from the assertion of rstb until two cycles after its release, fine shows
    // fine_init directly while the code register tracks it, and then hands over
    // with equal values. this replaces an asynchronous load, which would simulate
    // only the falling edge of rstb and need gated set and clear pins.
    logic [1:0] start;
    logic       running;

    always_ff @(posedge ref_clk or negedge rstb) begin
        if (!rstb)
            start <= '0;
        else
            start <= {start[0], 1'b1};
    end

    assign running = start[1];

    // fine code with saturation
    logic [6:0] code;
    logic [6:0] code_next;

    always_comb begin
        if (load || !running)
            code_next = fine_init;
        else if (enable && step_up && fine != 7'd127)
            code_next = fine + 7'd1;
        else if (enable && step_down && fine != 7'd0)
            code_next = fine - 7'd1;
        else
            code_next = fine;
    end

    always_ff @(posedge ref_clk)
        code <= code_next;

    assign fine = running ? code : fine_init;

    assign near_end = (fine <= 7'(NEAR_STEPS)) || (fine >= 7'(127 - NEAR_STEPS));

endmodule
