// TICAB offset calibration controller
`timescale 1ns/1ps

module ticab_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       cal,
    output logic       comp_off,
    output logic       cal_done
);

    typedef enum logic [1:0] {WAIT, SEARCH, SETTLE, DONE} phase_t;

    // Cycle positions within one bit
    localparam logic [4:0] OPEN   = 5'd9;
    localparam logic [4:0] DECIDE = 5'd10;
    localparam logic [4:0] LAST   = 5'd15;

    localparam logic [4:0] WAIT_LAST = 5'd31;

    phase_t     phase;
    logic [4:0] count;
    logic [2:0] bit_index;
    logic [4:0] next_count;

    assign next_count = count + 5'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= WAIT;
            count     <= '0;
            bit_index <= 3'd5;
            trim      <= 6'd32;
            cal       <= 1'b0;
            comp_off  <= 1'b0;
            cal_done  <= 1'b0;
        end else begin
            case (phase)
                // Wait for bias and buffer
                WAIT: begin
                    count <= next_count;
                    if (count == WAIT_LAST) begin
                        phase <= SEARCH;
                        count <= '0;
                        cal   <= 1'b1;
                    end
                end

                // Try one bit, MSB first
                SEARCH: begin
                    count    <= next_count;
                    cal      <= next_count >= OPEN;
                    comp_off <= next_count >= DECIDE;
                    if (count == LAST) begin
                        trim[bit_index] <= cmp;
                        count           <= '0;
                        cal             <= 1'b1;
                        comp_off        <= 1'b0;
                        if (bit_index == 3'd0) begin
                            phase <= SETTLE;
                        end else begin
                            trim[bit_index - 3'd1] <= 1'b1;
                            bit_index              <= bit_index - 3'd1;
                        end
                    end
                end

                // Reconnect once, then close the loop
                SETTLE: begin
                    count <= next_count;
                    cal   <= 1'b0;
                    if (count == LAST) begin
                        phase    <= DONE;
                        cal_done <= 1'b1;
                    end
                end

                // Hold the code until reset
                default: ;
            endcase
        end
    end

endmodule
