`timescale 1ns / 1fs

module model_counts;

    localparam real REF_PERIOD = 10.0;
    localparam int  WINDOWS = 2;

    logic        en;
    logic        test_en;
    logic        win_long = 1'b1;
    logic        ref_clk = 1'b0;
    logic [3:0]  band;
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
    int          windows = 0;

    itaro_vco_model model (
        .en(en), .band(band), .vctrl(vctrl), .vref(vref), .vtlo(vtlo), .vthi(vthi),
        .test_en(test_en), .win_long(win_long), .ref_clk(ref_clk),
        .ckout(ckout), .ckdiv2(ckdiv2), .ckdiv4(ckdiv4), .count(count), .valid(valid), .phase(phase)
    );

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    // the tester's record, one line for each VALID pulse
    initial begin
        int code;

        if (!$value$plusargs("band=%d", code))
            $fatal(1, "model_counts needs +band");
        band = code[3:0];

        // the asynchronous resets act on a falling edge, so EN and TEST_EN start unknown
        #1 en = 1'b0;
        test_en = 1'b0;
        #10 en = 1'b1;
        #200 test_en = 1'b1;
        while (windows < WINDOWS) begin
            @(posedge valid);
            @(negedge ref_clk);
            $display("%0d %0d", phase, count);
            windows++;
        end
        $finish;
    end

    // bound on the sequence: settling, both long windows and their VALID pulses, with margin
    initial begin
        #(REF_PERIOD * 2 * (16 + 1024 + 8 + 64));
        $fatal(1, "model_counts saw %0d of %0d windows", windows, WINDOWS);
    end

endmodule
