`timescale 1ns / 1ps

module itaro_test (
    input  logic        ref_clk,
    input  logic        en,
    input  logic        test_en,
    input  logic        win_long,
    input  logic        ckcnt,
    output logic [1:0]  tsel,
    output logic [11:0] count,
    output logic        valid,
    output logic        phase
);

    localparam logic [9:0] SETTLE_LAST = 10'd15;
    localparam logic [9:0] SHORT_WINDOW_LAST = 10'd31;
    localparam logic [9:0] LONG_WINDOW_LAST = 10'd1023;
    localparam logic [9:0] VALID_LAST = 10'd7;

    logic        run;
    (* keep *)
    logic        ref_clk_run;
    logic        reset_meta;
    logic        released;
    logic        long_window;
    logic [9:0]  timer;
    logic [9:0]  window_last;
    logic        window;
    logic        result;
    logic        second_phase;
    logic        done;
    logic        armed;
    logic        busy_meta;
    logic        busy;
    logic        gate_meta;
    logic        gate;
    logic [11:0] counter;
    logic        low_carry;
    logic        middle_carry;
    logic        counting;

    // The resets are written on falling edges, and a power-up that holds EN or TEST_EN low from
    // time zero gives no edge. always_comb runs once at time zero after every always_ff has
    // started, so run's first value, low at such a power-up, reaches every flop as the falling edge
    // that resets it, as the kit's level-sensitive reset does.
    always_comb run = en & test_en;

    // reference clock gate
    // REF_CLK keeps running while the macro is off, so it is stopped by this plain AND at the
    // input and nothing else sees the pin. A latch-based gate would toggle its own clock inverters.
    assign ref_clk_run = ref_clk & en & test_en;

    // reset synchroniser
    always_ff @(posedge ref_clk_run or negedge run)
        if (!run) begin
            reset_meta <= 1'b0;
            released <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            released <= reset_meta;
        end

    // sequencer
    // WIN_LONG is sampled one edge after release rather than at it, so that a short first pulse
    // of the gated clock reaches only the reset synchroniser and flops still held in reset.
    assign window_last = long_window ? LONG_WINDOW_LAST : SHORT_WINDOW_LAST;

    always_ff @(posedge ref_clk_run or negedge released)
        if (!released) begin
            long_window <= 1'b0;
            timer <= '0;
            window <= 1'b0;
            result <= 1'b0;
            second_phase <= 1'b0;
            done <= 1'b0;
            armed <= 1'b0;
        end else if (window) begin
            if (timer == window_last) begin
                timer <= '0;
                window <= 1'b0;
                result <= 1'b1;
            end else
                timer <= timer + 10'd1;
        end else if (result) begin
            if (!busy) begin
                if (timer == VALID_LAST) begin
                    timer <= '0;
                    result <= 1'b0;
                    if (second_phase)
                        done <= 1'b1;
                    else
                        second_phase <= 1'b1;
                end else
                    timer <= timer + 10'd1;
            end
        end else if (!done) begin
            if (!second_phase && timer == '0)
                long_window <= win_long;
            armed <= timer[3];
            if (timer == SETTLE_LAST) begin
                timer <= '0;
                window <= 1'b1;
            end else
                timer <= timer + 10'd1;
        end

    // stopped counter back into the reference domain
    always_ff @(posedge ref_clk_run or negedge released)
        if (!released) begin
            busy_meta <= 1'b0;
            busy <= 1'b0;
        end else begin
            busy_meta <= counting;
            busy <= busy_meta;
        end

    // window into the counter domain
    // armed clears this domain from the cycle after VALID falls until mid-settling, so a dead
    // CKCNT reads zero rather than the previous count. Its release needs no synchroniser because
    // every D input here equals its reset value while the window is closed.
    always_ff @(posedge ckcnt or negedge armed)
        if (!armed) begin
            gate_meta <= 1'b0;
            gate <= 1'b0;
        end else begin
            gate_meta <= window;
            gate <= gate_meta;
        end

    // counter
    // the enable is a third stage after the synchroniser and also stops the count at 4095. It
    // and the carries between nibbles come from flops, so the 400 MHz path holds only a nibble
    // increment.
    always_ff @(posedge ckcnt or negedge armed)
        if (!armed) begin
            counting <= 1'b0;
            counter <= '0;
            low_carry <= 1'b0;
            middle_carry <= 1'b0;
        end else begin
            counting <= gate && counter != 12'd4095 && !(counting && counter == 12'd4094);
            if (counting) begin
                counter[3:0] <= counter[3:0] + 4'd1;
                if (low_carry)
                    counter[7:4] <= counter[7:4] + 4'd1;
                if (middle_carry)
                    counter[11:8] <= counter[11:8] + 4'd1;
                low_carry <= counter[3:0] == 4'd14;
                middle_carry <= counter[7:0] == 8'd254;
            end
        end

    // outputs
    // every output is forced low while EN or TEST_EN is low, so that it is known at once in
    // simulation even before a first falling edge has reset the flops. While both are high, no
    // two inputs of a gate move in opposite directions at one edge, so the outputs do not glitch.
    assign count = {12{run}} & counter;
    assign valid = run & result & ~busy;
    assign phase = run & second_phase;
    assign tsel[0] = run & released & ~second_phase & ~done;
    assign tsel[1] = run & released & second_phase & ~done;

endmodule
