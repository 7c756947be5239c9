module mintx_model (
    input  logic clk,
    input  logic rst,
    input  logic data,

    input  real  step_s,
    input  real  bit_s,
    input  real  r_ohm,
    input  real  c_f,

    input  real  a_delay_s,
    input  real  a_rise_s,
    input  real  a_fall_s,
    input  real  a_amp_a,
    input  real  a_shape,

    input  real  b_delay_s,
    input  real  b_rise_s,
    input  real  b_fall_s,
    input  real  b_amp_a,
    input  real  b_shape,

    input  real  c_delay_s,
    input  real  c_rise_s,
    input  real  c_fall_s,
    input  real  c_amp_a,
    input  real  c_shape,

    input  real  d_delay_s,
    input  real  d_rise_s,
    input  real  d_fall_s,
    input  real  d_amp_a,
    input  real  d_shape,

    output real  v_out
);

    int  step;
    logic held;
    real v;

    int  steps_per_bit;
    logic bit_now;
    real elapsed;
    real current;
    real decay;

    localparam real HALF_PI = 1.5707963267948966;

    // A lobe is a power of a half cosine, rounded at its tip like the output device's current.
    // Rounding can take the cosine a hair below zero at the lobe's first step, and a negative base
    // with a fractional exponent gives NaN, so the base is clamped at zero.
    function automatic real lobe(real t, real delay, real rise, real fall, real amp, real shape);
        real base;
        if (t > delay - rise && t <= delay)
            base = $cos(HALF_PI * (delay - t) / rise);
        else if (t > delay && t < delay + fall)
            base = $cos(HALF_PI * (t - delay) / fall);
        else
            return 0.0;
        return base > 0.0 ? amp * base ** shape : 0.0;
    endfunction

    // lobe sum
    always_comb begin
        steps_per_bit = $rtoi(bit_s / step_s + 0.5);
        bit_now = step == 0 ? data : held;
        elapsed = real'(step) * step_s;
        current = 0.0;
        if (bit_now)
            current = lobe(elapsed, a_delay_s, a_rise_s, a_fall_s, a_amp_a, a_shape)
                    + lobe(elapsed, b_delay_s, b_rise_s, b_fall_s, b_amp_a, b_shape)
                    + lobe(elapsed, c_delay_s, c_rise_s, c_fall_s, c_amp_a, c_shape)
                    + lobe(elapsed, d_delay_s, d_rise_s, d_fall_s, d_amp_a, d_shape);
        decay = $exp(-step_s / (r_ohm * c_f));
    end

    // bit timing and load pole
    always_ff @(posedge clk) begin
        if (rst) begin
            step <= 0;
            held <= 1'b0;
            v <= 0.0;
        end else begin
            step <= step == steps_per_bit - 1 ? 0 : step + 1;
            held <= bit_now;
            v <= v * decay + r_ohm * (1.0 - decay) * current;
        end
    end

    assign v_out = v;

endmodule
