// HUTIN model on a frame table

`timescale 1ns/1ps

module model_frames;

    // Model parameters of the corner, written by the bench
    `include "parameters.svh"

    localparam int MAX_FRAMES = 4096;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic rst, integ, strobe, init, fire, cmp;
    real  icolp = 0.0;
    real  icoln = 0.0;
    real  vocm  = 0.9;
    real  vthp  = 0.9;
    real  vthn  = 0.9;
    real  outp, outn;

    // Frame table: each side's cells on and cells just released, and the threshold
    real  cells_p [MAX_FRAMES];
    real  cells_n [MAX_FRAMES];
    real  released_p [MAX_FRAMES];
    real  released_n [MAX_FRAMES];
    real  threshold [MAX_FRAMES];
    logic turning_on = 1'b0;

    // Column lines, which fall with the common-mode charge
    localparam real VCMI = 0.4;
    localparam real STEP_NS = 0.01;
    real  line = VCMI;
    real  common = 0.0;
    int   frames = 0;
    int   frame = 0;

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

    hutin_core #(
        .CF         (CF),
        .VOS        (VOS),
        .VOCM_ERROR (VOCM_ERROR),
        .A0         (A0),
        .BETA       (BETA),
        .TAU        (TAU),
        .CMP_OFFSET (CMP_OFFSET),
        .CMP_CM     (CMP_CM)
    ) core (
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

    // Read the frame table
    // Each line holds the cells on colp and on coln, the cells of each side
    // that were on in the frame before and are off now, whose discharged
    // nodes draw charge as the word lines rise, and the threshold (V).
    initial begin
        string path;
        int    file;
        int    count;
        real   p, n, qp, qn, vth;
        if (!$value$plusargs("frames=%s", path)) begin
            $fatal(1, "model_frames: error: no +frames=FILE");
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $fatal(1, "model_frames: error: cannot open %s", path);
        end
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f %f %f %f\n", p, n, qp, qn, vth);
            if (count == 5) begin
                cells_p[frames]    = p;
                cells_n[frames]    = n;
                released_p[frames] = qp;
                released_n[frames] = qn;
                threshold[frames]  = vth;
                frames = frames + 1;
            end else if (count > 0) begin
                $fatal(1, "model_frames: error: line %0d of %s is garbled", frames + 1, path);
            end else if (!$feof(file)) begin
                $fatal(1, "model_frames: error: line %0d of %s is garbled", frames + 1, path);
            end
        end
        $fclose(file);
        if (frames == 0) begin
            $fatal(1, "model_frames: error: %s holds no frame", path);
        end
    end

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

    // Release the reset between two rising edges, so frame 1 starts at 20 ns
    initial #12.55 rst_n = 1'b1;

    // Interpolate a cell's current between the measured line levels
    function automatic real cell_current(real level);
        if (level >= LEVEL_MIDDLE)
            return CELL_MIDDLE + (CELL_HIGH - CELL_MIDDLE) * (level - LEVEL_MIDDLE) / (LEVEL_HIGH - LEVEL_MIDDLE);
        return CELL_LOW + (CELL_MIDDLE - CELL_LOW) * (level - LEVEL_LOW) / (LEVEL_MIDDLE - LEVEL_LOW);
    endfunction

    // Spread the released nodes' charge over the first nanosecond of integ
    localparam real TURN_ON_NS = 1.0;

    always @(posedge integ) begin
        turning_on = 1'b1;
        #(TURN_ON_NS) turning_on = 1'b0;
    end

    // Lower the lines by the common-mode charge, from vcmi at every reset
    always #(STEP_NS) begin
        if (rst)
            common = 0.0;
        else
            common = common + 0.5 * (icolp + icoln) * STEP_NS * 1e-9;
        line = VCMI - common / LINE_CAPACITANCE;
    end

    // Set each frame's threshold, and its currents while integ is high
    always @* begin
        vthp  = frame < frames ? 0.9 + threshold[frame] / 2.0 : 0.9;
        vthn  = frame < frames ? 0.9 - threshold[frame] / 2.0 : 0.9;
        icolp = 0.0;
        icoln = 0.0;
        if (integ && frame < frames) begin
            icolp = cells_p[frame] * cell_current(line);
            icoln = cells_n[frame] * cell_current(line);
            if (turning_on) begin
                icolp = icolp + released_p[frame] * NODE_CHARGE / (TURN_ON_NS * 1e-9);
                icoln = icoln + released_n[frame] * NODE_CHARGE / (TURN_ON_NS * 1e-9);
            end
        end
    end

    // Report each strobe, then move to the next frame
    // The frame advances by a nonblocking update, so the comparator reads
    // this frame's threshold at the same edge.
    always @(posedge strobe) begin
        $display("model_frame %0d vout %.7f outp %.7f outn %.7f vth %.7f charge %.6e time %.3f",
                 frame + 1, outp - outn, outp, outn, vthp - vthn, core.charge, $realtime);
        frame <= frame + 1;
    end

    // Stop once the last frame's fire bit is out
    always @(negedge clk)
        if (frames > 0 && frame == frames && sequencer.tick == 3'd2)
            $finish;

    // Report each fire bit in the tick after the one that registers it
    always @(negedge clk)
        if (!init && sequencer.tick == 3'd1 && frame > 0)
            $display("model_fire %0d fire %0d cmp %0d", frame, fire, cmp);

endmodule
