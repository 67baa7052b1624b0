// ============================================================================
// dr_csl_saff.v   CSL sense-amplifier flip-flop, functional model
// ============================================================================
`timescale 1ns / 1ps

module dr_csl_saff (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`endif
    input  CLK,
    input  D,
    input  DB,
    output Q,
    output QB
);

    reg state;

    // Equal inputs leave the decision to offset and noise, so the state is unknown.
    always @(negedge CLK)
        state <= (D ^ DB) ? D : 1'bx;

    assign Q  = state;
    assign QB = ~state;

endmodule
