    wire  PH0, PH1, PH2, PH3, PE, CP1, CP2, A1, A2, FV1, FV2, ZC;
    wire  IP1, IN1, IP2, IN2, D1P, D1N, D2P, D2N;
    wire  SP0, SP1, SP2, SP3, SN0, SN1, SN2, SN3;
    wire  CLR, LATA, LATB, DOUT0, DOUT1, DCLK;
    wire  PL0, PL1, PL2, PL3;

    sequencer dut (.*);

    wire [37:0] lines = {PL3, PL2, PL1, PL0, DCLK, DOUT1, DOUT0, LATB, LATA, CLR,
                         SN3, SN2, SN1, SN0, SP3, SP2, SP1, SP0,
                         D2N, D2P, D1N, D1P, IN2, IP2, IN1, IP1,
                         ZC, FV2, FV1, A2, A1, CP2, CP1, PE, PH3, PH2, PH1, PH0};
