`timescale 1ns / 1ps

// The transfer curves are tables of the channel's own block simulations at one corner,
// read from the file named by +model_parameters. Between table points the model
// interpolates linearly.
module channel_model #(
    parameter int  TABLE_POINTS = 1024,
    parameter int  GRID_POINTS  = 32,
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

    localparam int RELEASE       = 0;
    localparam int INTEGRATOR    = 1;
    localparam int FOLLOWER      = 2;
    localparam int RESET_OPENING = 3;
    localparam int RESET_GATE    = 4;
    localparam int SIGNAL_GATE   = 5;
    localparam int CURVES        = 6;

    localparam int RESET_NODE  = 0;
    localparam int SIGNAL_NODE = 1;

    real    reset_level;
    real    saturation_level;
    real    column_top;
    real    dark_current;
    real    deselected_column;
    real    feedback_capacitance;
    real    follower_gain;
    real    tracking_lag;
    real    reset_coupling, signal_coupling;
    int     curve_points[CURVES];
    real    curve_x[CURVES][TABLE_POINTS];
    real    curve_y[CURVES][TABLE_POINTS];

    // hold drift in V/s of each node against its own level and the column's
    int     node_levels[2], column_levels[2];
    real    drift_node[2][GRID_POINTS];
    real    drift_column[2][GRID_POINTS];
    real    drift_rate[2][GRID_POINTS][GRID_POINTS];

    bit     ready;
    bit     integrating;
    real    charge;
    real    current_now;
    real    last_update;
    real    release_edge;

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

    function automatic real segment_slope(input int curve, input real x);
        int low;
        low = 0;
        while (low < curve_points[curve] - 2 && x >= curve_x[curve][low + 1]) low++;
        return (curve_y[curve][low + 1] - curve_y[curve][low]) / (curve_x[curve][low + 1] - curve_x[curve][low]);
    endfunction

    // a transient holds its last value once it has settled
    function automatic real settled(input int curve, input real x);
        int last;
        last = curve_points[curve] - 1;
        return x >= curve_x[curve][last] ? curve_y[curve][last] : interpolate(curve, x);
    endfunction

    // bilinear in the node's and the column's level, held at the grid's edges
    function automatic real axis(input int node, input bit along_column, input int index);
        return along_column ? drift_column[node][index] : drift_node[node][index];
    endfunction

    function automatic int grid_index(input int node, input bit along_column, input real x);
        int low, count;
        count = along_column ? column_levels[node] : node_levels[node];
        low = 0;
        while (low < count - 2 && x > axis(node, along_column, low + 1)) low++;
        return low;
    endfunction

    function automatic real weight(input int node, input bit along_column, input int low, input real x);
        real share;
        share = (x - axis(node, along_column, low)) / (axis(node, along_column, low + 1) - axis(node, along_column, low));
        return share < 0.0 ? 0.0 : share > 1.0 ? 1.0 : share;
    endfunction

    function automatic real drift(input int node, input real level, input real column_level);
        int  row, col;
        real along_node, along_column, low, high;
        row = grid_index(node, 0, level);
        col = grid_index(node, 1, column_level);
        along_node = weight(node, 0, row, level);
        along_column = weight(node, 1, col, column_level);
        low  = drift_rate[node][row][col] + (drift_rate[node][row][col + 1] - drift_rate[node][row][col]) * along_column;
        high = drift_rate[node][row + 1][col] + (drift_rate[node][row + 1][col + 1] - drift_rate[node][row + 1][col])
            * along_column;
        return low + (high - low) * along_node;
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

    // a line of column levels, then each node level with its rates at those column levels
    task automatic read_surface(input int file, input string name, input int node);
        string word;
        int    rows, columns;
        real   value;
        if ($fscanf(file, " surface %s %d %d", word, rows, columns) != 3 || word != name)
            $fatal(1, "model parameters: surface %s expected", name);
        if (rows < 2 || rows > GRID_POINTS || columns < 2 || columns > GRID_POINTS)
            $fatal(1, "model parameters: surface %s is %0d by %0d, 2 to %0d allowed", name, rows, columns, GRID_POINTS);
        node_levels[node] = rows;
        column_levels[node] = columns;
        for (int column = 0; column < columns; column++) begin
            if ($fscanf(file, " %f", value) != 1)
                $fatal(1, "model parameters: column level %0d of surface %s is garbled", column, name);
            if (column > 0 && value <= drift_column[node][column - 1])
                $fatal(1, "model parameters: the column levels of surface %s do not rise", name);
            drift_column[node][column] = value;
        end
        for (int row = 0; row < rows; row++) begin
            if ($fscanf(file, " %f", value) != 1)
                $fatal(1, "model parameters: node level %0d of surface %s is garbled", row, name);
            if (row > 0 && value <= drift_node[node][row - 1])
                $fatal(1, "model parameters: the node levels of surface %s do not rise", name);
            drift_node[node][row] = value;
            for (int column = 0; column < columns; column++) begin
                if ($fscanf(file, " %f", value) != 1)
                    $fatal(1, "model parameters: rate %0d, %0d of surface %s is garbled", row, column, name);
                drift_rate[node][row][column] = value;
            end
        end
    endtask

    initial begin
        string path, rest;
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
        read_value(file, "deselected_column", deselected_column);
        read_value(file, "feedback_capacitance", feedback_capacitance);
        read_value(file, "follower_gain", follower_gain);
        read_value(file, "tracking_lag", tracking_lag);
        read_value(file, "reset_coupling", reset_coupling);
        read_value(file, "signal_coupling", signal_coupling);
        read_curve(file, "release", RELEASE);
        read_curve(file, "integrator", INTEGRATOR);
        read_curve(file, "follower", FOLLOWER);
        read_curve(file, "reset_opening", RESET_OPENING);
        read_curve(file, "reset_gate", RESET_GATE);
        read_curve(file, "signal_gate", SIGNAL_GATE);
        read_surface(file, "reset_drift", RESET_NODE);
        read_surface(file, "signal_drift", SIGNAL_NODE);
        if ($fscanf(file, " %s", rest) == 1)
            $fatal(1, "model parameters: %s after the last surface", rest);
        $fclose(file);
        ready = 1;
    end

    // each held sample drifts with its hold node's leakage from the moment its gate opened
    real reset_edge = -1.0, signal_edge = -1.0;
    real reset_edge_column = 0.0, signal_edge_column = 0.0;
    real reset_held, signal_held;

    // charge on the feedback capacitor since the reset release, and the held samples' drift
    // The drift is a small rate that changes only with levels, so a step at each update holds
    // the samples to far below a microvolt.
    task automatic advance();
        real now, step;
        now = $realtime;
        step = (now - last_update) * 1e-9;
        if (integrating) charge += (current_now + dark_current) * step;
        if (ready && !shr && reset_edge >= 0) reset_held += drift(RESET_NODE, reset_sample, column) * step;
        if (ready && !shs && signal_edge >= 0) signal_held += drift(SIGNAL_NODE, signal_sample, column) * step;
        integrating = !rst;
        last_update = now;
        current_now = photocurrent;
    endtask

    // The follower's curve carries the column's lag behind a 1 nA ramp with one gate tracking.
    // With both gates tracking the column lags further, by tracking_lag at the column's slope,
    // and once the reset gate has opened it settles to the follower's curve along its opening
    // transient.
    function automatic real column_level(input bit both_tracking);
        real slope, opening;
        if (!sel) return deselected_column;
        slope = 0.0;
        if (both_tracking && !rst && pixel_output < saturation_level)
            slope = segment_slope(FOLLOWER, pixel_output) * segment_slope(INTEGRATOR, charge)
                * (current_now + dark_current);
        opening = 0.0;
        if (!both_tracking && !shr && reset_edge >= 0) opening = settled(RESET_OPENING, ($realtime - reset_edge) * 1e-9);
        return lower(interpolate(FOLLOWER, pixel_output) - tracking_lag * slope + opening, column_top);
    endfunction

    // pixel output, column and the held samples
    task automatic settle_outputs();
        real since;
        if (!ready) return;
        since = ($realtime - release_edge) * 1e-9;
        pixel_output  = rst ? reset_level
            : lower(reset_level + settled(RELEASE, since) + interpolate(INTEGRATOR, charge), saturation_level);
        column        = column_level(shr && shs);
        // each held sample follows its share of the column's move since its gate opened
        reset_sample  = shr ? column : reset_held + reset_coupling * (column - reset_edge_column);
        signal_sample = shs ? column : signal_held + signal_coupling * (column - signal_edge_column);
        cds_output    = signal_sample - reset_sample;
    endtask

    initial #0 settle_outputs();

    always @(posedge rst or negedge rst) begin
        advance();
        charge = 0.0;
        release_edge = $realtime;
        settle_outputs();
    end

    always @(photocurrent or sel) begin
        advance();
        settle_outputs();
    end

    // Each gate holds the column it saw as it opened, with the other gate as it was just before,
    // plus its pedestal at that level.
    // Gates that open together see the same column and the same kick, so both take the
    // signal gate's pedestal. The wait of 1 ps lets the other gate's edge of the same
    // instant arrive whatever the order of the two processes, so both see the column that
    // both tracked.

    always @(negedge shr) begin
        advance();
        settle_outputs();
        reset_edge = $realtime;
        reset_held = column;
        reset_edge_column = column;
        #0.001;
        reset_edge_column = column_level(shs || signal_edge == reset_edge);
        reset_held = reset_edge_column
            + interpolate(signal_edge == reset_edge ? SIGNAL_GATE : RESET_GATE, reset_edge_column);
        settle_outputs();
    end

    always @(negedge shs) begin
        advance();
        settle_outputs();
        signal_edge = $realtime;
        signal_held = column;
        signal_edge_column = column;
        #0.001;
        signal_edge_column = column_level(shr || reset_edge == signal_edge);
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
