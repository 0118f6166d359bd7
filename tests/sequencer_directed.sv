`timescale 1ns / 1ps

module sequencer_directed;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [11:0] t_int = '0;
    logic        rst, sel, shr, shs, busy;

    int passed = 0;
    int failed = 0;

    string expected[$];
    string observed[$];

    sequencer dut (.*);

    always #10 clk = ~clk;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic string entry(input longint time_ns, input logic [4:0] outputs);
        return $sformatf("%0d ns rst sel shr shs busy = %b", time_ns, outputs);
    endfunction

    // expected output changes of one frame accepted at the given edge
    task automatic expect_frame(input longint accept_ns, input int exposure);
        expected.push_back(entry(accept_ns, 5'b11001));
        expected.push_back(entry(accept_ns + 400, 5'b11111));
        expected.push_back(entry(accept_ns + 1400, 5'b01111));
        if (exposure == 0) begin
            expected.push_back(entry(accept_ns + 2400, 5'b01001));
        end else begin
            expected.push_back(entry(accept_ns + 2400, 5'b01011));
            expected.push_back(entry(accept_ns + 2400 + 20 * exposure, 5'b01001));
        end
        expected.push_back(entry(accept_ns + 2900 + 20 * exposure, 5'b10000));
    endtask

    // log every change of the outputs one step after the clock edge, from the idle levels on
    logic [4:0] last_outputs = 5'b10000;
    always @(posedge clk) begin
        #1;
        if ({rst, sel, shr, shs, busy} !== last_outputs) begin
            observed.push_back(entry($time - 1, {rst, sel, shr, shs, busy}));
            last_outputs = {rst, sel, shr, shs, busy};
        end
    end

    initial begin
        // reset test
        #1 rst_n = 1'b0;
        #4;
        check({rst, sel, shr, shs, busy} === 5'b10000, "outputs known and idle in reset, rst high");
        #40 rst_n = 1'b1;
        #15;
        check({rst, sel, shr, shs, busy} === 5'b10000, "outputs idle after the reset release");

        // frame of 290 clocks
        #40 t_int = 12'd290;
        start = 1'b1;
        expect_frame(110, 290);
        #20 start = 1'b0;

        // short frame, start and t_int written while busy
        #8880 t_int = 12'd7;
        start = 1'b1;
        expect_frame(9010, 7);
        #20 start = 1'b0;
        #180 start = 1'b1;
        #40 start = 1'b0;
        #560 t_int = 12'd1000;
        #300 start = 1'b1;
        #20 start = 1'b0;

        // start held over the last edge of the frame
        #1860 start = 1'b1;
        #80 start = 1'b0;

        // back-to-back frames, zero-length first
        #940 t_int = 12'd0;
        start = 1'b1;
        expect_frame(13010, 0);
        #100 t_int = 12'd3;
        expect_frame(15930, 3);
        #2900 t_int = 12'd500;
        start = 1'b0;

        // longest frame
        #4000 t_int = 12'd4095;
        start = 1'b1;
        expect_frame(20010, 4095);
        #20 start = 1'b0;
        t_int = 12'd1;

        // the first frame again after 45 us of idle
        #129980 t_int = 12'd290;
        start = 1'b1;
        expect_frame(150010, 290);
        #20 start = 1'b0;

        #10000;
        check(observed.size() == expected.size(),
              $sformatf("%0d output changes, expected %0d", observed.size(), expected.size()));
        for (int index = 0; index < expected.size(); index++) begin
            if (index < observed.size()) begin
                check(observed[index] == expected[index],
                      $sformatf("observed %s, expected %s", observed[index], expected[index]));
            end else begin
                check(1'b0, $sformatf("missing %s", expected[index]));
            end
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) begin
            $fatal(1, "sequencer directed test failed");
        end
        $finish;
    end

endmodule
