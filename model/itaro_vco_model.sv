`timescale 1ns / 1fs

module itaro_vco_model #(
    parameter string PARAMS = "itaro_vco_model.params"
) (
    input  logic        en,
    input  logic [3:0]  band,
    input  real         vctrl,
    input  real         vref,
    input  real         vtlo,
    input  real         vthi,
    input  logic        test_en,
    input  logic        win_long,
    input  logic        ref_clk,
    output logic        ckout,
    output logic        ckdiv2,
    output logic        ckdiv4,
    output logic [11:0] count,
    output logic        valid,
    output logic        phase
);

    localparam int CONVERTER_POINTS = 512;
    localparam int POINTS = 64;
    // below this the ring counts as stopped, so that a table falling to zero ends in a stop
    localparam real F_STOPPED_MHZ = 1.0;

    // converter: C against VIN - VREF
    real converter_vdiff [CONVERTER_POINTS];
    real converter_ratio [CONVERTER_POINTS];
    int  converter_points;

    // ring core: f in MHz against C, one table for each band code
    real ring_ratio [16 * POINTS];
    real ring_mhz [16 * POINTS];
    int  ring_points [16];

    real startup_ns;
    real settle_ns;
    real vin;
    real f_mhz;
    real last_update;

    logic [1:0] tsel;
    logic       ckcnt;

    // parameters
    initial begin : read_parameters
        int    file;
        int    code;
        string path;
        string line;
        string key;
        real   x;
        real   y;

        converter_points = 0;
        for (int i = 0; i < 16; i++)
            ring_points[i] = 0;
        startup_ns = -1.0;
        settle_ns = 0.0;
        if (!$value$plusargs("params=%s", path))
            path = PARAMS;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model parameters %s cannot be opened", path);

        while ($fgets(line, file) > 0) begin
            if ($sscanf(line, "%s", key) != 1 || key.substr(0, 0) == "#")
                continue;
            if (key == "corner")
                continue;
            else if (key == "startup_ns") begin
                if ($sscanf(line, "%s %f", key, startup_ns) != 2)
                    $fatal(1, "unreadable line in %s: %s", path, line);
            end else if (key == "settle_ns") begin
                if ($sscanf(line, "%s %f", key, settle_ns) != 2)
                    $fatal(1, "unreadable line in %s: %s", path, line);
            end else if (key == "cvin") begin
                if ($sscanf(line, "%s %f %f", key, x, y) != 3 || converter_points == CONVERTER_POINTS)
                    $fatal(1, "unreadable line in %s: %s", path, line);
                converter_vdiff[converter_points] = x;
                converter_ratio[converter_points] = y;
                converter_points++;
            end else if (key == "fc") begin
                if ($sscanf(line, "%s %d %f %f", key, code, x, y) != 4 || code < 0 || code > 15
                        || ring_points[code] == POINTS)
                    $fatal(1, "unreadable line in %s: %s", path, line);
                ring_ratio[code * POINTS + ring_points[code]] = x;
                ring_mhz[code * POINTS + ring_points[code]] = y;
                ring_points[code]++;
            end else
                $fatal(1, "unknown key in %s: %s", path, line);
        end
        $fclose(file);

        if (converter_points < 2 || startup_ns < 0.0)
            $fatal(1, "%s lacks the converter table or the start-up delay", path);
    end

    // piecewise-linear tables, held flat beyond their ends
    function automatic real converter_c(input real vdiff);
        if (vdiff <= converter_vdiff[0])
            return converter_ratio[0];
        for (int i = 1; i < converter_points; i++)
            if (vdiff <= converter_vdiff[i])
                return converter_ratio[i - 1] + (converter_ratio[i] - converter_ratio[i - 1])
                    * (vdiff - converter_vdiff[i - 1]) / (converter_vdiff[i] - converter_vdiff[i - 1]);
        return converter_ratio[converter_points - 1];
    endfunction

    function automatic real ring_f(input int code, input real c);
        int base;
        base = code * POINTS;
        if (ring_points[code] == 0)
            $fatal(1, "band code %0d has no ring table", code);
        if (c <= ring_ratio[base])
            return ring_mhz[base];
        for (int i = 1; i < ring_points[code]; i++)
            if (c <= ring_ratio[base + i])
                return ring_mhz[base + i - 1] + (ring_mhz[base + i] - ring_mhz[base + i - 1])
                    * (c - ring_ratio[base + i - 1]) / (ring_ratio[base + i] - ring_ratio[base + i - 1]);
        return ring_mhz[base + ring_points[code] - 1];
    endfunction

    // test mux and converter settling
    function automatic real selected_input();
        if (tsel[1])
            return vthi;
        if (tsel[0])
            return vtlo;
        return vctrl;
    endfunction

    task automatic follow_input();
        real step;
        step = $realtime - last_update;
        if (settle_ns > 0.0)
            vin = vin + (selected_input() - vin) * (1.0 - $exp(-step / settle_ns));
        else
            vin = selected_input();
        last_update = $realtime;
        f_mhz = ring_f(band, converter_c(vin - vref));
    endtask

    // ring: f(VIN, band) = f_ring(C(VIN - VREF), band), running startup_ns after EN rises
    always begin : ring
        ckout = 1'b0;
        wait (en === 1'b1);
        #(startup_ns);
        vin = selected_input();
        last_update = $realtime;
        forever begin
            follow_input();
            if (f_mhz < F_STOPPED_MHZ)
                #1.0;
            else begin
                ckout = 1'b1;
                #(500.0 / f_mhz);
                ckout = 1'b0;
                follow_input();
                if (f_mhz >= F_STOPPED_MHZ)
                    #(500.0 / f_mhz);
            end
        end
    end

    always @(negedge en)
        disable ring;

    // output buffer dividers, cleared while EN is low and at power-up, as the TSPC stages' clears
    logic divide2 = 1'b0;
    logic divide4 = 1'b0;

    always @(posedge ckout or negedge en)
        if (!en)
            divide2 <= 1'b0;
        else
            divide2 <= ~divide2;

    always @(posedge divide2 or negedge en)
        if (!en)
            divide4 <= 1'b0;
        else
            divide4 <= ~divide4;

    assign ckdiv2 = divide2;
    assign ckdiv4 = divide4;

    assign ckcnt = ckdiv4 & test_en;

    // test logic
    itaro_test logic_block (
        .ref_clk  (ref_clk),
        .en       (en),
        .test_en  (test_en),
        .win_long (win_long),
        .ckcnt    (ckcnt),
        .tsel     (tsel),
        .count    (count),
        .valid    (valid),
        .phase    (phase)
    );

endmodule
