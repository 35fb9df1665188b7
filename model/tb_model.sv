`timescale 1ns/1ps

module tb_model;

    localparam real half_period = 400.641;
    localparam real full_scale = 1.5;
    localparam real lsb = 1.5 / 512.0;
    localparam real pi = 3.14159265358979;
    localparam int  settling_conversions = 4;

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

    // records
    int  sine_conversions = 8192;
    int  sine_cycles = 81;
    real sine_level_db = -0.5;
    int  ramp_conversions_per_code = 16;
    int  ramp_conversions;
    real sine_frequency;
    real sine_amplitude;
    real ramp_start;
    real ramp_slope;
    real origin = 0.0;
    int  record = 0;

    function automatic real input_at(input realtime now);
        real elapsed;
        elapsed = (now - origin) * 1e-9;
        if (record == 0)
            return sine_amplitude * $sin(2.0 * pi * sine_frequency * elapsed + 0.3);
        return ramp_start + ramp_slope * elapsed;
    endfunction

    // input, exact at every clock edge and stepped while tracking
    always @(clk)
        vin = input_at($realtime);

    always @(posedge trk)
        while (trk === 1'b1) begin
            #20;
            vin = input_at($realtime);
        end

    // codes
    int file;
    int written = 0;
    int skipped = 0;
    bit done = 1'b0;

    always @(negedge clk)
        if (eoc === 1'b1 && !done) begin
            if ($isunknown(dout))
                $fatal(1, "tb_model: unknown code at %0.1f ns", $realtime);
            if (skipped < settling_conversions)
                skipped++;
            else begin
                $fdisplay(file, "%0d %0d", dout, win);
                written++;
                if (record == 0 && written == sine_conversions) begin
                    $fclose(file);
                    file = $fopen("ramp_codes.txt", "w");
                    record = 1;
                    origin = $realtime;
                    written = 0;
                    skipped = 0;
                end else if (record == 1 && written == ramp_conversions) begin
                    $fclose(file);
                    done = 1'b1;
                end
            end
        end

    initial begin
        real frame;

        if ($value$plusargs("sine_conversions=%d", sine_conversions)) ;
        if ($value$plusargs("sine_cycles=%d", sine_cycles)) ;
        if ($value$plusargs("ramp_per_code=%d", ramp_conversions_per_code)) ;

        // coherent sine, the conversion rate taken from the clock
        frame = 24.0 * half_period * 1e-9;
        sine_frequency = sine_cycles / (sine_conversions * frame);
        sine_amplitude = full_scale * 10.0 ** (sine_level_db / 20.0);

        // ramp from 2 LSB below the first code to 2 LSB above the last, the first sample half a step in
        ramp_conversions = (1024 + 4) * ramp_conversions_per_code;
        ramp_slope = lsb / (ramp_conversions_per_code * frame);
        ramp_start = -full_scale - 2.0 * lsb + 0.5 * lsb / ramp_conversions_per_code;

        file = $fopen("sine_codes.txt", "w");
        if (file == 0)
            $fatal(1, "tb_model: cannot write sine_codes.txt");

        repeat (3)
            @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        wait (done);
        $display("sine_frequency_hz = %0.4f", sine_frequency);
        $display("sine_conversions = %0d", sine_conversions);
        $display("ramp_conversions = %0d", ramp_conversions);
        $display("decisions = %0d", core.decisions);
        $display("late_decisions = %0d", core.late_decisions);
        $display("tb_model: records complete");
        $finish;
    end

endmodule
