// Sequencer testbench

`timescale 1ns/1ps

module sequencer_tb;

    localparam int          FRAME_PS   = 40_000;
    localparam int          FIRST_RUN  = 8;
    localparam int          SECOND_RUN = 4;
    localparam logic [7:0]  DECISIONS  = 8'b1011_0110;
    localparam logic [4:0]  RESET      = 5'b1_0_0_1_0;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic cmp   = 1'b1;
    logic rst, integ, strobe, init, fire;
    wire  [4:0] outputs = {rst, integ, strobe, init, fire};

    bit      running = 1'b0;
    bit      applied = 1'b0;
    realtime start;
    realtime reset_at;
    int      passed = 0;
    int      failed = 0;

    sequencer dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .rst    (rst),
        .integ  (integ),
        .strobe (strobe),
        .init   (init),
        .fire   (fire)
    );

    // Run the 200 MHz clock, rising at 2.5 ns + k 5 ns
    always #2.5 clk = ~clk;

    // Expected outputs {rst, integ, strobe, init, fire} at a time
    function automatic logic [4:0] expected(realtime t);
        longint p;
        int     frame;
        int     phase;
        logic   fired;
        if (!running || t < start)
            return RESET;
        p     = longint'((t - start) * 1000.0);
        frame = int'(p / FRAME_PS);
        phase = int'(p % FRAME_PS);
        if (phase >= 5_000)
            fired = frame >= 1 ? DECISIONS[(frame - 1) % 8] : 1'b0;
        else
            fired = frame >= 2 ? DECISIONS[(frame - 2) % 8] : 1'b0;
        return {phase < 10_000, phase >= 10_000 && phase < 35_000, phase >= 37_500, 1'b0, fired};
    endfunction

    // Detect X or Z by reduction, because this Icarus misreads $isunknown of a concatenation
    function automatic bit known(logic [4:0] value);
        return ^value !== 1'bx;
    endfunction

    function automatic string show(logic [4:0] value);
        return $sformatf("rst=%b integ=%b strobe=%b init=%b fire=%b",
                         value[4], value[3], value[2], value[1], value[0]);
    endfunction

    task automatic check(bit condition, string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    // Check every output 1 ns after every clock edge
    always @(clk) begin
        #1.0;
        if (applied) begin
            check(known(outputs),
                  $sformatf("unknown output, %s", show(outputs)));
            check(outputs === expected($realtime),
                  $sformatf("outputs %s, expected %s", show(outputs),
                            show(expected($realtime))));
        end
    end

    // Check that every output edge is one of the frame table
    task automatic check_edge(string name, int index, logic value);
        logic [4:0] earlier;
        logic [4:0] later;
        if (!applied)
            return;
        check(known({4'b0, value}), $sformatf("%s went to %b", name, value));
        if (!running) begin
            check($realtime == reset_at && value === RESET[index],
                  $sformatf("%s went to %b outside the frames and not at the reset", name, value));
            return;
        end
        earlier = expected($realtime - 0.001);
        later   = expected($realtime);
        check(earlier[index] !== later[index] && value === later[index],
              $sformatf("%s went to %b where the frame table has no edge", name, value));
    endtask

    always @(rst)    check_edge("rst", 4, rst);
    always @(integ)  check_edge("integ", 3, integ);
    always @(strobe) check_edge("strobe", 2, strobe);
    always @(init)   check_edge("init", 1, init);
    always @(fire)   check_edge("fire", 0, fire);

    // Assert rst_n and check the outputs right after it
    task automatic apply_reset();
        running  = 1'b0;
        applied  = 1'b1;
        reset_at = $realtime;
        rst_n    = 1'b0;
        #0.001;
        check(known(outputs),
              $sformatf("unknown output after reset, %s", show(outputs)));
        check(outputs === RESET,
              $sformatf("outputs %s after reset, expected %s", show(outputs),
                        show(RESET)));
        $display("%0.3f ns: reset applied, %s", $realtime, show(outputs));
    endtask

    // Release rst_n and start the frames after the synchroniser
    task automatic release_reset();
        rst_n = 1'b1;
        @(posedge clk);
        @(posedge clk);
        start   = $realtime;
        running = 1'b1;
        $display("%0.3f ns: reset released, frame 0 starts at %0.3f ns", $realtime, start);
    endtask

    // Set cmp to each frame's decision shortly after its strobe rises
    task automatic run_frames(int frames);
        for (int k = 0; k < frames; k++) begin
            #38.5;
            cmp = DECISIONS[k % 8];
            #1.5;
            $display("%0.3f ns: frame %0d done, decision %b, %0d passed, %0d failed",
                     $realtime, k, cmp, passed, failed);
        end
    endtask

    initial begin
        // Reset from power up, outputs unknown before it
        #1.0;
        apply_reset();
        #60.25;
        release_reset();
        run_frames(FIRST_RUN);

        // Reset in the middle of integration
        #21.25;
        check(integ === 1'b1, "integ is not high where the second reset is applied");
        apply_reset();
        #17.5;
        release_reset();
        run_frames(SECOND_RUN);

        // Let the last fire edge through and finish
        #11.0;
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "sequencer testbench failed");
        $finish(0);
    end

endmodule
