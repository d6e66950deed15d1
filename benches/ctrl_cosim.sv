// Controller with packed ports for d_cosim
// Ten-nanosecond ticks let ngspice step back by less than a tick after a
// rejected time point, which the Icarus shim tolerates.
`timescale 10ns / 10ns

module ctrl_cosim (
    input  logic [5:0]  pins,
    output logic [14:0] outs
);

    // Unpack pins: clk, rst_n, vddl_ok, sclk, cs_n, mosi (first node is bit 5)
    funistim_ctrl ctrl (
        .clk     (pins[5]),
        .rst_n   (pins[4]),
        .vddl_ok (pins[3]),
        .sclk    (pins[2]),
        .cs_n    (pins[1]),
        .mosi    (pins[0]),
        .code    (outs[14:5]),
        .dac_rst (outs[4]),
        .en      (outs[3]),
        .dir     (outs[2]),
        .armed   (outs[1]),
        .short   (outs[0])
    );

endmodule
