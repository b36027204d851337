`timescale 1ps / 1ps

module tb_integral_path;

    localparam int PERIOD = 4000;

    logic       ref_clk = 1'b0;
    logic       rstb;
    logic       early;
    logic       late;
    logic       enable;
    logic [3:0] dead_zone;
    logic [6:0] fine_init;
    logic       load;
    logic [6:0] fine;
    logic       near_end;

    int zones[4] = '{0, 1, 3, 15};
    int edge_codes[4] = '{8, 9, 118, 119};
    bit edge_flags[4] = '{1, 0, 0, 1};
    int seed = 1;

    int passed = 0;
    int failed = 0;
    bit clock_on = 1'b0;
    bit watching = 1'b0;
    int unknown_cycles = 0;

    integral_path dut (.*);

    always #(PERIOD / 2) if (clock_on) ref_clk = ~ref_clk;

    // $isunknown of a concatenation of variables reads true in Icarus 13 even
    // when every bit is known, so each output is tested on its own.
    function automatic bit outputs_unknown();
        return $isunknown(fine) || $isunknown(near_end);
    endfunction

    // unknown output watch
    always @(posedge ref_clk) begin
        #1;
        if (watching && outputs_unknown())
            unknown_cycles++;
    end

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t ps: fine %0d near_end %b", name, $time, fine, near_end);
        end
    endtask

    // inputs change half a period after the rising edge
    task automatic cycles(input int count);
        repeat (count) @(negedge ref_clk);
    endtask

    task automatic drive(input bit early_level, input bit late_level);
        early = early_level;
        late  = late_level;
    endtask

    task automatic load_code(input logic [6:0] code);
        fine_init = code;
        load = 1'b1;
        cycles(1);
        load = 1'b0;
    endtask

    // clears the accumulator and lets the synchronisers drain
    task automatic settle();
        drive(1'b0, 1'b0);
        enable = 1'b0;
        cycles(3);
        enable = 1'b1;
    endtask

    // constant early or late from a cleared sum
    task automatic ramp(input bit up, input int zone, input int steps);
        int  edges;
        int  moves;
        int  start_code;
        int  last_code;
        int  expected;
        bit  timing_ok;
        bit  size_ok;
        string name;

        name = $sformatf("%s dead_zone %0d", up ? "early" : "late", zone);
        dead_zone = 4'(zone);
        settle();
        start_code = fine;
        last_code = fine;
        moves = 0;
        timing_ok = 1'b1;
        size_ok = 1'b1;
        drive(up, !up);

        // the step lands on edge 2 + k(zone + 1), counted from the first sampling edge
        for (edges = 1; edges <= 2 + steps * (zone + 1); edges++) begin
            @(posedge ref_clk);
            #1;
            expected = (edges >= 2 + zone + 1 && (edges - 2) % (zone + 1) == 0) ? 1 : 0;
            if (fine != last_code) begin
                moves++;
                if (!expected)
                    timing_ok = 1'b0;
                if (fine != last_code + (up ? 1 : -1))
                    size_ok = 1'b0;
            end else if (expected) begin
                timing_ok = 1'b0;
            end
            last_code = fine;
        end
        check(timing_ok, {name, " timing"});
        check(size_ok, {name, " single steps"});
        check(moves == steps && fine == start_code + (up ? steps : -steps), {name, " count"});
        @(negedge ref_clk);
        drive(1'b0, 1'b0);
    endtask

    // the code must stay still for a stretch of inside cycles
    task automatic hold(input int count, input int pattern, input string name);
        int start_code;
        bit still;

        start_code = fine;
        still = 1'b1;
        repeat (count) begin
            case (pattern)
                0: drive(1'b0, 1'b0);
                1: drive(1'b1, 1'b1);
                default: begin
                    logic both;
                    both = 1'($urandom_range(1, 0));
                    drive(both, both);
                end
            endcase
            @(posedge ref_clk);
            #1;
            if (fine != start_code)
                still = 1'b0;
            @(negedge ref_clk);
        end
        check(still, name);
        drive(1'b0, 1'b0);
    endtask

    // cycle-level reference for random traffic
    int model_code;
    int model_sum;
    bit model_early [2];
    bit model_late [2];

    task automatic model_edge();
        int vote;
        int zone;

        vote = (model_early[1] && !model_late[1]) ? 1 : (model_late[1] && !model_early[1]) ? -1 : 0;
        zone = int'(dead_zone);
        if (load) begin
            model_code = int'(fine_init);
            model_sum = 0;
        end else if (!enable) begin
            model_sum = 0;
        end else if (model_sum + vote > zone) begin
            model_code = (model_code < 127) ? model_code + 1 : 127;
            model_sum = 0;
        end else if (model_sum + vote < -zone) begin
            model_code = (model_code > 0) ? model_code - 1 : 0;
            model_sum = 0;
        end else begin
            model_sum = model_sum + vote;
        end
        model_early[1] = model_early[0];
        model_late[1] = model_late[0];
        model_early[0] = early;
        model_late[0] = late;
    endtask

    task automatic random_traffic(input int count);
        int mismatches;

        mismatches = 0;
        settle();
        model_code = fine;
        model_sum = 0;
        model_early = '{0, 0};
        model_late = '{0, 0};
        repeat (count) begin
            early = 1'($urandom_range(1, 0));
            late = 1'($urandom_range(1, 0));
            enable = ($urandom_range(31, 0) != 0);
            load = ($urandom_range(63, 0) == 0);
            fine_init = 7'($urandom_range(127, 0));
            if ($urandom_range(127, 0) == 0)
                dead_zone = 4'($urandom_range(15, 0));
            @(posedge ref_clk);
            model_edge();
            #1;
            if (int'(fine) != model_code || near_end != (model_code <= 8 || model_code >= 119))
                mismatches++;
            @(negedge ref_clk);
        end
        load = 1'b0;
        enable = 1'b1;
        check(mismatches == 0, $sformatf("random traffic, %0d mismatches", mismatches));
    endtask

    initial begin
        void'($urandom(seed));
        early = 1'b0;
        late = 1'b0;
        enable = 1'b0;
        load = 1'b0;
        dead_zone = 4'd3;
        fine_init = 7'd64;
        rstb = 1'b1;

        // reset without a clock
        #1000;
        rstb = 1'b0;
        #1000;
        check(!outputs_unknown(), "known outputs in reset without a clock");
        check(fine == 7'd64 && !near_end, "reset value");
        fine_init = 7'd3;
        #1000;
        check(fine == 7'd3 && near_end, "fine_init followed in reset");
        fine_init = 7'd64;
        #1000;

        // release on a falling edge
        clock_on = 1'b1;
        cycles(4);
        rstb = 1'b1;
        watching = 1'b1;
        cycles(4);
        check(fine == 7'd64, "reset value after release");

        // reset during operation
        load_code(7'd90);
        fine_init = 7'd40;
        #(PERIOD / 4);
        rstb = 1'b0;
        #1;
        check(fine == 7'd40, "asynchronous reset during operation");
        @(negedge ref_clk);
        rstb = 1'b1;
        cycles(3);
        check(fine == 7'd40, "reset value after second release");
        enable = 1'b1;

        // constant early and late
        foreach (zones[i]) begin
            load_code(7'd60);
            ramp(1'b1, zones[i], 4);
            ramp(1'b0, zones[i], 4);
        end

        // inside, both and random inside
        dead_zone = 4'd0;
        load_code(7'd70);
        settle();
        hold(200, 0, "inside holds");
        hold(200, 1, "both holds");
        hold(2000, 2, "random inside holds");

        // enable low clears and holds
        dead_zone = 4'd3;
        load_code(7'd50);
        settle();
        drive(1'b1, 1'b0);
        cycles(2 + 3);
        enable = 1'b0;
        cycles(20);
        check(fine == 7'd50, "enable low holds the code");
        enable = 1'b1;
        cycles(3);
        check(fine == 7'd50, "enable low cleared the sum");
        cycles(1);
        check(fine == 7'd51, "full count after enable returns");
        drive(1'b0, 1'b0);

        // saturation at both ends
        dead_zone = 4'd0;
        load_code(7'd124);
        settle();
        drive(1'b1, 1'b0);
        cycles(30);
        check(fine == 7'd127, "saturates at 127");
        check(near_end, "near_end at 127");
        drive(1'b0, 1'b0);
        load_code(7'd3);
        settle();
        drive(1'b0, 1'b1);
        cycles(30);
        check(fine == 7'd0, "saturates at 0");
        check(near_end, "near_end at 0");
        drive(1'b0, 1'b0);

        // near_end boundaries
        foreach (edge_codes[i]) begin
            load_code(7'(edge_codes[i]));
            check(fine == 7'(edge_codes[i]) && near_end == edge_flags[i],
                  $sformatf("near_end at %0d", edge_codes[i]));
        end

        // random traffic against the reference
        random_traffic(20000);

        watching = 1'b0;
        check(unknown_cycles == 0, "no unknown output after reset");
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $stop;
        $finish;
    end

endmodule
