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
    logic       dac_rst, en, dir, armed, short;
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
            $display("FAIL at %0t ns: %s (en=%b dir=%b code=%0d dac_rst=%b armed=%b short=%b)",
                     $time, what, en, dir, code, dac_rst, armed, short);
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
    int short_rises = 0;
    realtime opened, loaded, released, turned;

    // Note when the bridge opens, when the last frame ended and when DIR last moved
    always @(negedge en) opened = $realtime;
    always @(posedge cs_n) loaded = $realtime;
    always @(dir) turned = $realtime;

    // SHORT rises only when armed and idle, a guard after the bridge opened or the reset ended
    always @(posedge short) begin
        short_rises++;
        #1 check(armed && !en, "SHORT rises while armed and idle");
        check($realtime - opened >= 8000.0 && $realtime - released >= 8000.0,
              $sformatf("SHORT %0.0f ns after the bridge opened", $realtime - opened));
    end

    // SHORT falls one cycle after a phase starts, a cycle after DIR took its new level
    always @(negedge short) begin
        #1 if (rst_n && vddl_ok) begin
            check(en || code == 0, "SHORT falls for a phase");
            check($realtime - turned >= 50.0, $sformatf("SHORT falls %0.0f ns after DIR", $realtime - turned));
        end
    end

    // SHORT and EN overlap for the first cycle of a phase alone
    int overlap = 0;
    always @(posedge clk) begin
        overlap = (short && en) ? overlap + 1 : 0;
        if (overlap == 3) check(1'b0, "SHORT and EN high together for two cycles");
    end

    initial begin
        // Release the reset; ARMED waits for the guard interval
        #500 rst_n = 1'b1;
        released = $realtime;
        repeat (5) @(posedge clk);
        check(!armed && !en && !short && dac_rst && code == 0, "idle and not armed after reset");

        // Send a frame before ARMED rises; it must wait for ARMED
        send(frame(1, 1, 10'd1023));
        check(!en, "frame before ARMED held back");
        wait (armed);
        check($realtime - released >= 8000.0, $sformatf("ARMED %0.0f ns after reset release", $realtime - released));
        repeat (10) @(posedge clk);
        check(en && dir && !dac_rst && code == 1023, "positive full scale loaded once armed");

        // Reverse, which waits out the guard interval without a short
        check(short_rises == 0, "no short before the first phase");
        send(frame(1, 0, 10'd1023));
        check(!en, "bridge open after a reversing load");
        cycles_until_enable(waited, 400);
        check(waited >= 150 && waited <= 170, $sformatf("reversal guard of %0d cycles", waited));
        repeat (10) @(posedge clk);
        check(en && !dir && code == 1023, "negative full scale loaded");
        check(short_rises == 0, "no short between the phases of a reversal");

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
        check(!en && !short && dir && !dac_rst && code == 0, "code 0 leaves the bridge open, unshorted");
        send(frame(1, 1, 10'd300));
        repeat (10) @(posedge clk);
        check(en && dir && !dac_rst && code == 300, "next code closes the bridge");

        // Stop, and short the electrode once the guard has run
        send(frame(0, 0, 10'd0));
        check(!en && !short, "no short at the end of a phase");
        wait (short);
        check($realtime - opened <= 8300.0, $sformatf("short %0.0f ns after the phase", $realtime - opened));
        repeat (100) @(posedge clk);
        check(short && !en && dac_rst && armed, "electrode shorted while idle");
        send(frame(0, 1, 10'd0));
        check(short && !en, "EN = 0 frame keeps the short");

        // Reverse from the short at once, since the guard has run
        send(frame(1, 0, 10'd400));
        repeat (4) @(posedge clk);
        check(en && !dir && !short, "reversed phase from the short");
        send(frame(0, 0, 10'd0));
        wait (short);
        send(frame(1, 1, 10'd300));
        repeat (4) @(posedge clk);
        check(en && dir && !short, "phase from the short");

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
        released = $realtime;
        repeat (100) @(posedge clk);
        check(!en && !armed && dac_rst, "not armed during the guard after the dropout");
        repeat (300) @(posedge clk);
        check(!en && armed && dac_rst, "no phase after the dropout without a frame");
        check(short, "electrode shorted after the dropout");

        // Pulse RST_N for 1 us in a phase: ARMED waits for the guard again
        send(frame(1, 1, 10'd1023));
        repeat (10) @(posedge clk);
        check(en && dir && armed, "phase running before the reset pulse");
        rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        released = $realtime;
        check(!en && !armed && !short && dac_rst && code == 0, "reset pulse opens the bridge");
        wait (armed);
        check($realtime - released >= 8000.0, $sformatf("ARMED %0.0f ns after the reset pulse", $realtime - released));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
