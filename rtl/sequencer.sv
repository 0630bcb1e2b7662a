// Conversion sequencer of the havenslope column ADC.

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       start,
    input  logic       cmp,
    output logic [7:0] code,
    output logic       valid,
    output logic       ready,
    output logic       bias_en,
    output logic       bias_en_n,
    output logic       preset,
    output logic       preset_n,
    output logic       plate_az,
    output logic       plate_az_n,
    output logic       plate_sig,
    output logic       plate_sig_n,
    output logic       hold_pre,
    output logic       hold_pre_n,
    output logic       hold_ref_az,
    output logic       hold_ref_az_n,
    output logic       loop_closed,
    output logic       loop_closed_n,
    output logic       latch_clk
);

    // PHASE EDGES, COUNTED FROM THE EDGE THAT SAMPLES START
    localparam logic [8:0] PRESET_OPEN    = 9'd9;
    localparam logic [8:0] LOOP_CLOSE     = 9'd10;
    localparam logic [8:0] LOOP_OPEN      = 9'd57;
    localparam logic [8:0] PLATES_OFF_AZ  = 9'd58;
    localparam logic [8:0] PLATES_ON_SIG  = 9'd59;
    localparam logic [8:0] RAMP_START     = 9'd67;
    localparam logic [8:0] RAMP_END       = 9'd327;
    localparam logic [8:0] LAST_STEP      = 9'd328;

    // The first latch decision of a conversion reaches cmp after E68, so the
    // sample taken on E68 still holds the previous conversion's result and is
    // skipped. It could only give code 0.
    localparam logic [8:0] FIRST_DECISION = RAMP_START + 9'd2;

    // A code centre reads its own code for a comparator delay of 20 to 40 ns, because the latch
    // samples on the falling edge and the register takes its output on the next rising edge.
    localparam logic [8:0] LATENCY        = RAMP_START + 9'd3;

    localparam logic [6:0] WAKE_LAST      = 7'd127;  // ready 128 clocks after bias_en

    // bias_en, preset, plate_az, plate_sig, hold_pre, hold_ref_az, loop_closed
    localparam logic [6:0] SWITCHES_PD    = 7'b0110110;

    // STATE
    logic [8:0] step;                  // edges since start was sampled
    logic       busy;
    logic [6:0] wake;
    logic       ramp_phase;            // latch clock enable
    logic       found;
    logic [7:0] result;
    logic [6:0] switches;

    logic [8:0] step_d;
    logic       busy_d;
    logic [6:0] wake_d;
    logic       ready_d;
    logic       valid_d;
    logic [7:0] code_d;
    logic       ramp_phase_d;
    logic       found_d;
    logic [7:0] result_d;
    logic       bias_d, preset_d, plate_az_d, plate_sig_d, hold_pre_d, hold_ref_d, loop_d;

    logic [8:0] next_step;
    logic       accept;

    assign next_step = step + 9'd1;
    assign accept    = start && ready && (!busy || next_step == LAST_STEP);

    function automatic logic [7:0] saturate(input logic [8:0] decision_edge);
        if (decision_edge <= LATENCY)
            return 8'd0;
        else if (decision_edge >= LATENCY + 9'd255)
            return 8'd255;
        else
            return 8'(decision_edge - LATENCY);
    endfunction

    // NEXT STATE
    always_comb begin
        step_d       = step;
        busy_d       = busy;
        wake_d       = wake;
        ready_d      = ready;
        valid_d      = valid;
        code_d       = code;
        ramp_phase_d = ramp_phase;
        found_d      = found;
        result_d     = result;
        {bias_d, preset_d, plate_az_d, plate_sig_d, hold_pre_d, hold_ref_d, loop_d} = switches;

        if (pd) begin
            {bias_d, preset_d, plate_az_d, plate_sig_d, hold_pre_d, hold_ref_d, loop_d} = SWITCHES_PD;
            busy_d       = 1'b0;
            step_d       = 9'd0;
            wake_d       = 7'd0;
            ready_d      = 1'b0;
            ramp_phase_d = 1'b0;
        end else begin
            bias_d = 1'b1;

            // wake-up timer
            if (bias_en && !ready) begin
                wake_d = wake + 7'd1;
                if (wake == WAKE_LAST)
                    ready_d = 1'b1;
            end

            // phases
            if (busy) begin
                step_d = next_step;
                case (next_step)
                    9'd1:          preset_d = 1'b1;
                    PRESET_OPEN:   {preset_d, hold_pre_d} = 2'b00;
                    LOOP_CLOSE:    loop_d = 1'b1;
                    LOOP_OPEN:     {loop_d, hold_ref_d} = 2'b00;
                    PLATES_OFF_AZ: plate_az_d = 1'b0;
                    PLATES_ON_SIG: plate_sig_d = 1'b1;
                    RAMP_START:    ramp_phase_d = 1'b1;
                    RAMP_END: begin
                        plate_sig_d  = 1'b0;
                        ramp_phase_d = 1'b0;
                        code_d       = found ? result : 8'd255;
                        valid_d      = 1'b1;
                    end
                    LAST_STEP: begin
                        {plate_az_d, hold_pre_d, hold_ref_d} = 3'b111;
                        busy_d = 1'b0;
                    end
                    default: ;
                endcase
            end else begin
                preset_d = 1'b1;
            end

            // crossing capture
            if (ramp_phase && next_step >= FIRST_DECISION && !found && cmp) begin
                found_d  = 1'b1;
                result_d = saturate(next_step);
            end

            // start of a conversion
            if (accept) begin
                busy_d  = 1'b1;
                step_d  = 9'd0;
                valid_d = 1'b0;
                found_d = 1'b0;
            end
        end
    end

    // REGISTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step       <= 9'd0;
            busy       <= 1'b0;
            wake       <= 7'd0;
            ready      <= 1'b0;
            valid      <= 1'b0;
            code       <= 8'd0;
            ramp_phase <= 1'b0;
            found      <= 1'b0;
            result     <= 8'd0;
            switches   <= SWITCHES_PD;
            {bias_en_n, preset_n, plate_az_n, plate_sig_n, hold_pre_n, hold_ref_az_n, loop_closed_n}
                       <= ~SWITCHES_PD;
        end else begin
            step       <= step_d;
            busy       <= busy_d;
            wake       <= wake_d;
            ready      <= ready_d;
            valid      <= valid_d;
            code       <= code_d;
            ramp_phase <= ramp_phase_d;
            found      <= found_d;
            result     <= result_d;
            switches   <= {bias_d, preset_d, plate_az_d, plate_sig_d, hold_pre_d, hold_ref_d, loop_d};
            {bias_en_n, preset_n, plate_az_n, plate_sig_n, hold_pre_n, hold_ref_az_n, loop_closed_n}
                       <= ~{bias_d, preset_d, plate_az_d, plate_sig_d, hold_pre_d, hold_ref_d, loop_d};
        end
    end

    assign {bias_en, preset, plate_az, plate_sig, hold_pre, hold_ref_az, loop_closed} = switches;

    // LATCH CLOCK GATE
    // The enable is taken while clk is low, so a change of ramp_phase or pd can
    // never cut or start a pulse part way. pd is included so that the edge which
    // samples power-down gives no pulse.
    logic gate_open;

    always_latch begin
        if (!rst_n)
            gate_open = 1'b0;
        else if (!clk)
            gate_open = ramp_phase && !pd;
    end

    assign latch_clk = clk & gate_open;

endmodule
