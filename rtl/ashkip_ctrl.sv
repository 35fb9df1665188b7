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
    logic [1:0] history;
    logic [5:0] window;
    logic       track_rise;
    logic       track_fall;

    logic       frame_end;
    logic       evaluate;
    logic       standby;
    logic       sar_enable;
    logic       sar_clock;
    logic       main_clock;
    logic       clock_inverted;
    logic [9:0] bit_select;
    logic [9:0] trial_select;
    logic [9:0] base;
    logic [9:0] base_wide;
    logic [9:0] base_narrow;
    logic [9:0] code_sar;
    logic [5:0] window_next;
    logic [9:0] code_next;
    logic       result;
    logic       ovr_next;
    logic [10:0] change;
    logic       settled;

    // frame counter
    assign frame_end = cycle == 4'd11;

    always_ff @(posedge main_clock or negedge rst_n)
        if (!rst_n)
            cycle <= 4'd11;
        else
            cycle <= frame_end ? 4'd0 : cycle + 4'd1;

    // mode, sampled at the start of each frame
    always_ff @(posedge main_clock or negedge rst_n)
        if (!rst_n) begin
            active       <= 1'b0;
            windowed     <= 1'b0;
            narrow_frame <= 1'b0;
            forced       <= 1'b0;
            full_frame   <= 1'b0;
        end else if (frame_end) begin
            active       <= 1'b1;
            windowed     <= active && !windowed && !forced && !full_frame && !full && !dacforce;
            narrow_frame <= narrow_next;
            forced       <= dacforce;
            full_frame   <= full;
        end

    // quiet history
    // Counts the results since QUIET was last low, since reset and since a forced frame, up to
    // two. A narrow window needs both of the last two results inside it.
    assign result   = frame_end && active && !forced;
    assign change   = {1'b0, code_next} - {1'b0, dout};
    assign settled  = (change[10:2] == 9'h000 || (change[10:2] == 9'h1ff && change[1:0] != 2'd0)) &&
                      !ovr && !ovr_next;

    assign narrow_next = active && !windowed && !forced && !full_frame && !full && !dacforce &&
                         quiet && history != 2'd0 && settled;

    always_ff @(posedge main_clock or negedge rst_n)
        if (!rst_n)
            history <= 2'd0;
        else if (!quiet || (frame_end && active && forced))
            history <= 2'd0;
        else if (result && history != 2'd2)
            history <= history + 2'd1;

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

    // window bases, clamp(dout - 32, 0, 960) and clamp(dout - 8, 0, 1008)
    assign base_wide   = dout < 10'd32 ? 10'd0 : dout >= 10'd992 ? 10'd960 : dout - 10'd32;
    assign base_narrow = dout < 10'd8 ? 10'd0 : dout >= 10'd1016 ? 10'd1008 : dout - 10'd8;
    assign base        = narrow_frame ? base_narrow : base_wide;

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
        if (forced)
            code_next = dac_code;
        else if (windowed)
            code_next = base + {4'd0, window_next};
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
    assign ovr_next = windowed && (narrow_frame ? window_next[3:0] == 4'hf || window_next[3:0] == 4'h0
                                                : window_next == 6'h3f || window_next == 6'h00);

    // decision and result
    always_ff @(posedge main_clock or negedge rst_n)
        if (!rst_n)
            cmp_out <= 1'b0;
        else if (evaluate)
            cmp_out <= cmp;

    always_ff @(posedge main_clock or negedge rst_n)
        if (!rst_n) begin
            dout   <= 10'd0;
            eoc    <= 1'b0;
            win    <= 1'b0;
            ovr    <= 1'b0;
            narrow <= 1'b0;
        end else begin
            eoc <= result;
            if (result) begin
                dout   <= code_next;
                win    <= windowed;
                ovr    <= ovr_next;
                narrow <= narrow_frame;
            end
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
