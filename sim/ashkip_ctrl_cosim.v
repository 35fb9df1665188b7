`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, highest bit first in the instance
module ashkip_ctrl_cosim (
    input  wire [14:0] pins_in,
    output wire [25:0] pins_out
);

    ashkip_ctrl control (
        .clk      (pins_in[14]),
        .rst_n    (pins_in[13]),
        .full     (pins_in[12]),
        .dacforce (pins_in[11]),
        .dac_code (pins_in[10:1]),
        .cmp      (pins_in[0]),
        .code     (pins_out[25:16]),
        .trk      (pins_out[15]),
        .hold     (pins_out[14]),
        .cmp_clk  (pins_out[13]),
        .dout     (pins_out[12:3]),
        .eoc      (pins_out[2]),
        .win      (pins_out[1]),
        .cmp_out  (pins_out[0])
    );

endmodule
