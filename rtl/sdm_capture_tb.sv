// Self-checking testbench of sdm_capture against the model's timer count (model/timer.py).
`timescale 1ps/1ps

module sdm_capture_tb;

    localparam int WIDTH = 24;
    localparam longint HIGH_PS = 7812;
    localparam longint LOW_PS = 7813;
    localparam int TAIL_CYCLES = 16;
    localparam int REPORTED = 10;
    localparam logic [63:0] FULL = (64'd1 << WIDTH) - 1;

    logic             clk = 1'b0;
    logic             rst_n = 1'b1;
    logic             en = 1'b1;
    logic             dout = 1'b0;
    logic [7:0]       pairs;
    logic [WIDTH-1:0] high_odd, period_odd, high_even, period_even;
    logic             valid, stall;

    sdm_capture #(.WIDTH(WIDTH)) dut (.*);

    typedef logic [4*WIDTH-1:0] window_t;

    string       edge_file, expected_file;
    longint      first_edge_ps;
    int          pairs_arg, stalls_expected;
    window_t     expected[$];
    int          seen = 0, compared = 0, failures = 0, stalls = 0;
    logic        stall_last = 1'b0;

    // settings
    initial begin
        if (!$value$plusargs("edges=%s", edge_file))
            $fatal(1, "no +edges=FILE");
        if (!$value$plusargs("expected=%s", expected_file))
            $fatal(1, "no +expected=FILE");
        if (!$value$plusargs("first_edge_ps=%d", first_edge_ps))
            $fatal(1, "no +first_edge_ps=N");
        if (!$value$plusargs("pairs=%d", pairs_arg))
            $fatal(1, "no +pairs=N");
        if (!$value$plusargs("stalls=%d", stalls_expected))
            $fatal(1, "no +stalls=N");
        if (first_edge_ps < 4)
            $fatal(1, "first_edge_ps %0d: the first clock edge must follow the reset pulse at 1 to 2 ps", first_edge_ps);
        if (pairs_arg < 0 || pairs_arg > 255)
            $fatal(1, "pairs %0d is not an 8-bit count", pairs_arg);
        pairs = pairs_arg[7:0];
        read_expected();
    end

    // A line holds exactly count numbers. Icarus reads x and z as digits, so each must also be known.
    task automatic read_line(input int fd, input string file, input string form, input int count, inout int line,
                             output bit found, output logic [3:0][63:0] values);
        string text, extra;
        int    fields;
        found = 1'b0;
        if (!$fgets(text, fd))
            return;
        line++;
        fields = $sscanf(text, "%d %d %d %d %s", values[0], values[1], values[2], values[3], extra);
        if (fields != count)
            $fatal(1, "%s:%0d: expected '%s', got %s", file, line, form, text);
        for (int k = 0; k < count; k++)
            if ($isunknown(values[k]))
                $fatal(1, "%s:%0d: expected '%s', got %s", file, line, form, text);
        found = 1'b1;
    endtask

    task automatic read_expected();
        int          fd, line;
        bit          found;
        logic [3:0][63:0] values;
        fd = $fopen(expected_file, "r");
        if (fd == 0)
            $fatal(1, "cannot open %s", expected_file);
        line = 0;
        forever begin
            read_line(fd, expected_file, "high_odd period_odd high_even period_even", 4, line, found, values);
            if (!found)
                break;
            if (values[0] > values[1] || values[1] > FULL || values[2] > values[3] || values[3] > FULL)
                $fatal(1, "%s:%0d: high %0d, period %0d, high %0d, period %0d",
                       expected_file, line, values[0], values[1], values[2], values[3]);
            expected.push_back({values[0][WIDTH-1:0], values[1][WIDTH-1:0],
                                values[2][WIDTH-1:0], values[3][WIDTH-1:0]});
        end
        $fclose(fd);
    endtask

    // 64 MHz clock, reset released before its first edge
    initial begin
        #1;
        #(first_edge_ps - 1);
        forever begin
            clk = 1'b1;
            #HIGH_PS clk = 1'b0;
            #LOW_PS;
        end
    end

    // rst_n is asserted at 1 ps rather than at 0, so the reset is an event that the flops see.
    initial begin
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
    end

    // dout from the edge file
    initial begin
        int          fd, line;
        bit          found;
        logic [3:0][63:0] values;
        #1;
        fd = $fopen(edge_file, "r");
        if (fd == 0)
            $fatal(1, "cannot open %s", edge_file);
        line = 0;
        forever begin
            read_line(fd, edge_file, "ps level", 2, line, found, values);
            if (!found)
                break;
            if (values[1] > 1)
                $fatal(1, "%s:%0d: level %0d", edge_file, line, values[1]);
            if (values[0] <= $time)
                $fatal(1, "%s:%0d: %0d ps is not after the previous edge", edge_file, line, values[0]);
            #(values[0] - $time) dout = values[1][0];
        end
        $fclose(fd);
        if (line == 0)
            $fatal(1, "%s holds no edge", edge_file);

        repeat (TAIL_CYCLES) @(posedge clk);
        report();
    end

    // compare every strobe in order
    always @(negedge clk) begin
        window_t found, wanted;
        found = {high_odd, period_odd, high_even, period_even};
        if ($isunknown(valid) || $isunknown(stall)) begin
            failures++;
            if (failures <= REPORTED)
                $display("valid %b, stall %b at %0t ps", valid, stall, $time);
        end else begin
            if (stall && !stall_last)
                stalls++;
            stall_last = stall;
            if (valid && stall) begin
                failures++;
                if (failures <= REPORTED)
                    $display("window %0d at %0t ps is strobed while stall is set", seen, $time);
            end
            if (valid) begin
                if (seen < expected.size()) begin
                    compared++;
                    wanted = expected[seen];
                    if (found !== wanted) begin
                        failures++;
                        if (failures <= REPORTED)
                            $display("window %0d at %0t ps: %0d %0d %0d %0d, expected %0d %0d %0d %0d", seen, $time,
                                     high_odd, period_odd, high_even, period_even, wanted[4*WIDTH-1-:WIDTH],
                                     wanted[3*WIDTH-1-:WIDTH], wanted[2*WIDTH-1-:WIDTH], wanted[WIDTH-1:0]);
                    end
                end else begin
                    failures++;
                    if (failures <= REPORTED)
                        $display("window %0d at %0t ps: %0d %0d %0d %0d, none expected", seen, $time,
                                 high_odd, period_odd, high_even, period_even);
                end
                seen++;
            end
        end
    end

    task automatic report();
        if (seen < expected.size()) begin
            $display("%0d of %0d expected windows never came", expected.size() - seen, expected.size());
            failures += expected.size() - seen;
        end
        if (stalls != stalls_expected) begin
            $display("stall rose %0d times, expected %0d", stalls, stalls_expected);
            failures++;
        end
        if (stall_last) begin
            $display("stall is still set at the end");
            failures++;
        end
        // A run that compared nothing has checked nothing and is counted as a failure.
        if (compared == 0) begin
            $display("no window was compared");
            failures++;
        end
        $display("failures = %0d", failures);
        $display("windows = %0d", compared);
        $finish;
    endtask

endmodule
