module mintx_mod (
    input  logic clk,
    input  logic rst_n,
    input  logic din,
    input  logic mode1,
    input  logic mode0,
    output logic data,
    output logic pol
);

    localparam logic [1:0] OOK  = 2'b00;
    localparam logic [1:0] BPSK = 2'b01;
    localparam logic [1:0] PPM  = 2'b10;
    localparam logic [1:0] OFF  = 2'b11;

    logic fire;
    logic pol_next;
    logic second;
    logic late;
    logic toggle;
    logic follow;
    logic pol_held;

    // plan of the next slot
    // The plan is made one slot ahead, so pol can settle in the half slot before its pulse.
    // din and mode are sampled only where the next slot starts a symbol.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fire     <= 1'b0;
            pol_next <= 1'b0;
            second   <= 1'b0;
            late     <= 1'b0;
        end else if (second) begin
            fire     <= late;
            pol_next <= 1'b0;
            second   <= 1'b0;
        end else begin
            case ({mode1, mode0})
                OOK: begin
                    fire     <= din;
                    pol_next <= 1'b0;
                end
                BPSK: begin
                    fire     <= 1'b1;
                    pol_next <= !din;
                end
                PPM: begin
                    fire     <= !din;
                    pol_next <= 1'b0;
                    second   <= 1'b1;
                    late     <= din;
                end
                OFF: begin
                    fire     <= 1'b0;
                    pol_next <= 1'b0;
                end
            endcase
        end
    end

    // data edges
    // toggle moves at the start of a pulsed slot and follow catches up half a slot later.
    // The two never change in the same half cycle, so their XOR is glitch-free and no clock reaches data.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            toggle <= 1'b0;
        else
            toggle <= toggle ^ fire;
    end

    always_latch begin
        if (!rst_n)
            follow = 1'b0;
        else if (!clk)
            follow = toggle;
    end

    assign data = toggle ^ follow;

    // polarity, moved only while clk is low, after data has returned
    always_latch begin
        if (!rst_n)
            pol_held = 1'b0;
        else if (!clk)
            pol_held = pol_next;
    end

    assign pol = pol_held;

endmodule
