// chodroop behavioural model in real numbers
//
// The ladder, eight main preamplifiers with their trim and fifteen comparators (eight direct, seven
// interpolating). Each conversion averages VIN over P1's integration window, centred at the
// aperture delay before the sampling edge (the fall of CLK), adds the memory of the previous sample and the leak of the hold,
// and decides every comparator a resolve time later against its threshold plus noise. The
// parameters are set by plusargs from the block runs at one corner; see benches/model.py.
`timescale 1ps / 1fs

module chodroop_model (
    input  logic            CLK,
    input  real             VIN,
    input  real             VREFP,
    input  real             VREFN,
    input  logic            CAL,
    input  logic [8:1][5:0] TRIM,
    output logic [15:1]     THERM
);

    // corner parameters (mV, ps and plain ratios)
    real window_ps   = 1600.0;  // integration window, PH1's width
    real aperture_ps = 950.0;   // window centre before the sampling edge
    real resolve_ps  = 2500.0;  // THERM valid after the sampling edge
    real a1          = 4.5;     // P1 gain
    real step_mv     = 1.9;     // trim step a code
    real noise_mv    = 0.3;     // input-referred noise a decision
    real sigma_p1_mv = 5.0;     // P1 offset with its trim array
    real sigma_pd_mv = 1.0;     // direct P2 and latch, referred to the input
    real sigma_pi_mv = 1.4;     // interpolating P2 and latch, referred to the input
    real sigma_bit   = 0.0;     // relative error of a trim bit's weight
    real direct_mv   = 0.0;     // systematic offset of the direct branch
    real interp_mv   = 0.0;     // systematic offset of the interpolating branch
    real memory      = 0.0;     // share of the previous sample left in this one
    real leak        = 0.0;     // share of the VIN change over the 2 ns hold
    real ladder_ua   = 0.0;     // ladder current, dropped across the reference sources
    real source_ohm  = 10.0;    // source resistance of each ladder end
    integer seed     = 1;
    integer mismatch = 1;       // 0 draws no offset

    // per comparator, from the seed
    real offset_p1[8:1];
    real offset_direct[8:1];
    real offset_interp[7:1];
    real bit_weight[8:1][5:0];

    // VIN history on a 20 ps grid
    localparam int TICK = 20;
    localparam int DEPTH = 512;
    real history[DEPTH];
    int  head = 0;

    real previous = 1.0;
    real sampled = 1.0;  // the last window average, for ramp benches
    logic [8:1][5:0] code_used;
    logic [8:1][5:0] code_decided;

    // unit normal draws, one stream for the offsets and one for the noise
    integer draw_state = 1;
    integer noise_state = 1;
    function real draw();
        return $dist_normal(draw_state, 0, 1000000) / 1.0e6;
    endfunction
    function real noise();
        return $dist_normal(noise_state, 0, 1000000) / 1.0e6;
    endfunction

    // the ladder's current drops across the reference sources, which narrows its span
    function automatic real tap(int index);
        real drop = source_ohm * ladder_ua * 1.0e-6;
        return VREFN + drop + (VREFP - VREFN - 2.0 * drop) * index / 16.0;
    endfunction

    // threshold shift of a code from code 32, a higher code raising the threshold
    function automatic real trim_mv(int slice, logic [5:0] code);
        real shift = 0.0;
        for (int b = 0; b < 6; b++)
            shift += (real'(code[b]) - real'((6'd32 >> b) & 1)) * (1 << b) * step_mv * bit_weight[slice][b];
        return shift;
    endfunction

    function automatic real past(real delay_ps);
        int back = int'(delay_ps / TICK);
        return history[(head - 1 - back + 2 * DEPTH) % DEPTH];
    endfunction

    initial begin
        void'($value$plusargs("window_ps=%f", window_ps));
        void'($value$plusargs("aperture_ps=%f", aperture_ps));
        void'($value$plusargs("resolve_ps=%f", resolve_ps));
        void'($value$plusargs("a1=%f", a1));
        void'($value$plusargs("step_mv=%f", step_mv));
        void'($value$plusargs("noise_mv=%f", noise_mv));
        void'($value$plusargs("sigma_p1_mv=%f", sigma_p1_mv));
        void'($value$plusargs("sigma_pd_mv=%f", sigma_pd_mv));
        void'($value$plusargs("sigma_pi_mv=%f", sigma_pi_mv));
        void'($value$plusargs("sigma_bit=%f", sigma_bit));
        void'($value$plusargs("direct_mv=%f", direct_mv));
        void'($value$plusargs("interp_mv=%f", interp_mv));
        void'($value$plusargs("memory=%f", memory));
        void'($value$plusargs("leak=%f", leak));
        void'($value$plusargs("ladder_ua=%f", ladder_ua));
        void'($value$plusargs("source_ohm=%f", source_ohm));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("mismatch=%d", mismatch));
        draw_state = seed;
        noise_state = 7919 * seed + 17;
        for (int k = 1; k <= 8; k++) begin
            offset_p1[k] = mismatch * sigma_p1_mv * draw();
            offset_direct[k] = direct_mv + mismatch * sigma_pd_mv * draw();
            for (int b = 0; b < 6; b++)
                bit_weight[k][b] = 1.0 + mismatch * sigma_bit / $sqrt(real'(1 << b)) * draw();
        end
        for (int k = 1; k <= 7; k++)
            offset_interp[k] = interp_mv + mismatch * sigma_pi_mv * draw();
        foreach (history[i]) history[i] = VIN;
        THERM = '0;
        code_used = '0;
        code_decided = '0;
    end

    always #(TICK) begin
        history[head] = VIN;
        head = (head + 1) % DEPTH;
    end

    // a code acts from the start of the window that follows its change
    always @(posedge CLK) code_used <= TRIM;

    always @(negedge CLK) begin : convert
        real sample, held, input_k, below_p1[8:1], difference;
        int count;
        logic [8:1][5:0] code;

        code = code_used;
        sample = 0.0;
        count = int'(window_ps / TICK);
        for (int i = 0; i < count; i++) sample += past(aperture_ps - window_ps / 2 + i * TICK);
        sample /= count;
        sampled = sample;
        sample += memory * (previous - sample);
        previous = sample;

        #(resolve_ps);
        held = sample + leak * (past(resolve_ps - 2000.0) - past(resolve_ps));

        // P1 outputs as input-referred differences, positive above its threshold
        for (int k = 1; k <= 8; k++) begin
            input_k = CAL ? tap(2 * k - 1) : held;
            below_p1[k] = 1000.0 * (input_k - tap(2 * k - 1)) - offset_p1[k] - trim_mv(k, code[k]);
        end
        for (int k = 1; k <= 8; k++) begin
            difference = below_p1[k] - offset_direct[k] + noise_mv * noise();
            THERM[2 * k - 1] <= difference > 0.0;
        end
        // interpolation: the mean of the two neighbours' P1 outputs, each about its own tap
        for (int k = 1; k <= 7; k++) begin
            difference = 0.5 * (below_p1[k] + below_p1[k + 1]) - offset_interp[k]
                       + noise_mv * noise();
            THERM[2 * k] <= difference > 0.0;
        end
        code_decided <= code;
    end

endmodule
