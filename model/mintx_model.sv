module mintx_model (
    input  logic clk,
    input  logic rst,
    input  logic data,
    input  logic pol,

    input  real  step_s,
    input  real  r_ohm,
    input  real  c_f,

    input  real  delay_s [8],
    input  real  rise_s  [8],
    input  real  fall_s  [8],
    input  real  amp_a   [8],
    input  real  shape   [8],

    output real  v_out
);

    localparam real HALF_PI = 1.5707963267948966;

    logic   data_before;
    logic   armed;
    logic   pol_held;
    longint since;
    real    v;

    logic   rising;
    logic   pol_fired;
    int     first;
    longint age;
    real    elapsed;
    real    current;
    real    decay;

    // A lobe is a power of a half cosine, rounded at its tip like the output device's current.
    // Rounding can take the cosine a hair below zero at the lobe's first step, and a negative base
    // with a fractional exponent gives NaN, so the base is clamped at zero.
    function automatic real lobe(real t, real delay, real rise, real fall, real amp, real power);
        real base;
        if (t > delay - rise && t <= delay)
            base = $cos(HALF_PI * (delay - t) / rise);
        else if (t > delay && t < delay + fall)
            base = $cos(HALF_PI * (t - delay) / fall);
        else
            return 0.0;
        return base > 0.0 ? amp * base ** power : 0.0;
    endfunction

    // edge and lobe set
    always_comb begin
        rising = data && !data_before;
        pol_fired = rising ? pol : pol_held;
        first = pol_fired ? 4 : 0;
        age = rising ? 0 : since;
        elapsed = real'(age) * step_s;
    end

    // lobe sum
    always_comb begin
        current = 0.0;
        if (rising || armed)
            for (int lobe_index = first; lobe_index < first + 4; lobe_index++)
                current += lobe(elapsed, delay_s[lobe_index], rise_s[lobe_index], fall_s[lobe_index],
                                amp_a[lobe_index], shape[lobe_index]);
        decay = $exp(-step_s / (r_ohm * c_f));
    end

    // edge timing and load pole
    always_ff @(posedge clk) begin
        if (rst) begin
            data_before <= 1'b0;
            armed <= 1'b0;
            pol_held <= 1'b0;
            since <= 0;
            v <= 0.0;
        end else begin
            data_before <= data;
            armed <= armed || rising;
            pol_held <= pol_fired;
            since <= age + 1;
            v <= v * decay + r_ohm * (1.0 - decay) * current;
        end
    end

    assign v_out = v;

endmodule
