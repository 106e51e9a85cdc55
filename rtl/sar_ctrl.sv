// Ten-state successive-approximation controller of pegsar with serial MSB-first output.
`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,      // asynchronous, active low
    input  logic       en,         // looked at in state 0 only
    input  logic       cmp,        // 1 keeps the bit under trial
    output logic       sample,     // high while tracking
    output logic [7:0] dac,
    output logic       sdo,
    output logic       sdo_frame,
    output logic [7:0] data,
    output logic       eoc
);

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] HOLD = 4'd1;
    localparam logic [3:0] LSB_STATE = 4'd8;
    localparam logic [3:0] DONE = 4'd9;
    localparam logic [7:0] MSB_TRIAL = 8'b1000_0000;

    logic [3:0] state;
    logic [7:0] trial;             // one-hot, the bit under trial
    logic [7:0] decided;

    assign decided = cmp ? dac : (dac & ~trial);

    // A conversion that has started always runs to DONE, so en only holds IDLE.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            trial     <= MSB_TRIAL;
            sample    <= 1'b1;
            dac       <= MSB_TRIAL;
            sdo       <= 1'b0;
            sdo_frame <= 1'b0;
            data      <= 8'd0;
            eoc       <= 1'b0;
        end else begin
            eoc <= 1'b0;

            case (state)
                IDLE: begin
                    sdo       <= 1'b0;
                    sdo_frame <= 1'b0;
                    if (en) begin
                        state  <= HOLD;
                        sample <= 1'b0;
                    end
                end

                DONE: begin
                    state     <= IDLE;
                    sdo       <= 1'b0;
                    sdo_frame <= 1'b0;
                end

                // HOLD and states 2 to 8 each take one decision
                default: begin
                    state     <= state + 4'd1;
                    sdo       <= cmp;
                    sdo_frame <= 1'b1;
                    trial     <= trial >> 1;
                    dac       <= decided | (trial >> 1);

                    if (state == LSB_STATE) begin
                        data   <= decided;
                        eoc    <= 1'b1;
                        sample <= 1'b1;
                        trial  <= MSB_TRIAL;
                        dac    <= MSB_TRIAL;
                    end
                end
            endcase
        end
    end

endmodule
