// Real-number model of weave_shunt: the input I-V line, the output, power good and the shutdown.
// The shunt loop holds the sense node X at VOFS, so the current in R3 equals the sensed
// share of the shunt and pass currents, and VIN follows the line current through R3's slope.
// The project's own undershunt_filter turns the pass off, fed by an under-shunt flag with
// hysteresis and by RDY. The parameters default to round design values, and the model bench
// overrides them with figures from block simulations at its corner.
module weave_shunt_model #(
    parameter real R3_OHM     = 10.0e3,
    parameter real N_SHUNT    = 100.0,
    parameter real N_PASS     = 100.0,
    parameter real VX_V       = 2.2,
    parameter real ISENSE0_A  = 1.0e-6,
    parameter real IQ_A       = 0.5e-3,
    parameter real GIQ_S      = 50.0e-6,
    parameter real VIQ_V      = 3.4,
    parameter real KLOAD      = 0.01,
    parameter real VREG_V     = 1.8,
    parameter real ROUT_OHM   = 0.5,
    parameter real VDROP_V    = 0.2,
    parameter real ITRIP_A    = 0.5e-3,
    parameter real IRELEASE_A = 0.6e-3,
    parameter real VRDY_V     = 2.4,
    parameter real VPG_RISE_V = 1.71,
    parameter real VPG_FALL_V = 1.69
) (
    input  real        IIN,
    input  real        RLOAD,
    input  logic       CLK,
    input  logic       EN,
    input  logic [5:0] PERSIST,
    output real        VIN,
    output real        VOUT,
    output real        ISHUNT,
    output logic       US,
    output logic       RDY,
    output logic       PASS_EN,
    output logic       TRIPPED,
    output logic       PG
);

    real iload;
    real sensed;

    // Output
    // VREG behind ROUT into the load, or VIN less the dropout once VIN is too low
    function automatic real output_voltage(input real vin, input logic on, input real rload);
        real held;
        if (!on)
            return 0.0;
        held = VREG_V * rload / (rload + ROUT_OHM);
        if (vin - VDROP_V < held)
            held = (vin - VDROP_V > 0.0) ? vin - VDROP_V : 0.0;
        return held;
    endfunction

    // Input current that the macro draws at a given VIN while the shunt is off
    function automatic real demand(input real vin, input logic on, input real rload);
        real vout, r3_current;
        vout = output_voltage(vin, on, rload);
        r3_current = (vin > VX_V) ? (vin - VX_V) / R3_OHM : 0.0;
        return vout / rload * (1.0 + KLOAD) + IQ_A + GIQ_S * (vin - VIQ_V) + r3_current;
    endfunction

    // Input I-V
    // KCL at X: (VIN - VX) / R3 = ISHUNT / N_SHUNT + ILOAD / N_PASS + ISENSE0, and the line
    // current is ISHUNT + ILOAD (1 + KLOAD) + IQ + GIQ (VIN - VIQ) + (VIN - VX) / R3.
    always @(IIN or RLOAD or PASS_EN) begin
        real low, high, middle;
        VOUT = output_voltage(1.0e3, PASS_EN, RLOAD);
        iload = VOUT / RLOAD;
        sensed = (IIN + N_SHUNT * (iload / N_PASS + ISENSE0_A) - iload * (1.0 + KLOAD)
                  - IQ_A - GIQ_S * (VX_V - VIQ_V))
                 / (N_SHUNT + 1.0 + GIQ_S * R3_OHM);
        ISHUNT = N_SHUNT * (sensed - iload / N_PASS - ISENSE0_A);
        VIN = VX_V + R3_OHM * sensed;

        // the load takes more than the line gives: the shunt is off and VIN falls until the
        // LDO drops out and the load takes the rest
        if (ISHUNT < 0.0 || VIN - VDROP_V < VOUT) begin
            ISHUNT = 0.0;
            low = 0.0;
            high = VX_V + R3_OHM * IIN / (N_SHUNT + 1.0) + 1.0;
            repeat (60) begin
                middle = 0.5 * (low + high);
                if (demand(middle, PASS_EN, RLOAD) > IIN)
                    high = middle;
                else
                    low = middle;
            end
            VIN = low;
            VOUT = output_voltage(VIN, PASS_EN, RLOAD);
            iload = VOUT / RLOAD;
        end
    end

    // Under-shunt flag, with hysteresis
    initial US = 1'b0;
    always @(ISHUNT) begin
        if (ISHUNT < ITRIP_A)
            US = 1'b1;
        else if (ISHUNT > IRELEASE_A)
            US = 1'b0;
    end

    // Bias ready
    // Nonblocking, so that under an overload the filter's trip lands before RDY, PASS_EN and
    // VIN can chase each other within one time step.
    always @(VIN) RDY <= (VIN > VRDY_V);

    // Power good, with hysteresis, gated with PASS_EN
    logic good;

    initial good = 1'b0;
    always @(VOUT) begin
        if (VOUT > VPG_RISE_V)
            good = 1'b1;
        else if (VOUT < VPG_FALL_V)
            good = 1'b0;
    end

    assign PG = PASS_EN & good;

    // Shutdown logic
    undershunt_filter filter (
        .CLK(CLK),
        .EN(EN),
        .PERSIST(PERSIST),
        .RDY(RDY),
        .US(US),
        .PASS_EN(PASS_EN),
        .TRIPPED(TRIPPED)
    );

endmodule
