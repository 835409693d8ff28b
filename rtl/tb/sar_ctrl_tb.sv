// Self-checking testbench of sar_ctrl around the converter model's static thresholds.

module sar_ctrl_tb;
    timeunit 1ns;
    timeprecision 1fs;

    localparam realtime PERIOD = 357.143ns;
    localparam realtime SETTLE = 1ps;      // outputs are read this long after the edge that moves them
    localparam real TOLERANCE = 1e-5;      // clock periods
    localparam logic [9:0] MSB = 10'b1000000000;
    localparam int CAPACITY = 4096;
    localparam int BITS = 10;

    // reset cases: frame phase of rst rising, rising edges held, release phase after a rising edge
    localparam int CASES = 7;
    localparam real ABORT_AT [CASES] = '{0.4, 2.7, 3.2, 8.3, 9.6, 6.6, 13.2};
    localparam int HOLD_EDGES [CASES] = '{3, 2, 4, 2, 3, 0, 2};
    localparam real RELEASE_AT [CASES] = '{0.02, 0.25, 0.49, 0.51, 0.75, 0.98, 0.3};
    localparam int RUN_BETWEEN = 3;

    logic       clk = 1'b0;
    logic       rst = 1'b0;
    logic       comp = 1'b0;
    logic       trk, tps, drv, cen, settled, ready, valid;
    logic [9:0] d, dout;

    sar_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // VECTORS
    real base;
    real weights [BITS];                   // weights[0] belongs to bit 9
    real inputs [CAPACITY];
    int  expected [CAPACITY];
    int  conversions;

    task automatic keyword(int file, string path, string wanted);
        string word = "";
        if ($fscanf(file, " %s", word) != 1 || word != wanted)
            $fatal(1, "%s: expected '%s', found '%s'", path, wanted, word);
    endtask

    task automatic load(string path);
        int file;
        int count;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open vector file %s", path);
        keyword(file, path, "base");
        if ($fscanf(file, " %f", base) != 1)
            $fatal(1, "%s: base unreadable", path);
        keyword(file, path, "weights");
        for (int index = 0; index < BITS; index++)
            if ($fscanf(file, " %f", weights[index]) != 1)
                $fatal(1, "%s: weight %0d unreadable", path, index);
        keyword(file, path, "conversions");
        if ($fscanf(file, " %d", conversions) != 1 || conversions < 1 || conversions > CAPACITY)
            $fatal(1, "%s: conversion count unreadable or out of range", path);
        for (int index = 0; index < conversions; index++) begin
            count = $fscanf(file, " %f %d", inputs[index], expected[index]);
            if (count != 2 || expected[index] < 0 || expected[index] > 1023)
                $fatal(1, "%s: conversion %0d unreadable", path, index);
        end
        if ($fscanf(file, " %d", count) != -1)
            $fatal(1, "%s: more lines than its %0d conversions", path, conversions);
        $fclose(file);
    endtask

    // FAILURES
    int failures = 0;

    function automatic void fail(string message);
        failures++;
        $display("fail at %.3f ns: %s", $realtime, message);
    endfunction

    // COMPARATOR
    real held_input = 0.0;

    function automatic logic decide(real x, logic [9:0] trial);
        real level = base;
        for (int index = 0; index < BITS; index++)
            if (trial[BITS - 1 - index])
                level += weights[index];
        return x > level;
    endfunction

    always @(posedge clk)
        if (cen)
            comp <= decide(held_input, d);

    // FRAME STATE
    bit      reset_seen = 0;
    bit      frame_open = 0;               // a frame is under way and no reset has cut it
    bit      frame_sampled;
    bit      frame_valid;
    int      frame_vector;
    int      frame_decisions;
    realtime frame_start;
    realtime tps_fell;
    realtime drv_fell = -1.0;
    realtime valid_rose;
    int      next_vector = 0;              // advances only when a conversion completes
    int      completed = 0;
    int      valid_pulses = 0;
    int      dropped = 0;

    function automatic real phase(realtime moment);
        return (moment - frame_start) / PERIOD;
    endfunction

    function automatic void expect_phase(realtime moment, real wanted, string what);
        if (phase(moment) - wanted > TOLERANCE || wanted - phase(moment) > TOLERANCE)
            fail($sformatf("%s at %.3fT of the frame, expected %.1fT", what, phase(moment), wanted));
    endfunction

    always @(posedge rst) begin
        reset_seen = 1;
        if (frame_open && !frame_valid)
            dropped++;
        frame_open = 0;
    end

    // FRAME EDGES
    // Each monitor reads its edge's time at once and the other outputs one SETTLE later.
    always @(posedge trk) begin
        automatic realtime moment = $realtime;
        if (reset_seen && frame_open) begin
            expect_phase(moment, 14.0, "trk rise of the next frame");
            if (!frame_valid)
                fail("frame ended without VALID");
        end
        frame_start = moment;
        frame_open = reset_seen;
        frame_sampled = 0;
        frame_valid = 0;
        frame_decisions = 0;
        #(SETTLE);
        if (reset_seen && !tps)
            fail("tps not high at the start of track");
    end

    always @(posedge tps) begin
        automatic realtime moment = $realtime;
        #(SETTLE);
        if (frame_open)
            expect_phase(moment, 0.0, "tps rise");
    end

    always @(negedge tps) begin
        automatic realtime moment = $realtime;
        #(SETTLE);
        if (frame_open && !rst) begin
            expect_phase(moment, 2.5, "tps fall");
            tps_fell = moment;
            frame_sampled = 1;
            frame_vector = next_vector < conversions ? next_vector : conversions - 1;
            held_input = inputs[frame_vector];
        end
    end

    always @(negedge trk) begin
        automatic realtime moment = $realtime;
        #(SETTLE);
        if (frame_open && !rst) begin
            expect_phase(moment, 3.0, "trk fall");
            if (!frame_sampled || tps_fell >= moment)
                fail("trk fell before tps");
        end
    end

    always @(posedge drv) begin
        automatic realtime moment = $realtime;
        #(SETTLE);
        if (reset_seen) begin
            if (!frame_open)
                fail("drv rose outside a frame");
            else
                expect_phase(moment, 3.5, "drv rise");
            if (d != MSB)
                fail($sformatf("first trial %b, expected %b", d, MSB));
        end
    end

    always @(negedge drv) begin
        automatic realtime moment = $realtime;
        drv_fell = moment;
        #(SETTLE);
        if (frame_open && !rst) begin
            expect_phase(moment, 13.5, "drv fall");
            completed++;
        end
    end

    always @(posedge cen) begin
        automatic realtime moment = $realtime;
        #(SETTLE);
        if (frame_open)
            expect_phase(moment, 3.5, "cen rise");
    end

    always @(negedge cen) begin
        automatic realtime moment = $realtime;
        #(SETTLE);
        if (frame_open && !rst)
            expect_phase(moment, 13.5, "cen fall");
    end

    // VALID AND DOUT
    always @(posedge valid) begin
        automatic realtime moment = $realtime;
        #(SETTLE);
        if (reset_seen) begin
            valid_pulses++;
            if (!frame_open)
                fail("VALID outside a conversion, or from one that reset dropped");
            else if (frame_valid)
                fail("second VALID in one frame");
            else begin
                expect_phase(moment, 13.5, "VALID rise");
                if (frame_decisions != BITS)
                    fail($sformatf("%0d comparator decisions before VALID, expected %0d", frame_decisions, BITS));
                if (dout != 10'(expected[frame_vector]))
                    fail($sformatf("conversion %0d (x = %.4f LSB): DOUT %0d, model %0d",
                                   frame_vector, inputs[frame_vector], dout, expected[frame_vector]));
                frame_valid = 1;
                valid_rose = moment;
                next_vector++;
            end
        end
    end

    always @(negedge valid) begin
        automatic realtime moment = $realtime;
        #(SETTLE);
        if (reset_seen && !rst) begin
            if ((moment - valid_rose) / PERIOD - 1.0 > TOLERANCE || 1.0 - (moment - valid_rose) / PERIOD > TOLERANCE)
                fail($sformatf("VALID high for %.3f clock periods", (moment - valid_rose) / PERIOD));
        end
    end

    // RISING EDGES: COMPARATOR WINDOW, DOUT WHILE VALID
    always @(posedge clk) begin
        automatic realtime moment = $realtime;
        automatic logic enabled = cen;
        automatic int edge_index;
        #(SETTLE);
        edge_index = $rtoi(phase(moment) + 0.5);
        if (frame_open && !rst) begin
            if (enabled)
                frame_decisions++;
            if (enabled != (edge_index >= 4 && edge_index <= 13))
                fail($sformatf("comparator %s at %0dT", enabled ? "fired" : "idle", edge_index));
        end
        if (frame_open && valid && dout != 10'(expected[frame_vector]))
            fail($sformatf("DOUT %0d at the rising edge inside VALID, model %0d", dout, expected[frame_vector]));
    end

    // OVERLAPS
    always @(trk or tps or drv or cen) begin
        #(SETTLE);
        if (reset_seen) begin
            if (tps && !trk)
                fail("tps high while trk is low");
            if (trk && (drv || cen))
                fail("drv or cen high while trk is high");
        end
    end

    // A trial code may move only at an edge where the drivers are on before or after it, or to zero in reset.
    always @(d) begin
        automatic realtime moment = $realtime;
        #(SETTLE);
        if (reset_seen && !drv && drv_fell != moment && !(rst && d == 10'd0))
            fail($sformatf("d changed to %b while the drivers were off", d));
    end

    always @(negedge ready) begin
        #(SETTLE);
        if (reset_seen && !rst)
            fail("READY fell outside reset");
    end

    always @(negedge settled) begin
        #(SETTLE);
        if (reset_seen && !rst)
            fail("settled fell outside reset");
    end

    // RESET LEVELS AND UNKNOWNS
    function automatic logic [26:0] outputs();
        return {trk, tps, drv, cen, settled, ready, valid, d, dout};
    endfunction

    always @(clk or posedge rst) begin
        #(SETTLE);
        if (reset_seen && $isunknown(outputs()))
            fail($sformatf("unknown output bits %b", outputs()));
        if (rst && outputs() != 27'd0)
            fail($sformatf("outputs %b off their reset levels while rst is high", outputs()));
    end

    // RELEASE TO FIRST TRACK
    // Both clock edges are watched, so a track that starts on a falling edge is seen too.
    bit release_pending = 0;
    int release_edges;

    always @(negedge rst) begin
        release_pending = 1;
        release_edges = 0;
    end

    always @(clk) begin
        automatic logic rising = clk;
        #(SETTLE);
        if (release_pending && !rst) begin
            if (rising)
                release_edges++;
            if (release_edges < 2) begin
                if (trk || ready)
                    fail($sformatf("trk or READY high after %0d rising edges from release, expected after 2", release_edges));
                if (settled || d != 10'd0 || dout != 10'd0 || valid)
                    fail("an output left its reset level before the first track");
            end else begin
                if (!trk || !ready)
                    fail("trk or READY not high on the second rising edge after release");
                release_pending = 0;
            end
        end
        if (frame_open && !rst && phase($realtime) > 2.5 && !settled)
            fail("settled still low after sampling");
    end

    // STALL GUARD
    int cycles = 0;
    int cycle_limit = CAPACITY * 14;

    always @(posedge clk) begin
        cycles++;
        if (cycles > cycle_limit) begin
            fail($sformatf("stalled: %0d conversions of %0d done after %0d cycles", next_vector, conversions, cycles));
            $display("conversions = %0d", completed);
            $display("failures = %0d", failures);
            $finish;
        end
    end

    // SEQUENCE
    task automatic release_at(real fraction);
        @(posedge clk);
        #(fraction * PERIOD);
        rst = 1'b0;
    endtask

    task automatic run(int count);
        automatic int target = next_vector + count;
        wait (next_vector >= target || next_vector >= conversions);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE given");
        load(path);
        cycle_limit = 14 * (conversions + 2 * CASES) + 20 * CASES + 100;

        #10ns rst = 1'b1;
        repeat (4) @(posedge clk);
        release_at(0.3);
        run(RUN_BETWEEN);

        for (int index = 0; index < CASES; index++) begin
            @(posedge trk);
            #(ABORT_AT[index] * PERIOD);
            rst = 1'b1;
            repeat (HOLD_EDGES[index]) @(posedge clk);
            release_at(RELEASE_AT[index]);
            run(RUN_BETWEEN);
        end

        run(conversions);
        #(2 * PERIOD);

        if (next_vector != conversions)
            fail($sformatf("%0d conversions of %0d completed", next_vector, conversions));
        if (valid_pulses != completed)
            fail($sformatf("%0d VALID pulses for %0d completed conversions", valid_pulses, completed));
        if (dropped != CASES)
            fail($sformatf("%0d conversions dropped by %0d resets", dropped, CASES));
        $display("conversions = %0d", completed);
        $display("dropped = %0d", dropped);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
