`timescale 1ns / 1fs

module itaro_test_tb;

    localparam int SETTLE_CYCLES = 16;
    localparam int SHORT_WINDOW = 32;
    localparam int LONG_WINDOW = 1024;
    localparam int VALID_CYCLES = 8;
    localparam int FULL_COUNT = 4095;
    localparam int AFTER_CYCLES = 40;
    localparam int VALID_WAIT_LIMIT = 64;
    localparam int EDGE_LIMIT = 400000;
    localparam real GUARD_NS = 0.001;
    localparam real SAMPLE_NS = 0.05;

    // reference periods a little off 10 ns, so the clocks drift against each other
    localparam real HALF_SLOW = 5.000865;
    localparam real HALF_FAST = 4.999085;

    localparam int IDLE = 0;
    localparam int SETTLE = 1;
    localparam int WINDOW = 2;
    localparam int WAIT = 3;
    localparam int SHOW = 4;
    localparam int AFTER = 5;

    // the first falling edge of EN and TEST_EN resets the logic and the model's dividers
    logic        en = 1'b1;
    logic        test_en = 1'b1;
    logic        win_long = 1'b0;
    logic        ref_clk = 1'b0;
    logic [3:0]  band = 4'd2;
    real         vctrl = 0.9;
    real         vref = 0.9;
    real         vtlo = 0.4;
    real         vthi = 1.4;
    logic        ckout;
    logic        ckdiv2;
    logic        ckdiv4;
    logic [11:0] count;
    logic        valid;
    logic        phase;
    logic [1:0]  tsel;
    logic        ckcnt;

    itaro_vco_model model (
        .en       (en),
        .band     (band),
        .vctrl    (vctrl),
        .vref     (vref),
        .vtlo     (vtlo),
        .vthi     (vthi),
        .test_en  (test_en),
        .win_long (win_long),
        .ref_clk  (ref_clk),
        .ckout    (ckout),
        .ckdiv2   (ckdiv2),
        .ckdiv4   (ckdiv4),
        .count    (count),
        .valid    (valid),
        .phase    (phase)
    );

    assign tsel = model.tsel;
    assign ckcnt = ckdiv4 & test_en;

    string case_name = "reset";
    int    failures = 0;
    int    windows = 0;
    int    coincidences = 0;
    bit    checking = 1'b0;

    function automatic void fail(input string message);
        failures++;
        $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, message);
    endfunction

    // reference clock
    real ref_half = HALF_SLOW;
    bit  ref_hold = 1'b0;

    initial
        forever begin
            #(ref_half);
            if (!ref_hold)
                ref_clk = ~ref_clk;
        end

    // edge bookkeeping
    int      ref_edges = 0;
    int      ckcnt_edges = 0;
    int      ckcnt_at_ref = 0;
    realtime last_ref = -1.0;
    realtime last_ckcnt = -1.0;
    bit      coincident = 1'b0;
    int      watch_edge = -1;
    int      watch_ref = -1;

    always @(posedge ref_clk) begin
        ref_edges++;
        ckcnt_at_ref = ckcnt_edges;
        coincident = $realtime - last_ckcnt < GUARD_NS;
        last_ref = $realtime;
        if (ref_edges == EDGE_LIMIT) begin
            fail("edge limit reached");
            summary();
            $finish;
        end
    end

    always @(posedge ckcnt) begin
        ckcnt_edges++;
        last_ckcnt = $realtime;
        if ($realtime - last_ref < GUARD_NS)
            coincident = 1'b1;
        if (ckcnt_edges == watch_edge)
            watch_ref = ref_edges;
    end

    // outputs low at once while EN or TEST_EN is low, never unknown after the first reset
    logic [15:0] outputs;
    logic        stopped;
    int          valid_rises = 0;

    assign outputs = {tsel, count, valid, phase};
    assign stopped = !(en === 1'b1 && test_en === 1'b1);

    always @(outputs or stopped) begin
        #(GUARD_NS);
        if (checking && (^outputs) === 1'bx)
            fail($sformatf("unknown output: tsel %b count %b valid %b phase %b", tsel, count, valid, phase));
        else if (checking && stopped && outputs !== 16'h0000)
            fail($sformatf("outputs not low while stopped: tsel %b count %0d valid %b phase %b",
                           tsel, count, valid, phase));
    end

    always @(posedge valid)
        valid_rises++;

    always @(count)
        if (checking && valid === 1'b1 && !stopped)
            fail($sformatf("count moved to %0d while valid", count));

    // first pulse of the gated reference after TEST_EN rises
    realtime gated_rise = 0.0;
    realtime first_pulse_ns = 0.0;
    bit      first_pulse_open = 1'b0;

    always @(posedge model.logic_block.ref_clk_run)
        gated_rise = $realtime;

    always @(negedge model.logic_block.ref_clk_run)
        if (first_pulse_open) begin
            first_pulse_ns = $realtime - gated_rise;
            first_pulse_open = 1'b0;
        end

    // sequence walker
    int walk_phase = 0;
    int walk_state = IDLE;
    int walk_cycle = 0;
    int start_edges = 0;
    bit started_high = 1'b0;

    task automatic step(output int edge_index);
        @(posedge ref_clk);
        #(SAMPLE_NS);
        edge_index = ref_edges;
    endtask

    task automatic expect_outputs(input string where, input logic [1:0] want_tsel,
                                  input logic want_valid, input logic want_phase);
        if (tsel !== want_tsel || valid !== want_valid || phase !== want_phase)
            fail($sformatf("%s: tsel %b valid %b phase %b, expected %b %b %b", where,
                           tsel, valid, phase, want_tsel, want_valid, want_phase));
    endtask

    task automatic walk(input bit long_window);
        int window_cycles;
        int edge_index;
        int open_snap;
        int close_snap;
        int close_edge;
        int valid_edge;
        int near;
        int expected;
        int waited;
        int rises;
        logic [1:0] want_tsel;
        logic [11:0] shown;

        window_cycles = long_window ? LONG_WINDOW : SHORT_WINDOW;
        rises = valid_rises;

        // start: the reset synchroniser releases on the second edge, or on the first if TEST_EN
        // rose while REF_CLK was high and the gated clock gave a short first pulse
        waited = 0;
        do begin
            step(edge_index);
            waited++;
        end while (tsel === 2'b00 && waited < 4);
        if (edge_index - start_edges != (started_high ? 1 : 2))
            fail($sformatf("released %0d edges after TEST_EN", edge_index - start_edges));

        for (int index = 0; index < 2; index++) begin
            want_tsel = index ? 2'b10 : 2'b01;
            walk_phase = index;

            // settling
            walk_state = SETTLE;
            expect_outputs($sformatf("phase %0d start", index), want_tsel, 1'b0, index);
            for (int cycle = 1; cycle <= SETTLE_CYCLES; cycle++) begin
                walk_cycle = cycle;
                step(edge_index);
                expect_outputs($sformatf("phase %0d settling", index), want_tsel, 1'b0, index);
            end
            open_snap = ckcnt_at_ref;
            near = coincident;

            // window
            walk_state = WINDOW;
            for (int cycle = 1; cycle <= window_cycles; cycle++) begin
                walk_cycle = cycle;
                step(edge_index);
                expect_outputs($sformatf("phase %0d window", index), want_tsel,
                               cycle == window_cycles ? valid : 1'b0, index);
            end
            close_snap = ckcnt_at_ref;
            close_edge = edge_index;
            near += coincident;
            watch_ref = -1;
            watch_edge = close_snap + 3;

            // the counter takes each window edge three CKCNT edges late, at both ends, so it
            // holds the CKCNT edges between the two REF_CLK edges
            expected = close_snap - open_snap;
            if (expected > FULL_COUNT)
                expected = FULL_COUNT;
            coincidences += near;

            // wait for VALID
            walk_state = WAIT;
            waited = 0;
            valid_edge = valid === 1'b1 ? edge_index : -1;
            while (valid_edge < 0 && waited < VALID_WAIT_LIMIT) begin
                walk_cycle = waited;
                step(edge_index);
                waited++;
                if (valid === 1'b1)
                    valid_edge = edge_index;
                expect_outputs($sformatf("phase %0d wait", index), want_tsel, valid_edge >= 0, index);
            end
            if (valid_edge < 0) begin
                fail($sformatf("phase %0d: no VALID within %0d edges", index, VALID_WAIT_LIMIT));
                walk_state = IDLE;
                return;
            end

            // VALID rises at most two edges after the counter's last CKCNT edge, the third after
            // the window closes, or two edges after the window if CKCNT is dead. One that comes
            // before the count is complete shows a short or moving count below.
            if (watch_ref >= 0 && valid_edge > watch_ref + 2)
                fail($sformatf("phase %0d: VALID %0d edges after the counter stopped", index,
                               valid_edge - watch_ref));
            else if (watch_ref < 0 && ckcnt_edges == close_snap && valid_edge > close_edge + 2)
                fail($sformatf("phase %0d: VALID %0d edges after the window with CKCNT dead", index,
                               valid_edge - close_edge));

            // the count
            shown = count;
            windows++;
            if ((^shown) === 1'bx || (near == 0 && shown != expected)
                    || (near > 0 && (shown + near < expected || shown > expected + near)))
                fail($sformatf("phase %0d: count %0d, expected %0d", index, shown, expected));
            else if (near > 0)
                $display("%s, phase %0d: count %0d, expected %0d with an edge at the window's edge",
                         case_name, index, shown, expected);
            else
                $display("%s, phase %0d: count %0d", case_name, index, shown);

            // VALID for eight cycles
            walk_state = SHOW;
            for (int cycle = 1; cycle < VALID_CYCLES; cycle++) begin
                walk_cycle = cycle;
                step(edge_index);
                expect_outputs($sformatf("phase %0d VALID", index), want_tsel, 1'b1, index);
                if (count !== shown)
                    fail($sformatf("phase %0d: count %0d during VALID", index, count));
            end
            step(edge_index);
            expect_outputs($sformatf("phase %0d end", index), index ? 2'b00 : 2'b10, 1'b0, 1'b1);
            if (count !== shown)
                fail($sformatf("phase %0d: count %0d as VALID falls", index, count));
        end

        // after the sequence: TSEL back to VCTRL, COUNT holds the VTHI result
        walk_state = AFTER;
        for (int cycle = 1; cycle <= AFTER_CYCLES; cycle++) begin
            walk_cycle = cycle;
            step(edge_index);
            expect_outputs("after", 2'b00, 1'b0, 1'b1);
            if (count !== shown)
                fail($sformatf("count %0d after the sequence, %0d shown", count, shown));
        end
        if (valid_rises - rises != 2)
            fail($sformatf("%0d VALID pulses in the sequence", valid_rises - rises));
        walk_state = IDLE;
    endtask

    // stimulus
    task automatic outputs_low(input string where);
        #(GUARD_NS);
        if (outputs !== 16'h0000)
            fail($sformatf("%s: tsel %b count %0d valid %b phase %b", where, tsel, count, valid, phase));
    endtask

    task automatic start_test(input bit short_pulse);
        if (short_pulse) begin
            @(posedge ref_clk);
            #(ref_half - 0.3);
        end else begin
            @(negedge ref_clk);
            #(ref_half * 0.4);
        end
        started_high = ref_clk;
        start_edges = ref_edges;
        first_pulse_open = 1'b1;
        test_en = 1'b1;
        outputs_low("TEST_EN rising");
        if (short_pulse) begin
            #0.5;
            outputs_low("after the short first pulse");
        end
    endtask

    task automatic stop_test();
        @(negedge ref_clk);
        #1.3;
        test_en = 1'b0;
        outputs_low("TEST_EN falling");
        repeat (4)
            @(posedge ref_clk);
    endtask

    task automatic power_up();
        #200;
        test_en = 1'b0;
        #10;
        en = 1'b1;
        #200;
    endtask

    task automatic aborted(input string where);
        if (en === 1'b1 && test_en === 1'b1)
            fail($sformatf("the sequence ended before %s", where));
        outputs_low(where);
    endtask

    task automatic run_case(input string name, input int code, input bit long_window, input real half);
        case_name = name;
        band = code;
        win_long = long_window;
        ref_half = half;
        start_test(1'b0);
        walk(long_window);
        stop_test();
    endtask

    task automatic hold_ref(input real hold_ns, input logic level);
        logic [1:0] held_tsel;
        int rises;

        if (level)
            @(posedge ref_clk);
        else
            @(negedge ref_clk);
        ref_hold = 1'b1;
        held_tsel = tsel;
        rises = valid_rises;
        #(hold_ns);
        if (valid_rises != rises || valid !== 1'b0 || tsel !== held_tsel)
            fail($sformatf("REF_CLK stopped: valid %b tsel %b, %0d VALID pulses", valid, tsel,
                           valid_rises - rises));
        ref_hold = 1'b0;
    endtask

    task automatic summary();
        $display("logic bench: %0d failures in %0d windows, %0d coincident edges", failures,
                 windows, coincidences);
    endtask

    initial begin
        #1;
        en = 1'b0;
        test_en = 1'b0;
        #(GUARD_NS);
        checking = 1'b1;
        outputs_low("reset");
        #50;
        en = 1'b1;
        #200;

        // CKCNT from below 100 MHz to past saturation, both windows
        run_case("37 and 84 MHz, short", 0, 1'b0, HALF_SLOW);
        run_case("37 and 84 MHz, long", 0, 1'b1, HALF_SLOW);
        run_case("25 and 57 MHz, short", 9, 1'b0, HALF_FAST);
        run_case("25 and 57 MHz, long", 9, 1'b1, HALF_SLOW);
        run_case("100 MHz, short", 1, 1'b0, HALF_SLOW);
        run_case("100 MHz, long", 1, 1'b1, HALF_FAST);
        run_case("151 and 250 MHz, short", 2, 1'b0, HALF_SLOW);
        run_case("151 and 250 MHz, long", 2, 1'b1, HALF_SLOW);
        run_case("333 and 400 MHz, short", 3, 1'b0, HALF_FAST);
        run_case("333 and 400 MHz, long", 3, 1'b1, HALF_SLOW);
        run_case("411 and 438 MHz, short", 4, 1'b0, HALF_SLOW);
        run_case("411 and 438 MHz, long", 4, 1'b1, HALF_FAST);
        run_case("851 and 612 MHz, short", 8, 1'b0, HALF_FAST);
        run_case("851 and 612 MHz, long", 8, 1'b1, HALF_SLOW);

        // dead CKCNT: zero with VALID, never an older count
        run_case("dead, short", 5, 1'b0, HALF_SLOW);
        run_case("dead, long", 5, 1'b1, HALF_FAST);
        run_case("214 MHz then dead, short", 6, 1'b0, HALF_FAST);
        run_case("214 MHz then dead, long", 6, 1'b1, HALF_SLOW);
        run_case("dead then 177 MHz, short", 7, 1'b0, HALF_SLOW);

        // short first pulse of the gated clock
        case_name = "short first pulse";
        band = 2;
        win_long = 1'b0;
        ref_half = HALF_SLOW;
        start_test(1'b1);
        walk(1'b0);
        if (first_pulse_ns <= 0.0 || first_pulse_ns > 0.5)
            fail($sformatf("first gated pulse %0.3f ns long", first_pulse_ns));
        stop_test();

        // WIN_LONG moving after it has been sampled
        case_name = "WIN_LONG raised while counting";
        band = 3;
        win_long = 1'b0;
        ref_half = HALF_FAST;
        start_test(1'b0);
        fork
            walk(1'b0);
            begin
                wait (walk_state == SETTLE && walk_cycle == 3);
                win_long = 1'b1;
                wait (walk_state == WINDOW && walk_cycle == 5);
                win_long = 1'b0;
                wait (walk_state == WINDOW && walk_cycle == 9);
                win_long = 1'b1;
                wait (walk_phase == 1 && walk_state == WINDOW && walk_cycle == 20);
                win_long = 1'b0;
                wait (walk_phase == 1 && walk_state == WINDOW && walk_cycle == 25);
                win_long = 1'b1;
            end
        join
        stop_test();

        case_name = "WIN_LONG dropped while counting";
        band = 2;
        win_long = 1'b1;
        ref_half = HALF_SLOW;
        start_test(1'b0);
        fork
            walk(1'b1);
            begin
                wait (walk_state == WINDOW && walk_cycle == 31);
                win_long = 1'b0;
                wait (walk_state == WINDOW && walk_cycle == 600);
                win_long = 1'b1;
                wait (walk_phase == 1 && walk_state == SETTLE && walk_cycle == 4);
                win_long = 1'b0;
            end
        join
        stop_test();

        // TEST_EN falling mid-window, then a clean run
        case_name = "TEST_EN falling in a window";
        band = 2;
        win_long = 1'b1;
        start_test(1'b0);
        fork
            walk(1'b1);
            begin
                wait (walk_phase == 1 && walk_state == WINDOW && walk_cycle == 500);
                #2.7;
                test_en = 1'b0;
            end
        join_any
        disable fork;
        aborted("TEST_EN fell in the window");
        repeat (20)
            @(posedge ref_clk);
        run_case("after TEST_EN fell", 2, 1'b0, HALF_SLOW);

        case_name = "TEST_EN falling in VALID";
        band = 0;
        win_long = 1'b0;
        start_test(1'b0);
        fork
            walk(1'b0);
            begin
                wait (walk_phase == 1 && walk_state == SHOW && walk_cycle == 4);
                #6.1;
                test_en = 1'b0;
            end
        join_any
        disable fork;
        aborted("TEST_EN fell in VALID");
        repeat (3)
            @(posedge ref_clk);
        run_case("after TEST_EN fell in VALID", 0, 1'b0, HALF_FAST);

        // EN falling mid-test stops the ring too
        case_name = "EN falling in a window";
        band = 4;
        win_long = 1'b0;
        start_test(1'b0);
        fork
            walk(1'b0);
            begin
                wait (walk_phase == 0 && walk_state == WINDOW && walk_cycle == 17);
                #3.9;
                en = 1'b0;
            end
        join_any
        disable fork;
        aborted("EN fell in a window");
        power_up();
        run_case("after EN fell in a window", 4, 1'b0, HALF_SLOW);

        case_name = "EN falling in VALID";
        band = 2;
        win_long = 1'b0;
        start_test(1'b0);
        fork
            walk(1'b0);
            begin
                wait (walk_phase == 0 && walk_state == SHOW && walk_cycle == 3);
                #1.1;
                en = 1'b0;
            end
        join_any
        disable fork;
        aborted("EN fell in VALID");
        power_up();
        run_case("after EN fell in VALID", 2, 1'b0, HALF_FAST);

        // REF_CLK stopped: no VALID while it is held, an exact count once it runs again
        case_name = "REF_CLK held low in a window";
        band = 2;
        win_long = 1'b0;
        ref_half = HALF_SLOW;
        start_test(1'b0);
        fork
            walk(1'b0);
            begin
                wait (walk_phase == 0 && walk_state == WINDOW && walk_cycle == 12);
                hold_ref(2000.0, 1'b0);
            end
        join
        stop_test();

        case_name = "REF_CLK held high in settling";
        band = 0;
        win_long = 1'b0;
        ref_half = HALF_FAST;
        start_test(1'b0);
        fork
            walk(1'b0);
            begin
                wait (walk_phase == 1 && walk_state == SETTLE && walk_cycle == 6);
                hold_ref(1000.0, 1'b1);
            end
        join
        stop_test();

        case_name = "REF_CLK held, then TEST_EN";
        band = 3;
        win_long = 1'b1;
        ref_half = HALF_SLOW;
        start_test(1'b0);
        fork
            walk(1'b1);
            begin
                wait (walk_phase == 1 && walk_state == WINDOW && walk_cycle == 300);
                @(negedge ref_clk);
                ref_hold = 1'b1;
                #500;
                test_en = 1'b0;
            end
        join_any
        disable fork;
        aborted("TEST_EN fell with REF_CLK held");
        #300;
        ref_hold = 1'b0;
        repeat (3)
            @(posedge ref_clk);
        run_case("after REF_CLK was held", 3, 1'b0, HALF_SLOW);

        summary();
        $finish;
    end

endmodule
