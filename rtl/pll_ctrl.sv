// Sukvane control logic

module pll_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb4,
    input  logic       lc,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [3:0] band,
    output logic [1:0] div_sel,
    output logic [1:0] cp_code,
    output logic       en_c,
    output logic       en_f,
    output logic       preset,
    output logic [1:0] psel,
    output logic       acq4,
    output logic       pd,
    output logic       lock,
    output logic       cal_fail
);

    // Sequencer states, as read in the status register
    localparam logic [2:0] OFF       = 3'd0;
    localparam logic [2:0] SETTLE    = 3'd1;
    localparam logic [2:0] SEARCH    = 3'd2;
    localparam logic [2:0] GAIN      = 3'd3;
    localparam logic [2:0] ACQUIRE   = 3'd4;
    localparam logic [2:0] LOCKED    = 3'd5;
    localparam logic [2:0] REACQUIRE = 3'd6;
    localparam logic [2:0] FAILED    = 3'd7;

    // Search and lock timing in reference cycles
    // The gap lets C1 settle at a new preset level before a window opens. The ladder tap drives
    // C1 through 20 kOhm at 1/2 of VDD and 13.3 kOhm at 1/3 and 2/3. The ladder is the same
    // xhigh_po as R1, which reads 17.36 kOhm for 15 at ss, so the worst case is 23.2 kOhm into
    // 27.6 + 1.1 pF, a time constant of 664 ns. Five of them are 332 cycles, and 352 leaves room
    // for the preset switch and the register and synchroniser cycles of psel and fb4.
    localparam int SETTLE_CYCLES    = 2000;
    localparam int GAP_CYCLES       = 352;
    localparam int WINDOW_CYCLES    = 512;
    localparam int ACQUIRE_CYCLES   = 4000;
    localparam int REACQUIRE_CYCLES = 1000;
    localparam int LC_RUN           = 64;

    // Pump scale thresholds in units of 1/4096
    // The wanted scale is s = 0.198*T/d, so s < m holds when 811*T < K*d with K = round(4096*m).
    // For an integer spread d that is d > floor(811*T/K), a constant for each of the three
    // targets. The code thresholds are the geometric midpoints 0.866, 1.118 and 1.369 of the
    // scales 0.75, 1.0, 1.25 and 1.5, and the limits are 0.75/1.15 = 0.652 and 1.5*1.15 = 1.725.
    localparam int SCALE_GAIN = 811;
    localparam int SCALE_MIN  = 2671;
    localparam int SCALE_01   = 3547;
    localparam int SCALE_12   = 4579;
    localparam int SCALE_23   = 5609;
    localparam int SCALE_MAX  = 7066;

    // Control and band registers
    logic [1:0] ctrl_div;
    logic       ctrl_en_c, ctrl_en_f, band_override, code_override, ctrl_acq4;
    logic [3:0] override_band;
    logic [1:0] override_code;

    // Sequencer and search state
    logic [2:0]  state;
    logic [11:0] timer;
    logic [2:0]  step;
    logic [3:0]  best;
    logic [3:0]  band_q;
    logic [3:0]  result_band;
    logic [1:0]  psel_q;
    logic [1:0]  cal_code;
    logic [8:0]  count;
    logic [8:0]  count_band;
    logic [8:0]  count_low;
    logic [7:0]  gain;

    // Lock detector state
    logic [7:0] lock_timer;
    logic [7:0] lock_count;
    logic [6:0] lc_high_run, lc_low_run;

    // Synchronise the loop's outputs
    logic fb4_meta, fb4_sync, fb4_last, lc_meta, lc_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fb4_meta <= 1'b0;
            fb4_sync <= 1'b0;
            fb4_last <= 1'b0;
            lc_meta  <= 1'b0;
            lc_sync  <= 1'b0;
        end else begin
            fb4_meta <= fb4;
            fb4_sync <= fb4_meta;
            fb4_last <= fb4_sync;
            lc_meta  <= lc;
            lc_sync  <= lc_meta;
        end
    end

    logic fb4_rise;
    assign fb4_rise = fb4_sync & ~fb4_last;

    // Decode register writes
    logic write_control, write_band, restart;
    assign write_control = reg_we && (reg_addr == 3'd0);
    assign write_band    = reg_we && (reg_addr == 3'd1);
    assign restart       = write_control && (reg_wdata[6] || (reg_wdata[1:0] != ctrl_div));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl_div      <= 2'd2;
            ctrl_en_c     <= 1'b1;
            ctrl_en_f     <= 1'b1;
            band_override <= 1'b0;
            code_override <= 1'b0;
            ctrl_acq4     <= 1'b0;
            override_band <= 4'd0;
            override_code <= 2'd0;
        end else begin
            if (write_control) begin
                ctrl_div      <= reg_wdata[1:0];
                ctrl_en_c     <= reg_wdata[2];
                ctrl_en_f     <= reg_wdata[3];
                band_override <= reg_wdata[4];
                code_override <= reg_wdata[5];
                ctrl_acq4     <= reg_wdata[7];
            end
            if (write_band) begin
                override_band <= reg_wdata[3:0];
                override_code <= reg_wdata[5:4];
            end
        end
    end

    // Target count 16*N
    logic [7:0] target;
    always_comb begin
        case (ctrl_div)
            2'd0:    target = 8'd96;
            2'd1:    target = 8'd112;
            default: target = 8'd128;
        endcase
    end

    // Close a search window on the edge of its last cycle
    logic [8:0] window_count;
    logic       window_open, window_end, below;
    assign window_open  = (timer >= GAP_CYCLES);
    assign window_end   = (timer == GAP_CYCLES + WINDOW_CYCLES - 1);
    assign window_count = count + {8'd0, fb4_rise};
    assign below        = (window_count <= {1'b0, target});

    // Pick the nearer band from its distance to the target
    logic       window_low, band_low, next_is_nearer;
    logic [8:0] distance_band, distance_next;
    assign window_low     = (window_count < {1'b0, target});
    assign band_low       = (count_band < {1'b0, target});
    assign distance_band  = band_low ? {1'b0, target} - count_band : count_band - {1'b0, target};
    assign distance_next  = window_low ? {1'b0, target} - window_count : window_count - {1'b0, target};
    assign next_is_nearer = (distance_next < distance_band);

    // Decide range and pump code from the gain windows
    logic       out_of_range, scale_bad, neighbour_next, neighbour_failed;
    logic [8:0] spread;
    logic [8:0] above_min, above_01, above_12, above_23, above_max;
    logic [1:0] code_next;
    logic [7:0] gain_next;
    assign out_of_range = (count_low > {1'b0, target}) || window_low;
    assign spread       = window_count - count_low;

    // Count the neighbour on the target's side once, unless the band is overridden
    // The neighbour's windows run with band_q one off best, which marks them.
    assign neighbour_next   = out_of_range && (band_q == best) && !band_override
                              && (window_low ? (band_q != 4'd15) : (band_q != 4'd0));
    assign neighbour_failed = out_of_range && (band_q != best);

    always_comb begin
        case (ctrl_div)
            2'd0: begin
                above_min = 9'(SCALE_GAIN * 96 / SCALE_MIN);
                above_01  = 9'(SCALE_GAIN * 96 / SCALE_01);
                above_12  = 9'(SCALE_GAIN * 96 / SCALE_12);
                above_23  = 9'(SCALE_GAIN * 96 / SCALE_23);
                above_max = 9'(SCALE_GAIN * 96 / SCALE_MAX);
            end
            2'd1: begin
                above_min = 9'(SCALE_GAIN * 112 / SCALE_MIN);
                above_01  = 9'(SCALE_GAIN * 112 / SCALE_01);
                above_12  = 9'(SCALE_GAIN * 112 / SCALE_12);
                above_23  = 9'(SCALE_GAIN * 112 / SCALE_23);
                above_max = 9'(SCALE_GAIN * 112 / SCALE_MAX);
            end
            default: begin
                above_min = 9'(SCALE_GAIN * 128 / SCALE_MIN);
                above_01  = 9'(SCALE_GAIN * 128 / SCALE_01);
                above_12  = 9'(SCALE_GAIN * 128 / SCALE_12);
                above_23  = 9'(SCALE_GAIN * 128 / SCALE_23);
                above_max = 9'(SCALE_GAIN * 128 / SCALE_MAX);
            end
        endcase
    end

    // Scale over 1.725 is 811*T > 7066*d, which for an integer d is d <= floor(811*T/7066)
    // when 7066 does not divide 811*T exactly, true of all three targets.
    assign scale_bad = (spread > above_min) || (spread <= above_max);

    always_comb begin
        if (spread > above_01)      code_next = 2'd0;
        else if (spread > above_12) code_next = 2'd1;
        else if (spread > above_23) code_next = 2'd2;
        else                        code_next = 2'd3;
    end

    // Saturate the gain difference to eight bits
    always_comb begin
        if (window_count < count_low)             gain_next = 8'd0;
        else if (window_count - count_low > 9'd255) gain_next = 8'd255;
        else                                      gain_next = 8'(window_count - count_low);
    end

    // Judge a lock window of 256 cycles
    logic [8:0] lock_total;
    logic       lock_end, count_near, count_far, lc_held, lc_lost, lock_seen;
    assign lock_end   = (lock_timer == 8'd255);
    assign lock_total = {1'b0, lock_count} + {8'd0, fb4_rise};
    assign count_near = (lock_total >= 9'd63) && (lock_total <= 9'd65);
    assign count_far  = (lock_total < 9'd62) || (lock_total > 9'd66);
    assign lc_held    = (lc_high_run >= 7'(LC_RUN));
    assign lc_lost    = (lc_low_run >= 7'(LC_RUN));
    assign lock_seen  = lock_end && count_near && lc_held;

    // Sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= OFF;
            timer      <= '0;
            step       <= '0;
            best       <= '0;
            band_q     <= '0;
            result_band <= '0;
            psel_q     <= 2'd1;
            cal_code   <= 2'd1;
            count      <= '0;
            count_band <= '0;
            count_low  <= '0;
            gain       <= '0;
        end else if (restart) begin
            state  <= SETTLE;
            timer  <= '0;
            psel_q <= 2'd1;
        end else begin
            timer <= timer + 12'd1;
            if (window_open && fb4_rise)
                count <= count + 9'd1;

            case (state)
                OFF: begin
                    state <= SETTLE;
                    timer <= '0;
                end

                // Wait for bias and vctrl, then start the search
                SETTLE: begin
                    if (timer == SETTLE_CYCLES - 1) begin
                        timer <= '0;
                        count <= '0;
                        if (band_override) begin
                            state  <= GAIN;
                            step   <= 3'd6;
                            best   <= override_band;
                            band_q <= override_band;
                            psel_q <= 2'd0;
                        end else begin
                            state  <= SEARCH;
                            step   <= 3'd0;
                            best   <= 4'd0;
                            band_q <= 4'b1000;
                            psel_q <= 2'd1;
                        end
                    end
                end

                // Successive approximation, then the nearer band
                // Every band or psel change is followed by a gap of GAP_CYCLES before the window
                // opens, so the model's search must leave the same gap.
                SEARCH: begin
                    if (window_end) begin
                        timer <= '0;
                        count <= '0;
                        case (step)
                            3'd0, 3'd1, 3'd2: begin
                                best   <= below ? band_q : best;
                                band_q <= (below ? band_q : best) | (4'b0100 >> step);
                                step   <= step + 3'd1;
                            end
                            3'd3: begin
                                best   <= below ? band_q : best;
                                band_q <= below ? band_q : best;
                                step   <= 3'd4;
                            end
                            3'd4: begin
                                count_band <= window_count;
                                if (window_low ? (best != 4'd15) : (best != 4'd0)) begin
                                    band_q <= window_low ? best + 4'd1 : best - 4'd1;
                                    step   <= 3'd5;
                                end else begin
                                    state  <= GAIN;
                                    step   <= 3'd6;
                                    psel_q <= 2'd0;
                                end
                            end
                            default: begin
                                if (next_is_nearer) begin
                                    best   <= band_q;
                                end else begin
                                    band_q <= best;
                                end
                                state  <= GAIN;
                                step   <= 3'd6;
                                psel_q <= 2'd0;
                            end
                        endcase
                    end
                end

                // Count the chosen band at a third and two thirds of VDD, then its neighbour if needed
                GAIN: begin
                    if (window_end) begin
                        timer <= '0;
                        count <= '0;
                        if (step == 3'd6) begin
                            count_low <= window_count;
                            psel_q    <= 2'd2;
                            step      <= 3'd7;
                        end else if (neighbour_next) begin
                            gain   <= gain_next;
                            band_q <= window_low ? band_q + 4'd1 : band_q - 4'd1;
                            psel_q <= 2'd0;
                            step   <= 3'd6;
                        end else begin
                            // A neighbour that misses the target hands back the chosen band and its gain
                            gain        <= neighbour_failed ? gain : gain_next;
                            band_q      <= out_of_range ? best : band_q;
                            result_band <= out_of_range ? best : band_q;
                            psel_q      <= 2'd1;
                            if (out_of_range || scale_bad) begin
                                state <= FAILED;
                            end else begin
                                cal_code <= code_next;
                                state    <= ACQUIRE;
                            end
                        end
                    end
                end

                ACQUIRE: begin
                    if (lock_seen) begin
                        state <= LOCKED;
                    end else if (timer == ACQUIRE_CYCLES - 1) begin
                        state <= SETTLE;
                        timer <= '0;
                    end
                end

                LOCKED: begin
                    if ((lock_end && count_far) || lc_lost) begin
                        state <= REACQUIRE;
                        timer <= '0;
                    end
                end

                // Re-acquire without a search unless lock stays away
                REACQUIRE: begin
                    if (lock_seen) begin
                        state <= LOCKED;
                    end else if (timer == REACQUIRE_CYCLES - 1) begin
                        state <= SETTLE;
                        timer <= '0;
                    end
                end

                // Wait in FAILED for a restart or a reset
                default: begin
                end
            endcase
        end
    end

    // Lock detector, free running from the start of acquisition
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock_timer  <= '0;
            lock_count  <= '0;
            lc_high_run <= '0;
            lc_low_run  <= '0;
        end else begin
            if (state == GAIN) begin
                lock_timer <= '0;
                lock_count <= '0;
            end else begin
                lock_timer <= lock_timer + 8'd1;
                lock_count <= lock_end ? 8'd0 : lock_count + {7'd0, fb4_rise};
            end

            if (lc_sync) begin
                lc_high_run <= lc_held ? lc_high_run : lc_high_run + 7'd1;
                lc_low_run  <= '0;
            end else begin
                lc_low_run  <= lc_lost ? lc_low_run : lc_low_run + 7'd1;
                lc_high_run <= '0;
            end
        end
    end

    // Register the outputs so that none glitches on a state change
    // The status register shows the state of these registers, one cycle behind the
    // sequencer, so that its state, lock and cal_fail fields always agree.
    // acq4 follows its register bit only while the pumps are off and holds while they run,
    // because switching the sequential detector's inputs with the pumps on would throw a
    // loop in fine mode back into acquisition with up to two periods between the divided edges.
    logic       pumping;
    logic [2:0] shown_state;
    assign pumping = (state == ACQUIRE) || (state == LOCKED) || (state == REACQUIRE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd          <= 1'b1;
            preset      <= 1'b1;
            psel        <= 2'd1;
            acq4        <= 1'b0;
            en_c        <= 1'b0;
            en_f        <= 1'b0;
            div_sel     <= 2'd2;
            cp_code     <= 2'd1;
            lock        <= 1'b0;
            cal_fail    <= 1'b0;
            shown_state <= OFF;
        end else begin
            pd          <= (state == OFF);
            preset      <= !pumping;
            psel        <= psel_q;
            acq4        <= pumping ? acq4 : ctrl_acq4;
            en_c        <= pumping && ctrl_en_c;
            en_f        <= pumping && ctrl_en_f;
            div_sel     <= pumping ? ctrl_div : 2'd2;
            cp_code     <= code_override ? override_code : cal_code;
            lock        <= (state == LOCKED);
            cal_fail    <= (state == FAILED);
            shown_state <= state;
        end
    end

    assign band = band_q;

    // Read back
    always_comb begin
        case (reg_addr)
            3'd0:    reg_rdata = {ctrl_acq4, 1'b0, code_override, band_override, ctrl_en_f, ctrl_en_c, ctrl_div};
            3'd1:    reg_rdata = {2'b00, override_code, override_band};
            3'd2:    reg_rdata = {2'b00, acq4, shown_state, cal_fail, lock};
            3'd3:    reg_rdata = gain;
            3'd4:    reg_rdata = {2'b00, cal_code, result_band};
            default: reg_rdata = 8'd0;
        endcase
    end

endmodule
