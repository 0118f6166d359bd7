`timescale 1ns / 1fs

// +sequencer runs the sweep bench's 17 frames through the sequencer with its stimulus, or the
// frames listed one t_int a line in +frames=FILE, at +photocurrent=AMPERES if given.
// +exposures drives the model's lines directly with the frame timing, over real-valued
// exposures from 0 to 9.28 us, each as long as the femtosecond step of the simulation allows.
// +idle runs two frames back to back, then one after a long idle, and reads the last frame's
// samples again at the idle's length after its end.
module model_sweep;

    localparam int  FRAMES          = 17;
    localparam int  STEP_CLOCKS     = 29;
    localparam int  MAX_FRAMES      = 64;
    localparam int  EXPOSURES       = 4096;
    localparam real LONGEST_NS      = 9280.0;
    localparam real PHOTOCURRENT    = 1e-9;
    localparam int  IDLE_CLOCKS     = 2500;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [11:0] t_int = '0;
    logic        sequencer_rst, sequencer_sel, sequencer_shr, sequencer_shs, busy;
    logic        direct = 1'b0;
    logic        direct_rst = 1'b1, direct_sel = 1'b0, direct_shr = 1'b0, direct_shs = 1'b0;
    real         photocurrent = PHOTOCURRENT;
    real         pixel_output, column, reset_sample, signal_sample, cds_output;

    sequencer sequencer (
        .clk, .rst_n, .start, .t_int,
        .rst(sequencer_rst), .sel(sequencer_sel), .shr(sequencer_shr), .shs(sequencer_shs), .busy
    );

    channel_model channel (
        .rst(direct ? direct_rst : sequencer_rst),
        .sel(direct ? direct_sel : sequencer_sel),
        .shr(direct ? direct_shr : sequencer_shr),
        .shs(direct ? direct_shs : sequencer_shs),
        .photocurrent, .pixel_output, .column, .reset_sample, .signal_sample, .cds_output
    );

    always #10 clk = ~clk;

    string path;
    int    file;
    int    frames;
    int    exposure_clocks[MAX_FRAMES];

    task automatic record(input real exposure_ns, input real value);
        $fdisplay(file, "%.12e %.12e", exposure_ns * 1e-9, value);
    endtask

    // The held samples follow the column, which moves as SEL falls, so a frame is read as the
    // transistor sweeps read it, just before the edge where SEL and busy fall, with the model
    // brought up to that instant.
    real before_edge;

    task automatic bring_up();
        channel.advance();
        channel.settle_outputs();
    endtask

    always @(posedge clk) begin
        if (!direct) begin
            bring_up();
            before_edge = cds_output;
        end
    end

    // the sweep bench's 17 frames, or the listed ones
    task automatic read_frames();
        string list;
        int    listed, clocks;
        frames = FRAMES;
        for (int frame = 0; frame < FRAMES; frame++) exposure_clocks[frame] = STEP_CLOCKS * frame;
        if (!$value$plusargs("frames=%s", list)) return;
        listed = $fopen(list, "r");
        if (listed == 0) $fatal(1, "cannot read %s", list);
        frames = 0;
        while ($fscanf(listed, " %d", clocks) == 1) begin
            if (frames == MAX_FRAMES) $fatal(1, "%s lists more than %0d frames", list, MAX_FRAMES);
            if (clocks < 0 || clocks > 4095) $fatal(1, "%s lists a t_int of %0d clocks", list, clocks);
            exposure_clocks[frames++] = clocks;
        end
        if (!$feof(listed) || frames == 0) $fatal(1, "%s is garbled or empty", list);
        $fclose(listed);
    endtask

    // the sweep bench's stimulus
    task automatic sequencer_sweep();
        read_frames();
        t_int = 12'(exposure_clocks[0]);
        #50 rst_n = 1'b1;
        #460 start = 1'b1;
        for (int frame = 0; frame < frames; frame++) begin
            @(posedge busy);
            #110;
            if (frame < frames - 1) t_int = 12'(exposure_clocks[frame + 1]);
            else start = 1'b0;
            @(negedge busy);
            #1 record(20.0 * exposure_clocks[frame], before_edge);
        end
    endtask

    task automatic idle_sweep();
        t_int = 12'(STEP_CLOCKS);
        #50 rst_n = 1'b1;
        #460 start = 1'b1;
        @(posedge busy);
        #110 start = 1'b0;
        @(negedge busy);
        #1 record(20.0 * STEP_CLOCKS, before_edge);
        start = 1'b1;
        @(posedge busy);
        #110 start = 1'b0;
        @(negedge busy);
        #1 record(20.0 * STEP_CLOCKS, before_edge);
        #(20.0 * IDLE_CLOCKS) start = 1'b1;
        @(posedge busy);
        #110 start = 1'b0;
        @(negedge busy);
        #1 record(20.0 * STEP_CLOCKS, before_edge);
        #(20.0 * IDLE_CLOCKS) bring_up();
        record(20.0 * STEP_CLOCKS, cds_output);
    endtask

    task automatic exposure_sweep();
        real exposure, opened;
        direct = 1'b1;
        #500;
        for (int frame = 0; frame < EXPOSURES; frame++) begin
            exposure = LONGEST_NS * frame / (EXPOSURES - 1);
            direct_sel = 1'b1;
            #400 direct_shr = 1'b1;
            direct_shs = 1'b1;
            #1000 direct_rst = 1'b0;
            #1000 direct_shr = 1'b0;
            opened = $realtime;
            #(exposure) direct_shs = 1'b0;
            exposure = $realtime - opened;
            #500 bring_up();
            record(exposure, cds_output);
            direct_sel = 1'b0;
            direct_rst = 1'b1;
            #20;
        end
    endtask

    initial begin
        if (!$value$plusargs("output=%s", path)) $fatal(1, "+output=FILE is missing");
        if ($value$plusargs("photocurrent=%f", photocurrent) && !(photocurrent >= 0.0))
            $fatal(1, "+photocurrent must be a current of 0 A or more");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
        if ($test$plusargs("sequencer")) sequencer_sweep();
        else if ($test$plusargs("exposures")) exposure_sweep();
        else if ($test$plusargs("idle")) idle_sweep();
        else $fatal(1, "+sequencer, +exposures or +idle is missing");
        $fclose(file);
        $finish;
    end

endmodule
