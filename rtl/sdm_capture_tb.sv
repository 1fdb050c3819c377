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
    logic [WIDTH-1:0] high_count, period_count;
    logic             valid;

    sdm_capture #(.WIDTH(WIDTH)) dut (.*);

    string       edge_file, expected_file;
    longint      first_edge_ps;
    int          pairs_arg;
    logic [WIDTH-1:0] expected_high[$], expected_period[$];
    int          seen = 0, compared = 0, failures = 0;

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
        if (first_edge_ps < 4)
            $fatal(1, "first_edge_ps %0d: the first clock edge must follow the reset pulse at 1 to 2 ps", first_edge_ps);
        if (pairs_arg < 0 || pairs_arg > 255)
            $fatal(1, "pairs %0d is not an 8-bit count", pairs_arg);
        pairs = pairs_arg[7:0];
        read_expected();
    end

    // Icarus reads x and z as digits, so a pair must also be known.
    task automatic read_pair(input int fd, input string file, input string form, inout int line,
                             output bit found, output logic [63:0] first, output logic [63:0] second);
        string text, extra;
        int    fields;
        found = 1'b0;
        if (!$fgets(text, fd))
            return;
        line++;
        fields = $sscanf(text, "%d %d %s", first, second, extra);
        if (fields != 2 || $isunknown(first) || $isunknown(second))
            $fatal(1, "%s:%0d: expected '%s', got %s", file, line, form, text);
        found = 1'b1;
    endtask

    task automatic read_expected();
        int          fd, line;
        bit          found;
        logic [63:0] high, period;
        fd = $fopen(expected_file, "r");
        if (fd == 0)
            $fatal(1, "cannot open %s", expected_file);
        line = 0;
        forever begin
            read_pair(fd, expected_file, "high period", line, found, high, period);
            if (!found)
                break;
            if (high > period || period > FULL)
                $fatal(1, "%s:%0d: high %0d, period %0d", expected_file, line, high, period);
            expected_high.push_back(high[WIDTH-1:0]);
            expected_period.push_back(period[WIDTH-1:0]);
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
        logic [63:0] at, level;
        #1;
        fd = $fopen(edge_file, "r");
        if (fd == 0)
            $fatal(1, "cannot open %s", edge_file);
        line = 0;
        forever begin
            read_pair(fd, edge_file, "ps level", line, found, at, level);
            if (!found)
                break;
            if (level > 1)
                $fatal(1, "%s:%0d: level %0d", edge_file, line, level);
            if (at <= $time)
                $fatal(1, "%s:%0d: %0d ps is not after the previous edge", edge_file, line, at);
            #(at - $time) dout = level[0];
        end
        $fclose(fd);
        if (line == 0)
            $fatal(1, "%s holds no edge", edge_file);

        repeat (TAIL_CYCLES) @(posedge clk);
        report();
    end

    // compare every strobe in order
    always @(negedge clk) begin
        if ($isunknown(valid)) begin
            failures++;
            if (failures <= REPORTED)
                $display("valid is unknown at %0t ps", $time);
        end else if (valid) begin
            if (seen < expected_high.size()) begin
                compared++;
                if (high_count !== expected_high[seen] || period_count !== expected_period[seen]) begin
                    failures++;
                    if (failures <= REPORTED)
                        $display("window %0d at %0t ps: high %0d, period %0d, expected %0d, %0d",
                                 seen, $time, high_count, period_count, expected_high[seen], expected_period[seen]);
                end
            end else begin
                failures++;
                if (failures <= REPORTED)
                    $display("window %0d at %0t ps: high %0d, period %0d, none expected",
                             seen, $time, high_count, period_count);
            end
            seen++;
        end
    end

    task automatic report();
        if (seen < expected_high.size()) begin
            $display("%0d of %0d expected windows never came", expected_high.size() - seen, expected_high.size());
            failures += expected_high.size() - seen;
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
