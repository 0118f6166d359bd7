`timescale 1ns / 1fs

// +sequencer runs the sweep bench's 17 frames through the sequencer with its stimulus.
// +exposures drives the model's lines directly with the frame timing, over real-valued
// exposures from 0 to 9.28 us, each as long as the femtosecond step of the simulation allows.
module model_sweep;

    localparam int  FRAMES          = 17;
    localparam int  STEP_CLOCKS     = 29;
    localparam int  EXPOSURES       = 4096;
    localparam real LONGEST_NS      = 9280.0;
    localparam real PHOTOCURRENT    = 1e-9;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [11:0] t_int = '0;
    logic        sequencer_rst, sequencer_sel, sequencer_shr, sequencer_shs, busy;
    logic        direct = 1'b0;
    logic        direct_rst = 1'b0, direct_sel = 1'b0, direct_shr = 1'b0, direct_shs = 1'b0;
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

    task automatic record(input real exposure_ns);
        $fdisplay(file, "%.12e %.12e", exposure_ns * 1e-9, cds_output);
    endtask

    // the sweep bench's stimulus
    task automatic sequencer_sweep();
        #50 rst_n = 1'b1;
        #460 start = 1'b1;
        for (int frame = 0; frame < FRAMES; frame++) begin
            @(posedge busy);
            #110;
            if (frame < FRAMES - 1) t_int = 12'(STEP_CLOCKS * (frame + 1));
            else start = 1'b0;
            @(negedge busy);
            #1 record(20.0 * STEP_CLOCKS * frame);
        end
    endtask

    task automatic exposure_sweep();
        real exposure, opened;
        direct = 1'b1;
        #500;
        for (int frame = 0; frame < EXPOSURES; frame++) begin
            exposure = LONGEST_NS * frame / (EXPOSURES - 1);
            direct_rst = 1'b1;
            direct_sel = 1'b1;
            #400 direct_shr = 1'b1;
            direct_shs = 1'b1;
            #1000 direct_rst = 1'b0;
            #1000 direct_shr = 1'b0;
            opened = $realtime;
            #(exposure) direct_shs = 1'b0;
            exposure = $realtime - opened;
            #500 direct_sel = 1'b0;
            #1 record(exposure);
            #19;
        end
    endtask

    initial begin
        if (!$value$plusargs("output=%s", path)) $fatal(1, "+output=FILE is missing");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
        if ($test$plusargs("sequencer")) sequencer_sweep();
        else if ($test$plusargs("exposures")) exposure_sweep();
        else $fatal(1, "+sequencer or +exposures is missing");
        $fclose(file);
        $finish;
    end

endmodule
