`timescale 1ps / 1ps

module register_block #(
    parameter int unsigned DEAD_ZONE_MIN   = 3,
    parameter int unsigned DEAD_ZONE_RESET = 7
) (
    input  logic       ref_clk,
    input  logic       rstb,
    input  logic       reg_write,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic [7:0] status,
    input  logic [2:0] band_now,
    input  logic [6:0] fine_now,
    input  logic       running,
    output logic [7:0] reg_rdata,
    output logic       enable,
    output logic       pll_only,
    output logic       keep_band,
    output logic       warm,
    output logic       restart,
    output logic [2:0] divide,
    output logic [2:0] trim,
    output logic [3:0] dead_zone,
    output logic [2:0] band_set,
    output logic [6:0] fine_set,
    output logic       refused
);

    localparam logic [2:0] CONTROL   = 3'd0;
    localparam logic [2:0] DIVIDE    = 3'd1;
    localparam logic [2:0] TRIM      = 3'd2;
    localparam logic [2:0] DEAD_ZONE = 3'd3;
    localparam logic [2:0] STATUS    = 3'd4;
    localparam logic [2:0] BAND      = 3'd5;
    localparam logic [2:0] FINE      = 3'd6;

    // write acceptance
    logic accept;

    always_comb begin
        case (reg_addr)
            CONTROL, TRIM: accept = 1'b1;
            DIVIDE:        accept = reg_wdata <= 8'd4;
            DEAD_ZONE:     accept = reg_wdata <= 8'd15 && reg_wdata >= 8'(DEAD_ZONE_MIN);
            BAND:          accept = !enable && reg_wdata <= 8'd7;
            FINE:          accept = !enable && reg_wdata <= 8'd127;
            default:       accept = 1'b0;
        endcase
    end

    // registers
    always_ff @(posedge ref_clk or negedge rstb) begin
        if (!rstb) begin
            enable    <= 1'b0;
            pll_only  <= 1'b0;
            keep_band <= 1'b0;
            warm      <= 1'b0;
            restart   <= 1'b0;
            divide    <= 3'd0;
            trim      <= 3'd0;
            dead_zone <= 4'(DEAD_ZONE_RESET);
            band_set  <= 3'd7;
            fine_set  <= 7'd64;
            refused   <= 1'b0;
        end else begin
            restart <= 1'b0;

            if (reg_write && !accept)
                refused <= 1'b1;

            if (reg_write && accept) begin
                case (reg_addr)
                    CONTROL: begin
                        enable    <= reg_wdata[0];
                        pll_only  <= reg_wdata[1];
                        restart   <= reg_wdata[2];
                        keep_band <= reg_wdata[3];
                        warm      <= reg_wdata[4];
                        if (reg_wdata[2])
                            refused <= 1'b0;
                    end
                    DIVIDE: begin
                        divide <= reg_wdata[2:0];
                        if (running)
                            restart <= 1'b1;
                    end
                    TRIM:      trim      <= reg_wdata[2:0];
                    DEAD_ZONE: dead_zone <= reg_wdata[3:0];
                    BAND:      band_set  <= reg_wdata[2:0];
                    FINE:      fine_set  <= reg_wdata[6:0];
                    default: ;
                endcase
            end
        end
    end

    // read back
    always_comb begin
        case (reg_addr)
            CONTROL:   reg_rdata = {3'b000, warm, keep_band, 1'b0, pll_only, enable};
            DIVIDE:    reg_rdata = {5'b00000, divide};
            TRIM:      reg_rdata = {5'b00000, trim};
            DEAD_ZONE: reg_rdata = {4'b0000, dead_zone};
            STATUS:    reg_rdata = status;
            BAND:      reg_rdata = {5'b00000, band_now};
            FINE:      reg_rdata = {1'b0, fine_now};
            default:   reg_rdata = 8'h00;
        endcase
    end

endmodule
