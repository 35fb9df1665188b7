module ashkip_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       full,
    input  logic       dacforce,
    input  logic [9:0] dac_code,
    input  logic       quiet,
    input  logic       cmp,
    output logic [9:0] code,
    output logic       trk,
    output logic       hold,
    output logic       cmp_clk,
    output logic [9:0] dout,
    output logic       eoc,
    output logic       win,
    output logic       ovr,
    output logic       narrow,
    output logic       cmp_out
);

    logic [3:0] cycle;
    logic       active;
    logic       windowed;
    logic       forced;
    logic       full_frame;
    logic       narrow_frame;
    logic       narrow_next;
    logic       windowed_next;
    logic       history;
    logic [5:0] window;
    logic       track_rise;
    logic       track_fall;

    logic       frame_end;
    logic       evaluate;
    logic       standby;
    logic       sar_enable;
    logic       sar_clock;
    logic       main_clock;
    logic       frame_clock;
    logic       clock_inverted;
    logic [9:0] bit_select;
    logic [9:0] trial_select;
    logic [9:0] base;
    logic [10:0] base_raw;
    logic [9:0] code_sar;
    logic [5:0] window_next;
    logic [9:0] code_next;
    logic       result;
    logic       ovr_next;
    logic signed [2:0] distance;
    logic signed [4:0] distance_next;
    logic       settled;

    // frame counter
    assign frame_end = cycle == 4'd11;

    always_ff @(posedge main_clock or negedge rst_n)
        if (!rst_n)
            cycle <= 4'd11;
        else
            cycle <= frame_end ? 4'd0 : cycle + 4'd1;

    // mode, sampled at the start of each frame
    always_ff @(posedge frame_clock or negedge rst_n)
        if (!rst_n) begin
            active       <= 1'b0;
            windowed     <= 1'b0;
            narrow_frame <= 1'b0;
            forced       <= 1'b0;
            full_frame   <= 1'b0;
        end else begin
            active       <= 1'b1;
            windowed     <= windowed_next;
            narrow_frame <= narrow_next;
            forced       <= dacforce;
            full_frame   <= full;
        end

    // quiet history
    // A narrow window needs the last two results within 3 LSB of each other. The result before
    // the one that is finishing must come after the last clear, which QUIET low, reset and a
    // forced frame make.
    assign result = frame_end && active && !forced;

    always_ff @(posedge main_clock or negedge rst_n)
        if (!rst_n)
            history <= 1'b0;
        else if (!quiet || (frame_end && active && forced))
            history <= 1'b0;
        else if (result)
            history <= 1'b1;

    // The distance of a full conversion's result from dout is followed bit by bit as it decides,
    // saturated at +-3, because from 2 with two bits left it can no longer come back within 3.
    assign distance_next = 5'sd2 * distance + $signed({4'd0, cmp}) - $signed({4'd0, |(bit_select & dout)});

    // distance and cmp_out hold through the windowed frames' sleeping cycles, so they take the
    // SAR register's gated clock
    always_ff @(posedge sar_clock or negedge rst_n)
        if (!rst_n)
            distance <= 3'sd0;
        else if (cycle == 4'd1)
            distance <= 3'sd0;
        else if (evaluate)
            distance <= distance_next > 5'sd3 ? 3'sd3 : distance_next < -5'sd3 ? -3'sd3 : distance_next[2:0];

    assign settled = distance_next <= 5'sd3 && distance_next >= -5'sd3 && !ovr;

    assign windowed_next = active && !windowed && !forced && !full_frame && !full && !dacforce;
    assign narrow_next   = windowed_next && quiet && history && settled;

    // phase decode
    // A 6-bit window sleeps through cycles 2 to 5, a narrow one through cycles 2 to 7.
    assign standby    = windowed && cycle >= 4'd2 && (cycle <= 4'd5 || (narrow_frame && cycle <= 4'd7));
    assign evaluate   = active && cycle >= 4'd2 && !standby;
    assign sar_enable = !standby;

    always_comb
        for (int i = 0; i < 10; i++) begin
            bit_select[i]   = cycle == 4'(11 - i);
            trial_select[i] = cycle == 4'(10 - i);
        end

    // gated clocks
    assign clock_inverted = ~clk;

    sky130_fd_sc_hd__dlclkp_1 comparator_gate (
        .CLK(clock_inverted),
        .GATE(evaluate),
        .GCLK(cmp_clk)
    );

    // drive 4 for sharp edges into 16 and 24 clock pins
    sky130_fd_sc_hd__dlclkp_4 register_gate (
        .CLK(clk),
        .GATE(sar_enable),
        .GCLK(sar_clock)
    );

    // The other registers are clocked through an ungated twin of the register gate. Without it
    // the counter changes before the late sar_clock edge, and the SAR register takes the next
    // cycle's value (a hold race).
    sky130_fd_sc_hd__dlclkp_4 main_gate (
        .CLK(clk),
        .GATE(1'b1),
        .GCLK(main_clock)
    );

    // The mode and result registers change only where one frame ends and the next begins, so
    // their own twin passes that one edge and saves their clock power in the other 11 cycles.
    sky130_fd_sc_hd__dlclkp_4 frame_gate (
        .CLK(clk),
        .GATE(frame_end),
        .GCLK(frame_clock)
    );

    // window bases, clamp(dout - 32, 0, 960) and clamp(dout - 8, 0, 1008), and the forced code,
    // which takes the window adder with an empty window
    assign base_raw = {1'b0, dout} - (narrow_frame ? 11'd8 : 11'd32);
    assign base     = forced ? dac_code
                    : base_raw[10] ? 10'd0
                    : narrow_frame ? (dout[9:3] == 7'h7f ? 10'd1008 : base_raw[9:0])
                    : (dout[9:5] == 5'h1f ? 10'd960 : base_raw[9:0]);

    // successive approximation
    always_comb begin
        code_sar    = code;
        window_next = window;
        for (int i = 0; i < 10; i++) begin
            if (bit_select[i] && evaluate)
                code_sar[i] = cmp;
            if (trial_select[i])
                code_sar[i] = 1'b1;
        end
        for (int i = 0; i < 6; i++) begin
            if (bit_select[i] && evaluate)
                window_next[i] = cmp;
            if (trial_select[i])
                window_next[i] = 1'b1;
        end
        if (cycle == 4'd1) begin
            code_sar    = 10'b1000000000;
            window_next = narrow_frame ? 6'b001000 : 6'b100000;
        end
    end

    always_comb
        if (forced || windowed)
            code_next = base + {4'd0, window_next & {6{windowed}}};
        else
            code_next = code_sar;

    always_ff @(posedge sar_clock or negedge rst_n)
        if (!rst_n) begin
            code   <= 10'd0;
            window <= 6'd0;
        end else begin
            code   <= code_next;
            window <= window_next;
        end

    // every window decision the same way, so the input may lie beyond the window
    assign ovr_next = windowed && (window_next[3:0] == 4'hf && (narrow_frame || window_next[5:4] == 2'b11) ||
                                   window_next[3:0] == 4'h0 && (narrow_frame || window_next[5:4] == 2'b00));

    // decision and result
    always_ff @(posedge sar_clock or negedge rst_n)
        if (!rst_n)
            cmp_out <= 1'b0;
        else if (evaluate)
            cmp_out <= cmp;

    always_ff @(posedge main_clock or negedge rst_n)
        if (!rst_n)
            eoc <= 1'b0;
        else
            eoc <= result;

    // the frame clock ticks only where a frame ends, so result needs no frame_end here
    always_ff @(posedge frame_clock or negedge rst_n)
        if (!rst_n) begin
            dout   <= 10'd0;
            win    <= 1'b0;
            ovr    <= 1'b0;
            narrow <= 1'b0;
        end else if (active && !forced) begin
            dout   <= code_next;
            win    <= windowed;
            ovr    <= ovr_next;
            narrow <= narrow_frame;
        end

    // track and hold
    always_ff @(posedge main_clock or negedge rst_n)
        if (!rst_n) begin
            track_rise <= 1'b1;
            hold       <= 1'b0;
        end else begin
            track_rise <= frame_end || cycle == 4'd0;
            hold       <= cycle >= 4'd1 && cycle <= 4'd10;
        end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            track_fall <= 1'b1;
        else
            track_fall <= frame_end || cycle == 4'd0;

    assign trk = track_rise && track_fall;

endmodule
