`timescale 1ns/1ps

module tb_model;

    localparam real half_period = 400.641;
    localparam real pi = 3.14159265358979;
    localparam int  settling_conversions = 4;
    localparam int  record_count = 5;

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
    real        vin = 0.0;

    ashkip_ctrl control (.*);
    ashkip_model core (.vin(vin), .trk(trk), .hold(hold), .cmp_clk(cmp_clk), .code(code), .cmp(cmp));

    always #(half_period) clk = ~clk;

    // records, in the order that they run
    // The specification's sine runs with QUIET low and then high, and a slow small sine with QUIET
    // high and then low. Record 1 is the ramp.
    string record_files [record_count] = '{"sine_codes.txt", "ramp_codes.txt", "quiet_sine_codes.txt",
                                           "slow_quiet_codes.txt", "slow_codes.txt"};
    bit    record_quiet [record_count] = '{1'b0, 1'b0, 1'b1, 1'b1, 1'b0};
    int    record_conversions [record_count];
    real   record_frequency [record_count];
    real   record_amplitude [record_count];
    int    records = record_count;

    int  sine_conversions = 8192;
    int  sine_cycles = 81;
    real sine_level_db = -0.5;
    int  slow_conversions = 6242;
    int  slow_cycles = 3;
    real slow_level_db = -20.0;
    int  ramp_conversions_per_code = 16;
    real full_scale;
    real lsb;
    real ramp_start;
    real ramp_slope;
    real origin = 0.0;
    int  record = 0;

    function automatic real input_at(input realtime now);
        real elapsed;
        elapsed = (now - origin) * 1e-9;
        if (record == 1)
            return ramp_start + ramp_slope * elapsed;
        return record_amplitude[record] * $sin(2.0 * pi * record_frequency[record] * elapsed + 0.3);
    endfunction

    // input, exact at every clock edge and stepped while tracking
    always @(clk)
        vin = input_at($realtime);

    always @(posedge trk)
        while (trk === 1'b1) begin
            #20;
            vin = input_at($realtime);
        end

    // codes, with the flags and the comparator decisions of each conversion
    int file;
    int written = 0;
    int skipped = 0;
    int counted = 0;
    int decisions;
    bit done = 1'b0;

    task automatic open_record();
        file = $fopen(record_files[record], "w");
        if (file == 0)
            $fatal(1, "tb_model: cannot write %s", record_files[record]);
        quiet = record_quiet[record];
        origin = $realtime;
        written = 0;
        skipped = 0;
    endtask

    always @(negedge clk)
        if (eoc === 1'b1 && !done) begin
            if ($isunknown(dout) || $isunknown(win) || $isunknown(ovr) || $isunknown(narrow))
                $fatal(1, "tb_model: unknown result at %0.1f ns", $realtime);
            decisions = core.decisions - counted;
            counted = core.decisions;
            if (skipped < settling_conversions)
                skipped++;
            else begin
                $fdisplay(file, "%0d %0d %0d %0d %0d", dout, win, ovr, narrow, decisions);
                written++;
                if (written == record_conversions[record]) begin
                    $fclose(file);
                    record++;
                    if (record == records)
                        done = 1'b1;
                    else
                        open_record();
                end
            end
        end

    initial begin
        real frame;

        if ($value$plusargs("sine_conversions=%d", sine_conversions)) ;
        if ($value$plusargs("sine_cycles=%d", sine_cycles)) ;
        if ($value$plusargs("slow_conversions=%d", slow_conversions)) ;
        if ($value$plusargs("slow_cycles=%d", slow_cycles)) ;
        if ($value$plusargs("ramp_per_code=%d", ramp_conversions_per_code)) ;
        if ($value$plusargs("records=%d", records)) ;
        if (records < 1 || records > record_count)
            $fatal(1, "tb_model: records = %0d, 1 to %0d allowed", records, record_count);

        // full scale from the model's reference, read once its parameters are in
        repeat (3)
            @(posedge clk);
        full_scale = core.reference_v;
        lsb = full_scale / 512.0;

        // coherent sines, the conversion rate taken from the clock
        frame = 24.0 * half_period * 1e-9;
        for (int index = 0; index < record_count; index++) begin
            record_conversions[index] = index < 3 ? sine_conversions : slow_conversions;
            record_frequency[index] = index < 3 ? sine_cycles / (sine_conversions * frame)
                                                : slow_cycles / (slow_conversions * frame);
            record_amplitude[index] = full_scale * 10.0 ** ((index < 3 ? sine_level_db : slow_level_db) / 20.0);
        end

        // ramp from 2 LSB below the first code to 2 LSB above the last, the first sample half a step in
        // The first recorded sample comes the settling conversions and one cycle after the record opens.
        record_conversions[1] = (1024 + 4) * ramp_conversions_per_code;
        ramp_slope = lsb / (ramp_conversions_per_code * frame);
        ramp_start = -full_scale - 2.0 * lsb
                     + (0.5 - settling_conversions - 1.0 / 12.0) * lsb / ramp_conversions_per_code;

        @(negedge clk);
        rst_n = 1'b1;

        // Every record opens in the low half of a frame's cycle 0, so that each sine is sampled at
        // the same instants of its own time and the QUIET-high record repeats the QUIET-low one.
        @(posedge clk);
        @(negedge clk);
        open_record();

        wait (done);
        $display("sine_frequency_hz = %0.4f", record_frequency[0]);
        $display("slow_frequency_hz = %0.4f", record_frequency[3]);
        $display("sine_conversions = %0d", sine_conversions);
        $display("ramp_conversions = %0d", record_conversions[1]);
        $display("decisions = %0d", core.decisions);
        $display("late_decisions = %0d", core.late_decisions);
        $display("tb_model: records complete");
        $finish;
    end

endmodule
