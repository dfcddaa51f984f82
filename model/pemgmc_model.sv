`timescale 1ns / 1ps

// defaults are the tt set of the model bench (signoff sim, extracted core, other cells schematic)
module pemgmc_model #(
    parameter real TAIL1_UNIT     = 0.01008122,   // tail current per code unit, per ampere of iref
    parameter real TAIL2_UNIT     = 0.01008122,
    parameter real TUNE_UNIT      = 0.01010416,
    parameter real GM_PER_AMP1    = 11.75637,     // gm / Ib below the lag's pole, 1/V
    parameter real GM_PER_AMP2    = 11.7618,
    parameter real LAG1_DEG       = 1.15343,     // gm phase lag at 100 kHz
    parameter real LAG2_DEG       = 0.775777,
    // gm over the node's own conductance; negative where the inverting input has the larger gm
    parameter real GAIN1          = 2397.946,
    parameter real GAIN2          = -927.9039,
    parameter real C_MID          = 11.57959e-12, // node capacitance, C1 with its wiring and devices
    parameter real C_FOUT         = 5.31340e-12,
    parameter real BUFFER_GAIN    = 0.9986954,
    parameter real BUFFER_LAG_DEG = 0.8298936,    // at 100 kHz, sampler in track
    parameter real TEST_LAG_DEG   = 0.41,         // test buffer, pad switch and 10 pF at 100 kHz
    parameter real OFFSET         = 81.64e-6,     // out - in at dc, volts
    // fin to fout through ota1's pair and its tail, which sets the response above 1 MHz, and the
    // time constant with which ota1's tail capacitor takes the bridge over
    parameter real C_BRIDGE       = 47.06e-15,
    parameter real TAU_BRIDGE     = 213.55e-9,
    parameter real VCM            = 0.9,
    parameter real STEP_NS        = 2.0
) (
    input  real        vdd,
    input  real        vss,
    input  real        in,
    output real        out,
    input  real        iref,
    input  logic [3:0] trim,
    input  logic       test_clk,
    input  logic       test_data,
    input  logic       test_load,
    input  logic       rst_n,
    input  real        test_in,
    output real        test_out,
    input  logic       en
);

    localparam real PI = 3.14159265358979;
    localparam real F_REF = 100e3;
    localparam real DT = STEP_NS * 1e-9;

    // each lag becomes one pole that has the measured phase at 100 kHz
    localparam real TAU_OTA1 = $tan(LAG1_DEG * PI / 180.0) / (2.0 * PI * F_REF);
    localparam real TAU_OTA2 = $tan(LAG2_DEG * PI / 180.0) / (2.0 * PI * F_REF);
    localparam real TAU_BUFFER = $tan(BUFFER_LAG_DEG * PI / 180.0) / (2.0 * PI * F_REF);
    localparam real TAU_TEST = $tan(TEST_LAG_DEG * PI / 180.0) / (2.0 * PI * F_REF);

    logic route_in, route_out, route_tune;

    pemgmc_test_decoder decoder (
        .test_clk  (test_clk),
        .test_data (test_data),
        .test_load (test_load),
        .rst_n     (rst_n),
        .route_in  (route_in),
        .route_out (route_out),
        .route_tune(route_tune)
    );

    // routes stay off until rst_n has been released, as the decoder's reset leaves them
    wire       released = rst_n === 1'b1;
    wire [2:0] routes = released ? {route_tune, route_out, route_in} : 3'b000;
    wire       routes_unknown = $isunknown(routes);
    wire       en_unknown = $isunknown(en);
    wire       powered = en === 1'b1;

    always @(routes_unknown, en_unknown) begin
        if (routes_unknown)
            $error("pemgmc_model: route unknown (%b, tune out in) with rst_n released, out is NaN", routes);
        if (en_unknown)
            $error("pemgmc_model: en is %b, out is NaN", en);
    end

    // each step moves a lag by this share of its distance to the target
    localparam real ALPHA_OTA1 = 1.0 - $exp(-DT / TAU_OTA1);
    localparam real ALPHA_OTA2 = 1.0 - $exp(-DT / TAU_OTA2);
    localparam real ALPHA_BUFFER = 1.0 - $exp(-DT / TAU_BUFFER);
    localparam real ALPHA_TEST = 1.0 - $exp(-DT / TAU_TEST);
    localparam real ALPHA_BRIDGE = TAU_BRIDGE > 0.0 ? 1.0 - $exp(-DT / TAU_BRIDGE) : 1.0;

    real nan, driven;
    real fin, bridged, bridged_before, mid, fout, buffered, tested;
    real ib1, ib2, itune;
    real i1, i2;
    real code;

    initial begin
        mid = 0.0;
        fout = 0.0;
        buffered = 0.0;
        tested = 0.0;
        i1 = 0.0;
        i2 = 0.0;
        bridged = 0.0;
        bridged_before = 0.0;
        nan = $bitstoreal(64'h7ff8_0000_0000_0000);
    end

    always #(STEP_NS) begin
        // an unknown trim code or a missing reference leaves the filter without tail current
        code = $isunknown(trim) ? -36.0 : real'(trim);
        ib1 = powered ? TAIL1_UNIT * iref * (36.0 + code) : 0.0;
        ib2 = powered ? TAIL2_UNIT * iref * (36.0 + code) : 0.0;
        itune = TUNE_UNIT * iref * (36.0 + code);

        // an unknown route keeps in
        fin = routes[0] === 1'b1 ? test_in : in;

        // follower-integrators, Ib*tanh(kappa*dv/(2*UT)) into each node
        i1 = i1 + ALPHA_OTA1 * (ib1 * $tanh(GM_PER_AMP1 * (fin - fout)) - i1);
        i2 = i2 + ALPHA_OTA2 * (ib2 * $tanh(GM_PER_AMP2 * (mid - fout)) - i2);
        mid = mid + DT / C_MID * (i1 - ib1 * GM_PER_AMP1 / GAIN1 * (mid - VCM));
        bridged = bridged + ALPHA_BRIDGE * (fin - bridged);
        fout = fout + DT / C_FOUT * (i2 - ib2 * GM_PER_AMP2 / GAIN2 * (fout - VCM))
             + C_BRIDGE / C_FOUT * (bridged - bridged_before);
        bridged_before = bridged;

        // a long power-down leaves the integrators at vss, where the wake-up row starts them
        if (!powered) begin
            i1 = 0.0;
            i2 = 0.0;
            mid = vss;
            fout = vss;
        end
        if (mid > vdd) mid = vdd;
        if (mid < vss) mid = vss;
        if (fout > vdd) fout = vdd;
        if (fout < vss) fout = vss;

        buffered = powered ? buffered + ALPHA_BUFFER * (VCM + BUFFER_GAIN * (fout - VCM) - buffered) : vss;
        driven = buffered + OFFSET;
        if (driven > vdd) driven = vdd;
        if (driven < vss) driven = vss;
        tested = tested + ALPHA_TEST * (driven - tested);

        // out and test_out read 0.0 where the macro leaves them high impedance
        if (routes_unknown || en_unknown) begin
            out = nan;
            test_out = nan;
        end else if (!powered) begin
            out = 0.0;
            test_out = 0.0;
        end else begin
            out = driven;

            // test_out carries volts under route_out and the sunk tuning current in amperes under route_tune
            if (routes[1])
                test_out = tested;
            else if (routes[2])
                test_out = itune;
            else
                test_out = 0.0;
        end
    end

endmodule
