// HUTIN sequencer around the model

`timescale 1ns/1ps

module logic_tb;

    localparam int         MAX_FRAMES = 64;
    localparam int         MAX_CYCLES = 1000;
    localparam int         FRAME_PS   = 40_000;
    localparam real        CELL       = 3.6e-6;
    localparam real        INTEGRATE  = 25e-9;
    localparam real        FEEDBACK   = 1.2e-12;
    localparam real        VOCM       = 0.9;
    localparam int         MARGIN_MV  = 25;
    localparam logic [4:0] RESET      = 5'b1_0_0_1_0;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic rst, integ, strobe, init, fire, cmp;
    wire  [4:0] outputs = {rst, integ, strobe, init, fire};
    real  icolp, icoln, vthp, vthn, outp, outn;
    real  vocm = VOCM;

    // Frame table: cells on each side and the threshold
    int   cells_p      [MAX_FRAMES];
    int   cells_n      [MAX_FRAMES];
    int   threshold_mv [MAX_FRAMES];
    real  strobe_vout  [MAX_FRAMES];
    bit   strobed      [MAX_FRAMES];
    int   frames    = 0;
    int   first_run = 0;
    int   frame     = -1;

    // Run state
    bit      running  = 1'b0;
    bit      applied  = 1'b0;
    realtime start;
    realtime reset_at;
    int      first    = 0;
    int      cycles   = 0;

    // Results
    int   checks      = 0;
    int   failures    = 0;
    int   fire_checks = 0;
    logic [4:0] unknown = 5'b0;

    sequencer sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .rst    (rst),
        .integ  (integ),
        .strobe (strobe),
        .init   (init),
        .fire   (fire)
    );

    // Run the model at the bench's own Cf, so that each frame's expected bit
    // comes from the same integrator as the model's decision
    hutin_core #(.CF(FEEDBACK)) core (
        .rst    (rst),
        .strobe (strobe),
        .icolp  (icolp),
        .icoln  (icoln),
        .vocm   (vocm),
        .vthp   (vthp),
        .vthn   (vthn),
        .outp   (outp),
        .outn   (outn),
        .cmp    (cmp)
    );

    // Add a frame to the table
    task automatic add(int p, int n, int vth_mv);
        cells_p[frames]      = p;
        cells_n[frames]      = n;
        threshold_mv[frames] = vth_mv;
        strobed[frames]      = 1'b0;
        frames++;
    endtask

    // Differential output of a frame from its cell counts, in millivolts
    function automatic real output_mv(int index);
        return (cells_p[index] - cells_n[index]) * CELL * INTEGRATE / FEEDBACK * 1e3;
    endfunction

    function automatic logic decision(int index);
        return output_mv(index) > threshold_mv[index];
    endfunction

    task automatic check(bit condition, string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    function automatic string name(int index);
        case (index)
            4:       return "rst";
            3:       return "integ";
            2:       return "strobe";
            1:       return "init";
            default: return "fire";
        endcase
    endfunction

    function automatic string show(logic [4:0] value);
        return $sformatf("rst %b integ %b strobe %b init %b fire %b",
                         value[4], value[3], value[2], value[1], value[0]);
    endfunction

    // Note an output seen X or Z once reset has been applied
    task automatic note_unknown(int index, logic value);
        if (value !== 1'b0 && value !== 1'b1 && !unknown[index]) begin
            unknown[index] = 1'b1;
            $display("UNKNOWN %s at %0.3f ns", name(index), $realtime);
        end
    endtask

    task automatic note_unknowns(logic [4:0] value);
        for (int bit_index = 0; bit_index < 5; bit_index++)
            note_unknown(bit_index, value[bit_index]);
    endtask

    // Expected outputs {rst, integ, strobe, init, fire} at a time
    function automatic logic [4:0] expected(realtime t);
        longint p;
        int     number;
        int     phase;
        logic   fired;
        if (!running || t < start)
            return RESET;
        p      = longint'((t - start) * 1000.0);
        number = int'(p / FRAME_PS);
        phase  = int'(p % FRAME_PS);
        if (phase >= 5_000)
            fired = number >= 1 ? decision(first + number - 1) : 1'b0;
        else
            fired = number >= 2 ? decision(first + number - 2) : 1'b0;
        return {phase < 10_000, phase >= 10_000 && phase < 35_000, phase >= 37_500, 1'b0, fired};
    endfunction

    // Run the clock as the transistor benches do, edges at 0.05 ns and 2.55 ns
    initial begin
        #0.05;
        forever begin
            clk = 1'b1;
            #2.5;
            clk = 1'b0;
            #2.5;
        end
    end

    // Stop a run that outlasts its cycle budget
    always @(posedge clk) begin
        cycles++;
        if (cycles > MAX_CYCLES)
            $fatal(1, "logic_tb: error: no end after %0d clock cycles", MAX_CYCLES);
    end

    // Sink each frame's cells while the word lines are on, and set its threshold
    always @(integ or frame) begin
        icolp = (integ === 1'b1 && frame >= 0) ? cells_p[frame] * CELL : 0.0;
        icoln = (integ === 1'b1 && frame >= 0) ? cells_n[frame] * CELL : 0.0;
        vthp  = frame >= 0 ? VOCM + threshold_mv[frame] * 1e-3 / 2.0 : VOCM;
        vthn  = frame >= 0 ? VOCM - threshold_mv[frame] * 1e-3 / 2.0 : VOCM;
    end

    // Keep the model's output at each frame's strobe for the report
    always @(posedge strobe)
        if (frame >= 0 && !strobed[frame]) begin
            strobe_vout[frame] = outp - outn;
            strobed[frame]     = 1'b1;
        end

    // Check every output 1 ns after every clock edge
    always @(clk) begin
        logic [4:0] wanted;
        #1.0;
        if (applied) begin
            wanted = expected($realtime);
            note_unknowns(outputs);
            for (int bit_index = 0; bit_index < 5; bit_index++)
                check(outputs[bit_index] === wanted[bit_index],
                      $sformatf("%s is %b, expected %b (%s)", name(bit_index), outputs[bit_index],
                                wanted[bit_index], show(outputs)));
        end
    end

    // Check that every output edge is an edge of the frame table
    task automatic check_edge(int index, logic value);
        logic [4:0] earlier;
        logic [4:0] later;
        if (!applied)
            return;
        note_unknown(index, value);
        if (!running) begin
            check($realtime == reset_at && value === RESET[index],
                  $sformatf("%s went to %b outside the frames and not at the reset", name(index), value));
            return;
        end
        earlier = expected($realtime - 0.001);
        later   = expected($realtime);
        check(earlier[index] !== later[index] && value === later[index],
              $sformatf("%s went to %b where the frame table has no edge", name(index), value));
    endtask

    always @(rst)    check_edge(4, rst);
    always @(integ)  check_edge(3, integ);
    always @(strobe) check_edge(2, strobe);
    always @(init)   check_edge(1, init);
    always @(fire)   check_edge(0, fire);

    // Check the phase overlaps 1 ps after each change
    // rst rises and the strobe falls on the same clock edge, so the two
    // meet for no time at all there.
    always @(rst or integ or strobe) begin
        #0.001;
        if (applied) begin
            check(!(rst === 1'b1 && integ === 1'b1), "rst and integ are high together");
            check(!(strobe === 1'b1 && (rst === 1'b1 || integ === 1'b1)),
                  $sformatf("strobe is high with rst %b and integ %b", rst, integ));
        end
    end

    // Assert rst_n and check the outputs just after it
    task automatic apply_reset();
        running  = 1'b0;
        applied  = 1'b1;
        reset_at = $realtime;
        rst_n    = 1'b0;
        #0.001;
        note_unknowns(outputs);
        check(outputs === RESET, $sformatf("outputs %s after reset, expected %s", show(outputs), show(RESET)));
        $display("%0.3f ns: reset applied, %s", $realtime, show(outputs));
    endtask

    // Release rst_n and start the frames after the synchroniser
    task automatic release_reset(int index);
        rst_n = 1'b1;
        @(posedge clk);
        @(posedge clk);
        start   = $realtime;
        first   = index;
        running = 1'b1;
        $display("%0.3f ns: reset released, frame %0d starts", $realtime, index);
    endtask

    // Check the fire bit of a frame at the end of tick 0 of the next
    task automatic check_fire(int index);
        string model = "none";
        fire_checks++;
        if (strobed[index])
            model = $sformatf("%+.4f V", strobe_vout[index]);
        check(fire === decision(index),
              $sformatf("frame %0d fire is %b, expected %b", index, fire, decision(index)));
        $display("frame %0d: cells %0d and %0d, output %+.4f V, threshold %+.3f V, model %s, expected %b, fire %b",
                 index, cells_p[index], cells_n[index], output_mv(index) * 1e-3,
                 threshold_mv[index] * 1e-3, model, decision(index), fire);
    endtask

    // Run frames from the table, and one frame with no cells after them
    task automatic run_frames(int count);
        for (int number = 0; number < count; number++) begin
            frame = first + number;
            #6.0;
            if (number > 0)
                check_fire(frame - 1);
            #34.0;
        end
        frame = -1;
        #6.0;
        check_fire(first + count - 1);
    endtask

    initial begin
        // Frames near full scale, about zero and at mid-scale, both signs
        add(8, 0, 560);
        add(7, 0, 560);
        add(0, 8, -560);
        add(0, 7, -560);
        add(8, 0, 550);
        add(0, 8, -550);
        add(0, 0, -30);
        add(0, 0, 30);
        add(4, 4, -40);
        add(4, 0, 260);
        add(4, 0, 340);
        add(0, 4, -340);
        add(0, 4, -260);
        add(8, 8, 50);
        add(8, 1, 490);
        add(1, 8, -490);
        first_run = frames;

        // Frames after a reset in integration
        add(8, 0, 570);
        add(3, 5, -190);
        add(6, 2, 330);
        add(2, 0, -550);
        add(0, 2, 550);
        add(0, 8, -570);
        add(8, 0, -550);
        add(0, 8, 550);

        // Check that no frame lies near its threshold
        for (int index = 0; index < frames; index++)
            check(output_mv(index) - threshold_mv[index] >= MARGIN_MV ||
                  threshold_mv[index] - output_mv(index) >= MARGIN_MV,
                  $sformatf("frame %0d is %.1f mV from its threshold", index, output_mv(index) - threshold_mv[index]));
        $display("%0d frames in the table", frames);

        // Apply reset before the first clock edge, so every register is still unknown
        #0.025;
        if (outputs !== 5'bxxxxx)
            $fatal(1, "logic_tb: error: outputs %s before reset, so the reset test cannot start from unknown state",
                   show(outputs));
        apply_reset();
        #52.524;
        release_reset(0);
        run_frames(first_run);

        // Reset in the middle of integration
        #15.25;
        check(integ === 1'b1, "integ is not high where the second reset is applied");
        apply_reset();
        #17.5;
        release_reset(first_run);
        run_frames(frames - first_run);

        // Report the counts
        check(fire_checks == frames,
              $sformatf("%0d fire bits checked against %0d frames", fire_checks, frames));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("logic_tb finished");
        $finish(0);
    end

endmodule
