// Real-number model of the havenslope column, with the sequencer around a measured comparator.

`timescale 1ns / 1ps

module havenslope (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       start,
    input  real        vin,      // column voltage, V
    input  real        ramp,     // shared ramp, V
    output logic [7:0] code,
    output logic       valid,
    output logic       ready
);

    // PARAMETERS
    localparam int OFFSET = 0;
    localparam int DELAY = 1;
    localparam int MAX_POINTS = 64;

    real wake_s;
    real table_level[2][MAX_POINTS];
    real table_value[2][MAX_POINTS];
    int  table_points[2];
    bit  loaded = 1'b0;

    function automatic real interpolate(input int which, input real level);
        int last;
        last = table_points[which] - 1;
        if (level <= table_level[which][0])
            return table_value[which][0];
        for (int index = 1; index <= last; index++)
            if (level < table_level[which][index])
                return table_value[which][index - 1]
                    + (table_value[which][index] - table_value[which][index - 1])
                    * (level - table_level[which][index - 1])
                    / (table_level[which][index] - table_level[which][index - 1]);
        return table_value[which][last];
    endfunction

    function automatic string before_comment(input string line);
        for (int index = 0; index < line.len(); index++)
            if (line[index] == "#")
                return line.substr(0, index - 1);
        return line;
    endfunction

    task automatic read_number(input string where, input string token, output real value);
        string rest;
        if ($sscanf(token, "%f%s", value, rest) != 1)
            $fatal(1, "%s: cannot read '%s' as a number", where, token);
    endtask

    task automatic add_point(input string where, input int which, input real level, input real value);
        int count;
        count = table_points[which];
        if (count == MAX_POINTS)
            $fatal(1, "%s: more than %0d points", where, MAX_POINTS);
        if (count > 0 && level <= table_level[which][count - 1])
            $fatal(1, "%s: levels must rise from line to line", where);
        table_level[which][count] = level;
        table_value[which][count] = value;
        table_points[which] = count + 1;
    endtask

    initial begin
        string path, line, key, first, second, extra, where;
        int file, fields, number;
        real level, value;
        bit have_wake;

        if (!$value$plusargs("havenslope_params=%s", path))
            $fatal(1, "havenslope: no +havenslope_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "havenslope: cannot read %s", path);

        have_wake = 1'b0;
        table_points = '{0, 0};
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            $sformat(where, "%s:%0d", path, number);
            fields = $sscanf(before_comment(line), "%s %s %s %s", key, first, second, extra);
            if (fields <= 0)
                continue;
            if (key == "wake_s") begin
                if (fields != 2 || have_wake)
                    $fatal(1, "%s: expected one wake_s line with one value", where);
                read_number(where, first, wake_s);
                if (wake_s < 0.0)
                    $fatal(1, "%s: wake_s is negative", where);
                have_wake = 1'b1;
            end else if (key == "offset" || key == "delay") begin
                if (fields != 3)
                    $fatal(1, "%s: expected a level and a value", where);
                read_number(where, first, level);
                read_number(where, second, value);
                if (key == "delay" && value <= 0.0)
                    $fatal(1, "%s: a delay must be positive", where);
                add_point(where, key == "offset" ? OFFSET : DELAY, level, value);
            end else begin
                $fatal(1, "%s: unknown item '%s'", where, key);
            end
        end
        $fclose(file);

        if (!have_wake)
            $fatal(1, "havenslope: %s has no wake_s", path);
        if (table_points[OFFSET] < 2 || table_points[DELAY] < 2)
            $fatal(1, "havenslope: %s needs at least 2 offset and 2 delay points", path);
        loaded = 1'b1;
    end

    // SEQUENCER
    logic       cmp;
    logic [7:0] sequencer_code;
    logic       bias_en, bias_en_n, preset, preset_n, plate_az, plate_az_n, plate_sig, plate_sig_n;
    logic       hold_pre, hold_pre_n, hold_ref_az, hold_ref_az_n, loop_closed, loop_closed_n, latch_clk;

    sequencer sequencer (
        .clk           (clk),
        .rst_n         (rst_n),
        .pd            (pd),
        .start         (start),
        .cmp           (cmp),
        .code          (sequencer_code),
        .valid         (valid),
        .ready         (ready),
        .bias_en       (bias_en),
        .bias_en_n     (bias_en_n),
        .preset        (preset),
        .preset_n      (preset_n),
        .plate_az      (plate_az),
        .plate_az_n    (plate_az_n),
        .plate_sig     (plate_sig),
        .plate_sig_n   (plate_sig_n),
        .hold_pre      (hold_pre),
        .hold_pre_n    (hold_pre_n),
        .hold_ref_az   (hold_ref_az),
        .hold_ref_az_n (hold_ref_az_n),
        .loop_closed   (loop_closed),
        .loop_closed_n (loop_closed_n),
        .latch_clk     (latch_clk)
    );

    // WAKE-UP
    // Each rise of bias_en gets a number, and the comparator wakes only if no later edge has come
    // by the time wake_s has passed.
    int   enable_edges = 0;
    int   woken_edge = -1;
    logic awake;

    always @(bias_en) begin
        enable_edges = enable_edges + 1;
        if (bias_en === 1'b1)
            woken_edge <= #(wake_s * 1e9) enable_edges;
    end

    assign awake = bias_en === 1'b1 && woken_edge == enable_edges;

    // COMPARATOR
    // vin and ramp are taken to move in straight lines between the times at which one of them
    // changes or the clock switches, so a driver must update them on every clock edge at least.
    // The clock is a sample point because the ramp's corners lie on clock edges and a flat input
    // sends no event.
    logic     decision = 1'bx;         // ramp - vin has passed offset(vin)
    logic     comparator_out = 1'bx;   // the decision, delay(vin) later
    realtime  last_time = -1.0;
    real      last_gap;
    bit       last_known = 1'b0;
    realtime  base_time;
    real      base_gap;
    bit       base_known = 1'b0;

    always @(vin, ramp, plate_sig, awake, clk) begin
        if (loaded) begin : compare
            real     gap, wait_ns;
            realtime crossing;
            logic    next;
            bit      known;

            if ($realtime > last_time) begin
                base_time  = last_time;
                base_gap   = last_gap;
                base_known = last_known;
            end

            gap   = ramp - vin - interpolate(OFFSET, vin);
            known = awake && plate_sig === 1'b1;
            if (awake !== 1'b1)
                next = 1'bx;
            else if (plate_sig !== 1'b1)
                next = 1'b0;
            else
                next = gap >= 0.0;

            if (next !== decision) begin
                crossing = $realtime;
                if (known && base_known && $realtime > base_time && (gap >= 0.0) != (base_gap >= 0.0))
                    crossing = base_time + (0.0 - base_gap) / (gap - base_gap) * ($realtime - base_time);
                wait_ns = interpolate(DELAY, vin) * 1e9 - ($realtime - crossing);
                if (wait_ns < 0.0)
                    $fatal(1, "havenslope: inputs sampled %0.3f ns apart, longer than the comparator delay",
                           $realtime - base_time);
                comparator_out <= #(wait_ns) next;
                decision = next;
            end

            last_time  = $realtime;
            last_gap   = gap;
            last_known = known;
        end
    end

    // LATCH AND UNKNOWN CODES
    // The sequencer reads an unknown cmp as no crossing, so a conversion that latched an unknown
    // decision is marked here and its code is driven unknown.
    logic guessed;        // this conversion latched an unknown decision
    logic code_guessed;   // the code on the port came from such a conversion

    // The transistor latch samples on the falling edge of its clock.
    always @(negedge latch_clk) begin
        cmp <= comparator_out;
        if ($isunknown(comparator_out))
            guessed <= 1'b1;
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n || sequencer.accept)
            guessed <= 1'b0;
    end

    // Cleared on clock edges in reset as well, like the sequencer's registers, because a reset held
    // low from power-up has no falling edge.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code_guessed <= 1'b0;
        else if (sequencer.valid_d && !valid)
            code_guessed <= guessed;
    end

    assign code = code_guessed ? 8'bx : sequencer_code;

endmodule
