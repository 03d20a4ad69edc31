`timescale 1ns / 1ps

module itaro_test_tb;

    localparam real REF_PERIOD = 10.0;
    localparam int SETTLE_CYCLES = 16;
    localparam int VALID_CYCLES = 8;

    logic        ref_clk;
    logic        en;
    logic        test_en;
    logic        win_long;
    logic        ckcnt;
    logic [1:0]  tsel;
    logic [11:0] count;
    logic        valid;
    logic        phase;

    itaro_test dut (
        .ref_clk(ref_clk),
        .en(en),
        .test_en(test_en),
        .win_long(win_long),
        .ckcnt(ckcnt),
        .tsel(tsel),
        .count(count),
        .valid(valid),
        .phase(phase)
    );

    int failures = 0;
    int unknown_outputs = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0t ns: %s", $time, message);
    endtask

    // reference clock, held low outside test mode
    logic ref_on = 1'b0;

    initial begin
        ref_clk = 1'b0;
        forever begin
            #(REF_PERIOD / 2);
            ref_clk = ref_on ? ~ref_clk : 1'b0;
        end
    end

    // divided vco, its rate set by the selected input
    real period_vctrl = 5.0;
    real period_vtlo = 1000.0 / 150.0;
    real period_vthi = 4.0;
    logic divided = 1'b0;

    function automatic real selected_period();
        case (tsel)
            2'b01: return period_vtlo;
            2'b10: return period_vthi;
            default: return period_vctrl;
        endcase
    endfunction

    always begin
        if (en === 1'b1) begin
            #(selected_period() / 2);
            divided = (en === 1'b1) ? ~divided : 1'b0;
        end else begin
            divided = 1'b0;
            @(en);
        end
    end

    assign ckcnt = divided & en & test_en;

    // count monitor
    int pulses = 0;
    int released_window = 32;
    real window_period[2];
    logic [11:0] valid_count;
    int valid_cycles;
    int cycles_since_release;
    int release_to_valid[2];

    always @(posedge ref_clk)
        if (tsel !== 2'b00)
            cycles_since_release++;

    always @(tsel)
        if (tsel === 2'b01)
            window_period[0] = period_vtlo;
        else if (tsel === 2'b10)
            window_period[1] = period_vthi;

    always @(posedge valid) begin
        real expected;
        int index;

        index = (phase === 1'b1) ? 1 : 0;
        expected = released_window * REF_PERIOD / window_period[index];
        valid_count = count;
        if (pulses < 2)
            release_to_valid[pulses] = cycles_since_release;
        pulses++;
        $display("valid %0d at %0t ns: phase %b tsel %b count %0d expected %0.2f",
                 pulses, $time, phase, tsel, count, expected);
        if ((^count) === 1'bx || (count - expected) > 1.0 || (expected - count) > 1.0)
            fail($sformatf("count %0d, expected %0.2f", count, expected));
        if (tsel !== (index ? 2'b10 : 2'b01))
            fail($sformatf("tsel %b during valid of phase %b", tsel, phase));
    end

    always @(posedge ref_clk)
        if (valid === 1'b1)
            valid_cycles++;

    always @(negedge valid) begin
        if (en === 1'b1 && test_en === 1'b1 && valid_cycles != VALID_CYCLES)
            fail($sformatf("valid high for %0d cycles", valid_cycles));
        valid_cycles = 0;
    end

    always @(count)
        if (valid === 1'b1 && en === 1'b1 && test_en === 1'b1)
            fail($sformatf("count moved to %0d while valid", count));

    // unknown outputs once the first reset has been seen
    // icarus 13 misreads $isunknown of a concatenation inside an if, so reduce with xor
    logic reset_seen = 1'b0;

    always @(tsel or count or valid or phase) begin
        #0.01;
        if (reset_seen && (^{tsel, count, valid, phase}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN %0t ns: tsel %b count %b valid %b phase %b",
                     $time, tsel, count, valid, phase);
        end
    end

    // stimulus
    task automatic check_reset_state(input string where);
        #1;
        if ({tsel, count, valid, phase} !== 16'h0000)
            fail($sformatf("%s: tsel %b count %0d valid %b phase %b", where,
                           tsel, count, valid, phase));
    endtask

    task automatic power_down();
        test_en = 1'b0;
        en = 1'b0;
        @(negedge ref_clk);
        ref_on = 1'b0;
        check_reset_state("power-down");
        #50;
    endtask

    task automatic start(input logic long_window);
        pulses = 0;
        cycles_since_release = 0;
        valid_cycles = 0;
        win_long = long_window;
        released_window = long_window ? 1024 : 32;
        en = 1'b1;
        ref_on = 1'b1;
        #(REF_PERIOD * 3.3);
        test_en = 1'b1;
    endtask

    task automatic wait_ref(input int cycles);
        repeat (cycles) @(posedge ref_clk);
    endtask

    task automatic finish_sequence(input string name);
        int limit;
        int lower;
        logic [11:0] final_count;

        limit = 2 * (SETTLE_CYCLES + released_window + VALID_CYCLES + 16);
        fork
            wait (pulses == 2 && valid === 1'b0);
            wait_ref(limit);
        join_any
        disable fork;
        if (pulses != 2 || valid !== 1'b0) begin
            fail($sformatf("%s: %0d valid pulses seen", name, pulses));
            return;
        end

        lower = SETTLE_CYCLES + released_window + 2;
        if (release_to_valid[0] < lower || release_to_valid[0] > lower + 4)
            fail($sformatf("%s: first valid %0d cycles after release", name,
                           release_to_valid[0]));
        lower = lower + SETTLE_CYCLES + released_window + VALID_CYCLES + 2;
        if (release_to_valid[1] < lower || release_to_valid[1] > lower + 8)
            fail($sformatf("%s: second valid %0d cycles after release", name,
                           release_to_valid[1]));

        #1;
        final_count = count;
        if (tsel !== 2'b00 || phase !== 1'b1)
            fail($sformatf("%s: tsel %b phase %b after the sequence", name, tsel, phase));
        if (final_count !== valid_count)
            fail($sformatf("%s: count %0d after the sequence, %0d at valid", name,
                           final_count, valid_count));
        wait_ref(100);
        if (count !== final_count || valid !== 1'b0 || tsel !== 2'b00)
            fail($sformatf("%s: outputs moved after the sequence", name));
        $display("%s: done", name);
    endtask

    initial begin
        $timeformat(-9, 3, "", 0);
        win_long = 1'b0;
        #1;
        en = 1'b0;
        test_en = 1'b0;
        reset_seen = 1'b1;
        #4;
        if ((^{tsel, count, valid, phase}) === 1'bx)
            fail("outputs unknown in reset");
        check_reset_state("reset");
        #100;

        // 150 and 250 MHz, short window
        period_vtlo = 1000.0 / 150.0;
        period_vthi = 4.0;
        start(1'b0);
        finish_sequence("short 150/250");
        power_down();

        // 250 and 150 MHz, long window
        period_vtlo = 4.0;
        period_vthi = 1000.0 / 150.0;
        start(1'b1);
        finish_sequence("long 250/150");
        power_down();

        // win_long raised after release
        period_vtlo = 1000.0 / 150.0;
        period_vthi = 4.0;
        start(1'b0);
        wait (tsel == 2'b01);
        wait_ref(3);
        win_long = 1'b1;
        wait_ref(30);
        win_long = 1'b0;
        wait_ref(10);
        win_long = 1'b1;
        finish_sequence("win_long raised");
        power_down();

        // win_long dropped inside the long window
        period_vtlo = 1000.0 / 210.0;
        period_vthi = 1000.0 / 170.0;
        start(1'b1);
        wait (tsel == 2'b01);
        wait_ref(SETTLE_CYCLES + 40);
        win_long = 1'b0;
        wait_ref(1000);
        win_long = 1'b1;
        wait_ref(30);
        win_long = 1'b0;
        finish_sequence("win_long dropped");
        power_down();

        // en dropped inside the first window, ref_clk kept running
        period_vtlo = 1000.0 / 150.0;
        period_vthi = 4.0;
        start(1'b0);
        wait (tsel == 2'b01);
        wait_ref(SETTLE_CYCLES + 20);
        #2.7;
        en = 1'b0;
        check_reset_state("en dropped in the window");
        wait_ref(20);
        check_reset_state("en held low");
        start(1'b0);
        finish_sequence("after en dropped");
        power_down();

        // test_en dropped inside the second window of a long run
        period_vtlo = 4.0;
        period_vthi = 1000.0 / 150.0;
        start(1'b1);
        wait (tsel == 2'b10);
        wait_ref(SETTLE_CYCLES + 500);
        #6.1;
        test_en = 1'b0;
        check_reset_state("test_en dropped in the window");
        wait_ref(20);
        start(1'b1);
        finish_sequence("after test_en dropped");
        power_down();

        // test_en dropped while valid is high
        period_vtlo = 1000.0 / 150.0;
        period_vthi = 4.0;
        start(1'b0);
        wait (valid === 1'b1);
        wait_ref(3);
        test_en = 1'b0;
        check_reset_state("test_en dropped in valid");
        start(1'b0);
        finish_sequence("after test_en dropped in valid");
        power_down();

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #200000;
        fail("timeout");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
