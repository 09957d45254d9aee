// Wake-up controller

`timescale 1ns/1ps

module ellwake_ctrl (
    input  logic clk,
    input  logic run,
    output logic ready
);

    // Wake-up count in reference periods
    // 24 periods of 4 MHz are 6 us. The slowest whole-circuit wake-up measured is 4.0 us at fast,
    // against 12 us allowed, so ready keeps 2 us of margin and is high before the filter bench's
    // input step 8 us after enable.
    localparam int unsigned WAKE_PERIODS = 24;

    logic [4:0] count;

    // Count reference edges and hold ready
    // run low clears every flop asynchronously, so pd and en both restart the count.
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            count <= '0;
            ready <= 1'b0;
        end else if (!ready) begin
            if (count == 5'(WAKE_PERIODS - 1)) begin
                ready <= 1'b1;
            end else begin
                count <= count + 5'd1;
            end
        end
    end

endmodule
