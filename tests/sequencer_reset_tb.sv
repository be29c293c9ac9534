`timescale 1ns / 1fs

module sequencer_reset_tb;

    localparam real PERIOD = 3.125;

    logic CLK = 1'b0, RST_N = 1'b1, HOLD = 1'b0, ALPHA1 = 1'b0, ALPHA0 = 1'b1;
    logic CMPA = 1'bx, CMPB = 1'bx;
    `include "sequencer_lines.svh"

    always #(PERIOD / 2) CLK = ~CLK;

    // comparator outputs hold no known level until their first latch edge
    int seed = 7;
    always @(posedge LATA) #1.0 CMPA = $random(seed);
    always @(posedge LATB) #1.0 CMPB = $random(seed);

    logic [37:0] ever_unknown = '0;
    int checks = 0;
    int unknown_before = 0;

    task automatic check(input string stage);
        logic [37:0] now_unknown;
        for (int i = 0; i < 38; i++)
            now_unknown[i] = (lines[i] !== 1'b0 && lines[i] !== 1'b1);
        if ((now_unknown & ~ever_unknown) != 0)
            $display("%0.3f ns, %s: lines unknown %b", $realtime, stage, now_unknown);
        ever_unknown |= now_unknown;
        checks++;
    endtask

    int count;
    initial begin
        #(5 * PERIOD + 0.9);
        for (int i = 0; i < 38; i++)
            if (lines[i] !== 1'b0 && lines[i] !== 1'b1)
                unknown_before++;

        // reset in mid period, then with the clock running
        RST_N = 1'b0;
        #0.1 check("reset applied");
        repeat (8) begin
            @(posedge CLK) #0.5;
            check("in reset");
        end

        // release and two four-state cycles past the clear cycle
        #0.6 RST_N = 1'b1;
        repeat (100) begin
            @(posedge CLK) #0.5;
            check("after release");
        end

        count = 0;
        for (int i = 0; i < 38; i++)
            if (ever_unknown[i])
                count++;
        $display("%0d of 38 lines unknown before reset, %0d checks after it", unknown_before, checks);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
