`timescale 1ns / 1ps

module logic_reset;

    localparam int CLOCK_NS        = 20;
    localparam int UNKNOWN_CLOCKS  = 8;
    localparam int RESET_CLOCKS    = 3;
    localparam int SAMPLE_CLOCKS   = 300;
    localparam int EXPOSURE        = 29;
    localparam int FRAME_CLOCKS    = 145 + EXPOSURE;
    localparam int OUTPUTS         = 5;
    localparam int IDLE_CLOCKS     = 2500;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic [11:0] t_int;
    logic        rst, sel, shr, shs, busy;

    sequencer dut (.*);

    string output_names[OUTPUTS] = '{"rst", "sel", "shr", "shs", "busy"};
    logic  idle_levels[OUTPUTS] = '{1'b1, 1'b0, 1'b0, 1'b0, 1'b0};
    bit    unknown[OUTPUTS];
    bit    misplaced[OUTPUTS];
    int    samples = 0;

    // the clock starts unknown, then runs
    initial begin
        clk = 1'bx;
        #(CLOCK_NS / 4);
        clk = 1'b0;
        forever #(CLOCK_NS / 2) clk = ~clk;
    end

    task automatic sample(input string where, input bit idle);
        logic outputs[OUTPUTS];
        outputs = '{rst, sel, shr, shs, busy};
        samples++;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                if (!unknown[index]) $display("UNKNOWN %s is %b %s, %0d ns", output_names[index], outputs[index], where, $time);
                unknown[index] = 1'b1;
            end else if (idle && outputs[index] !== idle_levels[index]) begin
                if (!misplaced[index]) $display("FAIL %s is %b %s while idle, %0d ns", output_names[index], outputs[index], where, $time);
                misplaced[index] = 1'b1;
            end
        end
    endtask

    task automatic sample_clocks(input int count, input bit idle);
        repeat (count) begin
            @(posedge clk);
            #1 sample("after a rising edge", idle);
            @(negedge clk);
            #1 sample("after a falling edge", idle);
        end
    endtask

    initial begin
        int count;
        for (int index = 0; index < OUTPUTS; index++) begin
            unknown[index] = 1'b0;
            misplaced[index] = 1'b0;
        end

        // every input unknown while the clock runs
        rst_n = 1'bx;
        start = 1'bx;
        t_int = 'x;
        repeat (UNKNOWN_CLOCKS) @(negedge clk);

        // reset released with start and t_int still unknown
        rst_n = 1'b0;
        #1 sample("in reset", 1'b1);
        repeat (RESET_CLOCKS) @(negedge clk);
        rst_n = 1'b1;

        // Icarus takes the else branch of if (start) while start is x, so an unknown start leaves the
        // sequencer idle here, where gates could start a frame.
        #1 sample("at the release", 1'b1);
        sample_clocks(SAMPLE_CLOCKS, 1'b1);

        // a long idle with known inputs, then a frame, then idle again
        @(negedge clk);
        start = 1'b0;
        t_int = 12'(EXPOSURE);
        sample_clocks(IDLE_CLOCKS, 1'b1);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        sample_clocks(FRAME_CLOCKS, 1'b0);
        sample_clocks(SAMPLE_CLOCKS, 1'b1);

        count = 0;
        for (int index = 0; index < OUTPUTS; index++) count += unknown[index];
        $display("%0d samples of %0d outputs over %0d clocks after the release", samples, OUTPUTS,
                 2 * SAMPLE_CLOCKS + IDLE_CLOCKS + FRAME_CLOCKS);
        $display("unknown_outputs = %0d", count);
        count = 0;
        for (int index = 0; index < OUTPUTS; index++) count += misplaced[index];
        $display("idle_errors = %0d", count);
        $finish;
    end

endmodule
