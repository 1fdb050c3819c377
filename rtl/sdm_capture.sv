// 64 MHz timer capture of the modulator's dout.
// dout is synchronised into clk, and its high time and period are counted in clock cycles over
// windows of 2*pairs periods, the odd periods of a window (1st, 3rd, ...) apart from the even ones.
// At the window's last rise the four counts are presented with a one-cycle valid strobe, and
// software takes the duty as the mean of high_odd/period_odd and high_even/period_even, which
// cancels a duty error that alternates as (1 + x +- e)/2 from one period to the next.
// If dout does not rise for STALL_CYCLES, the open window is dropped and stall is set until the
// next whole window closes.
module sdm_capture #(
    parameter int WIDTH = 24,
    // The longest legitimate period is 1/0.6 MHz at the slowest corner, stretched by
    // 1/(1 - 0.8^2) at full scale, plus 5 us of over-range recovery, so 9.6 us or 616 cycles.
    // 1024 cycles (16 us) is 1.7 times that and fills a 10-bit counter.
    parameter int STALL_CYCLES = 1024
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             en,
    input  logic             dout,
    input  logic [7:0]       pairs,
    output logic [WIDTH-1:0] high_odd,
    output logic [WIDTH-1:0] period_odd,
    output logic [WIDTH-1:0] high_even,
    output logic [WIDTH-1:0] period_even,
    output logic             valid,
    output logic             stall
);

    localparam logic [WIDTH-1:0] FULL = '1;
    localparam logic [WIDTH-1:0] ONE = {{(WIDTH - 1){1'b0}}, 1'b1};
    localparam int QUIET_BITS = $clog2(STALL_CYCLES);
    localparam logic [QUIET_BITS-1:0] QUIET_LAST = QUIET_BITS'(STALL_CYCLES - 1);

    // synchroniser and edge history
    // They reset high, so a rise is seen only after dout was sampled low.
    logic sync_first, sync_second, level_last;
    logic rise;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first  <= 1'b1;
            sync_second <= 1'b1;
            level_last  <= 1'b1;
        end else begin
            sync_first  <= dout;
            sync_second <= sync_first;
            level_last  <= sync_second;
        end
    end

    assign rise = sync_second && !level_last;

    // window state
    logic             running;
    logic [8:0]       rises, target;
    logic [WIDTH-1:0] high_odd_acc, period_odd_acc, high_even_acc, period_even_acc;
    logic [QUIET_BITS-1:0] quiet;
    logic             window_end, even, timeout;

    assign window_end = running && rise && (rises + 9'd1 == target);

    // A rise cycle is the first cycle of the next period, so it counts to that period's parity.
    assign even = rises[0] ^ rise;

    // The cycle that would make the gap between two rises longer than STALL_CYCLES
    assign timeout = !rise && quiet == QUIET_LAST;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running         <= 1'b0;
            rises           <= '0;
            target          <= '0;
            quiet           <= '0;
            high_odd_acc    <= '0;
            period_odd_acc  <= '0;
            high_even_acc   <= '0;
            period_even_acc <= '0;
            high_odd        <= '0;
            period_odd      <= '0;
            high_even       <= '0;
            period_even     <= '0;
            valid           <= 1'b0;
            stall           <= 1'b0;
        end else if (!en) begin
            running <= 1'b0;
            rises   <= '0;
            quiet   <= '0;
            valid   <= 1'b0;
            stall   <= 1'b0;
        end else begin
            valid <= window_end;

            if (window_end) begin
                high_odd    <= high_odd_acc;
                period_odd  <= period_odd_acc;
                high_even   <= high_even_acc;
                period_even <= period_even_acc;
            end

            // stall watch
            if (rise)
                quiet <= '0;
            else if (!timeout)
                quiet <= quiet + 1'b1;

            if (timeout)
                stall <= 1'b1;
            else if (window_end)
                stall <= 1'b0;

            // counting
            if (rise && (!running || window_end)) begin
                running         <= (pairs != 8'd0);
                target          <= {pairs, 1'b0};
                rises           <= '0;
                high_odd_acc    <= ONE;
                period_odd_acc  <= ONE;
                high_even_acc   <= '0;
                period_even_acc <= '0;
            end else if (timeout) begin
                running <= 1'b0;
            end else if (running) begin
                if (rise)
                    rises <= rises + 9'd1;
                if (even) begin
                    if (period_even_acc != FULL)
                        period_even_acc <= period_even_acc + 1'b1;
                    if (sync_second && high_even_acc != FULL)
                        high_even_acc <= high_even_acc + 1'b1;
                end else begin
                    if (period_odd_acc != FULL)
                        period_odd_acc <= period_odd_acc + 1'b1;
                    if (sync_second && high_odd_acc != FULL)
                        high_odd_acc <= high_odd_acc + 1'b1;
                end
            end
        end
    end

endmodule
