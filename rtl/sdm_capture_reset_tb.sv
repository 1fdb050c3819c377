// Reset and enable testbench of sdm_capture: unknown outputs, and outputs that reset or en low leave wrong.
`timescale 1ps/1ps

module sdm_capture_reset_tb;

    localparam int WIDTH = 24;
    localparam longint FIRST_EDGE_PS = 5000;
    localparam longint HIGH_PS = 7812;
    localparam longint LOW_PS = 7813;
    localparam int REPORTED = 10;

    logic             clk = 1'b0;
    logic             rst_n = 1'b1;
    logic             en = 1'b1;
    logic             dout = 1'b0;
    logic [7:0]       pairs = 8'd2;
    logic [WIDTH-1:0] high_odd, period_odd, high_even, period_even;
    logic             valid, stall;

    sdm_capture #(.WIDTH(WIDTH)) dut (.*);

    longint dout_high_ps = 97_000, dout_low_ps = 211_000;
    logic   checking = 1'b0;
    int     samples = 0, unknown = 0, windows = 0, failures = 0;
    logic [4*WIDTH-1:0] counts, held;

    // 64 MHz clock
    initial begin
        #FIRST_EDGE_PS;
        forever begin
            clk = 1'b1;
            #HIGH_PS clk = 1'b0;
            #LOW_PS;
        end
    end

    // dout keeps toggling through reset and enable, off the clock grid
    initial begin
        #3_333;
        forever begin
            dout = 1'b1;
            #dout_high_ps dout = 1'b0;
            #dout_low_ps;
        end
    end

    // every clock edge, 1 ps after it
    always @(posedge clk or negedge clk) begin
        if (checking) begin
            #1;
            samples++;
            // One call for each output: in Icarus 13, $isunknown of their concatenation was seen to stay
            // true after every bit had become known.
            if ($isunknown(high_odd) || $isunknown(period_odd) || $isunknown(high_even) || $isunknown(period_even)
                || $isunknown(valid) || $isunknown(stall)) begin
                unknown++;
                if (unknown <= REPORTED)
                    $display("unknown output at %0t ps: high %b %b, period %b %b, valid %b, stall %b",
                             $time, high_odd, high_even, period_odd, period_even, valid, stall);
            end
            if (clk === 1'b1) begin
                if (valid === 1'b1)
                    windows++;
                counts = {high_odd, period_odd, high_even, period_even};
                check_hold();
                held = counts;
            end
        end
    end

    // reset clears the outputs, en low clears valid and stall and holds the counts
    task automatic check_hold();
        logic bad;
        if (!rst_n)
            bad = counts !== '0 || valid !== 1'b0 || stall !== 1'b0;
        else if (!en)
            bad = counts !== held || valid !== 1'b0 || stall !== 1'b0;
        else
            bad = 1'b0;
        if (bad) begin
            failures++;
            if (failures <= REPORTED)
                $display("at %0t ps with rst_n %b, en %b: counts %h, valid %b, stall %b, held %h",
                         $time, rst_n, en, counts, valid, stall, held);
        end
    endtask

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
        #4_000;
    endtask

    initial begin
        #20_000;

        // reset with the inputs moving
        rst_n = 1'b0;
        checking = 1'b1;
        cycles(3);
        en = 1'b0;
        pairs = 8'd0;
        cycles(5);
        en = 1'b1;
        pairs = 8'd255;
        cycles(7);
        pairs = 8'd1;
        cycles(4);
        en = 1'b0;
        cycles(2);

        // release with en low, then enable
        rst_n = 1'b1;
        cycles(30);
        en = 1'b1;
        cycles(200);

        // disable in the middle of a window
        en = 1'b0;
        cycles(40);
        pairs = 8'd2;
        en = 1'b1;
        cycles(150);
        pairs = 8'd3;
        cycles(300);
        pairs = 8'd0;
        cycles(100);
        pairs = 8'd1;

        // disable in the cycle of a strobe
        @(posedge valid);
        #4_000 en = 1'b0;
        cycles(5);
        en = 1'b1;

        // reset in the middle of a window, released with en high
        cycles(70);
        rst_n = 1'b0;
        cycles(6);
        rst_n = 1'b1;
        cycles(200);

        // dout stuck low past the stall limit, en low clears stall
        // dout stays low for 40 us, so stall rises again after en and the first whole window clears it.
        dout_low_ps = 40_000_000;
        cycles(1100);
        if (stall !== 1'b1) begin
            failures++;
            $display("stall is %b with dout stuck low at %0t ps", stall, $time);
        end
        en = 1'b0;
        cycles(3);
        en = 1'b1;
        dout_low_ps = 211_000;
        cycles(2600);
        if (stall !== 1'b0) begin
            failures++;
            $display("stall is %b after dout restarted at %0t ps", stall, $time);
        end

        // a faster dout and a short enable pulse
        dout_high_ps = 23_000;
        dout_low_ps = 41_000;
        cycles(60);
        en = 1'b0;
        cycles(1);
        en = 1'b1;
        cycles(60);
        en = 1'b0;
        cycles(10);

        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failures);
        $display("samples = %0d", samples);
        $display("windows = %0d", windows);
        $finish;
    end

endmodule
