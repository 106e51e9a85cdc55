// Real-number model of the pegsar analog part around its own controller.
`timescale 1ns / 1ps

module pegsar_model (
    input  real        vin,        // V
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    output logic       sdo,
    output logic       sdo_frame,
    output logic [7:0] data,
    output logic       eoc,
    output logic       sample,
    output logic [7:0] dac,
    output logic       cmp
);

    localparam integer GAUSS_SCALE = 1000000;  // $dist_normal returns integers

    // PARAMETERS
    real vi_slope = 1.0 / 20.0e3;              // A/V
    real vi_intercept = 0.0;                   // A
    real unit = 1.0 / (0.995 * 20.0e3) / 256.0;  // A
    real pedestal = 64.0;                      // units
    real w [0:7];                              // units
    real r_sum = 20.0e3;                       // Ohm
    real trip = 0.0;                           // V
    real noise = 0.0;                          // V rms
    real ktc = 0.0;                            // V rms
    integer seed = 1;

    task automatic read_real(input string name, inout real value);
        void'($value$plusargs({name, "=%g"}, value));
    endtask

    initial begin
        for (int k = 0; k < 8; k++) w[k] = 2.0 ** k;
        read_real("vi_slope", vi_slope);
        read_real("vi_intercept", vi_intercept);
        read_real("unit", unit);
        read_real("pedestal", pedestal);
        for (int k = 0; k < 8; k++) read_real($sformatf("w%0d", k), w[k]);
        read_real("r_sum", r_sum);
        read_real("trip", trip);
        read_real("noise", noise);
        read_real("ktc", ktc);
        void'($value$plusargs("seed=%d", seed));
    end

    function automatic real gauss();
        return $dist_normal(seed, 0, GAUSS_SCALE) / real'(GAUSS_SCALE);
    endfunction

    function automatic real dac_units(input logic [7:0] code);
        real units = pedestal;
        for (int k = 0; k < 8; k++)
            if (code[k]) units += w[k];
        return units;
    endfunction

    // TRACK AND HOLD
    real vheld = 0.0;

    always @(negedge sample) vheld = vin + ktc * gauss();

    // SUMMING NODE AND COMPARATOR
    real i_sig, i_dac, difference;

    // The latch holds one of its two levels before its first strobe, and the controller reads
    // cmp only from HOLD on, so 0 stands in for that level rather than X.
    initial cmp = 1'b0;

    always @(negedge clk) begin
        i_sig = vi_slope * vheld + vi_intercept;
        i_dac = unit * dac_units(dac);
        difference = (i_sig - i_dac) * r_sum;
        if ((^dac) === 1'bx)
            cmp <= 1'bx;
        else
            cmp <= difference - trip + noise * gauss() > 0.0;
    end

    // CONTROLLER
    sar_ctrl controller (.clk, .rst_n, .en, .cmp, .sample, .dac, .sdo, .sdo_frame, .data, .eoc);

endmodule
