`timescale 1ns/1ps

module tb_ashkip_ctrl;

    localparam real half_period = 400.641;

    typedef enum int {FULL_CONVERSION, WINDOWED_CONVERSION, FORCED_CONVERSION} mode_t;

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

    // results
    int passed = 0;
    int failed = 0;
    int compared = 0;
    int alternating_frames = 0;
    int forced_failures = 0;
    logic [25:0] unknown_mask = '0;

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

    function automatic int window_base(input int previous);
        int base;
        base = previous - 32;
        if (base < 0)
            base = 0;
        if (base > 960)
            base = 960;
        return base;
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
    bit    have_previous = 1'b0;
    int    last_result = 0;
    int    base = 0;
    int    target = 0;
    int    expected = 0;
    real   reference_input = 0.0;
    int    cmp_pulses = 0;
    int    trk_rises = 0;
    bit    decided = 1'b0;
    bit    decision = 1'b0;
    logic  cmp_at_edge = 1'b0;
    logic  cmp_out_last = 1'b0;
    logic [9:0] dout_last = 10'd0;
    int    forced_code [0:11];
    int    frame_code [0:11];
    bit    frame_decision [0:11];

    always @(posedge cmp_clk)
        cmp_pulses++;

    always @(posedge trk)
        trk_rises++;

    // the register clock is internal, so it is probed in the design
    int register_edges = 0;

    always @(posedge dut.sar_clock)
        register_edges++;

    function automatic bit evaluating(input mode_t frame_mode, input int frame_cycle);
        if (frame_cycle < 2)
            return 1'b0;
        if (frame_mode == WINDOWED_CONVERSION)
            return frame_cycle >= 6;
        return 1'b1;
    endfunction

    task automatic note_unknown();
        logic [25:0] outputs;
        outputs = {code, trk, hold, cmp_clk, dout, eoc, win, cmp_out};
        for (int i = 0; i < 26; i++)
            if ($isunknown(outputs[i]))
                unknown_mask[i] = 1'b1;
    endtask

    task automatic close_frame();
        int pulses;
        bit alternating;
        pulses = mode == WINDOWED_CONVERSION ? 6 : 10;
        check(cmp_pulses == pulses, $sformatf("%0d cmp_clk pulses in a frame of mode %s, %0d expected",
                                              cmp_pulses, mode.name(), pulses));
        check(trk_rises == 1, $sformatf("trk rose %0d times in a frame", trk_rises));
        pulses = mode == WINDOWED_CONVERSION ? 8 : 12;
        check(register_edges == pulses, $sformatf("%0d register clock edges in a frame of mode %s, %0d expected",
                                                  register_edges, mode.name(), pulses));
        if (mode == FORCED_CONVERSION) begin
            check(eoc === 1'b0, "eoc after a forced frame");
            check(dout === dout_last, "dout changed after a forced frame");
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
            check(win === (mode == WINDOWED_CONVERSION), "win does not match the conversion");
            have_previous = 1'b1;
            last_result = expected;
        end
        dout_last = dout;
    endtask

    task automatic open_frame();
        mode_t previous_mode;
        bit previous_full;
        previous_mode = mode;
        previous_full = frame_full_pin;
        if (force_at_edge)
            mode = FORCED_CONVERSION;
        else if (in_frame && have_previous && previous_mode == FULL_CONVERSION && !previous_full && !full_at_edge)
            mode = WINDOWED_CONVERSION;
        else
            mode = FULL_CONVERSION;
        frame_full_pin = full_at_edge;
        for (int k = 0; k < 12; k++)
            frame_code[k] = forced_code[k];
        base = window_base(last_result);
        cmp_pulses = 0;
        trk_rises = 0;
        register_edges = 0;
        in_frame = 1'b1;
    endtask

    // checks just after each rising edge
    always @(posedge clk)
        if (released) begin
            edges++;
            cycle = (edges - 1) % 12;
            full_at_edge = full;
            force_at_edge = dacforce;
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
            if (cycle == 0) begin
                if (in_frame)
                    close_frame();
                else
                    check(eoc === 1'b0, "eoc at the first frame after reset");
                open_frame();
            end else
                check(eoc === 1'b0, $sformatf("eoc in cycle %0d", cycle));
            check(trk === (cycle <= 1), $sformatf("trk %b in the high half of cycle %0d", trk, cycle));
            check(hold === (cycle >= 2), $sformatf("hold %b in cycle %0d", hold, cycle));
            check(cmp_clk === 1'b0, $sformatf("cmp_clk high in the high half of cycle %0d", cycle));
            if (mode == WINDOWED_CONVERSION && cycle >= 2 && cycle <= 6)
                check(code === 10'(base + 32), $sformatf("code %0d in standby cycle %0d, %0d expected",
                                                        code, cycle, base + 32));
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
                if (mode == WINDOWED_CONVERSION) begin
                    if (target < base)
                        target = base;
                    if (target > base + 63)
                        target = base + 63;
                end
                expected = target;
            end
            if (cycle >= 2 && evaluating(mode, cycle)) begin
                int trial_code;
                case (mode)
                    FULL_CONVERSION:     trial_code = trial(target, 11 - cycle);
                    WINDOWED_CONVERSION: trial_code = base + trial(target - base, 11 - cycle);
                    default:             trial_code = frame_code[cycle];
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

    // FULL and DACFORCE take new values in the given cycle, 200 ns after its rising edge
    task automatic frame_changing(input real code_value, input bit full_value, input bit force_value,
                                  input int change_cycle, input bit full_later, input bit force_later);
        full = full_value;
        dacforce = force_value;
        @(posedge clk);
        #10;
        set_input(code_value);
        for (int k = 1; k <= 11; k++) begin
            @(posedge clk);
            if (k == change_cycle) begin
                #200;
                full = full_later;
                dacforce = force_later;
            end
        end
        @(negedge clk);
    endtask

    task automatic frame(input real code_value, input bit full_value = 1'b0, input bit force_value = 1'b0);
        frame_changing(code_value, full_value, force_value, 0, full_value, force_value);
    endtask

    // icarus misreads $isunknown on a concatenation, so copy the outputs to a vector first
    task automatic reset_check();
        logic [25:0] outputs;
        repeat (2)
            @(posedge clk);
        #1;
        check(trk === 1'b1 && hold === 1'b0 && cmp_clk === 1'b0 && eoc === 1'b0,
              "trk, hold, cmp_clk or eoc wrong in reset");
        outputs = {code, trk, hold, cmp_clk, dout, eoc, win, cmp_out};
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
        mode = FULL_CONVERSION;
        reset_check();
        @(negedge clk);
        rst_n = 1'b1;
        edges = 0;
        cycle = 11;
        cmp_out_last = cmp_out;
        dout_last = dout;
        released = 1'b1;
    endtask

    task automatic set_force_pattern(input int center);
        int offsets [2:11];
        offsets = '{-3, 2, 0, 1, -1, 4, -8, 3, -2, 16};
        for (int k = 2; k <= 11; k++) begin
            int value;
            value = center + offsets[k];
            forced_code[k] = value < 0 ? 0 : value > 1023 ? 1023 : value;
        end
    endtask

    int dc_codes [6] = '{5, 301, 722, 1018, 0, 1023};
    int seed = 7;
    real walk;

    initial begin
        for (int k = 0; k < 12; k++) begin
            forced_code[k] = 0;
            frame_code[k] = 0;
            frame_decision[k] = 1'b0;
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

        // random walk with occasional full, forced frames and jumps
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

        @(posedge clk);
        #2;
        released = 1'b0;

        for (int i = 0; i < 26; i++)
            check(!unknown_mask[i], $sformatf("output bit %0d unknown", i));
        check(alternating_frames >= 5, $sformatf("%0d forced frames with alternating decisions, 5 expected",
                                                 alternating_frames));

        $display("forced frames with alternating decisions %0d, forced bit cycles with cmp_out wrong %0d",
                 alternating_frames, forced_failures);
        $display("compared = %0d", compared);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
