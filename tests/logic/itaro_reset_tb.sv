`timescale 1ns / 1fs

module itaro_reset_tb;

    localparam real REF_HALF = 5.000865;
    localparam real CKCNT_HALF = 3.17893;
    localparam real GUARD_NS = 0.001;
    localparam int  REPORTED = 10;

    // three copies hold EN or TEST_EN low from time zero with no falling edge. A fourth starts
    // running and is reset by its first falling edge. A fifth holds both low from time zero with no
    // falling edge, as at a power-up, then raises EN and TEST_EN and runs a whole sequence.
    localparam int COPIES = 5;
    localparam int RESET_BY_EDGE = 3;
    localparam int HELD_THEN_RUN = 4;

    logic ref_clk = 1'b0;
    logic ref_hold = 1'b0;
    logic divided = 1'b0;
    logic win_long = 1'b0;

    logic       en [COPIES] = '{1'b0, 1'b1, 1'b0, 1'b1, 1'b0};
    logic       test_en [COPIES] = '{1'b0, 1'b0, 1'b1, 1'b1, 1'b0};
    // the fifth copy's pins are plain variables set at their declaration, as at a power-up: Icarus
    // passes an array word that procedural code writes to a port only at its first change
    logic       en_power_up = 1'b0;
    logic       test_en_power_up = 1'b0;
    logic       ckcnt [COPIES];
    logic [1:0] tsel [COPIES];
    logic [11:0] count [COPIES];
    logic       valid [COPIES];
    logic       phase [COPIES];

    bit judged [COPIES] = '{1'b1, 1'b1, 1'b1, 1'b0, 1'b1};
    int valid_pulses = 0;
    int unknown_outputs = 0;
    int samples = 0;

    // the reference runs from time zero, as a system reference would
    initial
        forever begin
            #(REF_HALF);
            if (!ref_hold)
                ref_clk = ~ref_clk;
        end

    initial
        forever begin
            #(CKCNT_HALF);
            divided = ~divided;
        end

    // CKCNT of the copy with TEST_EN high and EN low stays unknown, as the model's divider does
    assign ckcnt[0] = 1'b0;
    assign ckcnt[1] = 1'b0;
    assign ckcnt[2] = 1'bx;
    assign ckcnt[3] = divided & en[3] & test_en[3];
    assign ckcnt[4] = divided & en_power_up & test_en_power_up;

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        wire en_pin;
        wire test_en_pin;
        if (copy == HELD_THEN_RUN) begin : power_up
            assign en_pin = en_power_up;
            assign test_en_pin = test_en_power_up;
        end else begin : pins
            assign en_pin = en[copy];
            assign test_en_pin = test_en[copy];
        end

        itaro_test dut (
            .ref_clk  (ref_clk),
            .en       (en_pin),
            .test_en  (test_en_pin),
            .win_long (win_long),
            .ckcnt    (ckcnt[copy]),
            .tsel     (tsel[copy]),
            .count    (count[copy]),
            .valid    (valid[copy]),
            .phase    (phase[copy])
        );

        // every REF_CLK edge, CKCNT edge and output change is a sample
        always @(ref_clk or ckcnt[copy] or tsel[copy] or count[copy] or valid[copy] or phase[copy]) begin
            #(GUARD_NS);
            if (judged[copy]) begin
                samples++;
                if ((^{tsel[copy], count[copy], valid[copy], phase[copy]}) === 1'bx) begin
                    unknown_outputs++;
                    if (unknown_outputs <= REPORTED)
                        $display("UNKNOWN copy %0d at %0.3f ns: en %b test_en %b tsel %b count %b valid %b phase %b",
                                 copy, $realtime, dut.en, dut.test_en, tsel[copy], count[copy],
                                 valid[copy], phase[copy]);
                end
            end
        end
    end

    // the fifth copy: EN rises with no falling edge before it, then TEST_EN starts one whole
    // short sequence, whose two VALID pulses are counted
    initial begin
        #100;
        en_power_up = 1'b1;
        #50;
        @(negedge ref_clk);
        #2.3;
        test_en_power_up = 1'b1;
        repeat (150)
            @(posedge ref_clk);
        #1.7;
        test_en_power_up = 1'b0;
    end

    always @(posedge valid[HELD_THEN_RUN])
        valid_pulses++;

    // stimulus of the copy that is reset by an edge
    task automatic start(input logic long_window);
        @(negedge ref_clk);
        #2.3;
        win_long = long_window;
        test_en[RESET_BY_EDGE] = 1'b1;
    endtask

    task automatic stop(input int cycles);
        repeat (cycles)
            @(posedge ref_clk);
        #1.7;
        test_en[RESET_BY_EDGE] = 1'b0;
        repeat (5)
            @(posedge ref_clk);
    endtask

    initial begin
        // outputs of the held copies must be known at once
        #(GUARD_NS);
        for (int copy = 0; copy < COPIES; copy++) begin
            if (copy == RESET_BY_EDGE)
                continue;
            samples++;
            if ((^{tsel[copy], count[copy], valid[copy], phase[copy]}) === 1'bx) begin
                unknown_outputs++;
                $display("UNKNOWN copy %0d at time zero", copy);
            end
        end

        // the first falling edge resets the fourth copy, which is judged from then on
        #20;
        en[RESET_BY_EDGE] = 1'b0;
        test_en[RESET_BY_EDGE] = 1'b0;
        judged[RESET_BY_EDGE] = 1'b1;
        #50;
        en[RESET_BY_EDGE] = 1'b1;
        #30;

        // whole sequences, then each way of ending one early
        start(1'b0);
        stop(150);
        start(1'b1);
        stop(2150);
        start(1'b0);
        stop(40);
        start(1'b0);
        stop(60);
        start(1'b1);
        repeat (30)
            @(posedge ref_clk);
        #4.1;
        en[RESET_BY_EDGE] = 1'b0;
        #100;
        en[RESET_BY_EDGE] = 1'b1;
        test_en[RESET_BY_EDGE] = 1'b0;
        #100;
        start(1'b0);
        repeat (20)
            @(posedge ref_clk);
        ref_hold = 1'b1;
        #500;
        ref_hold = 1'b0;
        stop(150);

        // the copy released from its hold must have finished both of its count windows
        if (valid_pulses != 2) begin
            unknown_outputs++;
            $display("UNKNOWN copy %0d: %0d VALID pulses, 2 expected", HELD_THEN_RUN, valid_pulses);
        end
        $display("logic reset: %0d unknown outputs in %0d samples", unknown_outputs, samples);
        $finish;
    end

endmodule
