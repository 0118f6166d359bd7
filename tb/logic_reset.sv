`timescale 1ns / 1ps

module logic_reset;

    localparam int CLOCK_NS        = 20;
    localparam int UNKNOWN_CLOCKS  = 8;
    localparam int RESET_CLOCKS    = 3;
    localparam int SAMPLE_CLOCKS   = 300;
    localparam int OUTPUTS         = 5;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic [11:0] t_int;
    logic        rst, sel, shr, shs, busy;

    sequencer dut (.*);

    string output_names[OUTPUTS] = '{"rst", "sel", "shr", "shs", "busy"};
    bit    unknown[OUTPUTS];
    int    samples = 0;

    // the clock starts unknown, then runs
    initial begin
        clk = 1'bx;
        #(CLOCK_NS / 4);
        clk = 1'b0;
        forever #(CLOCK_NS / 2) clk = ~clk;
    end

    task automatic sample(input string where);
        logic outputs[OUTPUTS];
        outputs = '{rst, sel, shr, shs, busy};
        samples++;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("UNKNOWN %s is %b %s, %0d ns", output_names[index], outputs[index], where, $time);
            end
        end
    endtask

    initial begin
        int count;
        for (int index = 0; index < OUTPUTS; index++) unknown[index] = 1'b0;

        // every input unknown while the clock runs
        rst_n = 1'bx;
        start = 1'bx;
        t_int = 'x;
        repeat (UNKNOWN_CLOCKS) @(negedge clk);

        // reset released with start and t_int still unknown
        rst_n = 1'b0;
        repeat (RESET_CLOCKS) @(negedge clk);
        rst_n = 1'b1;

        // Icarus takes the else branch of if (start) while start is x, so an unknown start leaves the
        // sequencer idle here, where gates could start a frame.
        #1 sample("at the release");
        repeat (SAMPLE_CLOCKS) begin
            @(posedge clk);
            #1 sample("after a rising edge");
            @(negedge clk);
            #1 sample("after a falling edge");
        end

        count = 0;
        for (int index = 0; index < OUTPUTS; index++) count += unknown[index];
        $display("%0d samples of %0d outputs over %0d clocks after the release", samples, OUTPUTS, SAMPLE_CLOCKS);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
