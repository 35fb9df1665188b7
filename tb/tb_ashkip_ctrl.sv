`timescale 1ns/1ps

module tb_ashkip_ctrl;

    localparam real half_period = 400.641;

    typedef enum int {FULL_CONVERSION, WINDOWED_CONVERSION, NARROW_CONVERSION, FORCED_CONVERSION} mode_t;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       full = 1'b0;
    logic       dacforce = 1'b0;
    logic [9:0] dac_code = 10'd0;
    logic       quiet = 1'b0;
    logic       cmp;
    wire  [9:0] code;
    wire        trk;
    wire        hold;
    wire        cmp_clk;
    wire  [9:0] dout;
    wire        eoc;
    wire        win;
    wire        ovr;
    wire        narrow;
    wire        cmp_out;

    ashkip_ctrl dut (.*);

    always #(half_period) clk = ~clk;

    // input in LSB about mid-scale, and in volts for the model
    localparam real lsb_volts = 1.5 / 512.0;

    real vin = 0.0;
    real vin_volts = 0.0;

`ifdef BEHAVIOURAL_COMPARATOR
    real vin_sampled = 0.0;

    always @(negedge trk)
        vin_sampled = vin;

    initial cmp = 1'bx;

    always @(posedge cmp_clk) begin
        #5;
        cmp = vin_sampled >= $itor(code) - 512.0;
    end

    // the decision is gone soon after the comparator resets
    always @(negedge cmp_clk) begin
        #1;
        cmp = 1'bx;
    end
