// Sequencer testbench
`timescale 1ns / 1ps

module sequencer_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       vddl_ok = 1'b1;
    logic       sclk = 1'b0;
    logic       cs_n = 1'b1;
    logic       mosi = 1'b0;
    logic [9:0] code;
    logic       dac_rst, en, dir, armed;
    int         failures = 0;
    int         checks = 0;

    funistim_ctrl dut (.*);

    always #25 clk = ~clk;

    // Send a frame of any length in SPI mode 0 at CLK/4
    task automatic send(input logic [15:0] word, input int bits = 16);
        cs_n = 1'b0;
        #100;
        for (int index = 0; index < bits; index++) begin
            mosi = (index < 16) ? word[15 - index] : word[0];
            #100 sclk = 1'b1;
            #100 sclk = 1'b0;
        end
        #100 cs_n = 1'b1;
        #200;
    endtask

    function automatic logic [15:0] frame(input logic enable, input logic direction, input logic [9:0] value);
        return {enable, direction, 4'b0000, value};
    endfunction

    task automatic check(input logic condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s (en=%b dir=%b code=%0d dac_rst=%b armed=%b)",
                     $time, what, en, dir, code, dac_rst, armed);
        end
    endtask

    // Count the cycles until EN rises, up to a limit
    task automatic cycles_until_enable(output int count, input int limit);
        count = 0;
        while (!en && count < limit) begin
            @(posedge clk);
            count++;
        end
    endtask

    int waited;
    realtime opened, loaded, released;

    // Note when the bridge opens and when the last frame ended
    always @(negedge en) opened = $realtime;
    always @(posedge cs_n) loaded = $realtime;

    initial begin
        // Release the reset; ARMED waits for the guard interval
        #500 rst_n = 1'b1;
        released = $realtime;
        repeat (5) @(posedge clk);
        check(!armed && !en && dac_rst && code == 0, "idle and not armed after reset");

        // Send a frame before ARMED rises; it must wait for ARMED
        send(frame(1, 1, 10'd1023));
        check(!en, "frame before ARMED held back");
        wait (armed);
        check($realtime - released >= 8000.0, $sformatf("ARMED %0.0f ns after reset release", $realtime - released));
        repeat (10) @(posedge clk);
        check(en && dir && !dac_rst && code == 1023, "positive full scale loaded once armed");

        // Reverse, which waits out the guard interval
        send(frame(1, 0, 10'd1023));
        check(!en, "bridge open after a reversing load");
        cycles_until_enable(waited, 400);
        check(waited >= 150 && waited <= 170, $sformatf("reversal guard of %0d cycles", waited));
        repeat (10) @(posedge clk);
        check(en && !dir && code == 1023, "negative full scale loaded");

        // Ignore frames of 15 and 17 bits
        send(frame(1, 1, 10'd100), 15);
        repeat (10) @(posedge clk);
        check(en && !dir && code == 1023, "15-bit frame ignored");
        send(frame(1, 1, 10'd100), 17);
        repeat (10) @(posedge clk);
        check(en && !dir && code == 1023, "17-bit frame ignored");

        // Stop, then a frame of the opposite direction must wait for the guard
        send(frame(0, 0, 10'd0));
        check(!en && dac_rst && code == 0, "EN = 0 frame stops the phase");
        send(frame(1, 1, 10'd200));
        check(!en, "opposite pair held open after EN = 0");
        cycles_until_enable(waited, 400);
        check(en && $realtime - opened >= 8000.0, $sformatf("guard after EN = 0 of %0.0f ns", $realtime - opened));

        // Hold the bridge open at code 0, and close it again for the next code
        send(frame(1, 1, 10'd0));
        repeat (20) @(posedge clk);
        check(!en && dir && !dac_rst && code == 0, "code 0 leaves the bridge open");
        send(frame(1, 1, 10'd300));
        repeat (10) @(posedge clk);
        check(en && dir && !dac_rst && code == 300, "next code closes the bridge");

        // Time out a phase within 1 ms of its load, leaving 200 ns for the bridge path
        send(frame(1, 1, 10'd1023));
        wait (!en);
        check($realtime - loaded <= 999800.0 && $realtime - loaded >= 999000.0,
              $sformatf("phase timed out %0.0f ns after its load", $realtime - loaded));
        send(frame(1, 0, 10'd1023));
        check(!en, "reversal after the timeout waits for the guard");
        cycles_until_enable(waited, 400);
        check($realtime - opened >= 8000.0, $sformatf("guard after the timeout of %0.0f ns", $realtime - opened));

        // Drop VDDL in a phase: the logic resets and no phase resumes
        repeat (400) @(posedge clk);
        check(en && !dir, "phase running before the dropout");
        vddl_ok = 1'b0;
        #10000;
        check(!en && !armed && dac_rst && code == 0, "reset while VDDL is absent");
        vddl_ok = 1'b1;
        repeat (100) @(posedge clk);
        check(!en && !armed && dac_rst, "not armed during the guard after the dropout");
        repeat (300) @(posedge clk);
        check(!en && armed && dac_rst, "no phase after the dropout without a frame");

        // Pulse RST_N for 1 us in a phase: ARMED waits for the guard again
        send(frame(1, 1, 10'd1023));
        repeat (10) @(posedge clk);
        check(en && dir && armed, "phase running before the reset pulse");
        rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        released = $realtime;
        check(!en && !armed && dac_rst && code == 0, "reset pulse opens the bridge");
        wait (armed);
        check($realtime - released >= 8000.0, $sformatf("ARMED %0.0f ns after the reset pulse", $realtime - released));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
