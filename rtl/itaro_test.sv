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

    logic       run;
    logic       reset_meta;
    logic       released;
    logic       long_window;
    logic [9:0] timer;
    logic       window;
    logic       result;
    logic       done;
    logic       gate_meta;
    logic       gate;
    logic       nibble_full;
    logic       busy_meta;
    logic       busy;
    logic [9:0] window_last;

    assign run = en & test_en;

    // reset synchroniser
    always_ff @(posedge ref_clk or negedge run)
        if (!run) begin
            reset_meta <= 1'b0;
            released <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            released <= reset_meta;
        end

    // window length, sampled up to the release edge and held after it
    // run releases this flip-flop unsynchronised, which is harmless as it reloads every cycle until release.
    always_ff @(posedge ref_clk or negedge run)
        if (!run)
            long_window <= 1'b0;
        else if (!released)
            long_window <= win_long;

    assign window_last = long_window ? LONG_WINDOW_LAST : SHORT_WINDOW_LAST;

    // sequencer
    always_ff @(posedge ref_clk or negedge released)
        if (!released) begin
            timer <= '0;
            window <= 1'b0;
            result <= 1'b0;
            phase <= 1'b0;
            done <= 1'b0;
        end else if (!done) begin
            if (window) begin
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
                        if (phase)
                            done <= 1'b1;
                        else
                            phase <= 1'b1;
                    end else
                        timer <= timer + 10'd1;
                end
            end else begin
                if (timer == SETTLE_LAST) begin
                    timer <= '0;
                    window <= 1'b1;
                end else
                    timer <= timer + 10'd1;
            end
        end

    // window enable into the counter domain
    // run releases the CKCNT domain unsynchronised, which is harmless because every D input
    // there equals its reset value until the window opens, 18 REF_CLK cycles later.
    always_ff @(posedge ckcnt or negedge run)
        if (!run) begin
            gate_meta <= 1'b0;
            gate <= 1'b0;
        end else begin
            gate_meta <= window;
            gate <= gate_meta;
        end

    // counter
    // the clear reads gate_meta, which has the same whole CKCNT period to settle as on its way into gate.
    // the carry into the upper byte is registered a cycle early to keep the 250 MHz path short.
    always_ff @(posedge ckcnt or negedge run)
        if (!run) begin
            count <= '0;
            nibble_full <= 1'b0;
        end else if (gate) begin
            count[3:0] <= count[3:0] + 4'd1;
            if (nibble_full)
                count[11:4] <= count[11:4] + 8'd1;
            nibble_full <= count[3:0] == 4'd14;
        end else if (gate_meta) begin
            count <= '0;
            nibble_full <= 1'b0;
        end

    // stopped gate back into the reference domain
    always_ff @(posedge ref_clk or negedge released)
        if (!released) begin
            busy_meta <= 1'b0;
            busy <= 1'b0;
        end else begin
            busy_meta <= gate;
            busy <= busy_meta;
        end

    // outputs
    // only one flip-flop under each output changes at a time, which keeps these decodes free of glitches.
    assign valid = result & ~busy;
    assign tsel[0] = released & ~phase & ~done;
    assign tsel[1] = released & phase & ~done;

endmodule