`else
    ashkip_model core (
        .vin     (vin_volts),
        .trk     (trk),
        .hold    (hold),
        .cmp_clk (cmp_clk),
        .code    (code),
        .cmp     (cmp)
    );
`endif

    // results, listed one a line with +trace
    bit trace = $test$plusargs("trace");
    int passed = 0;
    int failed = 0;
    int compared = 0;
    int alternating_frames = 0;
    int forced_failures = 0;
    logic [27:0] unknown_mask = '0;

    task automatic check(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            if (failed <= 30)
                $display("fail at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic int ideal_code(input real value);
        real position;
        position = value + 512.0;
        if (position < 0.0)
            return 0;
        if (position >= 1023.0)
            return 1023;
        return int'($floor(position));
    endfunction

    function automatic int clamped(input int value, input int low, input int high);
        if (value < low)
            return low;
        if (value > high)
            return high;
        return value;
    endfunction

    function automatic int window_span(input mode_t frame_mode);
        return frame_mode == NARROW_CONVERSION ? 16 : 64;
    endfunction

    function automatic int window_base(input mode_t frame_mode, input int previous);
        if (frame_mode == NARROW_CONVERSION)
            return clamped(previous - 8, 0, 1008);
        return clamped(previous - 32, 0, 960);
    endfunction

    function automatic bit windowed_mode(input mode_t frame_mode);
        return frame_mode == WINDOWED_CONVERSION || frame_mode == NARROW_CONVERSION;
    endfunction

    function automatic int trial(input int target, input int bit_index);
        return ((target >> (bit_index + 1)) << (bit_index + 1)) | (1 << bit_index);
    endfunction

    // Inputs are kept 0.01 LSB off every threshold, because the model compares in volts and the
    // reference in LSB, and the two may round a tie apart.
    function automatic real off_threshold(input real value);
        real fraction;
        fraction = value - $floor(value);
        if (fraction < 0.01)
            return $floor(value) + 0.01;
        if (fraction > 0.99)
            return $floor(value) + 0.99;
        return value;
    endfunction

    // reference state
    bit    released = 1'b0;
    int    edges = 0;
    int    cycle = 0;
    bit    in_frame = 1'b0;
    mode_t mode = FULL_CONVERSION;
    bit    frame_full_pin = 1'b0;
    bit    full_at_edge = 1'b0;
    bit    force_at_edge = 1'b0;
    bit    quiet_at_edge = 1'b0;
    bit    have_previous = 1'b0;
    int    last_result = 0;
    bit    last_ovr = 1'b0;
    int    earlier_result = 0;
    bit    earlier_ovr = 1'b0;
    int    history = 0;
    int    base = 0;
    int    target = 0;
    int    expected = 0;
    bit    expected_ovr = 1'b0;
    real   reference_input = 0.0;
    int    cmp_pulses = 0;
    int    trk_rises = 0;
    bit    decided = 1'b0;
    bit    decision = 1'b0;
    logic  cmp_at_edge = 1'b0;
    logic  cmp_out_last = 1'b0;
    logic [9:0] dout_last = 10'd0;
    logic  win_last = 1'b0;
    logic  ovr_last = 1'b0;
    logic  narrow_last = 1'b0;
    int    forced_code [0:11];
    int    frame_code [0:11];
    bit    frame_decision [0:11];

    // coverage
    int    results_of_mode [4] = '{0, 0, 0, 0};
    int    ovr_low [4] = '{0, 0, 0, 0};
    int    ovr_high [4] = '{0, 0, 0, 0};
    int    clamped_low [4] = '{0, 0, 0, 0};
    int    clamped_high [4] = '{0, 0, 0, 0};
    int    refused_for_difference = 0;
    int    refused_for_ovr = 0;
    int    refused_for_history = 0;
    int    quiet_full_frames = 0;
    int    quiet_forced_frames = 0;
    bit    quiet_rose_in [12];
    bit    quiet_fell_in [12];

    always @(posedge cmp_clk)
        cmp_pulses++;

    always @(posedge trk)
        trk_rises++;

    always @(quiet)
        if (released && edges > 0) begin
            if (quiet)
                quiet_rose_in[cycle] = 1'b1;
            else
                quiet_fell_in[cycle] = 1'b1;
        end

    // the register clock is internal, so it is probed in the design
    int register_edges = 0;

    always @(posedge dut.sar_clock)
        register_edges++;

    function automatic int first_window_cycle(input mode_t frame_mode);
        case (frame_mode)
            WINDOWED_CONVERSION: return 6;
            NARROW_CONVERSION:   return 8;
            default:             return 2;
        endcase
    endfunction

    function automatic bit evaluating(input mode_t frame_mode, input int frame_cycle);
        return frame_cycle >= 2 && frame_cycle >= first_window_cycle(frame_mode);
    endfunction

    function automatic bit standing_by(input mode_t frame_mode, input int frame_cycle);
        return windowed_mode(frame_mode) && frame_cycle >= 2 && frame_cycle < first_window_cycle(frame_mode);
    endfunction

    task automatic note_unknown();
        logic [27:0] outputs;
        outputs = {code, trk, hold, cmp_clk, dout, eoc, win, ovr, narrow, cmp_out};
        for (int i = 0; i < 28; i++)
            if ($isunknown(outputs[i]))
                unknown_mask[i] = 1'b1;
    endtask

    task automatic close_frame();
        int pulses;
        bit alternating;
        case (mode)
            WINDOWED_CONVERSION: pulses = 6;
            NARROW_CONVERSION:   pulses = 4;
            default:             pulses = 10;
        endcase
        check(cmp_pulses == pulses, $sformatf("%0d cmp_clk pulses in a frame of mode %s, %0d expected",
                                              cmp_pulses, mode.name(), pulses));
        check(trk_rises == 1, $sformatf("trk rose %0d times in a frame", trk_rises));
        pulses = pulses + 2;
        check(register_edges == pulses, $sformatf("%0d register clock edges in a frame of mode %s, %0d expected",
                                                  register_edges, mode.name(), pulses));
        if (mode == FORCED_CONVERSION) begin
            check(eoc === 1'b0, "eoc after a forced frame");
            check(dout === dout_last, "dout changed after a forced frame");
            check(win === win_last && ovr === ovr_last && narrow === narrow_last,
                  "win, ovr or narrow changed after a forced frame");
            alternating = 1'b1;
            for (int k = 3; k <= 11; k++)
                if (frame_decision[k] == frame_decision[k - 1])
                    alternating = 1'b0;
            if (alternating)
                alternating_frames++;
        end else begin
            compared++;
            check(eoc === 1'b1, "eoc missing at the end of a frame");
            check(dout === 10'(expected), $sformatf("dout %0d, expected %0d (%s, input %0.2f)",
                                                   dout, expected, mode.name(), reference_input + 512.0));
            check(win === windowed_mode(mode), $sformatf("win %b after a frame of mode %s", win, mode.name()));
            check(narrow === (mode == NARROW_CONVERSION),
                  $sformatf("narrow %b after a frame of mode %s", narrow, mode.name()));
            check(ovr === expected_ovr, $sformatf("ovr %b after a frame of mode %s, base %0d, result %0d",
                                                  ovr, mode.name(), base, expected));
            results_of_mode[mode]++;
            if (trace)
                $display("%0.1f ns: %s result %0d, ovr %b, input %0.2f", $realtime, mode.name(), expected,
                         expected_ovr, reference_input + 512.0);
            if (expected_ovr && expected == base)
                ovr_low[mode]++;
            if (expected_ovr && expected != base)
                ovr_high[mode]++;
            have_previous = 1'b1;
            earlier_result = last_result;
            earlier_ovr = last_ovr;
            last_result = expected;
            last_ovr = expected_ovr;
        end
        dout_last = dout;
        win_last = win;
        ovr_last = ovr;
        narrow_last = narrow;
    endtask

    // A windowed conversion goes narrow with QUIET high at its first edge, at least one result
    // since the history was last cleared before that edge, and the two latest results within
    // 3 LSB of each other and without OVR.
    function automatic bit narrow_allowed();
        int difference;
        difference = last_result - earlier_result;
        if (!quiet_at_edge)
            return 1'b0;
        if (history < 1) begin
            refused_for_history++;
            return 1'b0;
        end
        if (last_ovr || earlier_ovr) begin
            refused_for_ovr++;
            return 1'b0;
        end
        if (difference > 3 || difference < -3) begin
            refused_for_difference++;
            return 1'b0;
        end
        return 1'b1;
    endfunction

    task automatic open_frame();
        mode_t previous_mode;
        bit previous_full;
        previous_mode = mode;
        previous_full = frame_full_pin;
        if (force_at_edge)
            mode = FORCED_CONVERSION;
        else if (in_frame && have_previous && previous_mode == FULL_CONVERSION && !previous_full && !full_at_edge)
            mode = narrow_allowed() ? NARROW_CONVERSION : WINDOWED_CONVERSION;
        else
            mode = FULL_CONVERSION;
        frame_full_pin = full_at_edge;
        for (int k = 0; k < 12; k++)
            frame_code[k] = forced_code[k];
        base = window_base(mode, last_result);
        if (windowed_mode(mode)) begin
            if (last_result - window_span(mode) / 2 < 0)
                clamped_low[mode]++;
            if (last_result - window_span(mode) / 2 > 1024 - window_span(mode))
                clamped_high[mode]++;
        end
        if (quiet_at_edge && full_at_edge)
            quiet_full_frames++;
        if (quiet_at_edge && force_at_edge)
            quiet_forced_frames++;
        cmp_pulses = 0;
        trk_rises = 0;
        register_edges = 0;
        in_frame = 1'b1;
    endtask

    // History of results, cleared at every edge with QUIET low and at the end of a forced frame,
    // and counted after the narrow decision of the same edge.
    task automatic count_history(input bit ended_frame, input mode_t ended_mode);
        if (!quiet_at_edge || (ended_frame && ended_mode == FORCED_CONVERSION))
            history = 0;
        else if (ended_frame && history < 2)
            history++;
    endtask

    // checks just after each rising edge
    always @(posedge clk)
        if (released) begin
            mode_t ended_mode;
            bit ended_frame;
            edges++;
            cycle = (edges - 1) % 12;
            full_at_edge = full;
            force_at_edge = dacforce;
            quiet_at_edge = quiet;
            cmp_at_edge = cmp;
            #1;
            note_unknown();
            if (decided) begin
                check(cmp_at_edge === decision, $sformatf("comparator %b at the end of cycle %0d, decision %b expected",
                                                          cmp_at_edge, (cycle + 11) % 12, decision));
                if (mode == FORCED_CONVERSION) begin
                    check(cmp_out === decision, $sformatf("cmp_out %b in cycle %0d of a forced frame, decision %b expected",
                                                          cmp_out, cycle, decision));
                    if (cmp_out !== decision)
                        forced_failures++;
                end else
                    check(cmp_out === decision, $sformatf("cmp_out %b in cycle %0d, decision %b expected",
                                                          cmp_out, cycle, decision));
                decided = 1'b0;
            end else
                check(cmp_out === cmp_out_last, $sformatf("cmp_out changed without a decision in cycle %0d", cycle));
            cmp_out_last = cmp_out;
            ended_frame = 1'b0;
            ended_mode = mode;
            if (cycle == 0) begin
                if (in_frame) begin
                    close_frame();
                    ended_frame = 1'b1;
                end else
                    check(eoc === 1'b0, "eoc at the first frame after reset");
                open_frame();
            end else
                check(eoc === 1'b0, $sformatf("eoc in cycle %0d", cycle));
            count_history(ended_frame, ended_mode);
            check(trk === (cycle <= 1), $sformatf("trk %b in the high half of cycle %0d", trk, cycle));
            check(hold === (cycle >= 2), $sformatf("hold %b in cycle %0d", hold, cycle));
            check(cmp_clk === 1'b0, $sformatf("cmp_clk high in the high half of cycle %0d", cycle));
            if (standing_by(mode, cycle) || (windowed_mode(mode) && cycle == first_window_cycle(mode)))
                check(code === 10'(base + window_span(mode) / 2),
                      $sformatf("code %0d in standby cycle %0d (%s), %0d expected",
                                code, cycle, mode.name(), base + window_span(mode) / 2));
        end

    // checks just after each falling edge
    always @(negedge clk)
        if (released && edges > 0) begin
            #1;
            note_unknown();
            check(trk === (cycle == 0), $sformatf("trk %b in the low half of cycle %0d", trk, cycle));
            check(hold === (cycle >= 2), $sformatf("hold %b in the low half of cycle %0d", hold, cycle));
            check(cmp_clk === evaluating(mode, cycle),
                  $sformatf("cmp_clk %b in the low half of cycle %0d (%s)", cmp_clk, cycle, mode.name()));
            if (cycle == 1) begin
                reference_input = vin;
                target = ideal_code(vin);
                expected_ovr = 1'b0;
                if (windowed_mode(mode)) begin
                    target = clamped(target, base, base + window_span(mode) - 1);
                    expected_ovr = target == base || target == base + window_span(mode) - 1;
                end
                expected = target;
            end
            if (standing_by(mode, cycle))
                check(code === 10'(base + window_span(mode) / 2),
                      $sformatf("code %0d in the low half of standby cycle %0d (%s), %0d expected",
                                code, cycle, mode.name(), base + window_span(mode) / 2));
            if (evaluating(mode, cycle)) begin
                int trial_code;
                case (mode)
                    FULL_CONVERSION:   trial_code = trial(target, 11 - cycle);
                    FORCED_CONVERSION: trial_code = frame_code[cycle];
                    default:           trial_code = base + trial(target - base, 11 - cycle);
                endcase
                check(code === 10'(trial_code), $sformatf("code %0d in cycle %0d, %0d expected (%s)",
                                                          code, cycle, trial_code, mode.name()));
                decision = reference_input >= $itor(trial_code) - 512.0;
                frame_decision[cycle] = decision;
                decided = 1'b1;
            end
        end

    // Forced codes change half a cycle ahead of the edge that loads them. Outside a forced frame
    // DAC_CODE carries noise, which the control must ignore.
    int noise_seed = 11;

    always @(negedge clk)
        if (released) begin
            if (mode == FORCED_CONVERSION && cycle >= 1 && cycle <= 10)
                dac_code <= 10'(frame_code[cycle + 1]);
            else
                dac_code <= 10'($unsigned($random(noise_seed)));
        end

    // stimulus
    task automatic set_input(input real code_value);
        vin = off_threshold(code_value) - 512.0;
        vin_volts = vin * lsb_volts;
    endtask

    // FULL and DACFORCE take new values in the given cycle, and QUIET falls and rises in the
    // given cycles, each 200 ns after the cycle's rising edge (-1 for none)
    task automatic frame_changing(input real code_value, input bit full_value, input bit force_value,
                                  input int change_cycle, input bit full_later, input bit force_later,
                                  input int drop_cycle = -1, input int raise_cycle = -1);
        full = full_value;
        dacforce = force_value;
        @(posedge clk);
        #10;
        set_input(code_value);
        for (int k = 0; k <= 11; k++) begin
            if (k > 0) begin
                @(posedge clk);
                #10;
            end
            #190;
            if (k == change_cycle) begin
                full = full_later;
                dacforce = force_later;
            end
            if (k == drop_cycle)
                quiet = 1'b0;
            if (k == raise_cycle)
                quiet = 1'b1;
        end
        @(negedge clk);
    endtask

    task automatic frame(input real code_value, input bit full_value = 1'b0, input bit force_value = 1'b0);
        frame_changing(code_value, full_value, force_value, -1, full_value, force_value);
    endtask

    task automatic frame_quiet(input real code_value, input int drop_cycle, input int raise_cycle);
        frame_changing(code_value, 1'b0, 1'b0, -1, 1'b0, 1'b0, drop_cycle, raise_cycle);
    endtask

    // icarus misreads $isunknown on a concatenation, so copy the outputs to a vector first
    task automatic reset_check();
        logic [27:0] outputs;
        repeat (2)
            @(posedge clk);
        #1;
        check(trk === 1'b1 && hold === 1'b0 && cmp_clk === 1'b0 && eoc === 1'b0,
              "trk, hold, cmp_clk or eoc wrong in reset");
        check(win === 1'b0 && ovr === 1'b0 && narrow === 1'b0, "win, ovr or narrow high in reset");
        outputs = {code, trk, hold, cmp_clk, dout, eoc, win, ovr, narrow, cmp_out};
        check(!$isunknown(outputs), $sformatf("unknown output in reset: %b", outputs));
        @(negedge clk);
        #1;
        check(trk === 1'b1 && cmp_clk === 1'b0, "trk or cmp_clk wrong in the low half in reset");
        note_unknown();
    endtask

    task automatic apply_reset();
        released = 1'b0;
        rst_n = 1'b0;
        decided = 1'b0;
        in_frame = 1'b0;
        have_previous = 1'b0;
        last_ovr = 1'b0;
        earlier_ovr = 1'b0;
        history = 0;
        mode = FULL_CONVERSION;
        reset_check();
        @(negedge clk);
        rst_n = 1'b1;
        edges = 0;
        cycle = 11;
        cmp_out_last = cmp_out;
        dout_last = dout;
        win_last = win;
        ovr_last = ovr;
        narrow_last = narrow;
        released = 1'b1;
    endtask

    task automatic set_force_pattern(input int center);
        int offsets [2:11];
        offsets = '{-3, 2, 0, 1, -1, 4, -8, 3, -2, 16};
        for (int k = 2; k <= 11; k++)
            forced_code[k] = clamped(center + offsets[k], 0, 1023);
    endtask

    int dc_codes [6] = '{5, 301, 722, 1018, 0, 1023};
    int seed = 7;
    real walk;
    real level;

    initial begin
        for (int k = 0; k < 12; k++) begin
            forced_code[k] = 0;
            frame_code[k] = 0;
            frame_decision[k] = 1'b0;
            quiet_rose_in[k] = 1'b0;
            quiet_fell_in[k] = 1'b0;
        end
        set_input(512.5);

        apply_reset();

        // dc, each converted full then windowed
        for (int i = 0; i < 6; i++) begin
            frame(dc_codes[i] + 0.5);
            frame(dc_codes[i] + 0.5);
        end
        frame(-40.0);
        frame(-40.0);
        frame(1100.0);
        frame(1100.0);

        // window clamped at base 0 and 960, inputs at and beyond its edges
        frame(10.5, 1'b1);
        frame(10.5);
        frame(0.5);
        frame(3.5);
        frame(63.5);
        frame(20.5);
        frame(70.2);
        frame(31.5);
        frame(-5.0);
        frame(32.5);
        frame(95.5);
        frame(33.5);
        frame(0.5);
        frame(992.5);
        frame(1023.5);
        frame(1000.5);
        frame(959.5);
        frame(1023.5);
        frame(1100.0);
        frame(991.5);
        frame(1023.5);

        // sine near the window limit, about 30 codes a sample at most
        for (int n = 0; n < 120; n++)
            frame(512.0 + 490.0 * $sin(2.0 * 3.14159265358979 * n * 0.0097));

        // step beyond the window and back
        frame(200.3);
        frame(200.3);
        frame(200.3);
        frame(700.6);
        frame(700.6);
        frame(200.3);
        frame(200.3);
        frame(200.3);

        // full forces full conversions, the first after it falls is full
        repeat (4)
            frame(433.2, 1'b1);
        frame(433.2);
        frame(433.2);
        frame(433.2);

        // full and dacforce changing inside a frame count only at its first edge
        frame_changing(250.4, 1'b0, 1'b0, 3, 1'b1, 1'b0);
        frame_changing(250.4, 1'b1, 1'b0, 8, 1'b0, 1'b0);
        frame(251.6);
        frame(251.6);
        frame_changing(252.7, 1'b0, 1'b0, 6, 1'b0, 1'b1);
        frame_changing(252.7, 1'b0, 1'b1, 9, 1'b0, 1'b0);
        frame(253.3);
        frame(253.3);
        frame_changing(254.1, 1'b0, 1'b0, 7, 1'b1, 1'b0);
        frame_changing(254.1, 1'b1, 1'b0, 4, 1'b0, 1'b0);
        frame(256.8);
        frame(256.8);
        set_force_pattern(258);
        frame_changing(258.5, 1'b0, 1'b0, 10, 1'b0, 1'b1);
        frame_changing(258.5, 1'b0, 1'b1, 11, 1'b0, 1'b1);
        frame_changing(258.5, 1'b0, 1'b1, 2, 1'b0, 1'b0);
        frame(259.9);
        frame(259.9);
        frame(259.9);

        // dacforce: decisions alternate, so a late cmp_out reads inverted
        set_force_pattern(300);
        repeat (3)
            frame(300.5, 1'b0, 1'b1);
        frame(300.5);
        frame(300.5);
        set_force_pattern(768);
        repeat (2)
            frame(768.4, 1'b0, 1'b1);
        frame(768.4);
        frame(768.4);

        // reset in the middle of a full, a windowed and a forced frame
        full = 1'b0;
        dacforce = 1'b0;
        repeat (5)
            @(posedge clk);
        #100;
        apply_reset();
        frame(640.5);
        frame(640.5);
        frame(641.5);
        repeat (8)
            @(posedge clk);
        #300;
        apply_reset();
        frame(120.5);
        frame(120.5);
        set_force_pattern(120);
        frame(120.5, 1'b0, 1'b1);
        dacforce = 1'b1;
        repeat (6)
            @(posedge clk);
        #37;
        apply_reset();
        dacforce = 1'b0;
        frame(860.5);
        frame(860.5);

        // slow ramp over the whole range and beyond, about 0.7 codes a sample
        for (int n = 0; n < 1560; n++)
            frame(-20.0 + 0.7 * n);

        // quiet: the first narrow conversion is the fourth after reset
        quiet = 1'b1;
        repeat (5)
            @(posedge clk);
        #100;
        apply_reset();
        repeat (6)
            frame(480.3);

        // results 3 LSB apart go narrow, 4 LSB apart stay 6-bit, in both directions
        frame(484.3);
        frame(484.3);
        frame(484.3);
        frame(484.3);
        frame(481.6);
        frame(481.6);
        frame(477.2);
        frame(477.2);
        frame(477.2);
        frame(477.2);
        frame(474.5);
        frame(474.5);
        frame(474.5);

        // A window result at its edge sets OVR even with the input inside, and keeps the next
        // windowed conversion 6-bit although the full one after it is close.
        repeat (4)
            frame(500.5);
        frame(507.5);
        frame(507.5);
        frame(507.5);
        frame(507.5);
        frame(507.5);
        frame(499.5);
        frame(499.5);
        frame(499.5);
        frame(499.5);
        frame(499.5);
        repeat (7)
            frame(531.5);
        frame(431.5);
        repeat (5)
            frame(462.5);
        frame(562.5);
        repeat (5)
            frame(530.5);

        // steps beyond the narrow window on both sides and back
        repeat (4)
            frame(600.4);
        frame(600.4);
        frame(630.4);
        frame(600.4);
        frame(600.4);
        frame(600.4);
        frame(570.4);
        frame(600.4);
        frame(600.4);
        frame(600.4);
        frame(608.2);
        frame(600.4);
        frame(600.4);
        frame(600.4);
        frame(592.7);
        frame(600.4);

        // and beyond the 6-bit window after a clear
        frame(600.4);
        frame_quiet(600.4, 3, 5);
        frame(700.8);
        frame(600.4);
        frame(600.4);
        frame(520.1);
        frame(600.4);

        // narrow base clamped at 0 and 1008, inputs at and beyond the window's edges
        for (int i = 0; i < 14; i++)
            repeat (4)
                frame(i - 1.5);
        repeat (4)
            frame(-30.0);
        for (int i = 1008; i < 1026; i++)
            repeat (4)
                frame(i + 0.5);
        repeat (4)
            frame(1060.0);

        // QUIET low for one edge, for one frame, and high for one edge, moved through every cycle
        for (int k = 0; k < 12; k++) begin
            level = 150.3 + 61.0 * k;
            for (int phase = 0; phase < 2; phase++) begin
                quiet = 1'b1;
                repeat (4 + phase)
                    frame(level);
                if (k < 11)
                    frame_quiet(level, k, k + 1);
                else begin
                    frame_quiet(level, 11, -1);
                    frame_quiet(level, -1, 0);
                end
                repeat (3)
                    frame(level);
                frame_quiet(level, k, -1);
                frame_quiet(level + 1.0, -1, k);
                repeat (4)
                    frame(level + 1.0);
                frame_quiet(level + 1.0, k, -1);
                repeat (2)
                    frame(level + 1.0);
                if (k < 11)
                    frame_quiet(level, (k + 1) % 12, k);
                else begin
                    frame_quiet(level, -1, 11);
                    frame_quiet(level, 0, -1);
                end
                repeat (3)
                    frame(level);
            end
        end

        // QUIET with FULL: results under FULL count, and the first frame after it falls is full
        quiet = 1'b1;
        repeat (4)
            frame(333.3, 1'b1);
        repeat (3)
            frame(333.3);
        frame(334.6, 1'b1);
        frame(334.6);
        frame(334.6);
        frame(334.6);
        frame_changing(335.2, 1'b0, 1'b0, 9, 1'b1, 1'b0);
        frame_changing(335.2, 1'b1, 1'b0, 5, 1'b0, 1'b0);
        frame(335.2);
        frame(335.2);
        frame(335.2);

        // QUIET with DACFORCE: a forced frame clears the history
        set_force_pattern(333);
        repeat (4)
            frame(333.3);
        frame(333.3, 1'b0, 1'b1);
        repeat (5)
            frame(333.3);
        frame(333.3, 1'b0, 1'b1);
        frame(333.3, 1'b0, 1'b1);
        frame_changing(333.3, 1'b0, 1'b0, 4, 1'b0, 1'b1);
        frame_changing(333.3, 1'b0, 1'b1, 7, 1'b0, 1'b0);
        repeat (5)
            frame(333.3);

        // reset in the middle of a narrow frame
        frame(333.3);
        repeat (7)
            @(posedge clk);
        #250;
        apply_reset();
        repeat (5)
            frame(333.3);

        // slow ramp with QUIET high, 0.9 codes a sample, then a slow sine
        for (int n = 0; n < 1220; n++)
            frame(-30.0 + 0.9 * n);
        for (int n = 0; n < 400; n++)
            frame(512.0 + 480.0 * $sin(2.0 * 3.14159265358979 * n * 0.0025));

        // random walk with occasional full, forced frames and jumps
        quiet = 1'b0;
        walk = 512.0;
        for (int n = 0; n < 1000; n++) begin
            int choice;
            choice = $unsigned($random(seed)) % 64;
            if (choice == 0)
                walk = $itor($unsigned($random(seed)) % 1100) - 40.0;
            else
                walk = walk + $itor($unsigned($random(seed)) % 8001) / 100.0 - 40.0;
            if (walk < -60.0)
                walk = -60.0;
            if (walk > 1090.0)
                walk = 1090.0;
            if (choice == 1 || choice == 2) begin
                for (int k = 2; k <= 11; k++)
                    forced_code[k] = $unsigned($random(seed)) % 1024;
                frame(walk, 1'b0, 1'b1);
            end else
                frame(walk, choice >= 60);
        end

        // slower random walk with QUIET moving at random cycles
        quiet = 1'b1;
        for (int n = 0; n < 1000; n++) begin
            int choice;
            int drop_cycle;
            int raise_cycle;
            choice = $unsigned($random(seed)) % 64;
            if (choice == 0)
                walk = $itor($unsigned($random(seed)) % 1100) - 40.0;
            else
                walk = walk + $itor($unsigned($random(seed)) % 1201) / 100.0 - 6.0;
            if (walk < -60.0)
                walk = -60.0;
            if (walk > 1090.0)
                walk = 1090.0;
            drop_cycle = -1;
            raise_cycle = -1;
            if (choice >= 40 && choice < 48)
                drop_cycle = $unsigned($random(seed)) % 12;
            else if ((choice >= 48 && choice < 56) || !quiet)
                raise_cycle = $unsigned($random(seed)) % 12;
            if (choice == 1) begin
                for (int k = 2; k <= 11; k++)
                    forced_code[k] = $unsigned($random(seed)) % 1024;
                frame_changing(walk, 1'b0, 1'b1, -1, 1'b0, 1'b1, drop_cycle, raise_cycle);
            end else
                frame_changing(walk, choice >= 62, 1'b0, -1, choice >= 62, 1'b0, drop_cycle, raise_cycle);
        end

        @(posedge clk);
        #2;
        released = 1'b0;

        for (int i = 0; i < 28; i++)
            check(!unknown_mask[i], $sformatf("output bit %0d unknown", i));
        check(alternating_frames >= 5, $sformatf("%0d forced frames with alternating decisions, 5 expected",
                                                 alternating_frames));

        // every case of the quiet mode met
        for (int m = FULL_CONVERSION; m <= NARROW_CONVERSION; m++)
            check(results_of_mode[m] > 0, $sformatf("no result of mode %s", mode_t'(m)));
        for (int m = WINDOWED_CONVERSION; m <= NARROW_CONVERSION; m++) begin
            check(ovr_low[m] > 0 && ovr_high[m] > 0,
                  $sformatf("OVR on one side only in mode %s: %0d low, %0d high", mode_t'(m), ovr_low[m], ovr_high[m]));
            check(clamped_low[m] > 0 && clamped_high[m] > 0,
                  $sformatf("base clamped on one side only in mode %s: %0d low, %0d high",
                            mode_t'(m), clamped_low[m], clamped_high[m]));
        end
        check(refused_for_difference > 0 && refused_for_ovr > 0 && refused_for_history > 0,
              $sformatf("narrow refused %0d times for the difference, %0d for OVR, %0d for the history",
                        refused_for_difference, refused_for_ovr, refused_for_history));
        for (int k = 0; k < 12; k++)
            check(quiet_rose_in[k] && quiet_fell_in[k], $sformatf("QUIET not raised and dropped in cycle %0d", k));
        check(quiet_full_frames > 0 && quiet_forced_frames > 0,
              $sformatf("%0d frames with QUIET and FULL, %0d with QUIET and DACFORCE",
                        quiet_full_frames, quiet_forced_frames));

        $display("results full %0d, 6-bit %0d, narrow %0d; OVR low and high 6-bit %0d %0d, narrow %0d %0d",
                 results_of_mode[FULL_CONVERSION], results_of_mode[WINDOWED_CONVERSION],
                 results_of_mode[NARROW_CONVERSION], ovr_low[WINDOWED_CONVERSION], ovr_high[WINDOWED_CONVERSION],
                 ovr_low[NARROW_CONVERSION], ovr_high[NARROW_CONVERSION]);
        $display("bases clamped low and high 6-bit %0d %0d, narrow %0d %0d",
                 clamped_low[WINDOWED_CONVERSION], clamped_high[WINDOWED_CONVERSION],
                 clamped_low[NARROW_CONVERSION], clamped_high[NARROW_CONVERSION]);
        $display("narrow refused %0d times for the difference, %0d for OVR, %0d for the history",
                 refused_for_difference, refused_for_ovr, refused_for_history);
        $display("frames with QUIET and FULL %0d, with QUIET and DACFORCE %0d", quiet_full_frames, quiet_forced_frames);
        $display("forced frames with alternating decisions %0d, forced bit cycles with cmp_out wrong %0d",
                 alternating_frames, forced_failures);
        $display("compared = %0d", compared);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
