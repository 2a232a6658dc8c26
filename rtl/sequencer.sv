// HUTIN frame sequencer

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic cmp,
    output logic rst,
    output logic integ,
    output logic strobe,
    output logic init,
    output logic fire
);

    logic       armed;
    logic [2:0] tick;
    logic       last;
    logic       late;
    logic       decided;

    // Synchronise the reset release
    // init is the second synchroniser stage, so the frames start on the
    // edge where it falls and the core leaves reset a clock-to-output delay
    // after that edge.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            armed <= 1'b0;
            init  <= 1'b1;
        end else begin
            armed <= 1'b1;
            init  <= !armed;
        end

    // Count ticks and register the phases for the next tick
    always_ff @(posedge clk or posedge init)
        if (init) begin
            tick  <= 3'd0;
            rst   <= 1'b1;
            integ <= 1'b0;
            last  <= 1'b0;
        end else begin
            tick  <= tick + 3'd1;
            rst   <= tick == 3'd7 || tick == 3'd0;
            integ <= tick >= 3'd1 && tick <= 3'd5;
            last  <= tick == 3'd6;
        end

    // Register the decision at the end of tick 0
    // fire waits for the first strobe after reset, because before it the
    // comparator latch holds no decision of this run.
    always_ff @(posedge clk or posedge init)
        if (init) begin
            decided <= 1'b0;
            fire    <= 1'b0;
        end else begin
            if (last)
                decided <= 1'b1;
            if (tick == 3'd0 && decided)
                fire <= cmp;
        end

    // Open the strobe on the falling edge in tick 7
    always_ff @(negedge clk or posedge init)
        if (init)
            late <= 1'b0;
        else
            late <= last;

    // Close the strobe at the end of tick 7
    // late rises while last is high and falls while last is low, so the
    // two inputs never switch together and the AND cannot glitch.
    assign strobe = last & late;

endmodule
