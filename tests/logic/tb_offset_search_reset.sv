// Offset search reset test

`timescale 1ns/1ps

module tb_offset_search_reset;

    localparam real PERIOD = 5.0;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       en;
    logic       dec;
    logic [5:0] trim;
    logic       half;
    logic       cal_done;
    logic       cmp_en;
    logic       hdr_en;

    int unknowns = 0;
    int samples = 0;

    offset_search dut (
        .clk      (clk),
        .en       (en),
        .dec      (dec),
        .trim     (trim),
        .half     (half),
        .cal_done (cal_done),
        .cmp_en   (cmp_en),
        .hdr_en   (hdr_en)
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // Comparator stays unknown until its first decision
    always @(negedge clk) if (cmp_en === 1'b1) dec <= trim < 6'd23;

    // Count unknown output bits
    task automatic sample(string when);
        logic [9:0] outputs = {hdr_en, cmp_en, cal_done, half, trim};

        samples++;
        for (int i = 0; i < 10; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknowns++;
                $display("unknown output bit %0d %s: %b", i, when, outputs);
            end
        end
    endtask

    initial begin
        // Power up with EN and dec unknown and no clock
        #1;
        en = 1'b0;
        #1;
        $display("EN low before the first clock edge");
        sample("with EN low and no clock");

        // Start the clock with EN still low
        clock_on = 1'b1;
        repeat (4) begin
            @(negedge clk);
            sample("with EN low");
        end

        // Run one search while dec is unknown up to the first comparison
        $display("search with dec unknown until the first comparison");
        en = 1'b1;
        repeat (40) begin
            @(negedge clk);
            sample("during the search");
        end

        // Drop EN between edges and check the clear
        $display("EN low after CAL_DONE");
        #1.2;
        en = 1'b0;
        #0.001;
        sample("1 ps after EN fell");
        repeat (3) begin
            @(negedge clk);
            sample("with EN low again");
        end

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
