// Self-checking testbench of the pegsar model at its nominal parameters.
`timescale 1ns / 1ps

module pegsar_tb;

    // NOMINAL TRANSFER
    localparam real R1 = 20.0e3;                   // Ohm, signal V-to-I
    localparam real R2 = 0.995 * R1;               // Ohm, reference V-to-I
    localparam real VREF = 1.0;                    // V
    localparam real UNITS = 256.0;                 // reference current in DAC units
    localparam real PEDESTAL = 64.0;               // units
    localparam real LSB = VREF * R1 / R2 / UNITS;  // V

    localparam real RAMP_START = 0.24;             // V, below code 0's upper edge
    localparam real RAMP_STOP = 1.27;              // V, above code 255's lower edge
    localparam real RAMP_STEP = LSB / 73.0;        // V a clock, so the samples walk across each code

    function automatic integer expected_code(input real held);
        real balance;
        balance = (held / R1) / (VREF / R2 / UNITS) - PEDESTAL;
        if (balance < 0.0) return 0;
        if (balance >= 255.0) return 255;
        return $rtoi($floor(balance));
    endfunction

    function automatic real centre(input integer code);
        return (PEDESTAL + code + 0.5) * LSB;
    endfunction

    // MODEL
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b0;
    real vin = 0.5;
    logic sdo, sdo_frame, eoc, sample, cmp;
    logic [7:0] data, dac;

    pegsar_model dut (.vin, .clk, .rst_n, .en, .sdo, .sdo_frame, .data, .eoc, .sample, .dac, .cmp);

    always #250 clk = ~clk;

    integer failures = 0;

    // Icarus 13 gives wrong answers for $isunknown of a concatenation, so each output is
    // tested on its own with the reduction idiom.
    function automatic logic unknown(input logic [7:0] value);
        return (^value) === 1'bx;
    endfunction

    task automatic fail(input string what);
        $display("FAIL at %0d ns: %s", $time, what);
        failures++;
    endtask

    // RAMP
    logic ramping = 1'b0;

    always @(negedge clk)
        if (ramping) vin = vin + RAMP_STEP;

    // HELD LEVEL
    real held = 0.0;
    integer samples = 0;
    integer clocks_held = 0;

    always @(negedge sample) begin
        held = vin;
        samples++;
        clocks_held = 0;
    end

    // FRAME, CODE AND EOC
    logic [7:0] shifted = 8'd0;
    logic [7:0] previous_data = 8'd0;
    logic previous_eoc = 1'b0;
    logic seen [0:255];
    integer bits = 0;
    integer conversions = 0;

    always @(posedge clk) begin
        #1;
        clocks_held++;
        if (unknown(sdo) || unknown(sdo_frame) || unknown(data) || unknown(eoc) || unknown(sample)
                || unknown(dac) || unknown(cmp))
            fail($sformatf("unknown output: sdo %b frame %b data %b eoc %b sample %b dac %b cmp %b",
                           sdo, sdo_frame, data, eoc, sample, dac, cmp));

        if (sdo_frame) begin
            shifted = {shifted[6:0], sdo};
            bits++;
        end

        if (eoc) begin
            conversions++;
            if (previous_eoc)
                fail("eoc high for more than one clock");
            if (conversions != samples)
                fail($sformatf("eoc number %0d after %0d samples", conversions, samples));
            if (clocks_held != 9)
                fail($sformatf("eoc %0d clocks after the sample fell", clocks_held - 1));
            if (bits != 8 || shifted !== data)
                fail($sformatf("serial %b (%0d bits) against data %b", shifted, bits, data));
            if (data !== expected_code(held))
                fail($sformatf("code %0d for %0.6f V, expected %0d", data, held, expected_code(held)));
            if (!unknown(data))
                seen[data] = 1'b1;
            bits = 0;
        end else if (data !== previous_data) begin
            fail($sformatf("data changed from %0d to %0d without eoc", previous_data, data));
        end

        previous_data = data;
        previous_eoc = eoc;
    end

    // STEPS
    task automatic convert_at(input integer code);
        vin = centre(code);
        @(posedge eoc);
        #1;
        if (data !== code)
            fail($sformatf("code centre %0d (%0.6f V) converted to %0d", code, centre(code), data));
        @(negedge eoc);
    endtask

    task automatic expect_idle(input integer clocks);
        integer counted;
        counted = conversions;
        repeat (clocks) begin
            @(posedge clk);
            #1;
            if (dut.controller.state !== 4'd0 || sample !== 1'b1 || eoc !== 1'b0)
                fail($sformatf("left state 0 with en low: state %0d sample %b eoc %b",
                               dut.controller.state, sample, eoc));
        end
        if (conversions != counted)
            fail($sformatf("%0d conversions with en low", conversions - counted));
    endtask

    integer code;
    integer interrupted;

    initial begin
        for (code = 0; code < 256; code++) seen[code] = 1'b0;
        #10 rst_n = 1'b0;
        #100 rst_n = 1'b1;

        // ramp over the range and past both ends
        vin = RAMP_START;
        en = 1'b1;
        ramping = 1'b1;
        while (vin < RAMP_STOP) @(posedge clk);
        ramping = 1'b0;
        @(negedge eoc);
        for (code = 0; code < 256; code++)
            if (!seen[code]) fail($sformatf("code %0d missing from the ramp", code));

        // designed code centres
        convert_at(3);
        for (code = 17; code < 255; code = code + 17) convert_at(code);
        convert_at(252);

        // en low in state 0
        #1 en = 1'b0;
        vin = centre(99);
        expect_idle(40);

        // the first code after en rises is a new sample
        vin = centre(200);
        en = 1'b1;
        @(posedge eoc);
        #1;
        if (data !== 8'd200)
            fail($sformatf("first code after en rose is %0d, expected 200", data));

        // en falling inside a conversion lets it finish
        @(negedge eoc);
        vin = centre(77);
        @(negedge sample);
        repeat (3) @(posedge clk);
        #1 en = 1'b0;
        interrupted = -1;
        repeat (10) begin
            @(posedge clk);
            #1;
            if (eoc) interrupted = data;
        end
        if (interrupted != 77)
            fail($sformatf("conversion with en falling in state 3 gave %0d, expected 77", interrupted));
        expect_idle(30);

        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #20_000_000;
        fail("time-out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
