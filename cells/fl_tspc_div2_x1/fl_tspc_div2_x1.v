// fl_tspc_div2_x1: divide-by-2 slice, behavioural model.
// A true-single-phase-clock flip-flop ("High-speed CMOS circuit technique", Yuan and Svensson,
// IEEE JSSC 1989) whose inverted output feeds its data input; a static inverter drives Q.
// Every rising edge of CLK toggles Q. There is no reset: Q starts unknown (x) and a testbench
// deposits the start state (flindra/divider.py compares the circuit with both start states).
// No specify block: the Liberty/specify timing view comes in a later issue; until then the
// model has zero delay.
`timescale 1ns / 1ps

module fl_tspc_div2_x1 (
    Q,
    CLK
`ifdef USE_POWER_PINS
    , VDD,
    VSS,
    VPB,
    VNB
`endif
);
    output Q;
    input CLK;
`ifdef USE_POWER_PINS
    inout VDD;
    inout VSS;
    inout VPB;
    inout VNB;
`endif

    reg Q;

    always @(posedge CLK)
        Q <= ~Q;
endmodule
