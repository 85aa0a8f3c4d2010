// ============================================================================
// sequencer.sv        row phases and test modes of the column
// ============================================================================

`timescale 1ns / 1ps

module sequencer #(
    parameter int ROWS = 2
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic [1:0]      mode,
    input  logic [15:0]     rowlen,
    output logic [ROWS-1:0] rst,
    output logic [ROWS-1:0] sel,
    output logic [ROWS-1:0] drv,
    output logic            clr,
    output logic            az,
    output logic            hold,
    output logic            byp,
    output logic            sout,
    output logic            clken
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam int ROW_BITS = (ROWS > 1) ? $clog2(ROWS) : 1;

    localparam logic [1:0] MODE_BYPASS     = 2'd1;
    localparam logic [1:0] MODE_SENSOR_OUT = 2'd2;

    // Row cycles. az holds until cycle 22 because the chain needs about 3.6 us
    // after clr opens to reach its running dark level. The tail counts back
    // from the end of the row: the leaving row's reset and clr close
    // RESET_TAIL cycles before the next cycle 0, while its sel still holds the
    // sense line.
    localparam logic [15:0] CLR_OFF    = 16'd4;
    localparam logic [15:0] AZ_OFF     = 16'd22;
    localparam logic [15:0] RST_OFF    = 16'd24;
    localparam logic [15:0] DRV_ON     = 16'd27;
    localparam logic [15:0] DRV_TAIL   = 16'd20;
    localparam logic [15:0] RESET_TAIL = 16'd6;

    // Below 48 cycles drv would open before it closes, so rowlen is clamped.
    localparam logic [15:0] ROWLEN_MIN = 16'd48;

    // ------------------------------------------------------------------------
    // Row and cycle counters
    // ------------------------------------------------------------------------

    logic [15:0]         length;
    logic [15:0]         cycle, cycle_next;
    logic [ROW_BITS-1:0] row, row_next;

    assign length = (rowlen < ROWLEN_MIN) ? ROWLEN_MIN : rowlen;

    always_comb begin
        cycle_next = cycle + 16'd1;
        row_next   = row;
        if (cycle >= length - 16'd1) begin
            cycle_next = 16'd0;
            row_next   = (row == ROW_BITS'(ROWS - 1)) ? '0 : row + ROW_BITS'(1);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= 16'd0;
            row   <= '0;
        end else begin
            cycle <= cycle_next;
            row   <= row_next;
        end
    end

    // ------------------------------------------------------------------------
    // Output decode
    // ------------------------------------------------------------------------

    // Outputs are decoded from the next cycle and registered, so each one
    // changes on the clock edge that starts its cycle and never glitches.
    logic [ROWS-1:0] rst_d, sel_d, drv_d;
    logic            clr_d, az_d, hold_d, byp_d, sout_d, clken_d;
    logic            sensing, driving, leaving;

    always_comb begin
        leaving = cycle_next >= length - RESET_TAIL;
        sensing = (cycle_next >= RST_OFF) && !leaving;
        driving = (cycle_next >= DRV_ON) && (cycle_next < length - DRV_TAIL);

        rst_d   = '1;
        sel_d   = '0;
        drv_d   = '0;
        clr_d   = 1'b1;
        az_d    = 1'b0;
        hold_d  = 1'b1;
        byp_d   = 1'b0;
        sout_d  = 1'b0;
        clken_d = 1'b1;

        case (mode)
            MODE_BYPASS: begin
                byp_d    = 1'b1;
                sel_d[0] = 1'b1;
                drv_d[0] = 1'b1;
            end

            MODE_SENSOR_OUT: begin
                sout_d   = 1'b1;
                sel_d[0] = 1'b1;
                rst_d[0] = cycle_next < RST_OFF;
                clken_d  = 1'b0;
            end

            default: begin
                sel_d[row_next] = 1'b1;
                rst_d[row_next] = !sensing;
                drv_d[row_next] = driving;
                clr_d           = (cycle_next < CLR_OFF) || leaving;
                az_d            = cycle_next < AZ_OFF;
                hold_d          = !driving;
            end
        endcase
    end

    logic [ROWS-1:0] rst_q, sel_q, drv_q;
    logic            clr_q, az_q, hold_q, byp_q, sout_q, clken_q;

    // The reset values are the state of cycle 0 of row 0.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_q  <= '1;
            sel_q  <= ROWS'(1);
            drv_q  <= '0;
            clr_q  <= 1'b1;
            az_q   <= 1'b1;
            hold_q <= 1'b1;
            byp_q  <= 1'b0;
            sout_q <= 1'b0;
        end else begin
            rst_q  <= rst_d;
            sel_q  <= sel_d;
            drv_q  <= drv_d;
            clr_q  <= clr_d;
            az_q   <= az_d;
            hold_q <= hold_d;
            byp_q  <= byp_d;
            sout_q <= sout_d;
        end
    end

    // clken gates both clock phases with plain AND gates, so it moves on the
    // falling edge of clk (phase 1), inside the non-overlap gap. A change on
    // the rising edge would clip the phase 1 pulse in progress.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            clken_q <= 1'b1;
        else
            clken_q <= clken_d;
    end

    // ------------------------------------------------------------------------
    // Reset state
    // ------------------------------------------------------------------------

    // rst_n forces the reset state through gates after the registers as well,
    // so the outputs hold it at the operating point, before any clock edge or
    // register value exists: every row in reset with row 0 on the sense line,
    // clr, az and hold closed, the drive switches open.
    assign rst   = rst_q | {ROWS{!rst_n}};
    assign sel   = rst_n ? sel_q : ROWS'(1);
    assign drv   = drv_q & {ROWS{rst_n}};
    assign clr   = clr_q | !rst_n;
    assign az    = az_q | !rst_n;
    assign hold  = hold_q | !rst_n;
    assign byp   = byp_q & rst_n;
    assign sout  = sout_q & rst_n;
    assign clken = clken_q | !rst_n;

endmodule
