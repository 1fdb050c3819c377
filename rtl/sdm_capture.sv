// 64 MHz timer capture of the modulator's dout.
// dout is synchronised into clk, and the high time and the period are counted in clock cycles
// from one rising edge of dout to the rising edge 2*pairs periods later. At that edge both counts
// are presented with a one-cycle valid strobe and the next window starts on the same edge, so
// windows are contiguous and always hold whole pairs of periods.
module sdm_capture #(
    parameter int WIDTH = 24
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             en,
    input  logic             dout,
    input  logic [7:0]       pairs,
    output logic [WIDTH-1:0] high_count,
    output logic [WIDTH-1:0] period_count,
    output logic             valid
);

    localparam logic [WIDTH-1:0] FULL = '1;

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
    logic [WIDTH-1:0] high_acc, period_acc;
    logic             window_end;

    assign window_end = running && rise && (rises + 9'd1 == target);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running      <= 1'b0;
            rises        <= '0;
            target       <= '0;
            high_acc     <= '0;
            period_acc   <= '0;
            high_count   <= '0;
            period_count <= '0;
            valid        <= 1'b0;
        end else if (!en) begin
            running <= 1'b0;
            rises   <= '0;
            valid   <= 1'b0;
        end else begin
            valid <= window_end;

            if (window_end) begin
                high_count   <= high_acc;
                period_count <= period_acc;
            end

            if (rise && (!running || window_end)) begin
                running    <= (pairs != 8'd0);
                target     <= {pairs, 1'b0};
                rises      <= '0;
                high_acc   <= {{(WIDTH - 1){1'b0}}, 1'b1};
                period_acc <= {{(WIDTH - 1){1'b0}}, 1'b1};
            end else if (running) begin
                if (rise)
                    rises <= rises + 9'd1;
                if (period_acc != FULL)
                    period_acc <= period_acc + 1'b1;
                if (sync_second && high_acc != FULL)
                    high_acc <= high_acc + 1'b1;
            end
        end
    end

endmodule
