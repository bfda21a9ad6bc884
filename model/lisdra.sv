// Real-number model of the Lisdra loop, updated once a clock cycle.
module lisdra_model (
    input  logic clk,
    input  logic en,
    input  real  vin,   // differential input, V
    output logic dout
);

    // LOOP PARAMETERS
    // The defaults are the ideal loop; +name=value plusargs give a corner's figures.
    real vref   = 0.4;         // full scale, VREFP - VREFN
    real a1     = 1.0 / 32.0;  // Cs/CF, input and reference alike
    real gain1  = 1.0;         // INT1 charge transferred a cycle, of a1
    real leak1  = 0.0;         // INT1 state lost a cycle, a1/A_eff
    real error1 = 0.0;         // INT1 error referred to its input at +1/2 of full scale, V
    real c1     = 0.5;         // C_S2A/CF2
    real a2     = 1.0 / 32.0;  // C_S2B/CF2
    real gain2  = 1.0;         // INT2 charge transferred a cycle
    real leak2  = 0.0;         // INT2 state lost a cycle
    real offset = 0.0;         // comparator offset, V on x2
    real noise  = 0.0;         // input-referred noise a sample, V rms (an estimate)
    integer seed = 1;

    initial begin
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("a1=%f", a1));
        void'($value$plusargs("gain1=%f", gain1));
        void'($value$plusargs("leak1=%f", leak1));
        void'($value$plusargs("error1=%f", error1));
        void'($value$plusargs("c1=%f", c1));
        void'($value$plusargs("a2=%f", a2));
        void'($value$plusargs("gain2=%f", gain2));
        void'($value$plusargs("leak2=%f", leak2));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("noise=%f", noise));
        void'($value$plusargs("seed=%d", seed));
    end

    // STATE
    real x1 = 0.0;   // INT1 differential output, V
    real x2 = 0.0;   // INT2 differential output, V
    real v  = 0.0;   // feedback, +1 or -1
    real sampled;

    // Gaussian draw of unit variance from the fixed seed
    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // LOOP
    // The comparator decides on x2 when CLK rises, and each integrator then takes one charge
    // transfer, so both integrators delay by a cycle and the NTF is (1 - z^-1)^2.
    always @(posedge clk) begin
        if (!en) begin
            x1 = 0.0;
            x2 = 0.0;
            v = -1.0;
            dout <= 1'b0;
        end else begin
            v = (x2 + offset >= 0.0) ? 1.0 : -1.0;
            dout <= (v > 0.0);
            sampled = vin + error1 + noise * normal();
            x2 = (1.0 - leak2) * x2 + gain2 * (c1 * x1 - a2 * v * vref);
            x1 = (1.0 - leak1) * x1 + gain1 * a1 * (sampled - v * vref);
        end
    end

endmodule
