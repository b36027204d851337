`timescale 1ps / 1ps

module lynlock_logic #(
    // preset settles from the rail in 163 ns at ss_hot, so 300 ns are allowed
    parameter int unsigned BIAS_CYCLES = 75,
    // covers the three-cycle count synchroniser after a band change
    parameter int unsigned SETTLE_CYCLES = 4,
    // highest ring frequency that the divider with its buffer is benched to count at every corner
    parameter int unsigned DIVIDER_LIMIT_MHZ = 5000,
    // slow pole of 200 ns (ss, -40 C) over ln(2.55 ns / 7.8 ps) from a 12% residual error is
    // 1.16 us, plus two runs of the lock detector and 20% margin
    parameter int unsigned ACQUIRE_CYCLES = 500,
    // three slow-pole time constants of PLL lock before the pump is parked
    parameter int unsigned HOLD_CYCLES = 150,
    // one fine step every 16 cycles keeps the PLL's ramp error near 5 ps
    parameter int unsigned FALLBACK_STEP_CYCLES = 16,
    // 56 steps back to mid-scale, a full acquisition and the hold
    parameter int unsigned FALLBACK_CYCLES = 1600,
    // inside decisions needed in a run of 64. at the specification's 6 ps in fallback the phase
    // error at the PFD is as wide as the PFD's own window, so only 60 to 80% of the decisions
    // fall inside and 32 in a row almost never come. a ring still slipping reads inside far
    // less often.
    parameter int unsigned LOCK_INSIDE = 16,
    // largest difference of early and late decisions in that run. noise at 6 ps exceeds it in
    // about one run in a hundred, and a phase held one window half-width off gives about 32.
    parameter int unsigned LOCK_BALANCE = 24,
    // an unbroken run of detector decisions outside the window that means lock is lost
    parameter int unsigned LOSS_CYCLES = 64,
    // a run of 64 with fewer inside decisions, or a larger difference of early and late, also
    // loses lock, because noise breaks up the outside runs of a ring that wanders off the window
    parameter int unsigned LOSS_INSIDE = 8,
    parameter int unsigned LOSS_BALANCE = 40,
    // a second loss of lock within 16 us of injection restarts band search
    parameter int unsigned LOSS_CLEAR_CYCLES = 4096,
    // least dead zone without a limit cycle in lynlock.model.least_stable_dead_zone, 3 at
    // beta = 0.2 (hand-made typical file, N = 18) and 0 at beta = 0.5
    parameter int unsigned DEAD_ZONE_MIN = 3,
    parameter int unsigned DEAD_ZONE_RESET = 7
) (
    input  logic       ref_clk,
    input  logic       rstb,
    input  logic       fb,
    input  logic       early,
    input  logic       late,
    input  logic       reg_write,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic [2:0] band,
    output logic [6:0] fine,
    output logic [2:0] nsel,
    output logic [2:0] trim,
    output logic       inj_en,
    output logic       park,
    output logic       preset,
    output logic       div_rstb,
    output logic       lock,
    output logic       cal_fail,
    output logic       fallback
);

    typedef enum logic [2:0] {
        IDLE     = 3'd0,
        BIAS     = 3'd1,
        SEARCH   = 3'd2,
        ACQUIRE  = 3'd3,
        INJECT   = 3'd4,
        FALLBACK = 3'd5,
        FAIL     = 3'd6
    } state_t;

    typedef enum logic [2:0] {
        PROBE_START  = 3'd0,
        PROBE_SETTLE = 3'd1,
        PROBE_COUNT  = 3'd2,
        PROBE_RESULT = 3'd3,
        WALK         = 3'd4,
        NEXT         = 3'd5,
        DECIDE       = 3'd6
    } search_t;

    localparam int unsigned COUNT_CYCLES = 64;
    localparam int unsigned RUN_CYCLES = 64;
    localparam logic [6:0] MID_SCALE = 7'd64;
    localparam logic [9:0] TARGET = 10'(COUNT_CYCLES);


    // registers
    logic       enable;
    logic       pll_only;
    logic       keep_band;
    logic       warm;
    logic       restart;
    logic [2:0] divide;
    logic [3:0] dead_zone;
    logic [2:0] band_set;
    logic [6:0] fine_set;
    logic       refused;
    logic [7:0] status;

    state_t     state;
    logic       locked;
    logic [1:0] fallback_count;

    assign status = {fallback_count, refused, cal_fail, lock, state};

    register_block #(
        .DEAD_ZONE_MIN  (DEAD_ZONE_MIN),
        .DEAD_ZONE_RESET(DEAD_ZONE_RESET)
    ) registers (
        .ref_clk  (ref_clk),
        .rstb     (rstb),
        .reg_write(reg_write),
        .reg_addr (reg_addr),
        .reg_wdata(reg_wdata),
        .status   (status),
        .band_now (band),
        .fine_now (fine),
        .running  (state != IDLE),
        .reg_rdata(reg_rdata),
        .enable   (enable),
        .pll_only (pll_only),
        .keep_band(keep_band),
        .warm     (warm),
        .restart  (restart),
        .divide   (divide),
        .trim     (trim),
        .dead_zone(dead_zone),
        .band_set (band_set),
        .fine_set (fine_set),
        .refused  (refused)
    );

    // feedback count
    logic [9:0] fb_count;

    feedback_counter counter (
        .ref_clk(ref_clk),
        .rstb   (rstb),
        .fb     (fb),
        .count  (fb_count)
    );

    // early and late synchronisers
    logic early_meta;
    logic early_sync;
    logic late_meta;
    logic late_sync;
    logic in_window;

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

    assign in_window = early_sync == late_sync;

    // divider release
    // the cycle in which was_reset and div_rstb are both high is the first with the divider counting
    logic was_reset;
    logic entry_restart;

    always_ff @(posedge ref_clk or negedge rstb) begin
        if (!rstb)
            was_reset <= 1'b1;
        else
            was_reset <= state == IDLE || state == BIAS;
    end

    assign entry_restart = was_reset && div_rstb;

    // lock detector
    // every run of 64 decisions is judged at its last cycle: enough inside decisions, early and
    // late in balance, and 63 to 65 feedback edges. the count is allowed one edge either way
    // because its synchroniser and the detector's differ by a cycle. after the divider leaves
    // reset the first run waits until the count shows the divider's first edge. a run started at
    // the release itself spans two cycles without an edge and can never count more than 62.
    logic [5:0] run_cycle;
    logic       first_edge_wait;
    logic [6:0] inside_count;
    logic [7:0] balance;
    logic [9:0] run_start;
    logic [9:0] run_edges;
    logic [6:0] inside_total;
    logic [7:0] balance_total;
    logic [7:0] balance_size;
    logic       run_end;
    logic       edges_right;
    logic       lock_found;

    assign run_end       = !first_edge_wait && run_cycle == 6'(RUN_CYCLES - 1);
    assign run_edges     = fb_count - run_start;
    assign edges_right   = run_edges >= 10'(RUN_CYCLES - 1) && run_edges <= 10'(RUN_CYCLES + 1);
    assign inside_total  = inside_count + 7'(in_window);
    assign balance_total = balance + 8'(early_sync && !late_sync) - 8'(late_sync && !early_sync);
    assign balance_size  = balance_total[7] ? -balance_total : balance_total;
    assign lock_found    = run_end && edges_right && inside_total >= 7'(LOCK_INSIDE)
                           && balance_size <= 8'(LOCK_BALANCE);

    always_ff @(posedge ref_clk or negedge rstb) begin
        if (!rstb) begin
            run_cycle       <= '0;
            inside_count    <= '0;
            balance         <= '0;
            run_start       <= '0;
            first_edge_wait <= 1'b0;
        end else if (entry_restart) begin
            run_cycle       <= '0;
            inside_count    <= '0;
            balance         <= '0;
            run_start       <= fb_count;
            first_edge_wait <= 1'b1;
        end else if (run_end || (first_edge_wait && fb_count != run_start)) begin
            run_cycle       <= '0;
            inside_count    <= '0;
            balance         <= '0;
            run_start       <= fb_count;
            first_edge_wait <= 1'b0;
        end else begin
            run_cycle    <= run_cycle + 6'd1;
            inside_count <= inside_total;
            balance      <= balance_total;
        end
    end

    // loss detector
    logic [7:0] outside_run;
    logic       run_wrong;
    logic       lock_lost;

    always_ff @(posedge ref_clk or negedge rstb) begin
        if (!rstb) begin
            outside_run <= '0;
            run_wrong   <= 1'b0;
        end else begin
            if (in_window)
                outside_run <= '0;
            else if (outside_run != 8'hff)
                outside_run <= outside_run + 8'd1;
            run_wrong <= run_end && (!edges_right || inside_total < 7'(LOSS_INSIDE)
                                     || balance_size > 8'(LOSS_BALANCE));
        end
    end

    assign lock_lost = locked && (run_wrong || outside_run >= 8'(LOSS_CYCLES));

    // divider limit in counts over a window
    logic [9:0] count_limit;

    always_comb begin
        case (divide)
            3'd0:    count_limit = 10'((COUNT_CYCLES * DIVIDER_LIMIT_MHZ) / (14 * 250));
            3'd1:    count_limit = 10'((COUNT_CYCLES * DIVIDER_LIMIT_MHZ) / (15 * 250));
            3'd2:    count_limit = 10'((COUNT_CYCLES * DIVIDER_LIMIT_MHZ) / (16 * 250));
            3'd3:    count_limit = 10'((COUNT_CYCLES * DIVIDER_LIMIT_MHZ) / (17 * 250));
            default: count_limit = 10'((COUNT_CYCLES * DIVIDER_LIMIT_MHZ) / (18 * 250));
        endcase
    end

    // integral path
    logic [6:0] fine_init;
    logic       fine_load;
    logic       tracking;
    logic       near_end;

    // one synchroniser serves the lock detector and the integral path, so that both see the same decision
    integral_path #(
        .SYNCHRONISE(1'b0)
    ) integral (
        .ref_clk  (ref_clk),
        .rstb     (rstb),
        .early    (early_sync),
        .late     (late_sync),
        .enable   (tracking),
        .dead_zone(dead_zone),
        .fine_init(fine_init),
        .load     (fine_load),
        .fine     (fine),
        .near_end (near_end)
    );

    // sequencer
    search_t     search;
    logic [11:0] timer;
    logic [12:0] inject_timer;
    logic [2:0]  probe;
    logic [2:0]  fast_band;
    logic [2:0]  slow_band;
    logic [9:0]  fast_count;
    logic [9:0]  slow_count;
    logic        fast_known;
    logic        slow_known;
    logic [9:0]  count_start;
    logic [9:0]  probe_count;
    logic [2:0]  walk_band;
    logic [9:0]  walk_count;
    logic [9:0]  neighbour_count;
    logic        walk_first;
    logic [2:0]  chosen_band;
    logic [2:0]  other_band;
    logic        retried;
    logic        retry_pending;
    logic        losses;
    logic [7:0]  hold_timer;
    logic [6:0]  base_fine;
    logic        step_now;

    // next estimate while walking toward faster bands
    logic [18:0] walk_product;
    logic [9:0]  walk_next;

    // largest frequency ratio of band b - 1 over band b at the window centre, over the corners, times 256
    logic [8:0] band_ratio;

    always_comb begin
        case (walk_band)
            3'd1:    band_ratio = 9'd344;
            3'd2:    band_ratio = 9'd331;
            3'd3:    band_ratio = 9'd313;
            3'd4:    band_ratio = 9'd307;
            3'd5:    band_ratio = 9'd296;
            3'd6:    band_ratio = 9'd292;
            3'd7:    band_ratio = 9'd287;
            default: band_ratio = 9'd256;
        endcase
    end

    assign walk_product = walk_count * band_ratio;
    assign walk_next = walk_product[18:8] > 11'd1023 ? 10'd1023 : walk_product[17:8];

    // the preset sits at the window centre, so the band whose needed vctrl lies nearer the centre
    // is the one whose count lies nearer the target in ratio: the fast band wins below the square
    logic [19:0] bracket_product;

    localparam logic [19:0] BRACKET_LIMIT = 20'(COUNT_CYCLES * COUNT_CYCLES);

    assign bracket_product = fast_count * slow_count;

    logic [2:0] middle;

    assign middle = 3'((4'(fast_band) + 4'(slow_band)) >> 1);

    assign step_now = timer[3:0] == 4'(FALLBACK_STEP_CYCLES - 1);

    always_ff @(posedge ref_clk or negedge rstb) begin
        if (!rstb) begin
            state           <= IDLE;
            search          <= PROBE_START;
            timer           <= '0;
            inject_timer    <= '0;
            band            <= 3'd7;
            nsel            <= 3'd0;
            probe           <= 3'd7;
            fast_band       <= 3'd0;
            slow_band       <= 3'd7;
            fast_count      <= '0;
            slow_count      <= '0;
            fast_known      <= 1'b0;
            slow_known      <= 1'b0;
            count_start     <= '0;
            probe_count     <= '0;
            walk_band       <= 3'd7;
            walk_count      <= '0;
            neighbour_count <= '0;
            walk_first      <= 1'b0;
            chosen_band     <= 3'd7;
            other_band      <= 3'd6;
            retried         <= 1'b0;
            retry_pending   <= 1'b0;
            losses          <= 1'b0;
            hold_timer      <= '0;
            locked          <= 1'b0;
            cal_fail        <= 1'b0;
            fallback_count  <= '0;
            base_fine       <= MID_SCALE;
        end else if (!enable) begin
            state         <= IDLE;
            band          <= band_set;
            nsel          <= divide;
            base_fine     <= fine_set;
            locked        <= 1'b0;
            cal_fail      <= 1'b0;
            retried       <= 1'b0;
            retry_pending <= 1'b0;
            losses        <= 1'b0;
            timer         <= '0;
        end else if (restart || state == IDLE) begin
            locked         <= 1'b0;
            cal_fail       <= 1'b0;
            retried        <= 1'b0;
            retry_pending  <= 1'b0;
            losses         <= 1'b0;
            fallback_count <= '0;
            timer          <= '0;
            inject_timer   <= '0;
            search         <= PROBE_START;
            nsel           <= divide;
            if (keep_band) begin
                band      <= band_set;
                base_fine <= fine_set;
            end else begin
                band      <= 3'd7;
                base_fine <= MID_SCALE;
            end

            // a warm entry starts from the vctrl that the bench or the last run left
            if (keep_band && warm && state == IDLE && pll_only)
                state <= ACQUIRE;
            else if (keep_band && warm && state == IDLE)
                state <= INJECT;
            else
                state <= BIAS;
        end else begin
            timer <= timer + 12'd1;

            case (state)
                BIAS: begin
                    nsel <= divide;
                    if (timer == 12'(BIAS_CYCLES - 1)) begin
                        timer <= '0;
                        if (keep_band || retry_pending) begin
                            retry_pending <= 1'b0;
                            state <= ACQUIRE;
                        end else begin
                            search <= PROBE_START;
                            state <= SEARCH;
                        end
                    end
                end

                SEARCH: begin
                    case (search)
                        PROBE_START: begin
                            retried    <= 1'b0;
                            probe      <= 3'd7;
                            band       <= 3'd7;
                            fast_band  <= 3'd0;
                            slow_band  <= 3'd7;
                            fast_known <= 1'b0;
                            slow_known <= 1'b0;
                            timer      <= '0;
                            search     <= PROBE_SETTLE;
                        end

                        PROBE_SETTLE: begin
                            if (timer == 12'(SETTLE_CYCLES - 1)) begin
                                count_start <= fb_count;
                                timer       <= '0;
                                search      <= PROBE_COUNT;
                            end
                        end

                        PROBE_COUNT: begin
                            if (timer == 12'(COUNT_CYCLES - 1)) begin
                                probe_count <= fb_count - count_start;
                                search      <= PROBE_RESULT;
                            end
                        end

                        PROBE_RESULT: begin
                            if (probe_count >= TARGET) begin
                                fast_band  <= probe;
                                fast_count <= probe_count;
                                fast_known <= 1'b1;
                                if (probe == 3'd7) begin
                                    slow_band  <= 3'd7;
                                    slow_count <= probe_count;
                                    slow_known <= 1'b1;
                                    search     <= DECIDE;
                                end else begin
                                    search <= WALK;
                                end
                            end else begin
                                slow_band  <= probe;
                                slow_count <= probe_count;
                                slow_known <= 1'b1;
                                if (probe == 3'd0) begin
                                    fast_band  <= 3'd0;
                                    fast_count <= probe_count;
                                    fast_known <= 1'b1;
                                    search     <= DECIDE;
                                end else begin
                                    search <= WALK;
                                end
                            end
                            walk_first <= 1'b1;
                        end

                        // walk from the slow bound toward faster bands while the estimate stays
                        // countable, one band a cycle
                        WALK: begin
                            if (walk_first) begin
                                walk_first <= 1'b0;
                                walk_band  <= slow_band;
                                walk_count <= slow_count;
                            end else begin
                                if (walk_band == slow_band)
                                    neighbour_count <= walk_next;
                                if (walk_band != fast_band && walk_band != 3'd0 && walk_next <= count_limit) begin
                                    walk_band  <= walk_band - 3'd1;
                                    walk_count <= walk_next;
                                end else begin
                                    search <= NEXT;
                                end
                            end
                        end

                        NEXT: begin
                            timer <= '0;
                            if (slow_band - fast_band <= 3'd1 && fast_known) begin
                                search <= DECIDE;
                            end else if (slow_band - fast_band <= 3'd1) begin
                                // the unprobed band 0 is counted if the divider can count it,
                                // otherwise its count is estimated
                                if (walk_band == fast_band) begin
                                    probe  <= fast_band;
                                    band   <= fast_band;
                                    search <= PROBE_SETTLE;
                                end else begin
                                    fast_count <= neighbour_count;
                                    fast_known <= 1'b1;
                                    search     <= DECIDE;
                                end
                            end else if (walk_band >= slow_band) begin
                                fast_band  <= slow_band - 3'd1;
                                fast_count <= neighbour_count;
                                fast_known <= 1'b1;
                                search     <= DECIDE;
                            end else begin
                                probe  <= middle > walk_band ? middle : walk_band;
                                band   <= middle > walk_band ? middle : walk_band;
                                search <= PROBE_SETTLE;
                            end
                        end

                        DECIDE: begin
                            timer <= '0;
                            if (fast_band == slow_band) begin
                                chosen_band <= fast_band;
                                other_band  <= fast_band == 3'd7 ? 3'd6 : fast_band + 3'd1;
                                band        <= fast_band;
                            end else if (fast_count < TARGET || bracket_product < BRACKET_LIMIT) begin
                                chosen_band <= fast_band;
                                other_band  <= slow_band;
                                band        <= fast_band;
                            end else begin
                                chosen_band <= slow_band;
                                other_band  <= fast_band;
                                band        <= slow_band;
                            end
                            state <= ACQUIRE;
                        end

                        default: search <= PROBE_START;
                    endcase
                end

                ACQUIRE: begin
                    if (locked) begin
                        if (lock_lost) begin
                            locked <= 1'b0;
                            timer  <= '0;
                            state  <= BIAS;
                        end else if (!pll_only && timer == 12'(HOLD_CYCLES - 1)) begin
                            timer        <= '0;
                            inject_timer <= '0;
                            state        <= INJECT;
                        end else if (pll_only) begin
                            timer <= '0;
                        end
                    end else if (lock_found) begin
                        locked <= 1'b1;
                        timer  <= '0;
                    end else if (timer == 12'(ACQUIRE_CYCLES - 1)) begin
                        timer <= '0;
                        if (!retried && !keep_band) begin
                            retried       <= 1'b1;
                            retry_pending <= 1'b1;
                            band          <= other_band;
                            state         <= BIAS;
                        end else begin
                            cal_fail <= 1'b1;
                            state    <= FAIL;
                        end
                    end
                end

                INJECT: begin
                    if (inject_timer != 13'h1fff)
                        inject_timer <= inject_timer + 13'd1;
                    if (inject_timer == 13'(LOSS_CLEAR_CYCLES - 1))
                        losses <= 1'b0;

                    if (!locked && lock_found)
                        locked <= 1'b1;

                    if (near_end || lock_lost || (!locked && timer == 12'(ACQUIRE_CYCLES - 1))) begin
                        timer  <= '0;
                        locked <= 1'b0;
                        if (fallback_count != 2'd3)
                            fallback_count <= fallback_count + 2'd1;
                        if (!near_end && losses) begin
                            state <= BIAS;
                        end else begin
                            if (!near_end)
                                losses <= 1'b1;
                            hold_timer <= '0;
                            state <= FALLBACK;
                        end
                    end
                end

                FALLBACK: begin
                    if (lock_lost)
                        locked <= 1'b0;
                    else if (lock_found)
                        locked <= 1'b1;

                    if (locked && !lock_lost && fine == MID_SCALE)
                        hold_timer <= hold_timer + 8'd1;
                    else
                        hold_timer <= '0;

                    if (timer == 12'(FALLBACK_CYCLES - 1)) begin
                        timer  <= '0;
                        locked <= 1'b0;
                        state  <= BIAS;
                    end else if (hold_timer == 8'(HOLD_CYCLES - 1)) begin
                        timer        <= '0;
                        inject_timer <= '0;
                        state        <= INJECT;
                    end
                end

                FAIL: ;

                default: state <= IDLE;
            endcase
        end
    end

    // next fallback step
    // it is registered because fine shows fine_init directly during the reset hold,
    // and a combinational path from fine back to fine_init would form a loop
    logic [6:0] step_fine;

    always_ff @(posedge ref_clk or negedge rstb) begin
        if (!rstb)
            step_fine <= MID_SCALE;
        else if (fine > MID_SCALE)
            step_fine <= fine - 7'd1;
        else if (fine < MID_SCALE)
            step_fine <= fine + 7'd1;
        else
            step_fine <= MID_SCALE;
    end

    // fine code source
    always_comb begin
        fine_init = base_fine;
        fine_load = 1'b1;
        tracking  = 1'b0;
        case (state)
            INJECT: begin
                fine_load = 1'b0;
                tracking  = 1'b1;
            end
            FALLBACK: begin
                fine_load = step_now && fine != MID_SCALE;
                fine_init = step_fine;
            end
            FAIL:
                fine_load = 1'b0;
            default: ;
        endcase
    end

    // mode outputs
    assign inj_en   = state == INJECT;
    assign park     = state == IDLE || state == BIAS || state == SEARCH || state == INJECT || state == FAIL;
    // idle leaves vctrl on the parked loop capacitor, so a warm entry starts where the last run left it
    assign preset   = state == BIAS || state == SEARCH || state == FAIL;
    assign div_rstb = !(state == IDLE || state == BIAS);
    assign lock     = locked;
    assign fallback = state == FALLBACK;

endmodule
