// ticab_cal self-checking testbench
`timescale 1ns/1ps

module ticab_cal_tb;

    localparam real PERIOD_NS = 1000.0;

    // Sequence of the calibration table, in clock edges after release.
    // The release passes two synchroniser stages before the wait counts.
    localparam int SYNC_CYCLES   = 2;
    localparam int WAIT_CYCLES   = 32;
    localparam int BIT_CYCLES    = 16;
    localparam int BITS          = 6;
    localparam int SEARCH_START  = SYNC_CYCLES + WAIT_CYCLES;
    localparam int SEARCH_END    = SEARCH_START + BITS * BIT_CYCLES;
    localparam int SETTLE_CYCLES = 16;
    localparam int DONE_EDGE     = SEARCH_END + SETTLE_CYCLES;
    localparam int HOLD_CYCLES   = 24;

    // Edges from an input's change to the edge at which the logic acts on it
    localparam int REACT_CYCLES = SYNC_CYCLES + 1;

    // Cycles that pd is held high once the logic is powered down
    localparam int PD_CYCLES = 20;

    localparam int SHOWN_FAILURES = 40;

    // Positions within one bit
    localparam int RECONNECT = 0;
    localparam int OPEN      = 9;
    localparam int DECIDE    = 10;
    localparam int LAST      = 15;

    typedef struct packed {
        logic [5:0] trim;
        logic       cal;
        logic       comp_off;
        logic       search;
        logic       strobe;
        logic       power_down;
        logic       cal_done;
    } outputs_t;

    localparam outputs_t RESET_VALUES = {6'd32, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};

    // Phases of the sequence, after a given edge
    typedef enum {WAIT, SEARCH, SETTLE, DONE} phase_t;

    // What an input does in the runs that move it
    typedef enum {NOTHING, REQUEST_HELD, LOAD_PULSE, LOAD_HELD} extra_t;

    // Trim step of the buffer model, in mV
    localparam real STEP_MV = 0.5;

    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic [5:0] trim;
    logic       cal;
    logic       comp_off;
    logic       search;
    logic       strobe;
    logic       power_down;
    logic       cal_done;
    logic       pd;
    logic       cal_req;
    logic       trim_load;
    logic [5:0] trim_in;

    // Codes whose lower step edge is tried from both sides
    int  edge_codes[6];

    real offset_mv;
    int  failures;
    int  checks;

    // cmp from the bench instead of the buffer model
    logic forced;
    logic forced_cmp;

    ticab_cal dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .cmp        (cmp),
        .pd         (pd),
        .cal_req    (cal_req),
        .trim_load  (trim_load),
        .trim_in    (trim_in),
        .trim       (trim),
        .cal        (cal),
        .comp_off   (comp_off),
        .search     (search),
        .strobe     (strobe),
        .power_down (power_down),
        .cal_done   (cal_done)
    );

    initial clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    // Buffer model: the code lowers the offset by one step a code about 32,
    // and the half-step unit adds half a step while cal is high
    function automatic real effective_offset(input real offset, input int code, input logic half_step);
        return offset - STEP_MV * (code - 32) + (half_step ? STEP_MV / 2.0 : 0.0);
    endfunction

    always_comb begin
        if (forced)
            cmp = forced_cmp;
        else if ($isunknown(trim) || $isunknown(cal))
            cmp = 1'bx;
        else
            cmp = cal && (effective_offset(offset_mv, int'(trim), cal) > 0.0);
    end

    // cal low with comp_off high, after every clock edge and at every change of either
    task automatic check_reconnect(input string when);
        check($sformatf("cal low with comp_off high %s", when), !(cal === 1'b0 && comp_off === 1'b1));
    endtask

    always @(clk) begin
        #1;
        check_reconnect("after a clock edge");
    end

    always @(cal or comp_off) begin
        #0.001;
        check_reconnect("after a change");
    end

    // The gated clock must not move while power_down is high
    int stopped_edges;

    always @(dut.clock_gated)
        if (power_down === 1'b1)
            check("edge on the gated clock while power_down is high", 1'b0);

    always @(posedge clk)
        if (power_down === 1'b1)
            stopped_edges++;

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
        if (edges >= SEARCH_START) begin
            // Bits decided so far, each from its trial code
            code = 6'd0;
            bit_index = 5;
            for (int edge_end = SEARCH_START + BIT_CYCLES; edge_end <= edges && bit_index >= 0;
                 edge_end += BIT_CYCLES) begin
                code[bit_index] = 1'b1;
                code[bit_index] = effective_offset(offset, int'(code), 1'b1) > 0.0;
                bit_index--;
            end

            result.trim = code;
            if (edges < SEARCH_END) begin
                position = (edges - SEARCH_START) % BIT_CYCLES;
                result.trim = code | (6'd1 << bit_index);
                result.cal = position == RECONNECT || position >= OPEN;
                result.comp_off = position >= DECIDE;
                result.search = 1'b1;

                // strobe holds the last decide cycle and the sampling edge of the bit before
                result.strobe = position == LAST || (position == RECONNECT && edges > SEARCH_START);
            end else begin
                result.cal = edges == SEARCH_END;
                result.search = edges == SEARCH_END;
                result.strobe = edges == SEARCH_END;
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
        check($sformatf("%s: search unknown (%b)", where, search), !$isunknown(search));
        check($sformatf("%s: strobe unknown (%b)", where, strobe), !$isunknown(strobe));
        check($sformatf("%s: power_down unknown (%b)", where, power_down), !$isunknown(power_down));
        check($sformatf("%s: cal_done unknown (%b)", where, cal_done), !$isunknown(cal_done));
    endtask

    // Every output but the trim code against the sequence
    task automatic check_sequence(input string where, input outputs_t want);
        check($sformatf("%s: cal %b, expected %b", where, cal, want.cal), cal === want.cal);
        check($sformatf("%s: comp_off %b, expected %b", where, comp_off, want.comp_off),
              comp_off === want.comp_off);
        check($sformatf("%s: search %b, expected %b", where, search, want.search), search === want.search);
        check($sformatf("%s: strobe %b, expected %b", where, strobe, want.strobe), strobe === want.strobe);
        check($sformatf("%s: power_down %b, expected %b", where, power_down, want.power_down),
              power_down === want.power_down);
        check($sformatf("%s: cal_done %b, expected %b", where, cal_done, want.cal_done),
              cal_done === want.cal_done);
    endtask

    task automatic check_outputs(input string where, input outputs_t want);
        check_known(where);
        check($sformatf("%s: trim %0d, expected %0d", where, trim, want.trim), trim === want.trim);
        check_sequence(where, want);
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

    // Flip cmp at every sampling edge, in the time step of the edge, from the given level.
    // The register may take the level from either side of the edge, but never x, and the search goes on from it.
    task automatic flip_at_sampling_edges(input logic first);
        string where;
        logic [5:0] code;
        logic [5:0] want;
        int bit_index;
        logic sampling;

        forced = 1'b1;
        forced_cmp = first;
        @(negedge clk);
        #(PERIOD_NS / 10);
        rst_n = 1'b1;
        #(PERIOD_NS / 10);

        code = 6'd0;
        bit_index = 5;
        for (int edges = 0; edges <= DONE_EDGE + HOLD_CYCLES; edges++) begin
            sampling = edges > SEARCH_START && edges <= SEARCH_END && (edges - SEARCH_START) % BIT_CYCLES == 0;
            if (edges > 0) begin
                @(posedge clk);
                if (sampling)
                    forced_cmp = ~forced_cmp;
                #(PERIOD_NS / 4);
            end
            where = $sformatf("cmp flipping at the sampling edges from %b, edge %0d", first, edges);
            check_known(where);
            check_sequence(where, expected(edges, 0.0));

            // Keep whatever the register took, then expect the next trial bit
            if (sampling) begin
                code[bit_index] = trim[bit_index];
                bit_index--;
            end
            if (edges < SEARCH_START)
                want = 6'd32;
            else if (edges < SEARCH_END)
                want = code | (6'd1 << bit_index);
            else
                want = code;
            check($sformatf("%s: trim %0d, expected %0d", where, trim, want), trim === want);
        end
        $display("logic bench: cmp flipping from %b ends at code %0d", first, trim);

        forced = 1'b0;
        #(PERIOD_NS / 8);
        apply_reset($sformatf("reset after cmp flipping from %b", first));
    endtask

    // Offset that the search must turn into the given code
    function automatic real offset_for(input int code);
        return STEP_MV * (code - 32);
    endfunction

    // Phase of the sequence after a given edge since release
    function automatic phase_t phase_after(input int edges);
        if (edges < SEARCH_START)
            return WAIT;
        if (edges < SEARCH_END)
            return SEARCH;
        if (edges < DONE_EDGE)
            return SETTLE;
        return DONE;
    endfunction

    // Outputs while power-down holds the logic with its code
    function automatic outputs_t held_values(input logic [5:0] code, input logic sleeping);
        outputs_t result;

        result = RESET_VALUES;
        result.trim = code;
        result.power_down = sleeping;
        return result;
    endfunction

    // Outputs after a load taken at edge taken, with the logic in phase previous on the edge before
    function automatic outputs_t load_values(input int edges, input int taken, input phase_t previous,
                                             input logic [5:0] code);
        outputs_t result;
        int settle_start;
        int position;

        // A load in the wait lets the wait finish; one in a search leaves through a reconnect cycle
        settle_start = previous == WAIT ? SEARCH_START : taken;
        result = RESET_VALUES;
        result.trim = code;
        if (edges >= settle_start) begin
            position = edges - settle_start;
            result.cal = position == 0 && previous == SEARCH;
            result.search = position == 0 && previous == SEARCH;
            result.cal_done = position >= SETTLE_CYCLES;
        end
        return result;
    endfunction

    // Release rst_n between edges
    task automatic release_reset();
        @(negedge clk);
        #(PERIOD_NS / 10);
        rst_n = 1'b1;
        #(PERIOD_NS / 10);
    endtask

    // Wait for the next edge and the outputs after it
    task automatic next_edge();
        @(posedge clk);
        #(PERIOD_NS / 4);
    endtask

    // Change an input between edges, after the outputs were checked
    task automatic between_edges();
        #(PERIOD_NS / 8);
    endtask

    // Raise pd so that the logic takes it at edge taken, hold it, then calibrate again toward code 18.
    // extra adds a request held high from power-down on, a load pulse inside power-down, or a load held across
    // the fall of pd.
    task automatic power_down_in(input int taken, input string phase, input extra_t extra);
        string where;
        int raise_edge;
        int leave_edge;
        int sleep_edge;
        int fall_edge;
        int last_edge;
        int since;
        logic [5:0] held;
        outputs_t want;

        offset_mv = offset_for(45);
        raise_edge = taken - REACT_CYCLES;
        if (phase == "reset")
            pd = 1'b1;
        release_reset();

        // The logic leaves a search through one reconnect cycle, and power_down rises once the clock has stopped
        leave_edge = phase_after(taken - 1) == SEARCH ? taken + 1 : taken;
        sleep_edge = leave_edge + 1;
        fall_edge = sleep_edge + PD_CYCLES;
        last_edge = fall_edge + DONE_EDGE + HOLD_CYCLES;
        want = expected(taken - 1, offset_mv);
        held = want.trim;

        for (int edges = 0; edges <= last_edge; edges++) begin
            if (edges > 0)
                next_edge();
            since = edges - fall_edge;
            if (edges < taken)
                want = expected(edges, offset_for(45));
            else if (edges < leave_edge) begin
                want = held_values(held, 1'b0);
                want.cal = 1'b1;
                want.search = 1'b1;
            end
            else if (since <= SYNC_CYCLES)
                want = held_values(held, edges >= sleep_edge && since < SYNC_CYCLES);
            else if (extra == LOAD_HELD && since >= REACT_CYCLES + SYNC_CYCLES)
                want = load_values(since, REACT_CYCLES + SYNC_CYCLES, WAIT, 6'd27);
            else
                want = expected(since, offset_mv);
            where = $sformatf("pd in %s, edge %0d", phase, edges);
            check_outputs(where, want);

            // Calibrate toward another code after power-down, so the search must run again
            between_edges();
            if (edges == raise_edge)
                pd = 1'b1;
            if (edges == sleep_edge) begin
                offset_mv = offset_for(18);
                case (extra)
                    REQUEST_HELD: cal_req = 1'b1;
                    LOAD_PULSE, LOAD_HELD: begin
                        trim_in = 6'd27;
                        trim_load = 1'b1;
                    end
                    default: ;
                endcase
            end
            if (edges == sleep_edge + 4 && extra == LOAD_PULSE)
                trim_load = 1'b0;
            if (edges == fall_edge)
                pd = 1'b0;
            if (edges == fall_edge + 8) begin
                trim_load = 1'b0;
                trim_in = 6'd0;
            end
        end
        check($sformatf("pd in %s: code %0d, expected %0d", phase, trim, extra == LOAD_HELD ? 27 : 18),
              trim === (extra == LOAD_HELD ? 6'd27 : 6'd18));

        cal_req = 1'b0;
        between_edges();
        apply_reset($sformatf("reset after pd in %s", phase));
    endtask

    // Raise cal_req so that the logic sees its edge at edge taken, for held cycles or to the end when held is
    // negative. After cal_done the search starts again from code 32 toward code 18; before, it is ignored.
    task automatic request_in(input int taken, input string phase, input int held);
        string where;
        int raise_edge;
        int last_edge;
        logic honoured;
        outputs_t want;

        offset_mv = offset_for(45);
        raise_edge = taken - REACT_CYCLES;
        if (phase == "reset")
            cal_req = 1'b1;
        release_reset();

        honoured = phase_after(taken - 1) == DONE;
        last_edge = honoured ? taken + DONE_EDGE - SEARCH_START + HOLD_CYCLES : DONE_EDGE + HOLD_CYCLES;
        for (int edges = 0; edges <= last_edge; edges++) begin
            if (edges > 0)
                next_edge();
            if (honoured && edges >= taken)
                want = expected(edges - taken + SEARCH_START, offset_mv);
            else
                want = expected(edges, offset_for(45));
            where = $sformatf("cal_req in %s, edge %0d", phase, edges);
            check_outputs(where, want);

            between_edges();
            if (edges == raise_edge) begin
                cal_req = 1'b1;
                if (honoured)
                    offset_mv = offset_for(18);
            end
            if (held >= 0 && edges == raise_edge + held)
                cal_req = 1'b0;
        end
        check($sformatf("cal_req in %s: code %0d, expected %0d", phase, trim, honoured ? 18 : 45),
              trim === (honoured ? 6'd18 : 6'd45));

        cal_req = 1'b0;
        between_edges();
        apply_reset($sformatf("reset after cal_req in %s", phase));
    endtask

    // Raise trim_load with code 27 so that the logic takes it at edge taken; trim_in changes once trim_load has
    // fallen. After cal_done, a request starts a search from code 32 again, toward code 45.
    task automatic load_in(input int taken, input string phase);
        string where;
        int raise_edge;
        int done_edge;
        int request_edge;
        int last_edge;
        phase_t previous;
        outputs_t want;

        offset_mv = offset_for(45);
        raise_edge = taken - REACT_CYCLES;
        if (phase == "reset") begin
            trim_in = 6'd27;
            trim_load = 1'b1;
        end
        release_reset();

        previous = phase_after(taken - 1);
        done_edge = (previous == WAIT ? SEARCH_START : taken) + SETTLE_CYCLES;
        request_edge = done_edge + 4;
        last_edge = request_edge + DONE_EDGE - SEARCH_START + HOLD_CYCLES;
        for (int edges = 0; edges <= last_edge; edges++) begin
            if (edges > 0)
                next_edge();
            if (edges >= request_edge)
                want = expected(edges - request_edge + SEARCH_START, offset_mv);
            else if (edges >= taken)
                want = load_values(edges, taken, previous, 6'd27);
            else
                want = expected(edges, offset_mv);
            where = $sformatf("load in %s, edge %0d", phase, edges);
            check_outputs(where, want);

            between_edges();
            if (edges == raise_edge) begin
                trim_in = 6'd27;
                trim_load = 1'b1;
            end
            if (edges == taken + 1) begin
                trim_load = 1'b0;
                trim_in = 6'd9;
            end
            if (edges == request_edge - REACT_CYCLES)
                cal_req = 1'b1;
            if (edges == request_edge)
                cal_req = 1'b0;
        end
        check($sformatf("load in %s: code %0d after the request, expected 45", phase, trim), trim === 6'd45);

        between_edges();
        apply_reset($sformatf("reset after load in %s", phase));
    endtask

    // Assert rst_n while power-down holds the logic: power_down falls at once, and a calibration follows
    task automatic reset_in_power_down();
        offset_mv = offset_for(45);
        release_reset();
        for (int edges = 0; edges <= DONE_EDGE + 8; edges++) begin
            next_edge();
            if (edges == DONE_EDGE)
                pd = 1'b1;
        end
        check($sformatf("reset in power-down: power_down %b before reset, expected 1", power_down),
              power_down === 1'b1);
        between_edges();
        apply_reset("reset in power-down");
        pd = 1'b0;
        run_sequence(offset_for(18), 18, -1, "");
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        failures = 0;
        checks = 0;
        offset_mv = 0.0;
        forced = 1'b0;
        forced_cmp = 1'b0;
        stopped_edges = 0;
        rst_n = 1'bx;
        pd = 1'bx;
        cal_req = 1'bx;
        trim_load = 1'bx;
        trim_in = 6'bx;
        edge_codes = '{1, 16, 32, 33, 48, 63};

        // Power-up reset, with every other input unknown
        #(PERIOD_NS / 10);
        rst_n = 1'b0;
        #1;
        check_reset_values("power-up reset");
        repeat (2) @(posedge clk);
        #(PERIOD_NS / 4);
        check_reset_values("power-up reset, inputs unknown");
        pd = 1'b0;
        cal_req = 1'b0;
        trim_load = 1'b0;
        trim_in = 6'd0;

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
        reset_then_calibrate(SEARCH_START, "reconnect");
        reset_then_calibrate(SEARCH_START + BIT_CYCLES + 4, "track");
        reset_then_calibrate(SEARCH_START + 2 * BIT_CYCLES + OPEN, "open");
        reset_then_calibrate(SEARCH_START + 3 * BIT_CYCLES + DECIDE + 2, "decide");
        reset_then_calibrate(SEARCH_END - 1, "last decide");
        reset_then_calibrate(SEARCH_END, "settle reconnect");
        reset_then_calibrate(SEARCH_END + 8, "settle");
        reset_then_calibrate(DONE_EDGE + 6, "done");

        // cmp changing at the edge that samples it
        $display("logic bench: cmp flipping at the sampling edges");
        flip_at_sampling_edges(1'b0);
        flip_at_sampling_edges(1'b1);

        // Power-down in every phase, with a request or a load while it holds the logic
        $display("logic bench: pd in every phase");
        power_down_in(REACT_CYCLES, "reset", NOTHING);
        power_down_in(10, "wait", NOTHING);
        power_down_in(SEARCH_START, "end of wait", NOTHING);
        power_down_in(SEARCH_START + 1, "reconnect", NOTHING);
        power_down_in(SEARCH_START + BIT_CYCLES + 5, "track", NOTHING);
        power_down_in(SEARCH_START + 2 * BIT_CYCLES + OPEN + 1, "open", NOTHING);
        power_down_in(SEARCH_START + 3 * BIT_CYCLES + DECIDE + 3, "decide", NOTHING);
        power_down_in(SEARCH_END, "last decide", NOTHING);
        power_down_in(SEARCH_END + 1, "settle reconnect", NOTHING);
        power_down_in(SEARCH_END + 9, "settle", NOTHING);
        power_down_in(DONE_EDGE + 7, "done", NOTHING);
        power_down_in(DONE_EDGE + 7, "done, request held from power-down", REQUEST_HELD);
        power_down_in(DONE_EDGE + 7, "done, load inside power-down", LOAD_PULSE);
        power_down_in(SEARCH_START + BIT_CYCLES + 5, "track, load held across its end", LOAD_HELD);
        reset_in_power_down();
        check($sformatf("clk edges while power_down was high: %0d, expected some", stopped_edges), stopped_edges > 0);
        $display("logic bench: the gated clock stood still over %0d edges of clk", stopped_edges);

        // Recalibration requests in every phase; only the one after cal_done starts a search
        $display("logic bench: cal_req in every phase");
        request_in(2 * REACT_CYCLES - 1, "reset", -1);
        request_in(10, "wait", 4);
        request_in(SEARCH_START + 1, "reconnect", 4);
        request_in(SEARCH_START + BIT_CYCLES + 5, "track", 4);
        request_in(SEARCH_START + 2 * BIT_CYCLES + OPEN + 1, "open", 4);
        request_in(SEARCH_START + 3 * BIT_CYCLES + DECIDE + 3, "decide", 4);
        request_in(SEARCH_END, "last decide", 4);
        request_in(SEARCH_END + 1, "settle reconnect", 4);
        request_in(SEARCH_END + 9, "settle, held into done", -1);
        request_in(DONE_EDGE + 1, "done", 4);
        request_in(DONE_EDGE + 7, "done, held", -1);

        // Loads in every phase
        $display("logic bench: trim_load in every phase");
        load_in(2 * REACT_CYCLES - 1, "reset");
        load_in(10, "wait");
        load_in(SEARCH_START, "end of wait");
        load_in(SEARCH_START + 1, "reconnect");
        load_in(SEARCH_START + BIT_CYCLES + 5, "track");
        load_in(SEARCH_START + 2 * BIT_CYCLES + OPEN + 1, "open");
        load_in(SEARCH_START + 3 * BIT_CYCLES + DECIDE + 3, "decide");
        load_in(SEARCH_END, "last decide");
        load_in(SEARCH_END + 1, "settle reconnect");
        load_in(SEARCH_END + 9, "settle");
        load_in(DONE_EDGE + 7, "done");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
