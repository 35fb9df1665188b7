`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, highest bit first in the instance
module ashkip_ctrl_cosim (
    input  wire [15:0] pins_in,
    output wire [27:0] pins_out
);

    ashkip_ctrl control (
        .clk      (pins_in[15]),
        .rst_n    (pins_in[14]),
        .full     (pins_in[13]),
        .dacforce (pins_in[12]),
        .dac_code (pins_in[11:2]),
        .quiet    (pins_in[1]),
        .cmp      (pins_in[0]),
        .code     (pins_out[27:18]),
        .trk      (pins_out[17]),
        .hold     (pins_out[16]),
        .cmp_clk  (pins_out[15]),
        .dout     (pins_out[14:5]),
        .eoc      (pins_out[4]),
        .win      (pins_out[3]),
        .ovr      (pins_out[2]),
        .narrow   (pins_out[1]),
        .cmp_out  (pins_out[0])
    );

endmodule
