`timescale 1ns / 1ps

// d_cosim maps ports by position and puts the most significant bit of each
// port first. The Icarus shim keeps one 32-bit word per port and hangs
// ngspice on a wider one, so the 38 lines leave in two ports of 19.
module sequencer_cosim (
    input  wire [6:0]  pins,
    output wire [18:0] lines_a,
    output wire [18:0] lines_b
);

    sequencer core (
        .CLK(pins[6]), .RST_N(pins[5]), .HOLD(pins[4]), .ALPHA1(pins[3]), .ALPHA0(pins[2]),
        .CMPA(pins[1]), .CMPB(pins[0]),
        .PH0(lines_a[18]), .PH1(lines_a[17]), .PH2(lines_a[16]), .PH3(lines_a[15]),
        .PE(lines_a[14]), .CP1(lines_a[13]), .CP2(lines_a[12]), .A1(lines_a[11]),
        .A2(lines_a[10]), .FV1(lines_a[9]), .FV2(lines_a[8]), .ZC(lines_a[7]),
        .IP1(lines_a[6]), .IN1(lines_a[5]), .IP2(lines_a[4]), .IN2(lines_a[3]),
        .D1P(lines_a[2]), .D1N(lines_a[1]), .D2P(lines_a[0]), .D2N(lines_b[18]),
        .SP0(lines_b[17]), .SP1(lines_b[16]), .SP2(lines_b[15]), .SP3(lines_b[14]),
        .SN0(lines_b[13]), .SN1(lines_b[12]), .SN2(lines_b[11]), .SN3(lines_b[10]),
        .CLR(lines_b[9]), .LATA(lines_b[8]), .LATB(lines_b[7]), .DOUT0(lines_b[6]),
        .DOUT1(lines_b[5]), .DCLK(lines_b[4]), .PL0(lines_b[3]), .PL1(lines_b[2]),
        .PL2(lines_b[1]), .PL3(lines_b[0])
    );

endmodule
