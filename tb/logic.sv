`timescale 1ns / 1ps

module logic_bench;

    // frame timing of the specification, in ns from the accepting edge
    localparam int CLOCK_NS         = 20;
    localparam int GATES_CLOSE_NS   = 400;
    localparam int RESET_RELEASE_NS = 1400;
    localparam int RESET_SAMPLE_NS  = 2400;
    localparam int SELECT_HOLD_NS   = 500;

    localparam int GATES_CLOSE   = GATES_CLOSE_NS / CLOCK_NS;
    localparam int RESET_RELEASE = RESET_RELEASE_NS / CLOCK_NS;
    localparam int RESET_SAMPLE  = RESET_SAMPLE_NS / CLOCK_NS;
    localparam int SELECT_HOLD   = SELECT_HOLD_NS / CLOCK_NS;

    localparam real CDS_TOLERANCE     = 1e-6;
    localparam real SATURATION_CHARGE = 13e-15;
    localparam int  TIME_LIMIT_NS     = 2_000_000;
    localparam int  IDLE_CLOCKS       = 2500;

    localparam int OUTPUTS      = 5;
    localparam int RESET        = 0;
    localparam int SELECT       = 1;
    localparam int RESET_GATE   = 2;
    localparam int SIGNAL_GATE  = 3;
    localparam int BUSY         = 4;
    localparam int MAX_WINDOWS  = 100;
    localparam int MAX_FRAMES   = 100;
    localparam int MAX_EVENTS   = 1000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [11:0] t_int = '0;
    logic        rst, sel, shr, shs, busy;

    real photocurrent = 0.0;
    real pixel_output, column, reset_sample, signal_sample, cds_output;

    sequencer dut (.*);

    channel_model model (
        .rst, .sel, .shr, .shs, .photocurrent,
        .pixel_output, .column, .reset_sample, .signal_sample, .cds_output
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    string output_names[OUTPUTS] = '{"rst", "sel", "shr", "shs", "busy"};

    int checks = 0;
    int failures = 0;

    // expectation windows, one for each accepted frame and each reset
    int     window_count = 0;
    longint window_start[MAX_WINDOWS];
    int     window_frame[MAX_WINDOWS];

    int     frame_count = 0;
    longint frame_accept_edge[MAX_FRAMES];
    longint frame_end_edge[MAX_FRAMES];
    int     frame_exposure[MAX_FRAMES];
    real    frame_current[MAX_FRAMES];
    real    frame_cds[MAX_FRAMES];

    longint edge_count = 0;
    bit     active = 1'b0;

    int     expected_count[OUTPUTS];
    longint expected_time[OUTPUTS][MAX_EVENTS];
    logic   expected_value[OUTPUTS][MAX_EVENTS];
    int     expected_window[OUTPUTS][MAX_EVENTS];

    int     observed_count[OUTPUTS];
    longint observed_time[OUTPUTS][MAX_EVENTS];
    logic   observed_value[OUTPUTS][MAX_EVENTS];
    int     observed_window[OUTPUTS][MAX_EVENTS];
    bit     observed_overflow[OUTPUTS];

    event   frame_done;
    int     done_frame;

    initial begin
        for (int index = 0; index < OUTPUTS; index++) begin
            expected_count[index] = 0;
            observed_count[index] = 0;
            observed_overflow[index] = 1'b0;
        end
    end

    function automatic string window_name(input int window);
        int frame;
        if (window < 0) return "before the first reset";
        frame = window_frame[window];
        if (frame < 0) return $sformatf("reset at %0d ns", window_start[window]);
        return $sformatf("frame %0d (t_int %0d, accepted at %0d ns)", frame, frame_exposure[frame], window_start[window]);
    endfunction

    function automatic string moment(input int window, input longint time_ns);
        longint offset;
        if (window < 0) return $sformatf("at %0d ns", time_ns);
        offset = time_ns - window_start[window];
        if (window_frame[window] < 0) return $sformatf("%0d ns after rst_n fell", offset);
        if (offset % CLOCK_NS == 0) return $sformatf("at clock %0d", offset / CLOCK_NS);
        return $sformatf("at clock %0.2f, off the clock edge", real'(offset) / CLOCK_NS);
    endfunction

    function automatic string movement(input logic value);
        if (value === 1'b1) return "rose";
        if (value === 1'b0) return "fell";
        if (value === 1'bz) return "went to z";
        return "went to x";
    endfunction

    function automatic string expected_movement(input logic value);
        if (value === 1'b1) return "rise";
        if (value === 1'b0) return "fall";
        return "move";
    endfunction

    task automatic fail(input string text);
        failures++;
        $display("FAIL %s", text);
    endtask

    // level between frames and in reset
    function automatic logic idle_level(input int index);
        return index == RESET;
    endfunction

    // expected level, clocks after acceptance
    function automatic logic expected_level(input int index, input longint clocks, input int exposure);
        if (clocks < 0) return idle_level(index);
        case (index)
            RESET:       return clocks < RESET_RELEASE || clocks >= RESET_SAMPLE + exposure + SELECT_HOLD;
            SELECT:      return clocks < RESET_SAMPLE + exposure + SELECT_HOLD;
            RESET_GATE:  return clocks >= GATES_CLOSE && clocks < RESET_SAMPLE;
            SIGNAL_GATE: return clocks >= GATES_CLOSE && clocks < RESET_SAMPLE + exposure;
            BUSY:        return clocks < RESET_SAMPLE + exposure + SELECT_HOLD;
            default:     return 1'bx;
        endcase
    endfunction

    function automatic logic level_now(input int index);
        if (expected_count[index] == 0) return 1'bx;
        return expected_value[index][expected_count[index] - 1];
    endfunction

    task automatic expect_event(input int index, input longint time_ns, input logic value);
        int slot;
        slot = expected_count[index];
        if (slot == MAX_EVENTS) $fatal(1, "bench error: more than %0d expected events of %s", MAX_EVENTS, output_names[index]);
        expected_time[index][slot] = time_ns;
        expected_value[index][slot] = value;
        expected_window[index][slot] = window_count - 1;
        expected_count[index] = slot + 1;
    endtask

    task automatic open_window(input int frame);
        if (window_count == MAX_WINDOWS) $fatal(1, "bench error: more than %0d windows", MAX_WINDOWS);
        window_start[window_count] = $time;
        window_frame[window_count] = frame;
        window_count++;
    endtask

    // acceptance and the frame's expected edges
    task automatic accept();
        int  frame;
        real charge;
        frame = frame_count;
        if (frame == MAX_FRAMES) $fatal(1, "bench error: more than %0d frames", MAX_FRAMES);
        frame_accept_edge[frame] = edge_count;
        frame_exposure[frame] = t_int;
        frame_current[frame] = photocurrent;
        frame_end_edge[frame] = edge_count + RESET_SAMPLE + frame_exposure[frame] + SELECT_HOLD;
        charge = photocurrent * (RESET_SAMPLE - RESET_RELEASE + frame_exposure[frame]) * CLOCK_NS * 1e-9;
        if (charge > SATURATION_CHARGE)
            $fatal(1, "bench error: %0.3g A over %0d clocks saturates the pixel", photocurrent, frame_exposure[frame]);
        frame_count++;
        open_window(frame);
        for (longint offset = 0; offset <= RESET_SAMPLE + frame_exposure[frame] + SELECT_HOLD; offset++) begin
            for (int index = 0; index < OUTPUTS; index++) begin
                logic earlier, later;
                earlier = expected_level(index, offset - 1, frame_exposure[frame]);
                later = expected_level(index, offset, frame_exposure[frame]);
                if (later !== earlier) expect_event(index, $time + offset * CLOCK_NS, later);
            end
        end
        active = 1'b1;
    endtask

    always @(posedge clk) begin
        edge_count++;
        if (active) begin
            if (edge_count == frame_end_edge[frame_count - 1]) begin
                active = 1'b0;
                done_frame = frame_count - 1;
                -> frame_done;
            end
        end else if (rst_n === 1'b1 && start === 1'b1) begin
            accept();
        end
    end

    // the model's CDS output once the frame has ended
    always @(frame_done) begin
        int  frame;
        real expected, came;
        frame = done_frame;
        #1;
        expected = model.follower_gain * frame_current[frame] * frame_exposure[frame] * CLOCK_NS * 1e-9
            / model.feedback_capacitance;
        came = cds_output;
        frame_cds[frame] = came;
        checks++;
        if (!(came - expected <= CDS_TOLERANCE && expected - came <= CDS_TOLERANCE))
            fail($sformatf("%s: cds_output %0.4f mV, expected %0.4f mV (%0.3g A over %0d clocks)",
                           window_name(frame_window(frame)), came * 1e3, expected * 1e3,
                           frame_current[frame], frame_exposure[frame]));
    end

    function automatic int frame_window(input int frame);
        for (int window = 0; window < window_count; window++)
            if (window_frame[window] == frame) return window;
        return -1;
    endfunction

    // every change of the outputs
    task automatic observe(input int index, input logic value);
        int slot;
        slot = observed_count[index];
        if (slot == MAX_EVENTS) begin
            observed_overflow[index] = 1'b1;
            return;
        end
        observed_time[index][slot] = $time;
        observed_value[index][slot] = value;
        observed_window[index][slot] = window_count - 1;
        observed_count[index] = slot + 1;
    endtask

    always @(rst)  observe(RESET, rst);
    always @(sel)  observe(SELECT, sel);
    always @(shr)  observe(RESET_GATE, shr);
    always @(shs)  observe(SIGNAL_GATE, shs);
    always @(busy) observe(BUSY, busy);

    // Inputs change only on falling clock edges, so the expectation and the sequencer
    // sample the same values at each rising edge.
    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    // falling edge before a given rising edge
    task automatic before_edge(input longint number);
        if (number <= edge_count) $fatal(1, "bench error: edge %0d has passed", number);
        clocks(number - 1 - edge_count);
    endtask

    task automatic pulse_start();
        start = 1'b1;
        clocks(1);
        start = 1'b0;
    endtask

    task automatic wait_idle();
        while (active) clocks(1);
    endtask

    task automatic run_frame(input int exposure, input real current);
        t_int = exposure;
        photocurrent = current;
        pulse_start();
        wait_idle();
    endtask

    function automatic longint last_accept();
        return frame_accept_edge[frame_count - 1];
    endfunction

    function automatic longint last_end();
        return frame_end_edge[frame_count - 1];
    endfunction

    // rst_n low from this falling edge for a number of clocks
    task automatic assert_reset(input int count);
        for (int index = 0; index < OUTPUTS; index++)
            while (expected_count[index] > 0 && expected_time[index][expected_count[index] - 1] > $time)
                expected_count[index]--;
        active = 1'b0;
        open_window(-1);
        for (int index = 0; index < OUTPUTS; index++)
            if (level_now(index) !== idle_level(index)) expect_event(index, $time, idle_level(index));
        rst_n = 1'b0;
        clocks(count);
        rst_n = 1'b1;
    endtask

    // expected against observed changes, in order, window by window
    int expected_slots[MAX_EVENTS];
    int observed_slots[MAX_EVENTS];

    task compare();
        int expected_total, observed_total;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (observed_overflow[index]) begin
                checks++;
                fail($sformatf("%s changed more than %0d times", output_names[index], MAX_EVENTS));
            end
        end
        for (int window = -1; window < window_count; window++) begin
            for (int index = 0; index < OUTPUTS; index++) begin
                expected_total = 0;
                observed_total = 0;
                for (int slot = 0; slot < expected_count[index]; slot++)
                    if (expected_window[index][slot] == window) expected_slots[expected_total++] = slot;
                for (int slot = 0; slot < observed_count[index]; slot++)
                    if (observed_window[index][slot] == window) observed_slots[observed_total++] = slot;
                for (int position = 0; position < expected_total || position < observed_total; position++) begin
                    checks++;
                    if (position >= observed_total) begin
                        fail($sformatf("%s: %s expected to %s %s, did not move", window_name(window), output_names[index],
                                       expected_movement(expected_value[index][expected_slots[position]]),
                                       moment(window, expected_time[index][expected_slots[position]])));
                    end else if (position >= expected_total) begin
                        fail($sformatf("%s: %s %s %s, expected to stay", window_name(window), output_names[index],
                                       movement(observed_value[index][observed_slots[position]]),
                                       moment(window, observed_time[index][observed_slots[position]])));
                    end else if (observed_value[index][observed_slots[position]]
                                 !== expected_value[index][expected_slots[position]]
                                 || observed_time[index][observed_slots[position]]
                                 != expected_time[index][expected_slots[position]]) begin
                        fail($sformatf("%s: %s %s %s, expected to %s %s", window_name(window), output_names[index],
                                       movement(observed_value[index][observed_slots[position]]),
                                       moment(window, observed_time[index][observed_slots[position]]),
                                       expected_movement(expected_value[index][expected_slots[position]]),
                                       moment(window, expected_time[index][expected_slots[position]])));
                    end
                end
            end
        end
    endtask

    initial begin
        #TIME_LIMIT_NS;
        $fatal(1, "bench error: the stimulus did not end within %0d ns", TIME_LIMIT_NS);
    end

    initial begin
        int first;

        // power-up reset
        clocks(1);
        assert_reset(3);
        clocks(3);

        // single frames
        run_frame(29, 5e-9);
        clocks(4);
        run_frame(1, 5e-9);
        clocks(4);
        run_frame(0, 5e-9);
        clocks(4);

        // start during busy and t_int changed during the frame
        t_int = 464;
        photocurrent = 0.5e-9;
        start = 1'b1;
        clocks(2);
        start = 1'b0;
        before_edge(last_accept() + GATES_CLOSE);
        pulse_start();
        before_edge(last_accept() + 300);
        t_int = 7;
        pulse_start();
        before_edge(last_accept() + RESET_SAMPLE + 464);
        pulse_start();
        before_edge(last_end());
        pulse_start();
        wait_idle();
        clocks(4);

        // back-to-back starts, each on the first edge after busy falls
        run_frame(3, 5e-9);
        before_edge(last_end() + 1);
        t_int = 29;
        pulse_start();
        before_edge(last_end() + 1);
        t_int = 0;
        pulse_start();
        wait_idle();
        clocks(4);

        // start held high, t_int changed during each frame
        first = frame_count;
        t_int = 29;
        start = 1'b1;
        clocks(1);
        before_edge(last_accept() + RESET_SAMPLE + 10);
        t_int = 1;
        while (frame_count < first + 2) clocks(1);
        before_edge(last_accept() + 50);
        t_int = 0;
        while (frame_count < first + 3) clocks(1);
        before_edge(last_accept() + 10);
        start = 1'b0;
        t_int = 4000;
        wait_idle();
        clocks(4);

        // reset during the exposure, start held through it
        run_frame(464, 0.5e-9);
        clocks(4);
        t_int = 464;
        pulse_start();
        before_edge(last_accept() + 300);
        start = 1'b1;
        t_int = 29;
        assert_reset(3);
        clocks(1);
        start = 1'b0;
        wait_idle();
        clocks(4);

        // reset while rst is high, in the hold phase and while idle
        t_int = 29;
        photocurrent = 5e-9;
        pulse_start();
        before_edge(last_accept() + GATES_CLOSE + 30);
        assert_reset(1);
        clocks(3);
        run_frame(29, 5e-9);
        clocks(4);
        t_int = 1;
        pulse_start();
        before_edge(last_accept() + RESET_SAMPLE + 10);
        assert_reset(2);
        clocks(2);
        assert_reset(2);
        clocks(2);
        run_frame(1, 5e-9);
        clocks(4);

        // a frame after 50 us of idle reads as the back-to-back frame before it
        run_frame(29, 5e-9);
        before_edge(last_end() + 1);
        pulse_start();
        wait_idle();
        clocks(IDLE_CLOCKS);
        run_frame(29, 5e-9);
        clocks(1);
        checks++;
        if (frame_cds[frame_count - 1] != frame_cds[frame_count - 2])
            fail($sformatf("%s: cds_output %0.6f mV after %0d clocks of idle, %0.6f mV back to back",
                           window_name(frame_window(frame_count - 1)), frame_cds[frame_count - 1] * 1e3,
                           IDLE_CLOCKS, frame_cds[frame_count - 2] * 1e3));
        clocks(4);

        // longest frame
        run_frame(4095, 0.1e-9);
        clocks(10);

        compare();
        $display("frames %0d, checks %0d", frame_count, checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
