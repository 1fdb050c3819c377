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
    logic [WIDTH-1:0] high_count, period_count;
    logic             valid;

    sdm_capture #(.WIDTH(WIDTH)) dut (.*);

    longint dout_high_ps = 97_000, dout_low_ps = 211_000;
    logic   checking = 1'b0;
    int     samples = 0, unknown = 0, windows = 0, failures = 0;
    logic [WIDTH-1:0] held_high, held_period;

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
            if ($isunknown(high_count) || $isunknown(period_count) || $isunknown(valid)) begin
                unknown++;
                if (unknown <= REPORTED)
                    $display("unknown output at %0t ps: high %b, period %b, valid %b",
                             $time, high_count, period_count, valid);
            end
            if (clk === 1'b1) begin
                if (valid === 1'b1)
                    windows++;
                check_hold();
                held_high = high_count;
                held_period = period_count;
            end
        end
    end

    // reset clears the outputs, en low clears valid and holds the counts
    task automatic check_hold();
        logic bad;
        if (!rst_n)
            bad = high_count !== '0 || period_count !== '0 || valid !== 1'b0;
        else if (!en)
            bad = high_count !== held_high || period_count !== held_period || valid !== 1'b0;
        else
            bad = 1'b0;
        if (bad) begin
            failures++;
            if (failures <= REPORTED)
                $display("at %0t ps with rst_n %b, en %b: high %0d, period %0d, valid %b, held %0d, %0d",
                         $time, rst_n, en, high_count, period_count, valid, held_high, held_period);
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
