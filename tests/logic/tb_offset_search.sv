// Offset search testbench

`timescale 1ns/1ps

module tb_offset_search;

    localparam real PERIOD = 5.0;
    localparam int WAIT_CYCLES = 9;
    localparam int DONE_EDGE = WAIT_CYCLES + 13;
    localparam real DONE_NS = 107.5;
    localparam int SPAN_EIGHTHS = 252;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       dec = 1'b0;
    logic [5:0] trim;
    logic       half;
    logic       cal_done;
    logic       cmp_en;
    logic       hdr_en;

    int  failures = 0;
    int  compares = 0;
    int  offset_eighths = 0;
    real last_dac_change = 0.0;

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

    always #(PERIOD / 2) clk = ~clk;

    // Output difference in eighths of an LSB
    // A higher code lowers OUTP - OUTN, and HALF raises it by half an LSB.
    function automatic int difference(int offset, logic [5:0] code, logic half_unit);
        return offset - 8 * int'(code) + SPAN_EIGHTHS + (half_unit ? 4 : 0);
    endfunction

    function automatic int expected_code(int offset);
        int code = 0;
        for (int b = 5; b >= 0; b--) begin
            if (difference(offset, 6'(code | (1 << b)), 1'b1) > 0)
                code = code | (1 << b);
        end
        return code;
    endfunction

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // Track DAC input changes
    always @(trim or half) last_dac_change = $realtime;

    // Comparator model
    // After CAL_DONE the decision toggles every cycle, so a search that still listens to dec will move.
    always @(negedge clk) begin
        if (cmp_en === 1'b1) begin
            compares++;
            if ($realtime - last_dac_change < PERIOD)
                fail($sformatf("comparator fired %0.3f ns after the DAC changed", $realtime - last_dac_change));
            if (half !== 1'b1)
                fail("comparator fired with HALF off");
            dec <= difference(offset_eighths, trim, half) > 0;
        end else if (cal_done === 1'b1) begin
            dec <= ~dec;
        end
    end

    // Check outputs cleared
    task automatic check_cleared(string when);
        if (trim !== 6'd0 || half !== 1'b0 || cal_done !== 1'b0 || cmp_en !== 1'b0 || hdr_en !== 1'b0)
            fail($sformatf("outputs not cleared %s: trim %b half %b cal_done %b cmp_en %b hdr_en %b",
                           when, trim, half, cal_done, cmp_en, hdr_en));
    endtask

    // Follow one search from EN rising to CAL_DONE
    task automatic follow(int offset, real start);
        int edges = 0;
        int code;
        int residual;

        while (edges < DONE_EDGE + 4 && cal_done !== 1'b1) begin
            @(posedge clk);
            edges++;
            #0.1;
            if (edges == 1 && hdr_en !== 1'b0)
                fail("hdr_en high after one edge");
            if (edges >= 2 && hdr_en !== 1'b1)
                fail($sformatf("hdr_en low at edge %0d", edges));
            if (edges <= 2 && (trim !== 6'd0 || half !== 1'b0 || cmp_en !== 1'b0))
                fail($sformatf("trim driven before the header closed, edge %0d", edges));
            if (edges >= 3 && edges <= WAIT_CYCLES + 1 && (trim !== 6'b100000 || half !== 1'b1 || cmp_en !== 1'b0))
                fail($sformatf("not at mid code with HALF during the settle wait, edge %0d", edges));
            if (edges == WAIT_CYCLES + 2 && (trim !== 6'b100000 || cmp_en !== 1'b1))
                fail("top bit not compared at mid code straight after the wait");
            if (edges >= WAIT_CYCLES + 2 && edges < DONE_EDGE && half !== 1'b1)
                fail($sformatf("HALF off during the search, edge %0d", edges));
        end

        if (edges != DONE_EDGE)
            fail($sformatf("CAL_DONE after %0d edges, expected %0d", edges, DONE_EDGE));
        if ($realtime - 0.1 - start > DONE_NS + PERIOD / 2)
            fail($sformatf("CAL_DONE %0.3f ns after EN", $realtime - 0.1 - start));
        if (compares != 6)
            fail($sformatf("%0d comparisons, expected 6", compares));
        if (half !== 1'b0 || cmp_en !== 1'b0)
            fail("HALF or cmp_en still on after CAL_DONE");

        code = int'(trim);
        residual = difference(offset, trim, 1'b0);
        if (code != expected_code(offset))
            fail($sformatf("offset %0d/8 LSB: code %0d, expected %0d", offset, code, expected_code(offset)));
        if (!((residual >= -4 && residual <= 4) || (code == 63 && residual > 4) || (code == 0 && residual < -4)))
            fail($sformatf("offset %0d/8 LSB: residual %0d/8 LSB at code %0d", offset, residual, code));
    endtask

    // Raise EN a given time after an edge
    task automatic search(int offset, real phase);
        offset_eighths = offset;
        compares = 0;
        @(posedge clk);
        #(phase);
        en = 1'b1;
        follow(offset, $realtime);
    endtask

    // Hold the code, then drop EN
    task automatic hold_and_release(int cycles);
        logic [5:0] code = trim;

        repeat (cycles) begin
            @(posedge clk);
            #0.1;
            if (trim !== code || cal_done !== 1'b1 || cmp_en !== 1'b0 || half !== 1'b0)
                fail("code or flags moved after CAL_DONE");
        end
        #1.3;
        en = 1'b0;
        #0.001;
        check_cleared("1 ps after EN fell");
        #(3 * PERIOD);
    endtask

    initial begin
        real phases[5];
        real width;
        phases[0] = 0.3;
        phases[1] = 1.1;
        phases[2] = 2.4;
        phases[3] = 2.6;
        phases[4] = 4.8;

        #(2 * PERIOD);
        check_cleared("with EN low");

        // Sweep offsets across and past the span
        $display("offset sweep, -300/8 to +300/8 LSB in steps of 1/8 LSB");
        for (int offset = -300; offset <= 300; offset++) begin
            search(offset, phases[(offset + 300) % 5]);
            hold_and_release(2);
        end
        $display("  failures so far = %0d", failures);

        // Measure CAL_DONE with EN half a cycle before an edge
        $display("CAL_DONE timing");
        begin
            real start;
            @(posedge clk);
            #(PERIOD / 2);
            offset_eighths = 37;
            en = 1'b1;
            start = $realtime;
            @(posedge cal_done);
            $display("  CAL_DONE %0.2f ns after EN", $realtime - start);
            if ($realtime - start > DONE_NS + 0.01 || $realtime - start < DONE_NS - 0.01)
                fail($sformatf("CAL_DONE %0.2f ns after EN, expected %0.1f ns", $realtime - start, DONE_NS));
            hold_and_release(20);
        end

        // Glitch EN low for under 5 ns at every step of the search
        $display("EN glitch restarts");
        for (int edge_count = 1; edge_count <= 30; edge_count++) begin
            width = (edge_count % 3 == 0) ? 0.2 : ((edge_count % 3 == 1) ? 1.7 : 4.3);
            offset_eighths = 100 - 7 * edge_count;
            @(posedge clk);
            #0.7;
            en = 1'b1;
            repeat (edge_count) @(posedge clk);
            #0.4;
            en = 1'b0;
            #0.001;
            check_cleared($sformatf("on a %0.1f ns glitch after %0d edges", width, edge_count));
            #(width - 0.001);
            compares = 0;
            en = 1'b1;
            follow(offset_eighths, $realtime);
            hold_and_release(1);
        end
        $display("  failures so far = %0d", failures);

        // Drop EN mid-search
        $display("EN low mid-search");
        for (int edge_count = WAIT_CYCLES + 2; edge_count <= DONE_EDGE; edge_count++) begin
            @(posedge clk);
            #0.5;
            en = 1'b1;
            repeat (edge_count) @(posedge clk);
            #(edge_count % 2 == 0 ? 0.05 : 3.1);
            en = 1'b0;
            #0.001;
            check_cleared($sformatf("when EN fell after %0d edges", edge_count));
            #(2 * PERIOD);
            check_cleared("while EN stays low");
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
