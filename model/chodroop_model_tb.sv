// Model bench: foreground calibration on the model, then a coherent sine record
`timescale 1ps / 1fs

module chodroop_model_tb;

    localparam real PERIOD = 4000.0;

    logic            CLK = 1'b0;
    logic            rst_n = 1'b0;
    logic            start = 1'b0;
    logic            CAL;
    logic [8:1][5:0] TRIM;
    logic [8:1]      SAT;
    logic            BUSY;
    logic            DONE;
    logic [15:1]     THERM;
    logic [8:1]      DIRECT;
    real             VIN = 1.0;

    // record: the sine bench's 31 cycles in 64 conversions unless told otherwise
    integer conversions = 64;
    integer cycles = 31;
    real    amplitude = 0.2;
    real    phase_ps = 0.0;
    integer calibrate = 1;
    integer ramp = 0;
    real    ramp_from = 0.8;
    real    ramp_to = 1.2;
    integer limit = 4096;
    string  codes = "codes.txt";

    always #(PERIOD / 2) CLK = ~CLK;

    // LOGIC_CLK rises at the sampling edge
    wire LOGIC_CLK = ~CLK;

    for (genvar k = 1; k <= 8; k++) begin : direct_taps
        assign DIRECT[k] = THERM[2 * k - 1];
    end

    chodroop_model model (
        .CLK(CLK), .VIN(VIN), .VREFP(1.2), .VREFN(0.8), .CAL(CAL), .TRIM(TRIM), .THERM(THERM)
    );

    chodroop_cal logic_under_test (
        .LOGIC_CLK(LOGIC_CLK), .rst_n(rst_n), .start(start), .DIRECT(DIRECT),
        .CAL(CAL), .TRIM(TRIM), .SAT(SAT), .BUSY(BUSY), .DONE(DONE)
    );

    real sine_start = -1.0;
    // a sine, or with ramp set a slow ramp over the record, one file line a conversion
    always #20 begin
        if (sine_start >= 0.0 && ramp)
            VIN = ramp_from + (ramp_to - ramp_from) * ($realtime - sine_start) / ((conversions + 5) * PERIOD);
        else if (sine_start >= 0.0)
            VIN = 1.0 + amplitude * $sin(2.0 * 3.14159265358979 * cycles / (conversions * PERIOD)
                                         * ($realtime - sine_start + phase_ps));
    end

    initial begin
        integer file, count, code;

        void'($value$plusargs("conversions=%d", conversions));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("phase_ps=%f", phase_ps));
        void'($value$plusargs("calibrate=%d", calibrate));
        void'($value$plusargs("ramp=%d", ramp));
        void'($value$plusargs("ramp_from=%f", ramp_from));
        void'($value$plusargs("ramp_to=%f", ramp_to));
        void'($value$plusargs("limit=%d", limit));
        void'($value$plusargs("codes=%s", codes));

        repeat (4) @(posedge LOGIC_CLK);
        rst_n = 1'b1;
        repeat (2) @(posedge LOGIC_CLK);

        // calibration, counted in conversion cycles from start to DONE
        if (calibrate) begin
            start = 1'b1;
            @(posedge LOGIC_CLK);
            start = 1'b0;
            count = 1;
            while (!DONE && count < limit) begin
                @(posedge LOGIC_CLK);
                count++;
            end
            if (!DONE) begin
                $display("model_tb: calibration did not finish within %0d cycles", limit);
                $fatal(1);
            end
            $display("cal_cycles = %0d", count);
            $display("sat_count = %0d", $countones(SAT));
        end

        // the sine starts at a sampling edge, as in the transistor bench
        @(negedge CLK);
        sine_start = $realtime;
        repeat (4) @(negedge CLK);
        file = $fopen(codes, "w");
        if (file == 0) begin
            $display("model_tb: can't write %s", codes);
            $fatal(1);
        end
        for (int n = 0; n < conversions; n++) begin
            @(negedge CLK);
            #(PERIOD * 0.9);
            code = $countones(THERM);
            if (ramp) $fdisplay(file, "%.7f %b", model.sampled, THERM);
            else $fdisplay(file, "%0d", code);
        end
        $fclose(file);
        $finish;
    end

endmodule
