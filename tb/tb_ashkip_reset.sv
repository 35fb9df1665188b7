`timescale 1ns/1ps

module tb_ashkip_reset;

    localparam real half_period = 400.641;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       full = 1'bx;
    logic       dacforce = 1'bx;
    logic [9:0] dac_code = 'x;
    logic       quiet = 'x;
    logic       cmp = 1'bx;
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

    // comparator latch, unknown until its first decision, then holding it
    localparam real input_lsb = 300.4 - 512.0;

    always @(posedge cmp_clk) begin
        #5;
        cmp = input_lsb >= $itor(code) - 512.0;
    end

    // outputs unknown at any check from the second edge in reset on
    logic [27:0] unknown_mask = '0;
    bit checking = 1'b0;

    task automatic note_unknown();
        logic [27:0] outputs;
        outputs = {code, trk, hold, cmp_clk, dout, eoc, win, ovr, narrow, cmp_out};
        for (int i = 0; i < 28; i++)
            if ($isunknown(outputs[i]))
                unknown_mask[i] = 1'b1;
    endtask

    always @(clk)
        if (checking) begin
            #1;
            note_unknown();
        end

    // the fourth conversion after reset must be a narrow one
    int narrow_results = 0;

    always @(posedge clk)
        if (checking) begin
            #1;
            if (eoc === 1'b1 && narrow === 1'b1)
                narrow_results++;
        end

    // Every input is unknown at power-up. The other inputs become known when reset is asserted,
    // and the clock starts 200 ns later.
    initial begin
        #1000;
        rst_n = 1'b0;
        full = 1'b0;
        dacforce = 1'b0;
        dac_code = 10'd0;
        quiet = 1'b1;
        #200;
        clk = 1'b0;
        fork
            forever #(half_period) clk = ~clk;
        join_none

        repeat (2)
            @(posedge clk);
        checking = 1'b1;
        repeat (4)
            @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        // full, 6-bit windowed, full and narrow conversions and the start of the next
        repeat (54)
            @(posedge clk);
        #2;
        checking = 1'b0;

        for (int i = 0; i < 28; i++)
            if (unknown_mask[i])
                $display("output bit %0d unknown after reset", i);
        $display("unknown_outputs = %0d", $countones(unknown_mask));
        $display("narrow results after reset %0d", narrow_results);
        $display("reset test finished");
        $finish;
    end

endmodule
