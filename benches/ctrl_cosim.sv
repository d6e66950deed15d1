// Controller with packed ports for d_cosim
`timescale 1ns / 1ps

module ctrl_cosim #(
    parameter real CLK_HALF_NS = 25.0
) (
    input  logic [4:0]  pins,
    output logic [13:0] outs
);

    // Generate the 20 MHz clock here, because a clock edge on an analog pin
    // costs the whole driver about 75 solver steps per cycle.
    logic clk = 1'b0;
    always #(CLK_HALF_NS) clk = ~clk;

    // Unpack pins: rst_n, vddl_ok, sclk, cs_n, mosi (first node is bit 4)
    funistim_ctrl ctrl (
        .clk     (clk),
        .rst_n   (pins[4]),
        .vddl_ok (pins[3]),
        .sclk    (pins[2]),
        .cs_n    (pins[1]),
        .mosi    (pins[0]),
        .code    (outs[13:4]),
        .dac_rst (outs[3]),
        .en      (outs[2]),
        .dir     (outs[1]),
        .armed   (outs[0])
    );

endmodule
