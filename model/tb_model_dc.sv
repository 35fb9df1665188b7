`timescale 1ns/1ps

module tb_model_dc;

    localparam real half_period = 400.641;
    localparam int  frames_max = 64;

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

    // frames: differential input in volts and FULL, one line a frame
    real inputs [frames_max];
    int  full_levels [frames_max];
    int  frames = 0;

    task automatic read_frames();
        string path;
        int file;
        int count;
        real value;
        int level;
        if (!$value$plusargs("frames=%s", path))
            $fatal(1, "tb_model_dc: no +frames=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "tb_model_dc: cannot read %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %d\n", value, level);
            if (count == 2) begin
                if (frames == frames_max)
                    $fatal(1, "tb_model_dc: more than %0d frames in %s", frames_max, path);
                inputs[frames] = value;
                full_levels[frames] = level;
                frames++;
            end else if (count != -1)
                $fatal(1, "tb_model_dc: unparsable line %0d of %s", frames + 1, path);
        end
        $fclose(file);
        if (frames == 0)
            $fatal(1, "tb_model_dc: no frames in %s", path);
    endtask

    // results
    int file;
    int written = 0;

    always @(negedge clk)
        if (eoc === 1'b1) begin
            if ($isunknown(dout) || $isunknown(win))
                $fatal(1, "tb_model_dc: unknown result at %0.1f ns", $realtime);
            $fdisplay(file, "%0d %0d", dout, win);
            written++;
        end

    initial begin
        read_frames();
        file = $fopen("model_dc_codes.txt", "w");
        if (file == 0)
            $fatal(1, "tb_model_dc: cannot write model_dc_codes.txt");

        // reset released in the low half, so the next rising edge starts frame 0
        vin = inputs[0];
        full = full_levels[0];
        repeat (3)
            @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        // the next frame's input and FULL are set in the low half of cycle 11
        for (int frame = 0; frame < frames; frame++) begin
            repeat (12)
                @(posedge clk);
            @(negedge clk);
            if (frame + 1 < frames) begin
                vin = inputs[frame + 1];
                full = full_levels[frame + 1];
            end
        end

        // the last result is loaded at the edge after the last frame
        @(posedge clk);
        @(negedge clk);
        #1;
        $fclose(file);
        $display("results = %0d", written);
        $display("tb_model_dc: frames complete");
        $finish;
    end

endmodule
