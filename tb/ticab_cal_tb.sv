// ticab_cal self-checking testbench
`timescale 1ns/1ps

module ticab_cal_tb;

    localparam real PERIOD_NS = 1000.0;

    // Sequence of the calibration table, in clock edges after release
    localparam int WAIT_CYCLES   = 32;
    localparam int BIT_CYCLES    = 16;
    localparam int BITS          = 6;
    localparam int SEARCH_END    = WAIT_CYCLES + BITS * BIT_CYCLES;
    localparam int SETTLE_CYCLES = 16;
    localparam int DONE_EDGE     = SEARCH_END + SETTLE_CYCLES;
    localparam int HOLD_CYCLES   = 24;

    localparam int SHOWN_FAILURES = 40;

    // Positions within one bit
    localparam int RECONNECT = 0;
    localparam int OPEN      = 9;
    localparam int DECIDE    = 10;

    typedef struct packed {
        logic [5:0] trim;
        logic       cal;
        logic       comp_off;
        logic       cal_done;
    } outputs_t;

    localparam outputs_t RESET_VALUES = {6'd32, 1'b0, 1'b0, 1'b0};

    // Trim step of the buffer model, in mV
    localparam real STEP_MV = 0.5;

    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic [5:0] trim;
    logic       cal;
    logic       comp_off;
    logic       cal_done;

    // Codes whose lower step edge is tried from both sides
    int  edge_codes[6];

    real offset_mv;
    int  failures;
    int  checks;

    ticab_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp      (cmp),
        .trim     (trim),
        .cal      (cal),
        .comp_off (comp_off),
        .cal_done (cal_done)
    );

    initial clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    // Buffer model: the code lowers the offset by one step a code about 32,
    // and the half-step unit adds half a step while cal is high
    function automatic real effective_offset(input real offset, input int code, input logic half_step);
        return offset - STEP_MV * (code - 32) + (half_step ? STEP_MV / 2.0 : 0.0);
    endfunction

    always_comb begin
        if ($isunknown(trim) || $isunknown(cal))
            cmp = 1'bx;
        else
            cmp = cal && (effective_offset(offset_mv, int'(trim), cal) > 0.0);
    end

    // Largest code whose effective offset is positive, by exhaustive search
    function automatic int best_code(input real offset);
        for (int code = 63; code >= 0; code--)
            if (effective_offset(offset, code, 1'b1) > 0.0)
                return code;
        return 0;
    endfunction

    // Expected outputs after a given number of edges since release
    function automatic outputs_t expected(input int edges, input real offset);
        outputs_t result;
        logic [5:0] code;
        int bit_index;
        int position;

        result = RESET_VALUES;
        if (edges >= WAIT_CYCLES) begin
            // Bits decided so far, each from its trial code
            code = 6'd0;
            bit_index = 5;
            for (int edge_end = WAIT_CYCLES + BIT_CYCLES; edge_end <= edges && bit_index >= 0;
                 edge_end += BIT_CYCLES) begin
                code[bit_index] = 1'b1;
                code[bit_index] = effective_offset(offset, int'(code), 1'b1) > 0.0;
                bit_index--;
            end

            result.trim = code;
            if (edges < SEARCH_END) begin
                position = (edges - WAIT_CYCLES) % BIT_CYCLES;
                result.trim = code | (6'd1 << bit_index);
                result.cal = position == RECONNECT || position >= OPEN;
                result.comp_off = position >= DECIDE;
            end else begin
                result.cal = edges == SEARCH_END;
                result.cal_done = edges >= DONE_EDGE;
            end
        end
        return result;
    endfunction

    // Count one check, reporting a mismatch
    task automatic check(input string what, input logic ok);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            if (failures <= SHOWN_FAILURES)
                $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // Every output known, each on its own
    task automatic check_known(input string where);
        check($sformatf("%s: trim unknown (%b)", where, trim), !$isunknown(trim));
        check($sformatf("%s: cal unknown (%b)", where, cal), !$isunknown(cal));
        check($sformatf("%s: comp_off unknown (%b)", where, comp_off), !$isunknown(comp_off));
        check($sformatf("%s: cal_done unknown (%b)", where, cal_done), !$isunknown(cal_done));
    endtask

    task automatic check_outputs(input string where, input outputs_t want);
        check_known(where);
        check($sformatf("%s: trim %0d, expected %0d", where, trim, want.trim), trim === want.trim);
        check($sformatf("%s: cal %b, expected %b", where, cal, want.cal), cal === want.cal);
        check($sformatf("%s: comp_off %b, expected %b", where, comp_off, want.comp_off),
              comp_off === want.comp_off);
        check($sformatf("%s: cal_done %b, expected %b", where, cal_done, want.cal_done),
              cal_done === want.cal_done);
    endtask

    task automatic check_reset_values(input string where);
        check_outputs(where, RESET_VALUES);
    endtask

    // Assert rst_n between edges and hold it for three cycles
    task automatic apply_reset(input string where);
        rst_n = 1'b0;
        #1;
        check_reset_values($sformatf("%s, 1 ns after rst_n fell", where));
        repeat (3) begin
            @(posedge clk);
            #(PERIOD_NS / 4);
            check_reset_values($sformatf("%s, rst_n held low", where));
        end
    endtask

    // Release rst_n, then check every cycle; stop early with a reset after edge reset_edge
    task automatic run_sequence(input real offset, input int code, input int reset_edge, input string phase);
        string where;
        int last_edge;

        offset_mv = offset;
        @(negedge clk);
        #(PERIOD_NS / 10);
        rst_n = 1'b1;
        #(PERIOD_NS / 10);
        last_edge = reset_edge >= 0 ? reset_edge : DONE_EDGE + HOLD_CYCLES;

        for (int edges = 0; edges <= last_edge; edges++) begin
            if (edges > 0) begin
                @(posedge clk);
                #(PERIOD_NS / 4);
            end
            where = $sformatf("offset %.4f mV, edge %0d", offset, edges);
            check_outputs(where, expected(edges, offset));
        end

        if (reset_edge >= 0) begin
            #(PERIOD_NS / 8);
            apply_reset($sformatf("reset in %s (edge %0d)", phase, reset_edge));
        end else begin
            check($sformatf("offset %.4f mV: code %0d, expected %0d", offset, trim, code), trim === 6'(code));
            check($sformatf("offset %.4f mV: model's best code %0d, expected %0d", offset, best_code(offset), code),
                  best_code(offset) == code);
            #(PERIOD_NS / 8);
            apply_reset($sformatf("reset after offset %.4f mV", offset));
        end
    endtask

    // Interrupt a calibration toward code 45, then calibrate afresh toward code 18, which differs in every bit
    task automatic reset_then_calibrate(input int reset_edge, input string phase);
        run_sequence(offset_for(45), 45, reset_edge, phase);
        run_sequence(offset_for(18), 18, -1, "");
    endtask

    // Offset that the search must turn into the given code
    function automatic real offset_for(input int code);
        return STEP_MV * (code - 32);
    endfunction

    initial begin
        $timeformat(-9, 0, " ns", 0);
        failures = 0;
        checks = 0;
        offset_mv = 0.0;
        rst_n = 1'bx;
        edge_codes = '{1, 16, 32, 33, 48, 63};

        // Power-up reset
        #(PERIOD_NS / 10);
        rst_n = 1'b0;
        #1;
        check_reset_values("power-up reset");
        repeat (2) @(posedge clk);

        // Every code
        $display("logic bench: every code from 0 to 63");
        for (int code = 0; code < 64; code++)
            run_sequence(offset_for(code), code, -1, "");

        // Just below and just above step edges; the edge between codes k-1 and k lies at (k - 32.5) steps
        $display("logic bench: offsets beside step edges");
        foreach (edge_codes[i]) begin
            run_sequence(STEP_MV * (edge_codes[i] - 32.5) - 0.01 * STEP_MV, edge_codes[i] - 1, -1, "");
            run_sequence(STEP_MV * (edge_codes[i] - 32.5) + 0.01 * STEP_MV, edge_codes[i], -1, "");
        end

        // Beyond both ends of the range
        $display("logic bench: offsets beyond the range");
        run_sequence(STEP_MV * 40.0, 63, -1, "");
        run_sequence(-STEP_MV * 40.0, 0, -1, "");

        // Reset in every phase, then a full calibration
        $display("logic bench: reset in every phase");
        reset_then_calibrate(10, "wait");
        reset_then_calibrate(WAIT_CYCLES, "reconnect");
        reset_then_calibrate(WAIT_CYCLES + BIT_CYCLES + 4, "track");
        reset_then_calibrate(WAIT_CYCLES + 2 * BIT_CYCLES + OPEN, "open");
        reset_then_calibrate(WAIT_CYCLES + 3 * BIT_CYCLES + DECIDE + 2, "decide");
        reset_then_calibrate(SEARCH_END - 1, "last decide");
        reset_then_calibrate(SEARCH_END, "settle reconnect");
        reset_then_calibrate(SEARCH_END + 8, "settle");
        reset_then_calibrate(DONE_EDGE + 6, "done");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
