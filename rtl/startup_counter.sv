// ----------------------------------------------------------------------------
// startup_counter.sv  start-up cycle counter with test-mode readout
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module startup_counter #(
    parameter logic [7:0] START = 8'd1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic hold,
    input  logic tm_shift,
    output logic tm_sdo
);

    logic       en_meta;
    logic       en_sync;
    logic       hold_sync;
    logic       counting;
    logic       stopped;
    logic [7:0] code;

    wire en_clear_n = rst_n & en;

    // Enable synchroniser
    // Cleared while EN is low: the gated clock stops with EN, so a second
    // window would otherwise start from a stale synchroniser.
    always_ff @(posedge clk or negedge en_clear_n) begin
        if (!en_clear_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // HOLD register
    // HOLD is asynchronous to the clock, since the comparator resolves later
    // the smaller its overdrive, so it enters this flip-flop alone and every
    // other flip-flop sees one value of it at each edge.
    always_ff @(posedge clk or negedge en_clear_n) begin
        if (!en_clear_n) hold_sync <= 1'b0;
        else             hold_sync <= hold;
    end

    // Window state
    always_ff @(posedge clk or negedge en_clear_n) begin
        if (!en_clear_n) begin
            counting <= 1'b0;
            stopped  <= 1'b0;
        end else if (en_sync && !counting && !stopped) begin
            counting <= 1'b1;
        end else if (counting && hold_sync) begin
            counting <= 1'b0;
            stopped  <= 1'b1;
        end
    end

    // Count, hold and rotate
    // The code is kept across EN low; each shift rotates it, so eight shifts
    // leave it as it was. tm_shift comes from a latch in clkgen that is open
    // only while the clock is low, so it is stable at every rising edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 8'd0;
        end else if (en_sync && !counting && !stopped) begin
            code <= START;
        end else if (counting && !hold_sync) begin
            if (code != 8'hff) code <= code + 8'd1;
        end else if (!counting && tm_shift) begin
            code <= {code[6:0], code[7]};
        end
    end

    assign tm_sdo = code[7];

endmodule
