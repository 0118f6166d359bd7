`timescale 1ns / 1ps

// The transfer curves are tables of the channel's own block simulations at one corner,
// read from the file named by +model_parameters. Between table points the model
// interpolates linearly.
module channel_model #(
    parameter int  TABLE_POINTS = 1024,
    parameter real UPDATE_NS    = 100.0
) (
    input  logic rst,
    input  logic sel,
    input  logic shr,
    input  logic shs,
    input  real  photocurrent,
    output real  pixel_output,
    output real  column,
    output real  reset_sample,
    output real  signal_sample,
    output real  cds_output
);

    localparam int INTEGRATOR  = 0;
    localparam int FOLLOWER    = 1;
    localparam int RESET_GATE  = 2;
    localparam int SIGNAL_GATE = 3;

    real    reset_level;
    real    saturation_level;
    real    column_top;
    real    dark_current;
    real    hold_drift;
    real    deselected_column;
    real    feedback_capacitance;
    real    follower_gain;
    int     curve_points[4];
    real    curve_x[4][TABLE_POINTS];
    real    curve_y[4][TABLE_POINTS];

    bit     ready;
    bit     integrating;
    real    charge;
    real    current_now;
    real    last_update;

    function automatic real lower(input real a, input real b);
        return a < b ? a : b;
    endfunction

    // straight continuation of the end segments beyond the table
    function automatic real interpolate(input int curve, input real x);
        int low, high, middle;
        low  = 0;
        high = curve_points[curve] - 1;
        if (x <= curve_x[curve][0]) high = 1;
        else if (x >= curve_x[curve][high]) low = high - 1;
        else
            while (high - low > 1) begin
                middle = (low + high) / 2;
                if (curve_x[curve][middle] <= x) low = middle;
                else high = middle;
            end
        return curve_y[curve][low] + (curve_y[curve][high] - curve_y[curve][low]) * (x - curve_x[curve][low])
            / (curve_x[curve][high] - curve_x[curve][low]);
    endfunction

    // parameter file
    task automatic read_curve(input int file, input string name, input int curve);
        string word;
        int    count;
        real   x, y;
        if ($fscanf(file, " curve %s %d", word, count) != 2 || word != name)
            $fatal(1, "model parameters: curve %s expected", name);
        if (count < 2 || count > TABLE_POINTS)
            $fatal(1, "model parameters: curve %s has %0d points, 2 to %0d allowed", name, count, TABLE_POINTS);
        curve_points[curve] = count;
        for (int point = 0; point < count; point++) begin
            if ($fscanf(file, " %f %f", x, y) != 2)
                $fatal(1, "model parameters: point %0d of curve %s is garbled", point, name);
            if (point > 0 && x <= curve_x[curve][point - 1])
                $fatal(1, "model parameters: curve %s does not rise in x at point %0d", name, point);
            curve_x[curve][point] = x;
            curve_y[curve][point] = y;
        end
    endtask

    task automatic read_value(input int file, input string name, output real value);
        string word;
        if ($fscanf(file, " %s %f", word, value) != 2 || word != name)
            $fatal(1, "model parameters: %s expected", name);
    endtask

    initial begin
        string path;
        int    file;
        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "model parameters: +model_parameters=FILE is missing");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model parameters: cannot open %s", path);
        read_value(file, "reset_level", reset_level);
        read_value(file, "saturation_level", saturation_level);
        read_value(file, "column_top", column_top);
        read_value(file, "dark_current", dark_current);
        read_value(file, "hold_drift", hold_drift);
        read_value(file, "deselected_column", deselected_column);
        read_value(file, "feedback_capacitance", feedback_capacitance);
        read_value(file, "follower_gain", follower_gain);
        read_curve(file, "integrator", INTEGRATOR);
        read_curve(file, "follower", FOLLOWER);
        read_curve(file, "reset_gate", RESET_GATE);
        read_curve(file, "signal_gate", SIGNAL_GATE);
        $fclose(file);
        ready = 1;
    end

    // charge on the feedback capacitor since the reset release
    task automatic advance();
        real now;
        now = $realtime;
        if (integrating) charge += (current_now + dark_current) * (now - last_update) * 1e-9;
        integrating = !rst;
        last_update = now;
        current_now = photocurrent;
    endtask

    // each held sample drifts with its hold node's leakage from the moment its gate opened
    real reset_edge = -1.0, signal_edge = -1.0;
    real reset_held, signal_held;

    // pixel output, column and the held samples
    task automatic settle_outputs();
        real now;
        if (!ready) return;
        now = $realtime;
        pixel_output  = rst ? reset_level : lower(interpolate(INTEGRATOR, charge), saturation_level);
        column        = sel ? lower(interpolate(FOLLOWER, pixel_output), column_top) : deselected_column;
        reset_sample  = shr ? column : reset_held + (reset_edge < 0 ? 0.0 : hold_drift * (now - reset_edge) * 1e-9);
        signal_sample = shs ? column : signal_held + (signal_edge < 0 ? 0.0 : hold_drift * (now - signal_edge) * 1e-9);
        cds_output    = signal_sample - reset_sample;
    endtask

    initial #0 settle_outputs();

    always @(posedge rst or negedge rst) begin
        advance();
        charge = 0.0;
        settle_outputs();
    end

    always @(photocurrent or sel) begin
        advance();
        settle_outputs();
    end

    // each gate holds the column it saw as it opened, plus its pedestal at that level
    // Gates that open together see the same column and the same kick, so both take the
    // signal gate's pedestal. The wait of 1 ps lets the other gate's edge of the same
    // instant arrive whatever the order of the two processes.
    real reset_edge_column, signal_edge_column;

    always @(negedge shr) begin
        advance();
        settle_outputs();
        reset_edge        = $realtime;
        reset_edge_column = column;
        reset_held        = column;
        #0.001;
        reset_held = reset_edge_column
            + interpolate(signal_edge == reset_edge ? SIGNAL_GATE : RESET_GATE, reset_edge_column);
        settle_outputs();
    end

    always @(negedge shs) begin
        advance();
        settle_outputs();
        signal_edge        = $realtime;
        signal_edge_column = column;
        signal_held        = column;
        #0.001;
        signal_held = signal_edge_column + interpolate(SIGNAL_GATE, signal_edge_column);
        settle_outputs();
    end

    always @(posedge shr or posedge shs) begin
        advance();
        settle_outputs();
    end

    // waveform points between edges
    always begin
        #(UPDATE_NS);
        advance();
        settle_outputs();
    end

endmodule
