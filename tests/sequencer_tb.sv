`timescale 1ns / 1fs

module sequencer_tb;

    localparam real PERIOD = 3.125;
    localparam real CYCLE = 32 * PERIOD;
    localparam real TOLERANCE = 0.001;
    localparam int  REPORTED = 40;

    // the datasheet's shortest reset; a shorter one lets PL0 and FV2 rise
    // at release before their boost capacitors have had six states low
    localparam real RESET_WIDTH = 300.0;

    // lines of bootstrapped switches (A1, A2, FV1, FV2) and the PL lines, which keep their rule
    localparam logic [37:0] BOOSTED = 38'h3C_0000_0780;
    localparam real BOOST_LOW = 6 * PERIOD;

    // states in which each term is high, bit c for state c
    localparam logic [15:0] P1_STATES   = 16'b0000_0000_0111_1111;
    localparam logic [15:0] P2_STATES   = 16'b0111_1111_0000_0000;
    localparam logic [15:0] E1_STATES   = 16'b0000_0000_0011_1111;
    localparam logic [15:0] E2_STATES   = 16'b0011_1111_0000_0000;
    localparam logic [15:0] LATA_STATES = 16'b0000_0001_1110_0000;
    localparam logic [15:0] LATB_STATES = 16'b1110_0000_0000_0001;
    localparam logic [15:0] DCLK_STATES = 16'b0000_1111_1111_0000;
    localparam logic [15:0] L1_STATES   = 16'b0000_0000_1111_1111;
    localparam logic [15:0] L2_STATES   = 16'b1111_1111_0000_0000;
    localparam int LOAD_A_STATE = 7;
    localparam int LOAD_B_STATE = 15;

    logic CLK = 1'b0, RST_N = 1'b1, HOLD = 1'b0, ALPHA1 = 1'b0, ALPHA0 = 1'b1;
    logic CMPA, CMPB;
    `include "sequencer_lines.svh"

    function automatic string line_name(input int i);
        case (i)
            0: return "PH0";    1: return "PH1";    2: return "PH2";    3: return "PH3";
            4: return "PE";     5: return "CP1";    6: return "CP2";    7: return "A1";
            8: return "A2";     9: return "FV1";   10: return "FV2";   11: return "ZC";
           12: return "IP1";   13: return "IN1";   14: return "IP2";   15: return "IN2";
           16: return "D1P";   17: return "D1N";   18: return "D2P";   19: return "D2N";
           20: return "SP0";   21: return "SP1";   22: return "SP2";   23: return "SP3";
           24: return "SN0";   25: return "SN1";   26: return "SN2";   27: return "SN3";
           28: return "CLR";   29: return "LATA";  30: return "LATB";  31: return "DOUT0";
           32: return "DOUT1"; 33: return "DCLK";  34: return "PL0";   35: return "PL1";
           36: return "PL2";   37: return "PL3";
            default: return "?";
        endcase
    endfunction

    // reference model of the timing table
    function automatic logic [37:0] expected_lines(input int c, input bit q, input bit clr,
                                                   input logic [1:0] code, input bit hold,
                                                   input bit ya, input bit yb, input logic [1:0] dout);
        logic [37:0] x;
        bit p1, p2, early, z, pos, neg, y;
        bit [3:0] s;
        p1 = P1_STATES[c];
        p2 = P2_STATES[c];
        early = E1_STATES[c] | E2_STATES[c];
        case (code)
            2'b01:   begin z = 0; pos = 1; neg = 0; end
            2'b11:   begin z = 0; pos = 0; neg = 1; end
            default: begin z = 1; pos = 0; neg = 0; end
        endcase
        s = {p2 & q, p1 & q, p2 & ~q, p1 & ~q};
        for (int k = 0; k < 4; k++)
            x[k] = s[k] | clr;
        x[4] = early | clr;
        x[5] = p1 | clr;
        x[6] = p2 | clr;
        x[7] = p1 & ~z & ~clr;
        x[8] = p2 & ~z & ~clr;
        x[9] = p2;
        x[10] = p1;
        x[11] = z | clr;
        x[12] = p2 & pos & ~clr;
        x[13] = p2 & neg & ~clr;
        x[14] = p1 & pos & ~clr;
        x[15] = p1 & neg & ~clr;
        x[16] = p2 & ~z & ya & ~clr;
        x[17] = p2 & ~z & ~ya & ~clr;
        x[18] = p1 & ~z & yb & ~clr;
        x[19] = p1 & ~z & ~yb & ~clr;
        for (int k = 0; k < 4; k++) begin
            y = (k % 2 == 0) ? ya : yb;
            x[20 + k] = s[(k + 2) % 4] & y & ~clr;
            x[24 + k] = s[(k + 2) % 4] & ~y & ~clr;
        end
        x[28] = clr;
        x[29] = LATA_STATES[c] & ~hold & ~clr;
        x[30] = LATB_STATES[c] & ~hold & ~clr;
        x[32:31] = dout;
        x[33] = DCLK_STATES[c];
        x[34] = L1_STATES[c] & ~q;
        x[35] = L2_STATES[c] & ~q;
        x[36] = L1_STATES[c] & q;
        x[37] = L2_STATES[c] & q;
        return x;
    endfunction

    // failures
    int failures = 0;
    int state_checks = 0;
    int interval_checks = 0;
    int dout_checks = 0;
    int either_choices = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    task automatic compare_lines(input logic [37:0] expected, input string where);
        for (int i = 0; i < 38; i++)
            if (lines[i] !== expected[i])
                fail($sformatf("%s: %s is %b, expected %b", where, line_name(i), lines[i], expected[i]));
    endtask

    // clock
    always #(PERIOD / 2) CLK = ~CLK;

    // comparator stand-ins: a random decision settles 5.5 ns after the latch
    // edge and is replaced by noise 2 ns later, so a load one state early or
    // late takes noise
    int seed_a = 11, seed_b = 23, seed_noise = 5;
    bit decision_a = 0, decision_b = 0;
    bit window_a = 0, window_b = 0;
    bit noise_a = 0, noise_b = 0;
    real lata_rise = -1.0e9, latb_rise = -1.0e9;

    always #1.1 begin
        noise_a = $random(seed_noise);
        noise_b = $random(seed_noise);
    end

    always @(posedge LATA) begin
        lata_rise = $realtime;
        decision_a = $random(seed_a);
        #5.5 window_a = 1;
        #2.0 window_a = 0;
    end

    always @(posedge LATB) begin
        latb_rise = $realtime;
        decision_b = $random(seed_b);
        #5.5 window_b = 1;
        #2.0 window_b = 0;
    end

    assign CMPA = window_a ? decision_a : noise_a;
    assign CMPB = window_b ? decision_b : noise_b;

    // pin changes, grouped when closer than ten periods; index 0 is ALPHA, 1 is HOLD
    localparam int GROUPS = 8;
    real        group_start[2][GROUPS], group_end[2][GROUPS];
    logic [1:0] group_before[2][GROUPS], group_after[2][GROUPS];
    int         group_count[2] = '{0, 0};
    logic [1:0] pins_last[2] = '{2'b01, 2'b00};

    task automatic record_pins(input int pin, input logic [1:0] value);
        int g;
        g = (group_count[pin] + GROUPS - 1) % GROUPS;
        if (group_count[pin] == 0 || $realtime - group_end[pin][g] > 10 * PERIOD) begin
            g = group_count[pin] % GROUPS;
            group_count[pin]++;
            group_start[pin][g] = $realtime;
            group_before[pin][g] = pins_last[pin];
        end
        group_end[pin][g] = $realtime;
        group_after[pin][g] = value;
        pins_last[pin] = value;
    endtask

    always @(ALPHA1 or ALPHA0)
        record_pins(0, {ALPHA1, ALPHA0});

    always @(HOLD)
        record_pins(1, {1'b0, HOLD});

    // value taken at a cycle start: either side of a group of changes that
    // overlaps the window from four to two periods before the edge, otherwise
    // the level two periods before the edge
    task automatic candidates(input int pin, input real at_edge, output logic [1:0] first,
                              output logic [1:0] second, output int count);
        int g;
        first = pins_last[pin];
        count = 1;
        for (int k = 1; k <= GROUPS && k <= group_count[pin]; k++) begin
            g = (group_count[pin] - k) % GROUPS;
            if (group_start[pin][g] <= at_edge - 2 * PERIOD && group_end[pin][g] > at_edge - 4 * PERIOD) begin
                first = group_before[pin][g];
                second = group_after[pin][g];
                count = 2;
                return;
            end
            if (group_start[pin][g] > at_edge - 2 * PERIOD)
                first = group_before[pin][g];
        end
    endtask

    // model state
    bit  reset_seen = 0;
    int  edges_since_release = 0;
    int  t = -1;
    logic [1:0] code_applied = 2'b00;
    bit  hold_applied = 0;
    bit  ya_model = 0, yb_model = 0;
    logic [1:0] dout_model = 2'b00;
    real edge_time = 0.0;
    real steady_since = 1.0e12;
    int  code_change_t = -1000;
    event cycle_start;

    logic [37:0] reset_lines;
    initial begin
        reset_lines = '0;
        foreach (reset_lines[i])
            if (i <= 6 || i == 11 || i == 28)
                reset_lines[i] = 1'b1;
    end

    task automatic reset_model;
        edges_since_release = 0;
        t = -1;
        code_applied = 2'b00;
        hold_applied = 0;
        ya_model = 0;
        yb_model = 0;
        dout_model = 2'b00;
        steady_since = 1.0e12;
        code_change_t = -1000;
    endtask

    always @(negedge RST_N) begin
        reset_seen = 1;
        reset_model;
        #0.2;
        compare_lines(reset_lines, "asynchronous reset");
        state_checks++;
    end

    // the synchronisers restart at release, which counts as a pin change
    always @(posedge RST_N) begin
        pins_last[0] = 2'b00;
        pins_last[1] = 2'b00;
        record_pins(0, {ALPHA1, ALPHA0});
        record_pins(1, {1'b0, HOLD});
    end

    task automatic choose_at_cycle_start;
        logic [1:0] code_candidates[2], hold_candidates[2];
        int code_count, hold_count;
        bit found;
        logic [37:0] expected;
        bit clr;

        candidates(0, edge_time, code_candidates[0], code_candidates[1], code_count);
        candidates(1, edge_time, hold_candidates[0], hold_candidates[1], hold_count);

        if (code_count == 1 && hold_count == 1) begin
            code_applied = code_candidates[0];
            hold_applied = hold_candidates[0][0];
            return;
        end

        // either the old or the new value, taken whole, but nothing else
        either_choices++;
        clr = t < 32;
        found = 0;
        for (int i = code_count - 1; i >= 0 && !found; i--)
            for (int j = hold_count - 1; j >= 0 && !found; j--) begin
                expected = expected_lines(0, 0, clr, code_candidates[i], hold_candidates[j][0],
                                          ya_model, yb_model, {yb_model, ya_model});
                if (lines === expected) begin
                    code_applied = code_candidates[i];
                    hold_applied = hold_candidates[j][0];
                    found = 1;
                end
            end
        if (!found) begin
            fail($sformatf("cycle start shows neither the old nor the new code or hold (lines %b)", lines));
            code_applied = code_candidates[code_count - 1];
            hold_applied = hold_candidates[hold_count - 1][0];
        end
    endtask

    always @(posedge CLK) begin
        int c;
        bit q, clr;
        logic [1:0] code_before;
        edge_time = $realtime;
        if (!RST_N)
            edges_since_release = 0;
        else if (reset_seen)
            edges_since_release++;
        t = edges_since_release - 3;
        if (t >= 0 && t % 32 == 0)
            -> cycle_start;
        #0.5;
        if (reset_seen && RST_N === 1'b1 && t >= 0) begin
            c = t % 16;
            q = (t / 16) % 2;
            clr = t < 32;
            if (t == 32)
                steady_since = edge_time;
            if (c == 0) begin
                if (q == 0) begin
                    code_before = code_applied;
                    choose_at_cycle_start;
                    if (code_applied != code_before)
                        code_change_t = t;
                end
                dout_model = {yb_model, ya_model};
            end
            if (c == LOAD_A_STATE && !hold_applied && !clr)
                ya_model = decision_a;
            if (c == LOAD_B_STATE && !hold_applied && !clr)
                yb_model = decision_b;
            compare_lines(expected_lines(c, q, clr, code_applied, hold_applied,
                                         ya_model, yb_model, dout_model),
                          $sformatf("state %0d q %0d", c, q));
            state_checks++;
        end else if (reset_seen && RST_N === 1'b1) begin
            // count waits for the release synchroniser, so state 0 lasts longer
            compare_lines(expected_lines(0, 0, 1, 2'b00, 0, 0, 0, 2'b00), "release");
            state_checks++;
        end else if (reset_seen) begin
            compare_lines(reset_lines, "reset");
            state_checks++;
        end
        if (reset_seen)
            count_rises;
    end

    // outputs move only at a clock edge or at reset
    real rst_fall = -1.0;
    always @(negedge RST_N) rst_fall = $realtime;
    always @(lines)
        if (reset_seen && $realtime != edge_time && $realtime != rst_fall)
            fail($sformatf("lines changed away from a clock edge (%b)", lines));

    // a boost capacitor charges only while its line is low
    int low_checks = 0;
    logic [37:0] risen = '0;
    int rises_at_code[38][4];
    int rises_in_clear[38], rises_in_hold[38], rises_after_change[38];

    for (genvar i = 0; i < 38; i++) begin : boost_watch
        if (BOOSTED[i]) begin : watched
            real low_since = 1.0e12;
            always @(lines[i])
                if (lines[i] === 1'b0)
                    low_since = $realtime;
                else if (lines[i] === 1'b1 && reset_seen) begin
                    low_checks++;
                    risen[i] = 1'b1;
                    if (low_since > $realtime)
                        fail($sformatf("%s rose from an unknown level", line_name(i)));
                    else if ($realtime - low_since < BOOST_LOW - TOLERANCE)
                        fail($sformatf("%s rose after %0.3f ns low", line_name(i), $realtime - low_since));
                end else
                    low_since = 1.0e12;
        end
    end

    task automatic count_rises;
        for (int i = 0; i < 38; i++)
            if (risen[i]) begin
                if (t < 32)
                    rises_in_clear[i]++;
                else begin
                    rises_at_code[i][code_applied]++;
                    if (hold_applied)
                        rises_in_hold[i]++;
                    if (t - code_change_t < 32)
                        rises_after_change[i]++;
                end
            end
        risen = '0;
    endtask

    // every line rises in each case it can rise in
    function automatic int boost_gaps;
        int gaps;
        bit alpha_line;
        gaps = 0;
        for (int i = 0; i < 38; i++)
            if (BOOSTED[i]) begin
                alpha_line = i == 7 || i == 8;
                for (int code = 0; code < 4; code++)
                    if (rises_at_code[i][code] == 0 && !(alpha_line && code % 2 == 0))
                        gaps++;
                if (rises_in_clear[i] == 0 && !alpha_line)
                    gaps++;
                if (rises_in_hold[i] == 0 || rises_after_change[i] == 0)
                    gaps++;
            end
        return gaps;
    endfunction

    // edge spacing
    task automatic expect_interval(input string name, input real measured, input real expected);
        interval_checks++;
        if (measured < expected - TOLERANCE || measured > expected + TOLERANCE)
            fail($sformatf("%s is %0.3f ns, expected %0.3f ns", name, measured, expected));
    endtask

    real cp1_rise = -1.0e9, cp1_fall = -1.0e9, cp2_rise = -1.0e9, cp2_fall = -1.0e9;
    real pe_rise = -1.0e9, dclk_rise = -1.0e9, dout_change = -1.0e9;
    real ph_rise[4] = '{-1.0e9, -1.0e9, -1.0e9, -1.0e9};
    wire [3:0] ph = {PH3, PH2, PH1, PH0};

    function automatic bit steady(input real since);
        return RST_N === 1'b1 && since >= steady_since;
    endfunction

    always @(posedge CP1) begin
        if (steady(cp2_fall))
            expect_interval("CP2 fall to CP1 rise", $realtime - cp2_fall, PERIOD);
        cp1_rise = $realtime;
    end

    always @(negedge CP1) begin
        if (steady(cp1_rise))
            expect_interval("CP1 width", $realtime - cp1_rise, 7 * PERIOD);
        if (steady(cp1_rise) && lata_rise > cp1_rise)
            expect_interval("LATA rise to decision A load", $realtime - lata_rise, 2 * PERIOD);
        cp1_fall = $realtime;
    end

    always @(posedge CP2) begin
        if (steady(cp1_fall))
            expect_interval("CP1 fall to CP2 rise", $realtime - cp1_fall, PERIOD);
        cp2_rise = $realtime;
    end

    always @(negedge CP2) begin
        if (steady(cp2_rise))
            expect_interval("CP2 width", $realtime - cp2_rise, 7 * PERIOD);
        if (steady(cp2_rise) && latb_rise > cp2_rise)
            expect_interval("LATB rise to decision B load", $realtime - latb_rise, 2 * PERIOD);
        cp2_fall = $realtime;
    end

    always @(posedge PE)
        pe_rise = $realtime;

    always @(negedge PE)
        if (steady(pe_rise)) begin
            expect_interval("PE width", $realtime - pe_rise, 6 * PERIOD);
            #(PERIOD + 0.1);
            if (CP1 === 1'b1 || CP2 === 1'b1)
                fail("PE does not end one state before its phase");
        end

    for (genvar k = 0; k < 4; k++) begin : phase_edges
        always @(posedge ph[k]) begin
            if (steady(ph_rise[k]))
                expect_interval($sformatf("PH%0d period", k), $realtime - ph_rise[k], CYCLE);
            ph_rise[k] = $realtime;
        end
        always @(negedge ph[k])
            if (steady(ph_rise[k]))
                expect_interval($sformatf("PH%0d width", k), $realtime - ph_rise[k], 7 * PERIOD);
    end

    always @(posedge LATA)
        if (steady($realtime - 1.0)) begin
            #(4 * PERIOD - 0.1);
            if (LATA !== 1'b1)
                fail("LATA shorter than four states");
        end

    // DOUT holds the A and B decisions of one period from four states
    // before the DCLK rise to its fall
    always @(DOUT0 or DOUT1)
        dout_change = $realtime;

    always @(posedge DCLK) begin
        if (steady(dclk_rise))
            expect_interval("DCLK period", $realtime - dclk_rise, 16 * PERIOD);
        dclk_rise = $realtime;
        if (steady($realtime - 16 * PERIOD)) begin
            if (dout_change > $realtime - 4 * PERIOD + TOLERANCE)
                fail("DOUT changed less than four states before DCLK rise");
            if (lata_rise > $realtime - 15 * PERIOD - TOLERANCE && lata_rise < $realtime - 15 * PERIOD + TOLERANCE
                && latb_rise > $realtime - 7 * PERIOD - TOLERANCE && latb_rise < $realtime - 7 * PERIOD + TOLERANCE) begin
                dout_checks++;
                if (DOUT0 !== decision_a || DOUT1 !== decision_b)
                    fail($sformatf("DOUT1 DOUT0 are %b%b, decisions B A of the period %b%b",
                                   DOUT1, DOUT0, decision_b, decision_a));
            end
        end
    end

    always @(negedge DCLK)
        if (steady(dclk_rise)) begin
            expect_interval("DCLK width", $realtime - dclk_rise, 8 * PERIOD);
            if (dout_change > dclk_rise - 4 * PERIOD + TOLERANCE)
                fail("DOUT changed while DCLK was high");
        end

    // stimulus
    task automatic cycles(input int n);
        repeat (n) @(cycle_start);
    endtask

    task automatic set_code(input logic [1:0] code, input real skew);
        if (skew >= 0.0) begin
            ALPHA1 = code[1];
            #(skew) ALPHA0 = code[0];
        end else begin
            ALPHA0 = code[0];
            #(-skew) ALPHA1 = code[1];
        end
    endtask

    // a two-bit code change at a swept distance before a cycle start
    task automatic code_sweep(input logic [1:0] first, input logic [1:0] second);
        real offset, skew;
        int step;
        step = 0;
        for (offset = 5.7 * PERIOD; offset > 0.2; offset = offset - 0.61) begin
            skew = (step % 2 == 0) ? 0.4 + 0.23 * (step % 9) : -(0.4 + 0.23 * (step % 9));
            @(cycle_start);
            #(CYCLE - offset);
            set_code((step % 2 == 0) ? second : first, skew);
            cycles(2);
            step++;
        end
    endtask

    task automatic hold_sweep;
        real offset;
        for (offset = 5.3 * PERIOD; offset > 0.2; offset = offset - 1.37) begin
            @(cycle_start);
            #(CYCLE - offset);
            HOLD = ~HOLD;
            cycles(2);
        end
    endtask

    initial begin
        // from an unknown state, reset in mid period
        #(4 * PERIOD + 0.7);
        RST_N = 1'b0;
        #(RESET_WIDTH);
        RST_N = 1'b1;
        cycles(10);

        // codes, one bit at a time
        #37.3 set_code(2'b11, 0.0);
        cycles(3);
        #11.9 set_code(2'b10, 0.0);
        cycles(3);
        #61.2 set_code(2'b00, 0.0);
        cycles(3);
        #23.0 set_code(2'b01, 0.0);
        cycles(3);

        // two-bit changes around a cycle start
        set_code(2'b00, 0.0);
        cycles(2);
        code_sweep(2'b00, 2'b11);
        set_code(2'b01, 0.0);
        cycles(2);
        code_sweep(2'b01, 2'b10);
        set_code(2'b01, 0.0);
        cycles(2);

        // ring-down hold, with noise on the comparator lines
        #41.0 HOLD = 1'b1;
        cycles(5);
        #17.7 HOLD = 1'b0;
        cycles(3);
        hold_sweep;
        HOLD = 1'b0;
        cycles(2);

        // code 10 while holding
        #29.0 set_code(2'b10, 0.0);
        HOLD = 1'b1;
        cycles(3);
        HOLD = 1'b0;
        cycles(2);
        set_code(2'b11, 0.0);
        cycles(3);

        // reset while running
        #(53.3);
        RST_N = 1'b0;
        #(RESET_WIDTH + 7.1) RST_N = 1'b1;
        cycles(4);

        if (state_checks < 5000 || interval_checks < 1000 || dout_checks < 50 || either_choices < 10
            || low_checks < 1000 || boost_gaps() > 0)
            fail($sformatf("bench ran short: %0d states, %0d intervals, %0d DOUT pairs, %0d code or hold choices, %0d rises, %0d rise cases missed",
                           state_checks, interval_checks, dout_checks, either_choices, low_checks, boost_gaps()));
        $display("checked %0d states, %0d intervals, %0d DOUT pairs, %0d code or hold choices, %0d rises",
                 state_checks, interval_checks, dout_checks, either_choices, low_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
