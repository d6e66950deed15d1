// Controller copies for the reset test

module spi_reset_top #(
    parameter int COPIES = 1
) (
    input  logic [COPIES-1:0]    clk,
    input  logic [COPIES-1:0]    rst_n,
    input  logic [COPIES-1:0]    vddl_ok,
    input  logic [COPIES-1:0]    sclk,
    input  logic [COPIES-1:0]    cs_n,
    input  logic [COPIES-1:0]    mosi,
    output logic [COPIES*10-1:0] code,
    output logic [COPIES-1:0]    dac_rst,
    output logic [COPIES-1:0]    en,
    output logic [COPIES-1:0]    dir,
    output logic [COPIES-1:0]    armed,
    output logic [COPIES-1:0]    short
);

    // Give every copy its own pins, so each starts from unknown flip-flops
    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        funistim_ctrl ctrl (
            .clk     (clk[copy]),
            .rst_n   (rst_n[copy]),
            .vddl_ok (vddl_ok[copy]),
            .sclk    (sclk[copy]),
            .cs_n    (cs_n[copy]),
            .mosi    (mosi[copy]),
            .code    (code[copy*10 +: 10]),
            .dac_rst (dac_rst[copy]),
            .en      (en[copy]),
            .dir     (dir[copy]),
            .armed   (armed[copy]),
            .short   (short[copy])
        );
    end

endmodule
