// Gain law, real-number model

module cuneslope_model #(
    parameter real I_U = 2e-6,
    parameter real R_U = 66.7e3,
    parameter real FLOOR = 0.8055 * I_U,
    parameter real V_1 = 0.06667,
    parameter real V_2 = 0.23333,
    parameter real V_3 = 0.36667,
    parameter real V_4 = 0.5,
    parameter real V_5 = 0.63333,
    parameter real V_6 = 0.76667,
    parameter real W_1 = 3.113,
    parameter real W_2 = 2.421,
    parameter real W_3 = 4.306,
    parameter real W_4 = 7.657,
    parameter real W_5 = 13.62,
    parameter real W_6 = 24.22
) (
    input  real        vctrl,
    input  logic [3:0] en,
    input  logic [1:0] bp,
    output real        iout
);

    // Each BP step is one VPU unit (I_U/32) into VX, which moves every knee down by
    // I_U R_U / 32 (4.17 mV at the design values).
    localparam real I_BP = I_U / 32.0;

    function automatic real rectified(input real excess);
        return excess > 0.0 ? excess / (4.0 * R_U) : 0.0;
    endfunction

    real shift;
    real sum;
    real gain;

    // knee shift of the breakpoint code
    assign shift = bp * I_BP * R_U;

    // floor and weighted rectifier currents
    assign sum = FLOOR
        + W_1 * rectified(vctrl - V_1 + shift)
        + W_2 * rectified(vctrl - V_2 + shift)
        + W_3 * rectified(vctrl - V_3 + shift)
        + W_4 * rectified(vctrl - V_4 + shift)
        + W_5 * rectified(vctrl - V_5 + shift)
        + W_6 * rectified(vctrl - V_6 + shift);

    // output legs of the decoder's enables
    // EN0 and EN1 switch one output unit each, EN2 two and EN3 four, against a diode of four units.
    assign gain = (1.0 * en[0] + 1.0 * en[1] + 2.0 * en[2] + 4.0 * en[3]) / 4.0;

    // An unknown enable or code gives no current rather than a plausible one.
    assign iout = $isunknown({en, bp}) ? 0.0 : gain * sum;

endmodule
