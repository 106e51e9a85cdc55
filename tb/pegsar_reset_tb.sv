// Reset test of the pegsar model that counts unknown outputs from reset on.
`timescale 1ns / 1ps

module pegsar_reset_tb;

    localparam integer PERIOD = 500;               // ns, 2 MHz
    localparam integer STEP = 25;                  // ns between sampled points

    logic clk = 1'b0;
    logic rst_n;
    logic [1:0] en;                                // one model with en low, one with en high
    real vin = 0.3;

    always #(PERIOD / 2) clk = ~clk;

    always @(negedge clk) vin = vin < 1.2 ? vin + 0.01 : 0.3;

    // MODELS
    logic [1:0] sdo, sdo_frame, eoc, sample, cmp;
    logic [7:0] data [0:1];
    logic [7:0] dac [0:1];

    for (genvar index = 0; index < 2; index++) begin : model
        pegsar_model dut (.vin, .clk, .rst_n, .en(en[index]), .sdo(sdo[index]), .sdo_frame(sdo_frame[index]),
                          .data(data[index]), .eoc(eoc[index]), .sample(sample[index]), .dac(dac[index]),
                          .cmp(cmp[index]));
    end

    // SAMPLED POINTS
    // Icarus 13 gives wrong answers for $isunknown of a concatenation, so each output is
    // tested on its own with the reduction idiom.
    function automatic logic unknown(input logic [7:0] value);
        return (^value) === 1'bx;
    endfunction

    integer unknown_outputs = 0;
    integer conversions [0:1] = '{0, 0};

    task automatic count(input integer index, input string name, input logic [7:0] value);
        if (unknown(value)) begin
            if (unknown_outputs < 20) $display("unknown %s of model %0d at %0d ns: %b", name, index, $time, value);
            unknown_outputs++;
        end
    endtask

    always @(posedge eoc[0]) conversions[0]++;
    always @(posedge eoc[1]) conversions[1]++;

    // A point every 25 ns from 1 ns after the reset is asserted, so one falls 1 ns after every clock edge
    initial begin
        #1;
        forever begin
            for (int index = 0; index < 2; index++) begin
                count(index, "sdo", sdo[index]);
                count(index, "sdo_frame", sdo_frame[index]);
                count(index, "data", data[index]);
                count(index, "eoc", eoc[index]);
                count(index, "sample", sample[index]);
                count(index, "dac", dac[index]);
                count(index, "cmp", cmp[index]);
            end
            #STEP;
        end
    end

    // RESET SEQUENCE
    initial begin
        rst_n = 1'b0;
        en = 2'b10;
        #(10 * PERIOD + 120) rst_n = 1'b1;

        // released off a clock edge, then en rises on the idle model
        #(40 * PERIOD);
        en = 2'b11;
        #(30 * PERIOD);

        // asserted again inside a conversion, between clock edges
        @(negedge sample[1]);
        #(3 * PERIOD + 70) rst_n = 1'b0;
        #(3 * PERIOD) rst_n = 1'b1;
        #(30 * PERIOD);

        $display("conversions = %0d %0d", conversions[0], conversions[1]);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
