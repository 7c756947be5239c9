`timescale 1ps / 1ps

module reset_tb;

    localparam int PERIOD = 1000;
    localparam int STEP = 50;
    localparam int OFFSET = 25;
    localparam int SEED = 1291;

    // reset schedule, in cycles
    localparam int FIRST_RELEASE = 10;
    localparam int SEGMENTS = 13;

    // mode order, crossing each of the twelve mode changes once
    localparam logic [0:2*SEGMENTS-1] ORDER = {2'b00, 2'b01, 2'b10, 2'b11, 2'b00, 2'b10, 2'b01,
                                               2'b11, 2'b10, 2'b00, 2'b11, 2'b01, 2'b00};

    logic clk, rst_n, din, mode1, mode0;
    wire data, pol;

    integer seed = SEED;
    int samples = 0;
    int unknown = 0;
    int reset_errors = 0;
    int cycles = 0;
    int pulses = 0;
    logic [15:0] crossed = '0;
    logic [1:0] last_mode = 2'bxx;

    mintx_mod dut (
        .clk(clk),
        .rst_n(rst_n),
        .din(din),
        .mode1(mode1),
        .mode0(mode0),
        .data(data),
        .pol(pol)
    );

    function automatic int segment_length(input int segment);
        return 29 + (3 * segment) % 5;
    endfunction

    function automatic int segment_start(input int segment);
        int start = FIRST_RELEASE + 1;
        for (int index = 0; index < segment; index++)
            start += segment_length(index);
        return start;
    endfunction

    function automatic logic [1:0] mode_at(input int cycle);
        for (int segment = SEGMENTS - 1; segment >= 0; segment--)
            if (cycle >= segment_start(segment))
                return ORDER[2 * segment +: 2];
        return 2'b00;
    endfunction

    // Both mid-run resets fall in BPSK segments. The second is asserted while clk is high (latches
    // closed) with data high, the third while clk is low (latches open) with pol high.
    localparam int SECOND_RESET = segment_start(6) + 15;
    localparam int THIRD_RESET = segment_start(11) + 12;
    localparam int LAST_CYCLE = segment_start(SEGMENTS) + 8;

    // clock, high from time zero
    // Starting high keeps both latches closed until 500 ps, so only their reset can clear them.
    initial begin
        clk <= 1'b1;
        forever #(PERIOD / 2) clk = !clk;
    end

    // The reset is asserted with a nonblocking assignment, so its x to 0 edge reaches processes
    // that are already waiting at time zero.
    initial begin
        rst_n <= 1'b0;
        #(FIRST_RELEASE * PERIOD + 250) rst_n = 1'b1;

        #(SECOND_RESET * PERIOD + 300 - $time);
        if (data !== 1'b1)
            $fatal(1, "stimulus: data is not high when the second reset is asserted");
        rst_n = 1'b0;
        #(3 * PERIOD + 450) rst_n = 1'b1;

        #(THIRD_RESET * PERIOD + 700 - $time);
        if (pol !== 1'b1)
            $fatal(1, "stimulus: pol is not high when the third reset is asserted");
        rst_n = 1'b0;
        #(4 * PERIOD - 450) rst_n = 1'b1;
    end

    // inputs
    // Under reset din and both mode bits move every 250 ps. Out of reset they move once a cycle,
    // 150 ps after the rising edge.
    initial begin
        {din, mode1, mode0} = 3'($random(seed));
        #150;
        forever begin
            if (!rst_n) begin
                {din, mode1, mode0} = 3'($random(seed));
            end else if ($time % PERIOD == 150) begin
                din = 1'($random(seed));
                if ($time / PERIOD == THIRD_RESET - 1)
                    din = 1'b0;
                {mode1, mode0} = mode_at(int'($time / PERIOD));
            end
            #250;
        end
    end

    // sampling
    task automatic sample;
        samples++;
        if (^{data, pol} === 1'bx) begin
            unknown++;
            if (unknown <= 5)
                $display("unknown at %0d ps: data %b pol %b rst_n %b", $time, data, pol, rst_n);
        end
    endtask

    // Nothing is sampled at time zero, where data and pol are x until the asserted reset has
    // passed through the zero-delay models. The first sample is taken at 1 ps.
    initial begin
        #1 sample();
        #(OFFSET - 1);
        forever begin
            sample();
            if (!rst_n && (data === 1'b1 || pol === 1'b1)) begin
                reset_errors++;
                if (reset_errors <= 5)
                    $display("high under reset at %0d ps: data %b pol %b", $time, data, pol);
            end
            if ($time % (PERIOD / 2) == PERIOD / 2 - OFFSET)
                $display("settled %0d %b %b", $time, data, pol);
            #STEP;
        end
    end

    always @(data or pol)
        if ($time > 0)
            sample();

    // activity
    always @(posedge clk)
        if ($time > 0) begin
            cycles++;
            if (rst_n) begin
                if (last_mode !== 2'bxx && last_mode != {mode1, mode0})
                    crossed[{last_mode, mode1, mode0}] = 1'b1;
                last_mode = {mode1, mode0};
            end
        end

    always @(posedge data)
        if (rst_n)
            pulses++;

    initial begin
        #(LAST_CYCLE * PERIOD + 600);
        if ($countones(crossed) != 12)
            $fatal(1, "stimulus: %0d of the 12 mode changes crossed", $countones(crossed));
        if (pulses == 0)
            $fatal(1, "stimulus: data never pulsed");
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $display("reset_errors = %0d", reset_errors);
        $display("cycles = %0d", cycles);
        $finish;
    end

endmodule
