`timescale 1ps / 1ps

module tb_lynlock_logic_reset;

    localparam int PERIOD = 4000;

    logic       ref_clk = 1'b0;
    logic       rstb;
    logic       fb;
    logic       early;
    logic       late;
    logic       reg_write;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata;
    logic [7:0] reg_rdata;
    logic [2:0] band;
    logic [6:0] fine;
    logic [2:0] nsel;
    logic [2:0] trim;
    logic       inj_en;
    logic       park;
    logic       preset;
    logic       div_rstb;
    logic       lock;
    logic       cal_fail;
    logic       fallback;

    int passed = 0;
    int failed = 0;
    int unknowns = 0;
    bit clock_on = 1'b0;
    bit watching = 1'b0;

    lynlock_logic dut (.*);

    always #(PERIOD / 2) if (clock_on) ref_clk = ~ref_clk;

    // $isunknown of a concatenation reads true in Icarus 13 even when every
    // bit is known, so each output is tested on its own
    function automatic int unknown_outputs();
        return int'($isunknown(reg_rdata)) + int'($isunknown(band)) + int'($isunknown(fine))
             + int'($isunknown(nsel)) + int'($isunknown(trim)) + int'($isunknown(inj_en))
             + int'($isunknown(park)) + int'($isunknown(preset)) + int'($isunknown(div_rstb))
             + int'($isunknown(lock)) + int'($isunknown(cal_fail)) + int'($isunknown(fallback));
    endfunction

    // unknown output watch
    always @(posedge ref_clk) begin
        #1;
        if (watching)
            unknowns += unknown_outputs();
    end

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t ps", name, $time);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge ref_clk);
    endtask

    task automatic write(input logic [2:0] address, input logic [7:0] data);
        reg_addr = address;
        reg_wdata = data;
        reg_write = 1'b1;
        cycles(1);
        reg_write = 1'b0;
    endtask

    task automatic read(input logic [2:0] address, output logic [7:0] data);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    logic [7:0] value;

    initial begin
        fb = 1'b0;
        early = 1'b0;
        late = 1'b0;
        reg_write = 1'b0;
        reg_addr = 3'd0;
        reg_wdata = 8'd0;
        rstb = 1'b1;

        // reset without a clock
        #1000;
        rstb = 1'b0;
        #1000;
        unknowns += unknown_outputs();
        check(unknown_outputs() == 0, "known outputs in reset without a clock");

        // reset held with the clock running
        clock_on = 1'b1;
        watching = 1'b1;
        cycles(8);
        check(band == 3'd7 && fine == 7'd64 && nsel == 3'd0 && trim == 3'd0, "reset codes");
        check(!preset && park && !inj_en && !div_rstb, "reset modes");
        check(!lock && !cal_fail && !fallback, "reset flags");

        // release with the inputs at known values
        rstb = 1'b1;
        cycles(64);
        check(!preset && park && !div_rstb && fine == 7'd64, "idle after release");
        read(3'd4, value);
        check(value == 8'h00, "status idle");
        read(3'd3, value);
        check(value == 8'd7, "dead zone reset value");

        // refused writes
        write(3'd1, 8'd5);
        read(3'd4, value);
        check(value[5], "divide 5 refused");
        read(3'd1, value);
        check(value == 8'd0, "divide kept");
        write(3'd0, 8'h04);
        read(3'd4, value);
        check(!value[5], "restart clears the flag");
        write(3'd3, 8'd0);
        read(3'd4, value);
        check(value[5], "dead zone 0 refused");
        write(3'd0, 8'h04);

        // warm injection entry from preset codes
        write(3'd1, 8'd4);
        write(3'd5, 8'd3);
        write(3'd6, 8'd70);
        cycles(2);
        check(band == 3'd3 && fine == 7'd70 && nsel == 3'd4, "preset codes shown while disabled");
        write(3'd0, 8'h19);
        cycles(1);
        check(inj_en && park && !preset && div_rstb && !fallback, "warm entry to injection");
        read(3'd4, value);
        check(value[2:0] == 3'd4, "status injection");

        // band write refused while enabled
        write(3'd5, 8'd1);
        read(3'd4, value);
        check(value[5] && band == 3'd3, "band write refused while enabled");

        // no feedback and the detector inside runs into fallback
        cycles(600);
        check(fallback && !inj_en && !park, "no lock in injection falls back");

        // disable, then a cold start with a silent divider ends in the flag
        write(3'd0, 8'h00);
        cycles(1);
        check(!preset && park && !div_rstb, "disabled");

        // warm acquisition entry releases the divider and the pump together
        write(3'd0, 8'h1b);
        cycles(1);
        #1;
        check(!park && !preset && div_rstb && !inj_en && !fallback, "warm entry to acquisition");
        write(3'd0, 8'h00);
        cycles(1);
        write(3'd0, 8'h01);
        cycles(3000);
        check(cal_fail && !lock, "silent divider ends in cal_fail");

        watching = 1'b0;
        $display("reset_unknowns = %0d", unknowns);
        check(unknowns == 0, "no unknown output");
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $stop;
        $finish;
    end

endmodule
