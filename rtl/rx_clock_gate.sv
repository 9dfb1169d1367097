// Latch-based clock gate: the enable is taken while the clock is low.
module rx_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);

    // The flow defines RX_DIGITAL_KIT_CELLS and places the kit's integrated
    // gate, which CTS and OpenSTA treat as a clock gate. Simulation and the
    // generic synthesis use the same latch and AND written out.
`ifdef RX_DIGITAL_KIT_CELLS
    sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clock), .GATE(enable), .GCLK(gated_clock));
`else
    logic enable_latched;

    always_latch
        if (!clock)
            enable_latched <= enable;

    assign gated_clock = clock && enable_latched;
`endif

endmodule
