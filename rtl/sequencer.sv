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

    // The tick counter starts 6 cycles ahead of the row, at the point where
    // the previous row releases sel, so that reset can clear it to zero.
    // Row cycle c is tick c + LEAD.
    localparam logic [15:0] LEAD      = 16'd6;
    localparam logic [15:0] CLR_OFF   = LEAD + 16'd4;
    localparam logic [15:0] AZ_OFF    = LEAD + 16'd10;
    localparam logic [15:0] RST_OFF   = LEAD + 16'd12;
    localparam logic [15:0] DRV_ON    = LEAD + 16'd15;
    localparam logic [15:0] DRV_TAIL  = 16'd20 - LEAD;

    // Below 36 cycles drv would close before it opens, so rowlen is clamped.
    localparam logic [15:0] ROWLEN_MIN = 16'd36;

    // ------------------------------------------------------------------------
    // Row and tick counters
    // ------------------------------------------------------------------------

    logic [15:0]         length;
    logic [15:0]         tick, tick_next;
    logic [ROW_BITS-1:0] row, row_next;
    logic [15:0]         drv_off;

    assign length  = (rowlen < ROWLEN_MIN) ? ROWLEN_MIN : rowlen;
    assign drv_off = length - DRV_TAIL;

    always_comb begin
        tick_next = tick + 16'd1;
        row_next  = row;
        if (tick >= length - 16'd1) begin
            tick_next = 16'd0;
            row_next  = (row == ROW_BITS'(ROWS - 1)) ? '0 : row + ROW_BITS'(1);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick <= 16'd0;
            row  <= '0;
        end else begin
            tick <= tick_next;
            row  <= row_next;
        end
    end

    // ------------------------------------------------------------------------
    // Output decode
    // ------------------------------------------------------------------------

    // Outputs are decoded from the next tick and registered, so each one
    // changes on the clock edge that starts its cycle and never glitches.
    logic [ROWS-1:0] rst_d, sel_d, drv_d;
    logic            clr_d, az_d, hold_d, byp_d, sout_d, clken_d;
    logic            in_row, sensing, driving;

    always_comb begin
        in_row  = tick_next >= LEAD;
        sensing = tick_next >= RST_OFF;
        driving = (tick_next >= DRV_ON) && (tick_next < drv_off);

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
                drv_d[0] = 1'b1;
            end

            MODE_SENSOR_OUT: begin
                sout_d   = 1'b1;
                sel_d[0] = 1'b1;
                rst_d[0] = in_row && !sensing;
                clken_d  = 1'b0;
            end

            default: begin
                sel_d[row_next] = in_row;
                rst_d[row_next] = !sensing;
                drv_d[row_next] = driving;
                clr_d           = tick_next < CLR_OFF;
                az_d            = in_row && (tick_next < AZ_OFF);
                hold_d          = !driving;
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst   <= '1;
            sel   <= '0;
            drv   <= '0;
            clr   <= 1'b1;
            az    <= 1'b0;
            hold  <= 1'b1;
            byp   <= 1'b0;
            sout  <= 1'b0;
        end else begin
            rst   <= rst_d;
            sel   <= sel_d;
            drv   <= drv_d;
            clr   <= clr_d;
            az    <= az_d;
            hold  <= hold_d;
            byp   <= byp_d;
            sout  <= sout_d;
        end
    end

    // clken gates both clock phases with plain AND gates, so it moves on the
    // falling edge of clk (phase 1), inside the non-overlap gap. A change on
    // the rising edge would clip the phase 1 pulse in progress.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            clken <= 1'b1;
        else
            clken <= clken_d;
    end

endmodule
