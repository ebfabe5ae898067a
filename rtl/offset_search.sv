// Offset search

`timescale 1ns/1ps

module offset_search (
    input  logic       clk,
    input  logic       en,
    input  logic       dec,
    output logic [5:0] trim,
    output logic       half,
    output logic       cal_done,
    output logic       cmp_en,
    output logic       hdr_en
);

    // Settle wait at mid code, from the slow mismatch samples held at mid code (make settle-wait):
    // the top-bit compare starts 52.5 ns after EN, where eight of ten samples are within 1 mV of
    // their final offset and two within 1.25 mV. One cycle more would pass 110 ns to CAL_DONE.
    localparam int SETTLE_CYCLES = 9;

    typedef enum logic [1:0] {
        WAIT,
        SETTLE,
        COMPARE,
        DONE
    } state_t;

    logic       en_meta;
    logic       en_sync;
    state_t     state;
    logic [3:0] count;
    logic [5:0] bit_mask;

    // Synchronise enable
    // EN low clears both flops without a clock, and en_sync clears the rest, so the header and the
    // search drop at once while the release still comes from a clock edge.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    assign hdr_en = en_sync;

    // Sequence the search
    // Each bit takes two cycles. In SETTLE the trial bit drives the DAC for a whole cycle,
    // in COMPARE cmp_en clocks the comparator for the whole cycle and dec is taken at its last edge.
    // The top bit needs no SETTLE cycle, because its trial code is the mid code held through the wait.
    always_ff @(posedge clk or negedge en_sync) begin
        if (!en_sync) begin
            state    <= WAIT;
            count    <= '0;
            bit_mask <= '0;
            trim     <= '0;
            half     <= 1'b0;
            cal_done <= 1'b0;
            cmp_en   <= 1'b0;
        end else begin
            case (state)
                // Hold mid code with HALF during the wait, so the DAC is balanced and the output
                // shows the offset before trim.
                WAIT: begin
                    trim <= 6'b100000;
                    half <= 1'b1;
                    if (count == 4'(SETTLE_CYCLES - 1)) begin
                        state    <= COMPARE;
                        cmp_en   <= 1'b1;
                        count    <= '0;
                        bit_mask <= 6'b100000;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SETTLE: begin
                    state  <= COMPARE;
                    cmp_en <= 1'b1;
                end

                COMPARE: begin
                    cmp_en <= 1'b0;

                    // Drop the trial bit when OUTP - OUTN is already negative
                    if (!dec)
                        trim <= (trim & ~bit_mask) | (bit_mask >> 1);
                    else
                        trim <= trim | (bit_mask >> 1);
                    bit_mask <= bit_mask >> 1;

                    if (bit_mask[0]) begin
                        state    <= DONE;
                        half     <= 1'b0;
                        cal_done <= 1'b1;
                    end else begin
                        state <= SETTLE;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
