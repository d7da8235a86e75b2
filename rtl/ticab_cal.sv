// TICAB offset calibration controller
`timescale 1ns/1ps

module ticab_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       pd,
    input  logic       cal_req,
    input  logic       trim_load,
    input  logic [5:0] trim_in,
    output logic [5:0] trim,
    output logic       cal,
    output logic       comp_off,
    output logic       search,
    output logic       strobe,
    output logic       power_down,
    output logic       cal_done
);

    typedef enum logic [2:0] {WAIT, SEARCH, SETTLE, DONE, LEAVE, OFF} phase_t;

    // Cycle positions within one bit
    localparam logic [4:0] OPEN   = 5'd9;
    localparam logic [4:0] DECIDE = 5'd10;
    localparam logic [4:0] LAST   = 5'd15;

    localparam logic [4:0] WAIT_LAST = 5'd31;

    phase_t     phase;
    logic [4:0] count;
    logic [2:0] bit_index;
    logic [4:0] next_count;
    logic       cal_held;
    logic       loaded;

    logic [1:0] release_sync;
    logic [1:0] pd_sync;
    logic [2:0] request_sync;
    logic [2:0] load_sync;
    logic       run;
    logic       clock_gated;
    logic       down;
    logic       request;
    logic       load;

    assign next_count = count + 5'd1;

    // Synchronise the release of rst_n and pd on the free clock
    // Reset and power-down both leave through two stages, so the sequence after them is the same.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_sync <= '0;
            pd_sync      <= '0;
            power_down   <= 1'b0;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            pd_sync      <= {pd_sync[0], pd};

            // Raise power_down a cycle after the clock stops, and drop it with the synchronised pd,
            // a cycle before the clock runs again
            power_down <= phase == OFF && pd_sync[1] && pd_sync[0];
        end
    end

    assign down = pd_sync[1];

    // Gate the clock in reset and in power-down
    assign run = release_sync[1] && !(phase == OFF && down);

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GCLK (clock_gated),
        .GATE (run),
        .CLK  (clk)
    );

    // Synchronise the requests and take their rising edges
    always_ff @(posedge clock_gated or negedge rst_n) begin
        if (!rst_n) begin
            request_sync <= '0;
            load_sync    <= '0;
        end else begin
            request_sync <= {request_sync[1:0], cal_req};
            load_sync    <= {load_sync[1:0], trim_load};
        end
    end

    assign request = request_sync[1] && !request_sync[2];
    assign load    = load_sync[1] && !load_sync[2];

    // Keep cal high while comp_off is high, also through the asynchronous reset
    assign cal = cal_held || comp_off;

    always_ff @(posedge clock_gated or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= WAIT;
            count     <= '0;
            bit_index <= 3'd5;
            trim      <= 6'd32;
            loaded    <= 1'b0;
            cal_held  <= 1'b0;
            comp_off  <= 1'b0;
            search    <= 1'b0;
            strobe    <= 1'b0;
            cal_done  <= 1'b0;
        end else begin
            case (phase)
                // Wait for bias and buffer
                WAIT: begin
                    count <= next_count;
                    if (down) begin
                        phase <= OFF;
                    end else begin
                        if (load) begin
                            trim   <= trim_in;
                            loaded <= 1'b1;
                        end
                        if (count == WAIT_LAST) begin
                            count <= '0;
                            if (loaded || load) begin
                                phase <= SETTLE;
                            end else begin
                                phase    <= SEARCH;
                                cal_held <= 1'b1;
                                search   <= 1'b1;
                            end
                        end
                    end
                end

                // Try one bit, MSB first
                SEARCH: begin
                    count    <= next_count;
                    cal_held <= next_count >= OPEN;
                    comp_off <= next_count >= DECIDE;

                    // The sense latch regenerates over the last decide cycle and holds through the sampling edge
                    strobe   <= next_count == LAST || count == LAST;
                    if (down || load) begin
                        // Leave through one reconnect cycle, so comp_off falls while cal is still high
                        phase    <= SETTLE;
                        count    <= '0;
                        cal_held <= 1'b1;
                        comp_off <= 1'b0;
                        strobe   <= 1'b0;
                        if (down)
                            phase <= LEAVE;
                        else
                            trim <= trim_in;
                    end else if (count == LAST) begin
                        trim[bit_index] <= cmp;
                        count           <= '0;
                        cal_held        <= 1'b1;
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
                    count    <= next_count;
                    cal_held <= 1'b0;
                    search   <= 1'b0;
                    strobe   <= 1'b0;
                    if (down) begin
                        phase <= OFF;
                    end else if (load) begin
                        trim  <= trim_in;
                        count <= '0;
                    end else if (count == LAST) begin
                        phase    <= DONE;
                        cal_done <= 1'b1;
                    end
                end

                // Hold the code until a request, a load, power-down or reset
                DONE: begin
                    if (down) begin
                        phase    <= OFF;
                        cal_done <= 1'b0;
                    end else if (load) begin
                        phase    <= SETTLE;
                        count    <= '0;
                        trim     <= trim_in;
                        cal_done <= 1'b0;
                    end else if (request) begin
                        phase     <= SEARCH;
                        count     <= '0;
                        bit_index <= 3'd5;
                        trim      <= 6'd32;
                        cal_held  <= 1'b1;
                        search    <= 1'b1;
                        cal_done  <= 1'b0;
                    end
                end

                // Reconnect cycle on the way to power-down
                LEAVE: begin
                    phase    <= OFF;
                    cal_held <= 1'b0;
                    search   <= 1'b0;
                end

                // Power-down: the clock stops here until pd falls, then the wait starts afresh from code 32.
                // The edge that leaves counts as the first cycle of the wait, as the first edge after reset does.
                default: begin
                    if (!down) begin
                        phase     <= WAIT;
                        count     <= 5'd1;
                        bit_index <= 3'd5;
                        trim      <= 6'd32;
                        loaded    <= 1'b0;
                    end
                end
            endcase
        end
    end

endmodule
