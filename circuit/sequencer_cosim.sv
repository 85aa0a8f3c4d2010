// ============================================================================
// sequencer_cosim.sv  sequencer wrapper for co-simulation in ngspice
// ============================================================================

`timescale 1ns / 1ps

// d_cosim drives every output to 0 until the first event, so the outputs
// that are high in reset leave here inverted and are inverted back by
// XSPICE gates in sequencer.spice. At the operating point the column then
// sees the reset state.
module sequencer_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  mode,
    input  logic [15:0] rowlen,
    output logic [1:0]  rst_inv,
    output logic        sel0_inv,
    output logic        clr_inv,
    output logic        az_inv,
    output logic        hold_inv,
    output logic        clken_inv,
    output logic        sel1,
    output logic [1:0]  drv,
    output logic        byp,
    output logic        sout
);

    logic [1:0] rst, sel;
    logic       clr, az, hold, clken;

    // Icarus sees rst_n low from the start without an edge, which leaves the
    // registers unknown when no clock edge comes before its release (the
    // 100 kHz tester clock). The core's reset therefore starts high for 1 ns.
    logic started = 1'b0;
    initial #1 started = 1'b1;
    wire  core_rst_n = started ? rst_n : 1'b1;

    sequencer #(.ROWS(2)) core (
        .clk, .rst_n(core_rst_n), .mode, .rowlen, .rst, .sel, .drv, .clr, .az, .hold, .byp, .sout, .clken
    );

    assign rst_inv   = ~rst;
    assign sel0_inv  = ~sel[0];
    assign sel1      = sel[1];
    assign clr_inv   = ~clr;
    assign az_inv    = ~az;
    assign hold_inv  = ~hold;
    assign clken_inv = ~clken;

endmodule
