`timescale 1ns / 1fs

module model_sweep;

    localparam int SKIP = 4;
    localparam int PERIODS = 200;

    logic        en = 1'b0;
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

    itaro_vco_model model (
        .en(en), .band(band), .vctrl(vctrl), .vref(vref), .vtlo(vtlo), .vthi(vthi),
        .test_en(1'b0), .win_long(1'b0), .ref_clk(1'b0),
        .ckout(ckout), .ckdiv2(ckdiv2), .ckdiv4(ckdiv4), .count(count), .valid(valid), .phase(phase)
    );

    initial begin
        int  code;
        int  levels;
        real level;
        real start;

        if (!$value$plusargs("band=%d", code) || !$value$plusargs("levels=%d", levels)
                || !$value$plusargs("vref=%f", vref))
            $fatal(1, "model_sweep needs +band, +levels and +vref");
        band = code[3:0];
        #10 en = 1'b1;

        // each level held 100 ns and SKIP periods, then PERIODS periods timed edge to edge
        for (int i = 0; i < levels; i++) begin
            if (!$value$plusargs($sformatf("level%0d=%%f", i), level))
                $fatal(1, "model_sweep has no level %0d", i);
            vctrl = level;
            #100;
            repeat (SKIP) @(posedge ckout);
            start = $realtime;
            repeat (PERIODS) @(posedge ckout);
            $display("level %.4f %.4f", level, PERIODS * 1.0e3 / ($realtime - start));
        end
        $finish;
    end

endmodule
