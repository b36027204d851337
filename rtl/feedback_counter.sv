`timescale 1ps / 1ps

module feedback_counter (
    input  logic       ref_clk,
    input  logic       rstb,
    input  logic       fb,
    output logic [9:0] count
);

    // binary and gray counters on fb
    logic [9:0] fb_binary;
    logic [9:0] fb_next;
    logic [9:0] fb_gray;

    assign fb_next = fb_binary + 10'd1;

    // fb is held low while the divider is in reset, so the release of rstb
    // cannot meet an fb edge
    always_ff @(posedge fb or negedge rstb) begin
        if (!rstb) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_next;
            fb_gray   <= fb_next ^ (fb_next >> 1);
        end
    end

    // synchroniser into ref_clk
    logic [9:0] gray_meta;
    logic [9:0] gray_sync;

    always_ff @(posedge ref_clk or negedge rstb) begin
        if (!rstb) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end
    end

    // gray to binary
    function automatic logic [9:0] binary(input logic [9:0] gray);
        logic [9:0] value;
        for (int i = 0; i < 10; i++)
            value[i] = ^(gray >> i);
        return value;
    endfunction

    assign count = binary(gray_sync);

endmodule
