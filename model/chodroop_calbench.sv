// Self-checking bench of the calibration logic around the model
//
// Each case calibrates the noiseless model with known offsets and checks every step against the
// decision that the present code gives, the final codes, SAT, the cycle count and the handshake.
// The TRIM path to the model can be slowed to check that no step uses a decision of an old code.
`timescale 1ps / 1fs

module chodroop_calbench;

    localparam real PERIOD = 4000.0;
    localparam int  CYCLE_LIMIT = 1024;

    logic            CLK = 1'b0;
    logic            rst_n = 1'b0;
    logic            start = 1'b0;
    logic            CAL;
    logic [8:1][5:0] TRIM;
    logic [8:1][5:0] trim_seen;
    logic [8:1]      SAT;
    logic            BUSY;
    logic            DONE;
    logic [15:1]     THERM;
    logic [8:1]      DIRECT;

    real trim_delay = 0.0;
    integer failures = 0;
    integer unknown = 0;

    always #(PERIOD / 2) CLK = ~CLK;
    wire LOGIC_CLK = ~CLK;

    for (genvar k = 1; k <= 8; k++) begin : direct_taps
        assign DIRECT[k] = THERM[2 * k - 1];
    end

    // the TRIM lines, slowed by trim_delay
    always @(TRIM) trim_seen <= #(trim_delay) TRIM;

    chodroop_model model (
        .CLK(CLK), .VIN(1.0), .VREFP(1.2), .VREFN(0.8), .CAL(CAL), .TRIM(trim_seen), .THERM(THERM)
    );

    chodroop_cal dut (
        .LOGIC_CLK(LOGIC_CLK), .rst_n(rst_n), .start(start), .DIRECT(DIRECT),
        .CAL(CAL), .TRIM(TRIM), .SAT(SAT), .BUSY(BUSY), .DONE(DONE)
    );

    task automatic fail(string message);
        failures++;
        $display("calbench: FAIL %s at %0t ps", message, $realtime / 1000);
    endtask

    // the direct threshold of comparator k above its tap, in mV, with a given code
    function automatic real above_tap(int k, logic [5:0] code);
        return model.offset_p1[k] + model.offset_direct[k] + model.trim_mv(k, code);
    endfunction

    // Every step must go the way the present code's decision asks: up while the threshold
    // lies below the tap (DIRECT = 1), down while it lies above.
    logic [8:1][5:0] last;
    logic checking = 1'b0;
    always @(TRIM) begin
        if (checking) begin
            for (int k = 1; k <= 8; k++) begin
                if (TRIM[k] !== last[k] && !SAT[k]) begin
                    if ((TRIM[k] > last[k]) != (above_tap(k, last[k]) < 0.0))
                        fail($sformatf("comparator %0d stepped %0d to %0d against its decision (%.2f mV)",
                                       k, last[k], TRIM[k], above_tap(k, last[k])));
                end
            end
        end
        last = TRIM;
    end

    task automatic check_known(string when);
        logic [58:0] outputs;
        outputs = {CAL, TRIM, SAT, BUSY, DONE};
        for (int i = 0; i < 59; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
        if ($isunknown(outputs)) $display("calbench: unknown output %s: %b", when, outputs);
    endtask

    task automatic pulse_start(int phase);
        @(posedge LOGIC_CLK);
        if (phase) @(posedge LOGIC_CLK);
        start = 1'b1;
        @(posedge LOGIC_CLK);
        start = 1'b0;
    endtask

    // one whole calibration; returns its cycle count from start to DONE
    task automatic calibrate(int phase, output int cycles);
        checking = 1'b1;
        last = TRIM;
        pulse_start(phase);
        cycles = 1;
        while (!DONE && cycles < 4 * CYCLE_LIMIT) begin
            @(posedge LOGIC_CLK);
            cycles++;
        end
        checking = 1'b0;
        if (!DONE) fail("calibration never finished");
        if (cycles > CYCLE_LIMIT) fail($sformatf("calibration took %0d cycles", cycles));
        if (CAL || BUSY) fail("CAL or BUSY still high with DONE");
    endtask

    // after a run: each code within one step of its toggle, or SAT at the end it ran into
    task automatic check_codes(string label);
        for (int k = 1; k <= 8; k++) begin
            real here, there, step;
            here = above_tap(k, TRIM[k]);
            step = model.step_mv * 1.5;
            if (SAT[k]) begin
                if (!((TRIM[k] == 6'd63 && here < 0.0) || (TRIM[k] == 6'd0 && here > 0.0)))
                    fail($sformatf("%s: comparator %0d SAT at code %0d, %.2f mV", label, k, TRIM[k], here));
            end else if (here > step || here < -step) begin
                fail($sformatf("%s: comparator %0d left at code %0d, %.2f mV from its tap", label, k, TRIM[k], here));
            end
        end
    endtask

    task automatic reset_logic();
        rst_n = 1'b0;
        repeat (2) @(posedge LOGIC_CLK);
        #1;
        check_known("in reset");
        rst_n = 1'b1;
        repeat (2) @(posedge LOGIC_CLK);
        check_known("after reset");
        if (CAL || BUSY || DONE) fail("CAL, BUSY or DONE high after reset");
    endtask

    initial begin
        int cycles, worst;

        // a noiseless model, its offsets set per case
        #1;
        model.noise_mv = 0.0;
        model.step_mv = 1.9;
        for (int k = 1; k <= 8; k++) begin
            model.offset_direct[k] = 0.0;
            for (int b = 0; b < 6; b++) model.bit_weight[k][b] = 1.0;
        end

        // offsets inside the range, start in both divider phases
        for (int k = 1; k <= 8; k++) model.offset_p1[k] = 7.3 * (k - 4.5);
        for (int phase = 0; phase < 2; phase++) begin
            reset_logic();
            calibrate(phase, cycles);
            check_codes($sformatf("inside the range, phase %0d", phase));
            if (SAT !== 8'h00) fail("SAT set inside the range");
            $display("calbench: inside the range, start in phase %0d: %0d cycles", phase, cycles);
        end

        // every comparator walking to an end, half of them past it
        for (int k = 1; k <= 8; k++) model.offset_p1[k] = (k % 2 ? 1.0 : -1.0) * (k > 4 ? 90.0 : 58.0);
        reset_logic();
        calibrate(0, worst);
        check_codes("at the ends");
        if (SAT !== 8'hF0) fail($sformatf("SAT %b, 11110000 expected", SAT));
        $display("calbench: every comparator at an end: %0d cycles", worst);

        // a slow TRIM path: the code reaches P1 after the next window has started
        trim_delay = 2.6 * PERIOD / 4;
        for (int k = 1; k <= 8; k++) model.offset_p1[k] = 5.1 * (4.5 - k);
        reset_logic();
        calibrate(1, cycles);
        check_codes("slow TRIM path");
        $display("calbench: slow TRIM path: %0d cycles", cycles);
        trim_delay = 0.0;

        // reset in the middle of a walk, then a clean run
        reset_logic();
        pulse_start(0);
        repeat (120) @(posedge LOGIC_CLK);
        if (!BUSY) fail("not busy in the middle of a walk");
        reset_logic();
        calibrate(0, cycles);
        check_codes("after a reset in a walk");

        $display("failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
