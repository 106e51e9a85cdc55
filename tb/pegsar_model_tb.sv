// Converts a list of input levels on the real-number model, one conversion each, and writes the codes.
`timescale 1ns / 1ps

module pegsar_model_tb;

    real vin = 0.0;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic sdo, sdo_frame, eoc, sample, cmp;
    logic [7:0] data, dac;

    pegsar_model dut (.vin, .clk, .rst_n, .en, .sdo, .sdo_frame, .data, .eoc, .sample, .dac, .cmp);

    always #250 clk = ~clk;

    // INPUT LEVELS
    string inputs_path, codes_path;
    integer inputs_file, codes_file;
    real levels [$];
    real level;
    integer next_level = 0;
    integer converted = 0;
    integer clipped = 0;

    // A level is clipped when its balance lies outside the DAC's range, trip point included.
    function automatic logic outside(input real volts);
        real balance, top;
        balance = ((dut.vi_slope * volts + dut.vi_intercept) - dut.trip / dut.r_sum) / dut.unit - dut.pedestal;
        top = dut.w[0];
        for (int k = 0; k < 8; k++) top += dut.w[k];
        return balance < 0.0 || balance >= top;
    endfunction

    initial begin
        if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("codes=%s", codes_path)) begin
            $display("error: +inputs=FILE and +codes=FILE are needed");
            $finish;
        end
        inputs_file = $fopen(inputs_path, "r");
        if (inputs_file == 0) begin
            $display("error: cannot read %s", inputs_path);
            $finish;
        end
        while ($fscanf(inputs_file, "%f\n", level) == 1) levels.push_back(level);
        $fclose(inputs_file);
        if (levels.size() == 0) begin
            $display("error: no level in %s", inputs_path);
            $finish;
        end
        codes_file = $fopen(codes_path, "w");
        vin = levels[0];
        next_level = 1;

        #1000 rst_n = 1'b1;
        #500 en = 1'b1;
    end

    // The model holds vin at sample's fall, so the next level goes in as sample rises.
    always @(posedge sample) if (rst_n && en && next_level < levels.size()) begin
        vin = levels[next_level];
        next_level++;
    end

    // CODES
    always @(negedge clk) if (eoc) begin
        if (outside(levels[converted])) clipped++;
        $fdisplay(codes_file, "%0d", data);
        converted++;
        if (converted == levels.size()) begin
            $fclose(codes_file);
            $display("conversions = %0d", converted);
            $display("clipped = %0d", clipped);
            $finish;
        end
    end

endmodule
