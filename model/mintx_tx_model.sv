module mintx_tx_model (
    input  logic step_clk,
    input  logic step_rst,

    input  logic clk,
    input  logic rst_n,
    input  logic din,
    input  logic mode1,
    input  logic mode0,

    input  real  step_s,
    input  real  r_ohm,
    input  real  c_f,
    input  real  delay_s [8],
    input  real  rise_s  [8],
    input  real  fall_s  [8],
    input  real  amp_a   [8],
    input  real  shape   [8],

    output logic data,
    output logic pol,
    output real  v_out
);

    mintx_mod modulator (
        .clk   (clk),
        .rst_n (rst_n),
        .din   (din),
        .mode1 (mode1),
        .mode0 (mode0),
        .data  (data),
        .pol   (pol)
    );

    mintx_model generator (
        .clk     (step_clk),
        .rst     (step_rst),
        .data    (data),
        .pol     (pol),
        .step_s  (step_s),
        .r_ohm   (r_ohm),
        .c_f     (c_f),
        .delay_s (delay_s),
        .rise_s  (rise_s),
        .fall_s  (fall_s),
        .amp_a   (amp_a),
        .shape   (shape),
        .v_out   (v_out)
    );

endmodule
