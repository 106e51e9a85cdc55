// Self-checking testbench of sar_ctrl with a truncating comparator stand-in.
`timescale 1ns / 1ps

module sar_ctrl_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic cmp = 1'b0;
    logic sample, sdo, sdo_frame, eoc;
    logic [7:0] dac, data;

    real level = 0.5;              // input in LSB above the bottom of the range
    real held;
    integer failures = 0;
    integer conversions = 0;
    integer unknown = 0;

    sar_ctrl dut (.clk, .rst_n, .en, .cmp, .sample, .dac, .sdo, .sdo_frame, .data, .eoc);

    always #250 clk = ~clk;

    // HOLD AND COMPARE
    always @(negedge sample) held = level;
    always @(negedge clk) cmp <= (held > $itor(dac));

    // SERIAL STREAM AND CODE
    logic [7:0] shifted;
    integer bits = 0;
    always @(posedge clk) begin
        #1;
        if (sdo_frame) begin
            shifted = {shifted[6:0], sdo};
            bits = bits + 1;
        end
        if (eoc) begin
            conversions = conversions + 1;
            if (data !== $rtoi(held)) begin
                $display("FAIL code %0d for %0.2f LSB", data, held);
                failures = failures + 1;
            end
            if (bits != 8 || shifted !== data) begin
                $display("FAIL serial %b (%0d bits) against %b", shifted, bits, data);
                failures = failures + 1;
            end
            bits = 0;
        end
        if ((^{sample, dac, sdo, sdo_frame, data, eoc}) === 1'bx) begin
            unknown = unknown + 1;
            $display("X at %t: %b %b %b %b %b %b", $time, sample, dac, sdo, sdo_frame, data, eoc);
        end
    end

    task automatic convert_at(input real lsb_above);
        level = lsb_above;
        @(posedge eoc);
        @(negedge eoc);
    endtask

    integer code;
    integer previous;
    initial begin
        #10 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        if ((^{sample, dac, sdo, sdo_frame, data, eoc}) === 1'bx || sample !== 1'b1 || eoc !== 1'b0) begin
            $display("FAIL outputs after reset");
            failures = failures + 1;
        end
        en = 1'b1;

        // every code with differing low bits, and both ends
        for (code = 0; code < 256; code = code + 17) convert_at(code + 0.5);
        convert_at(1.5);
        convert_at(254.5);
        convert_at(255.9);

        // en low in state 0: no conversion, sample stays high
        @(posedge eoc);
        #2 en = 1'b0;
        previous = conversions;
        level = 99.5;
        repeat (40) @(posedge clk);
        if (conversions != previous || sample !== 1'b1) begin
            $display("FAIL converted or held while en was low");
            failures = failures + 1;
        end

        // the first code after en rises is a new sample
        level = 200.5;
        en = 1'b1;
        @(negedge eoc);
        if (data !== 8'd200) begin
            $display("FAIL first code after en rose is %0d", data);
            failures = failures + 1;
        end

        // en falling inside a conversion lets it finish
        @(negedge sample);
        level = 77.5;
        @(posedge clk);
        @(posedge clk);
        en = 1'b0;
        @(posedge eoc);
        #1;
        if (data !== 8'd77) begin
            $display("FAIL interrupted conversion gave %0d", data);
            failures = failures + 1;
        end
        repeat (30) @(posedge clk);
        if (sample !== 1'b1 || eoc !== 1'b0) begin
            $display("FAIL not waiting in state 0");
            failures = failures + 1;
        end

        if (unknown != 0) begin
            $display("FAIL %0d clocks with unknown outputs", unknown);
            failures = failures + 1;
        end
        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #2000000 $display("FAIL time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
