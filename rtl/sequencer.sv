`timescale 1ns / 1ps

module sequencer (
    input  logic CLK,
    input  logic RST_N,
    input  logic HOLD,
    input  logic ALPHA1,
    input  logic ALPHA0,
    input  logic CMPA,
    input  logic CMPB,
    output logic PH0,
    output logic PH1,
    output logic PH2,
    output logic PH3,
    output logic PE,
    output logic CP1,
    output logic CP2,
    output logic A1,
    output logic A2,
    output logic FV1,
    output logic FV2,
    output logic ZC,
    output logic IP1,
    output logic IN1,
    output logic IP2,
    output logic IN2,
    output logic D1P,
    output logic D1N,
    output logic D2P,
    output logic D2N,
    output logic SP0,
    output logic SP1,
    output logic SP2,
    output logic SP3,
    output logic SN0,
    output logic SN1,
    output logic SN2,
    output logic SN3,
    output logic CLR,
    output logic LATA,
    output logic LATB,
    output logic DOUT0,
    output logic DOUT1,
    output logic DCLK,
    output logic PL0,
    output logic PL1,
    output logic PL2,
    output logic PL3
);

    // reset value, the lines the clear holds high
    localparam logic [37:0] CLEAR_LINES = 38'h00_1000_087F;

    logic [1:0]  release_sync;
    logic        started;
    logic [3:0]  count;
    logic        parity;
    logic [1:0]  alpha_meta, alpha_sync, alpha_last, alpha_applied;
    logic        hold_meta, hold_sync, hold_last, hold_applied;
    logic        decision_a, decision_b;
    logic [37:0] lines;

    // reset release
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    // count and parity name the state entered at the next edge, so every
    // output below is a flip-flop loaded with the value of that state
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            started <= 1'b0;
            count   <= 4'd0;
            parity  <= 1'b0;
        end else if (release_sync[1]) begin
            started <= 1'b1;
            count   <= count + 4'd1;
            parity  <= parity ^ (count == 4'd15);
        end

    // code and hold synchronisers
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            alpha_meta  <= 2'b00;
            alpha_sync  <= 2'b00;
            alpha_last  <= 2'b00;
            hold_meta   <= 1'b0;
            hold_sync   <= 1'b0;
            hold_last   <= 1'b0;
        end else begin
            alpha_meta  <= {ALPHA1, ALPHA0};
            alpha_sync  <= alpha_meta;
            alpha_last  <= alpha_sync;
            hold_meta   <= HOLD;
            hold_sync   <= hold_meta;
            hold_last   <= hold_sync;
        end

    // next-state terms
    logic cycle_start, clear;
    logic [1:0] alpha;
    logic hold, zero, positive, negative;
    logic p1, p2, e1, e2, l1, l2, latch_a, latch_b;
    logic s0, s1, s2, s3;
    logic ya, yb;

    assign cycle_start = count == 4'd0 && !parity;
    assign clear = !started || (CLR && !cycle_start);

    // a new code or hold level is taken whole and only at a cycle start,
    // so a two-bit change seen across two samples never reaches the lines
    assign alpha = (cycle_start && alpha_last == alpha_sync) ? alpha_sync : alpha_applied;
    assign hold  = (cycle_start && hold_last == hold_sync) ? hold_sync : hold_applied;

    assign zero     = !alpha[0];
    assign positive = alpha[0] && !alpha[1];
    assign negative = alpha[0] && alpha[1];

    assign p1      = count <= 4'd6;
    assign p2      = count >= 4'd8 && count <= 4'd14;
    assign e1      = count <= 4'd5;
    assign e2      = count >= 4'd8 && count <= 4'd13;
    assign l1      = count <= 4'd7;
    assign l2      = count >= 4'd8;
    assign latch_a = count >= 4'd5 && count <= 4'd8;
    assign latch_b = count >= 4'd13 || count == 4'd0;

    assign s0 = p1 && !parity;
    assign s1 = p2 && !parity;
    assign s2 = p1 && parity;
    assign s3 = p2 && parity;

    assign ya = (count == 4'd7 && !hold && !clear) ? CMPA : decision_a;
    assign yb = (count == 4'd15 && !hold && !clear) ? CMPB : decision_b;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            alpha_applied <= 2'b00;
            hold_applied  <= 1'b0;
            decision_a    <= 1'b0;
            decision_b    <= 1'b0;
        end else begin
            alpha_applied <= alpha;
            hold_applied  <= hold;
            decision_a    <= ya;
            decision_b    <= yb;
        end

    // output lines, bit order of the port list
    logic [37:0] next_lines;
    logic        dclk_next, dout0_next, dout1_next;

    assign dout0_next = count == 4'd0 ? ya : lines[31];
    assign dout1_next = count == 4'd0 ? yb : lines[32];
    assign dclk_next  = count >= 4'd4 && count <= 4'd11;

    // FV1 and FV2 drive bootstrapped switches, whose boost capacitors charge
    // only while the line is low, so they take no clear or code term and are
    // low in reset; the PL lines keep the same rule, so the integrating plates
    // can take such switches too. PL0 and FV2 rise at the first edge after
    // release, so a reset shorter than six states leaves them short of charge.
    assign next_lines = {
        l2 && parity, l1 && parity, l2 && !parity, l1 && !parity,
        dclk_next, dout1_next, dout0_next,
        latch_b && !hold && !clear,
        latch_a && !hold && !clear,
        clear,
        s1 && !yb && !clear, s0 && !ya && !clear, s3 && !yb && !clear, s2 && !ya && !clear,
        s1 && yb && !clear, s0 && ya && !clear, s3 && yb && !clear, s2 && ya && !clear,
        p1 && !zero && !yb && !clear, p1 && !zero && yb && !clear,
        p2 && !zero && !ya && !clear, p2 && !zero && ya && !clear,
        p1 && negative && !clear, p1 && positive && !clear,
        p2 && negative && !clear, p2 && positive && !clear,
        zero || clear,
        p1, p2,
        p2 && !zero && !clear, p1 && !zero && !clear,
        p2 || clear, p1 || clear,
        e1 || e2 || clear,
        s3 || clear, s2 || clear, s1 || clear, s0 || clear
    };

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) lines <= CLEAR_LINES;
        else        lines <= next_lines;

    assign {PL3, PL2, PL1, PL0, DCLK, DOUT1, DOUT0, LATB, LATA, CLR,
            SN3, SN2, SN1, SN0, SP3, SP2, SP1, SP0,
            D2N, D2P, D1N, D1P, IN2, IP2, IN1, IP1,
            ZC, FV2, FV1, A2, A1, CP2, CP1, PE, PH3, PH2, PH1, PH0} = lines;

endmodule
