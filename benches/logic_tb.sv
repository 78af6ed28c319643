`timescale 1ns / 1ps
// Conversion control testbench

// The reference count is the number of osc rising edges at which the gate
// register is high, because the first synchroniser flip-flop samples exactly
// these. It must also lie within 1 of window * f.
module therm_ctrl_tb;

    localparam real TREF = 1000.0;  // ns

    logic        clk_ref = 1'b0;
    logic        rst_n;             // unknown until the first reset
    logic        start   = 1'b0;
    logic        fine    = 1'b0;
    logic        watch   = 1'b0;
    logic [9:0]  trip    = 10'd0;
    logic [5:0]  hyst    = 6'd0;
    logic        osc_gen = 1'b0;
    logic        osc_hi  = 1'b0;    // forces the oscillator input high
    wire         osc     = osc_gen | osc_hi;
    wire  [12:0] count;
    wire         done;
    wire         busy;
    wire         error;
    wire         hot;

    therm_ctrl dut (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .osc     (osc),
        .start   (start),
        .fine    (fine),
        .watch   (watch),
        .trip    (trip),
        .hyst    (hyst),
        .count   (count),
        .done    (done),
        .busy    (busy),
        .error   (error),
        .hot     (hot)
    );

    always #(TREF / 2.0) clk_ref = ~clk_ref;

    // ------------------------------------------------------------------
    // Oscillator generator
    // ------------------------------------------------------------------
    real osc_half   = 250.0;
    real osc_phase  = 0.0;
    bit  osc_run    = 1'b0;
    bit  osc_active = 1'b0;

    always begin
        wait (osc_run);
        osc_active = 1'b1;
        #(osc_phase);
        while (osc_run) begin
            osc_gen = 1'b1;
            #(osc_half);
            osc_gen = 1'b0;
            #(osc_half);
        end
        osc_active = 1'b0;
    end

    task automatic osc_stop();
        osc_run = 1'b0;
        wait (!osc_active);
    endtask

    // Start the oscillator `phase` ns after a clk_ref rising edge.
    task automatic osc_start(input real period, input real phase);
        osc_stop();
        @(posedge clk_ref);
        osc_half  = period / 2.0;
        osc_phase = phase;
        osc_run   = 1'b1;
    endtask

    // ------------------------------------------------------------------
    // Reference window: osc edges seen with the gate high, gate width
    // ------------------------------------------------------------------
    int unsigned ref_cnt = 0;
    realtime     gate_rise_t = 0;
    realtime     gate_fall_t = 0;
    int unsigned done_pulses = 0;

    always @(posedge osc) if (dut.gate_q === 1'b1) ref_cnt++;
    always @(posedge dut.gate_q) begin
        ref_cnt     = 0;
        gate_rise_t = $realtime;
    end
    always @(negedge dut.gate_q) gate_fall_t = $realtime;
    always @(posedge clk_ref) if (done === 1'b1) done_pulses++;

    // ------------------------------------------------------------------
    // Unknown outputs after the first reset: each output bit once
    // ------------------------------------------------------------------
    bit          reset_seen = 1'b0;
    logic [16:0] x_mask     = '0;
    wire  [16:0] outs       = {hot, error, busy, done, count};

    always @(negedge clk_ref) begin
        if (reset_seen) begin
            for (int i = 0; i < 17; i++) begin
                if (outs[i] !== 1'b0 && outs[i] !== 1'b1) x_mask[i] = 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------
    int n_pass = 0;
    int n_fail = 0;

    task automatic check(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("FAIL: %s (t = %0.1f us)", what, $realtime / 1000.0);
        end
    endtask

    // ------------------------------------------------------------------
    // Reference model of hot
    // ------------------------------------------------------------------
    // A conversion is good when its last window ran the full 128 or 1024
    // cycles and the oscillator still runs at its end. trip and hyst are
    // those at the conversion's first gate rise, and the window's length
    // gives the mode. The model moves at the controller's end strobe and
    // judges the outcome itself.
    logic        hot_ref     = 1'b0;
    bit          model_on    = 1'b0;
    bit          window_open = 1'b0;
    logic [9:0]  trip_model;
    logic [5:0]  hyst_model;
    int unsigned window_count = 0;
    int          window_cycles = 0;
    int unsigned ends = 0;
    realtime     end_t = 0;
    int unsigned hot_mismatches = 0;
    int unsigned outcome_mismatches = 0;

    always @(posedge dut.gate_q) begin
        if (!window_open) begin
            window_open = 1'b1;
            trip_model  = trip;
            hyst_model  = hyst;
        end
    end

    always @(negedge dut.gate_q) begin
        window_count  = ref_cnt;
        window_cycles = $rtoi(($realtime - gate_rise_t) / TREF + 0.5);
    end

    always @(negedge rst_n) begin
        hot_ref     = 1'b0;
        window_open = 1'b0;
    end

    always @(negedge clk_ref) begin
        bit good;
        int scale;
        int set_level;
        int release_level;
        if (model_on) begin
            if (hot !== hot_ref) begin
                hot_mismatches++;
                if (hot_mismatches <= 10)
                    $display("FAIL: hot = %b, reference model %b (t = %0.1f us)", hot, hot_ref, $realtime / 1000.0);
            end
            if (rst_n === 1'b1 && (dut.finish_ok || dut.finish_err)) begin
                good = window_open && dut.gate_q === 1'b0 && osc_active
                       && (window_cycles == 128 || window_cycles == 1024);
                if (good) begin
                    scale         = (window_cycles == 1024) ? 8 : 1;
                    set_level     = scale * trip_model;
                    release_level = (trip_model > hyst_model) ? scale * (trip_model - hyst_model) : 0;
                    if (window_count >= set_level)         hot_ref = 1'b1;
                    else if (window_count < release_level) hot_ref = 1'b0;
                end else begin
                    hot_ref = 1'b1;
                end
                if (good != dut.finish_ok) begin
                    outcome_mismatches++;
                    if (outcome_mismatches <= 10)
                        $display("FAIL: conversion ended %s, reference model %s (t = %0.1f us)",
                                 dut.finish_ok ? "good" : "in error", good ? "good" : "in error",
                                 $realtime / 1000.0);
                end
                window_open = 1'b0;
                ends++;
                end_t = $realtime;
            end
        end
    end

    // Wait for n more conversion ends and for hot to follow the last one
    task automatic wait_ends(input int n, input int limit = 5000);
        int unsigned target;
        int          cycles;
        target = ends + n;
        cycles = 0;
        while (ends < target && cycles < limit) begin
            @(negedge clk_ref);
            cycles++;
        end
        check(ends >= target, $sformatf("%0d conversion ends within %0d cycles", n, limit));
        @(negedge clk_ref);
    endtask

    // Pulses start for one cycle (inputs change on falling edges), then
    // waits for done for at most `limit` cycles. Checks the protocol: busy
    // high from the cycle after start until done, done one cycle long with
    // busy low.
    task automatic convert(input bit f, input int limit, input string name,
                           output bit got, output int cycles);
        bit busy_ok = 1'b1;
        @(negedge clk_ref);
        start = 1'b1;
        fine  = f;
        @(negedge clk_ref);
        start = 1'b0;
        got    = 1'b0;
        cycles = 1;
        while (cycles < limit) begin
            if (done === 1'b1) begin
                got = 1'b1;
                break;
            end
            if (busy !== 1'b1) busy_ok = 1'b0;
            @(negedge clk_ref);
            cycles++;
        end
        check(got, {name, ": done arrives"});
        check(busy_ok, {name, ": busy high from start to done"});
        if (got) begin
            check(busy === 1'b0, {name, ": busy low with done"});
            @(negedge clk_ref);
            check(done === 1'b0, {name, ": done lasts one cycle"});
        end
    endtask

    // A healthy conversion: exact count against the reference window,
    // within 1 of window * f, gate width, no error.
    task automatic good_case(input string name, input bit f,
                             input int exact = -1);
        bit   got;
        int   cycles;
        int   n;
        real  nominal;
        real  width;
        n       = f ? 1024 : 128;
        nominal = n * TREF / (2.0 * osc_half);
        convert(f, n + 60, name, got, cycles);
        width = (gate_fall_t - gate_rise_t) / TREF;
        $display("case %-28s count = %0d, reference = %0d, nominal = %0.2f, gate = %0.0f cycles, error = %0b, done after %0d cycles",
                 name, count, ref_cnt, nominal, width, error, cycles);
        check(error === 1'b0, {name, ": no error"});
        check(count === 13'(ref_cnt), {name, ": count equals osc edges in the gate window"});
        check($itor(count) >= nominal - 1.0 && $itor(count) <= nominal + 1.0,
              {name, ": count within 1 of window * f"});
        check(width == real'(n), {name, ": gate lasts exactly the window"});
        if (exact >= 0) check(count === 13'(exact), {name, ": exact count"});
    endtask

    // A conversion that must end in error with count 0.
    task automatic error_case(input string name, input int limit);
        bit got;
        int cycles;
        convert(1'b0, limit, name, got, cycles);
        $display("case %-28s count = %0d, error = %0b, done after %0d cycles",
                 name, count, error, cycles);
        check(error === 1'b1, {name, ": error"});
        check(count === 13'd0, {name, ": count 0"});
    endtask

    // ------------------------------------------------------------------
    // Thermal shutdown
    // ------------------------------------------------------------------
    // Phases have an odd number of picoseconds and half periods a whole
    // number, so an osc edge never meets a clk_ref edge.
    localparam real PHASE = 37.301;

    // Period of an oscillator that gives `counts` in a fast window
    function automatic real period_for(input real counts);
        return 128.0e3 / counts;
    endfunction

    // Change the frequency of the running oscillator at its next edge
    task automatic osc_retune(input real period);
        osc_half = period / 2.0;
    endtask

    // Change trip and hyst inside a window while watching, because the
    // model takes them at the first gate rise and the controller a cycle or
    // two earlier
    task automatic set_threshold(input int t, input int h);
        if (watch && dut.gate_q !== 1'b1) begin
            @(posedge dut.gate_q);
            repeat (2) @(negedge clk_ref);
        end
        @(negedge clk_ref);
        trip = 10'(t);
        hyst = 6'(h);
    endtask

    task automatic pulse_start(input bit f);
        @(negedge clk_ref);
        start = 1'b1;
        fine  = f;
        @(negedge clk_ref);
        start = 1'b0;
        fine  = 1'b0;
    endtask

    // Let a running watch conversion end
    task automatic drop_watch();
        watch = 1'b0;
        repeat (200) @(negedge clk_ref);
    endtask

    task automatic pulse_reset();
        @(negedge clk_ref);
        rst_n = 1'b0;
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
    endtask

    // Step the fast count to `counts` between two watch conversions, then
    // check hot after the first conversion at that count
    task automatic watch_step(input int counts, input logic expected, input string name);
        wait_ends(1);
        osc_retune(period_for(counts));
        wait_ends(1);
        $display("case %-36s count %0d, trip %0d, hyst %0d: hot = %b", name, window_count, trip, hyst, hot);
        check(window_count == counts, {name, ": window holds the intended count"});
        check(hot === expected, {name, expected ? ": hot set" : ": hot clear"});
    endtask

    // Host conversion while watch is low, hot checked with done
    task automatic host_case(input bit f, input logic expected, input string name);
        bit got;
        int cycles;
        convert(f, f ? 1024 + 60 : 128 + 60, name, got, cycles);
        $display("case %-36s count %0d, trip %0d, hyst %0d: hot = %b", name, count, trip, hyst, hot);
        check(hot === expected, {name, expected ? ": hot set" : ": hot clear"});
    endtask

    // Start the oscillator `delay` ns after reset is released, with watch high
    task automatic late_power_up(input real period, input real delay, input string name);
        int unsigned first;
        int          dp;
        bit          raised;
        bit          host_moved;
        osc_stop();
        set_threshold(300, 4);
        watch      = 1'b1;
        raised     = 1'b0;
        host_moved = 1'b0;
        pulse_reset();
        first = ends;
        dp    = done_pulses;
        fork
            begin
                #(delay);
                osc_half  = period / 2.0;
                osc_phase = PHASE;
                osc_run   = 1'b1;
            end
            repeat (700) begin
                @(negedge clk_ref);
                if (hot !== 1'b0) raised = 1'b1;
                if (busy !== 1'b0 || error !== 1'b0) host_moved = 1'b1;
            end
        join
        $display("case %-36s %0d watch conversions, hot raised = %b", name, ends - first, raised);
        check(!raised, {name, ": hot stays clear"});
        check(ends - first >= 3, {name, ": watch conversions run"});
        check(!host_moved && dp == done_pulses, {name, ": no done, busy or error"});
    endtask

    task automatic shutdown_cases();
        bit          got;
        int          cycles;
        int          dp;
        int unsigned first;
        bit          quiet;
        realtime     released;
        realtime     previous;
        real         interval;
        real         shortest;
        real         longest;
        real         periods[3] = '{1.0e3 / 0.7, 500.0, 250.0};
        logic [12:0] held;

        // Interval between watch conversions from 0.7 MHz to 4 MHz
        set_threshold(300, 4);
        watch = 1'b1;
        foreach (periods[i]) begin
            osc_start(periods[i], PHASE);
            wait_ends(2);
            shortest = 1.0e9;
            longest  = 0.0;
            repeat (4) begin
                previous = end_t;
                wait_ends(1);
                interval = (end_t - previous) / TREF;
                if (interval < shortest) shortest = interval;
                if (interval > longest)  longest  = interval;
            end
            $display("case %-36s a conversion every %0.0f to %0.0f cycles",
                     $sformatf("watching at %0.1f MHz", 1.0e3 / periods[i]), shortest, longest);
            check(shortest >= 128.0 && longest <= 140.0, "watch conversions follow each other within 140 cycles");
        end

        // Counts crossing trip up and down with one count of dither
        osc_start(period_for(255), PHASE);
        set_threshold(300, 4);
        watch = 1'b1;
        wait_ends(2);
        check(hot === 1'b0, "count 255 below trip 300: hot clear");
        set_threshold(256, 4);
        watch_step(255, 1'b0, "count 255 below trip 256");
        watch_step(256, 1'b1, "count 256 at trip");
        watch_step(255, 1'b1, "count 255 inside the hysteresis");
        watch_step(256, 1'b1, "count 256 again");
        watch_step(252, 1'b1, "count 252 at the release level");
        watch_step(251, 1'b0, "count 251 below the release level");
        watch_step(252, 1'b0, "count 252 after release");
        watch_step(255, 1'b0, "count 255 after release");
        watch_step(256, 1'b1, "count 256 sets again");

        // No hysteresis
        set_threshold(256, 0);
        watch_step(255, 1'b0, "hyst 0, count 255");
        watch_step(256, 1'b1, "hyst 0, count 256");
        watch_step(255, 1'b0, "hyst 0, count 255 clears");

        // Hysteresis at or above trip never releases
        set_threshold(50, 5);
        watch_step(60, 1'b1, "trip 50, count 60");
        watch_step(40, 1'b0, "trip 50 hyst 5, count 40 clears");
        watch_step(60, 1'b1, "trip 50, count 60 again");
        set_threshold(50, 50);
        watch_step(40, 1'b1, "hyst 50 = trip, count 40 holds");
        set_threshold(50, 63);
        watch_step(40, 1'b1, "hyst 63 > trip, count 40 holds");

        // trip 0 sets on every good conversion, trip 1023 only at 1023 counts
        set_threshold(1023, 4);
        watch_step(256, 1'b0, "trip 1023, count 256");
        watch_step(1024, 1'b1, "trip 1023, count 1024");
        watch_step(1020, 1'b1, "trip 1023, count 1020 holds");
        set_threshold(0, 0);
        watch_step(60, 1'b1, "trip 0, count 60");
        set_threshold(300, 4);
        watch_step(256, 1'b0, "trip 300, count 256 clears");
        set_threshold(0, 63);
        watch_step(40, 1'b1, "trip 0 hyst 63, count 40");

        // trip changed during a conversion takes effect at the next one
        set_threshold(300, 4);
        watch_step(256, 1'b0, "trip 300 before the change");
        @(posedge dut.gate_q);
        repeat (40) @(negedge clk_ref);
        set_threshold(200, 4);
        wait_ends(1);
        $display("case %-36s hot = %b after the conversion that was running", "trip 300 -> 200 mid-window", hot);
        check(hot === 1'b0, "trip changed mid-window: the running conversion keeps trip 300");
        wait_ends(1);
        check(hot === 1'b1, "trip changed mid-window: the next conversion uses trip 200");
        repeat (40) @(negedge clk_ref);
        set_threshold(300, 4);
        wait_ends(1);
        check(hot === 1'b1, "trip changed mid-window: hot holds in the running conversion");
        wait_ends(1);
        check(hot === 1'b0, "trip changed mid-window: hot clears at the next conversion");

        // Watch dropped during a conversion: that conversion ends, no other starts
        @(posedge dut.gate_q);
        repeat (40) @(negedge clk_ref);
        set_threshold(200, 4);
        watch = 1'b0;
        first = ends;
        quiet = 1'b1;
        dp    = done_pulses;
        repeat (400) begin
            @(negedge clk_ref);
            if (ends > first + 1 || busy !== 1'b0) quiet = 1'b0;
        end
        $display("case %-36s %0d conversion end, hot = %b", "watch dropped mid-window", ends - first, hot);
        check(ends == first + 1 && quiet, "watch dropped mid-window: the running conversion ends, no other starts");
        check(done_pulses == dp, "watch dropped mid-window: no done");
        check(dut.gate_q === 1'b0, "watch dropped mid-window: gate stays low");
        check(hot === 1'b0, "watch dropped mid-window: the running conversion keeps trip 300");

        // Host fine conversions compare with 8 trip and 8 (trip - hyst)
        set_threshold(300, 4);
        osc_retune(500.0);
        host_case(1'b1, 1'b0, "fine 2048 below 8 x 300");
        set_threshold(250, 4);
        host_case(1'b1, 1'b1, "fine 2048 at or above 8 x 250");
        osc_retune(1.024e3 / 1.984);
        host_case(1'b1, 1'b1, "fine 1984 inside the band holds");
        osc_retune(1.0e3 / 1.9);
        host_case(1'b1, 1'b0, "fine 1945 below 8 x 246 clears");
        osc_retune(1.024e3 / 1.984);
        host_case(1'b1, 1'b0, "fine 1984 inside the band holds");

        // Start and fine while watching: served when the watch conversion ends
        osc_retune(500.0);
        set_threshold(250, 4);
        watch = 1'b1;
        for (int f = 1; f >= 0; f--) begin
            bit busy_ok;
            @(posedge dut.gate_q);
            repeat (40) @(negedge clk_ref);
            dp = done_pulses;
            pulse_start(f[0]);
            busy_ok = 1'b1;
            cycles  = 1;
            while (done !== 1'b1 && cycles < 128 + 1024 + 100) begin
                if (busy !== 1'b1) busy_ok = 1'b0;
                @(negedge clk_ref);
                cycles++;
            end
            $display("case %-36s count = %0d, reference = %0d, done after %0d cycles, hot = %b",
                     f ? "start fine while watching" : "start fast while watching", count, ref_cnt, cycles, hot);
            check(done === 1'b1, "start while watching: done arrives");
            check(busy_ok, "start while watching: busy high from start to done");
            check(count === (f ? 13'd2048 : 13'd256) && count === 13'(ref_cnt),
                  f ? "start while watching: fine taken with start" : "start while watching: fast taken with start");
            check(error === 1'b0, "start while watching: no error");
            check(hot === 1'b1, "start while watching: hot set");
            repeat (300) @(negedge clk_ref);
            check(done_pulses == dp + 1, "start while watching: exactly one done");
        end

        // Host code left unread while watch conversions run
        drop_watch();
        host_case(1'b1, 1'b1, "host fine code before watching");
        held = count;
        osc_retune(1.0e3 / 1.5);
        set_threshold(300, 4);
        watch = 1'b1;
        dp    = done_pulses;
        quiet = 1'b1;
        first = ends;
        while (ends < first + 5) begin
            @(negedge clk_ref);
            if (count !== held || done !== 1'b0 || busy !== 1'b0 || error !== 1'b0) quiet = 1'b0;
        end
        @(negedge clk_ref);
        $display("case %-36s count = %0d after %0d watch conversions, hot = %b", "unread host code", count, ends - first, hot);
        check(quiet && done_pulses == dp, "unread host code: count, done, busy and error untouched by watch conversions");
        check(hot === 1'b0, "unread host code: hot follows the watch conversions");

        // Host error left unread while watch conversions run
        drop_watch();
        osc_stop();
        error_case("host error before watching", 128 + 40);
        osc_start(500.0, PHASE);
        watch = 1'b1;
        quiet = 1'b1;
        first = ends;
        while (ends < first + 3) begin
            @(negedge clk_ref);
            if (count !== 13'd0 || error !== 1'b1 || busy !== 1'b0) quiet = 1'b0;
        end
        check(quiet, "unread host error: held through watch conversions");
        check(hot === 1'b0, "unread host error: hot cleared by good watch conversions");

        // A host start clears error as before
        pulse_start(1'b0);
        check(error === 1'b0, "host start while watching clears error");
        wait (done === 1'b1);
        @(negedge clk_ref);

        // Oscillator stopped while watching
        set_threshold(300, 4);
        wait_ends(2);
        check(hot === 1'b0, "osc stopped while watching: hot clear before");
        osc_stop();
        first = ends;
        cycles = 0;
        while (hot !== 1'b1 && cycles < 400) begin
            @(negedge clk_ref);
            cycles++;
        end
        $display("case %-36s hot after %0d cycles, error = %b", "osc stopped while watching", cycles, error);
        check(hot === 1'b1, "osc stopped while watching: hot set");
        check(error === 1'b0 && busy === 1'b0, "osc stopped while watching: host outputs untouched");
        repeat (300) @(negedge clk_ref);
        check(hot === 1'b1, "osc stopped while watching: hot holds");
        osc_start(500.0, PHASE);
        wait_ends(3);
        check(hot === 1'b0, "osc running again while watching: hot clears");

        // Power-up: oscillator 45 us late after reset, with watch high
        late_power_up(500.0, 45.0e3, "osc 45 us after reset, 2.0 MHz");
        late_power_up(1.0e3 / 0.7, 45.0e3, "osc 45 us after reset, 0.7 MHz");

        // Power-up: host start with the oscillator 45 us late
        watch = 1'b0;
        osc_stop();
        pulse_reset();
        repeat (3) @(negedge clk_ref);
        fork
            convert(1'b0, 300, "host start, osc 45 us late", got, cycles);
            begin
                #(45.0e3);
                osc_half  = 250.0;
                osc_phase = PHASE;
                osc_run   = 1'b1;
            end
        join
        $display("case %-36s count = %0d, reference = %0d, error = %b, done after %0d cycles, hot = %b",
                 "host start, osc 45 us late", count, ref_cnt, error, cycles, hot);
        check(error === 1'b0 && count === 13'd256 && count === 13'(ref_cnt),
              "host start, osc 45 us late: good conversion of the full window");
        check(hot === 1'b0, "host start, osc 45 us late: no hot");

        // Power-up: oscillator never starts
        osc_stop();
        watch = 1'b1;
        pulse_reset();
        released = $realtime;
        cycles   = 0;
        while (hot !== 1'b1 && cycles < 200) begin
            @(negedge clk_ref);
            cycles++;
        end
        $display("case %-36s hot %0.1f us after reset", "osc never starts", ($realtime - released) / 1000.0);
        check(hot === 1'b1 && cycles >= 60 && cycles <= 80, "osc never starts: hot 60 to 80 us after reset");
        check(error === 1'b0 && busy === 1'b0 && count === 13'd0, "osc never starts: host outputs untouched");
        osc_start(500.0, PHASE);
        wait_ends(3);
        check(hot === 1'b0, "osc starts at last: hot clears");

        // Reset during a watch conversion
        set_threshold(200, 4);
        wait_ends(2);
        check(hot === 1'b1, "reset while watching: hot set before");
        @(posedge dut.gate_q);
        repeat (50) @(negedge clk_ref);
        #(123.0) rst_n = 1'b0;
        #(10.0);
        check(hot === 1'b0 && busy === 1'b0 && done === 1'b0 && error === 1'b0 && count === 13'd0,
              "reset while watching: outputs cleared at once");
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
        check(!$isunknown(outs), "reset while watching: known outputs");
        wait_ends(2);
        check(hot === 1'b1, "reset while watching: hot set again by the next conversions");
        drop_watch();
    endtask

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------
    initial begin : main
        bit   got;
        int   cycles;
        int   dp;
        real  ph;

        #5 rst_n = 1'b0;
        reset_seen = 1'b1;
        model_on   = 1'b1;
        osc_start(500.0, 137.0);
        repeat (5) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (5) @(negedge clk_ref);
        check(busy === 1'b0 && done === 1'b0 && error === 1'b0 && count === 13'd0 && hot === 1'b0,
              "outputs idle and known after reset");

        // 2.0 MHz, fast: exactly 256 at every phase (no edge meets clk_ref)
        for (int i = 0; i < 5; i++) begin
            ph = 13.0 + 97.3 * i;
            osc_start(500.0, ph);
            repeat (3) @(negedge clk_ref);
            good_case($sformatf("2.0 MHz fast phase %0.1f", ph), 1'b0, 256);
        end

        // 1.3 MHz, fast: 166.4 nominal
        for (int i = 0; i < 5; i++) begin
            ph = 29.0 + 151.7 * i;
            osc_start(1.0e3 / 1.3, ph);
            repeat (3) @(negedge clk_ref);
            good_case($sformatf("1.3 MHz fast phase %0.1f", ph), 1'b0);
        end

        // 0.7 MHz, fast, 20 phases over one oscillator period: never an error
        for (int i = 0; i < 20; i++) begin
            ph = 3.0 + (1.0e3 / 0.7) * i / 20.0;
            osc_start(1.0e3 / 0.7, ph);
            repeat (3) @(negedge clk_ref);
            good_case($sformatf("0.7 MHz fast phase %0.1f", ph), 1'b0);
        end

        // 4 MHz, fine: exactly 4096, no saturation
        osc_start(250.0, 37.0);
        repeat (3) @(negedge clk_ref);
        good_case("4.0 MHz fine", 1'b1, 4096);
        // 0.7 MHz, fine
        osc_start(1.0e3 / 0.7, 411.0);
        repeat (3) @(negedge clk_ref);
        good_case("0.7 MHz fine", 1'b1);

        // Oscillator held low: error, count 0, within 128 + 40 cycles
        osc_stop();
        error_case("osc held low", 128 + 40);
        // error is held until the next start
        repeat (20) @(negedge clk_ref);
        check(error === 1'b1 && count === 13'd0, "error held until the next start");
        // the next conversion with a running oscillator is good, error drops
        osc_start(500.0, 211.0);
        repeat (3) @(negedge clk_ref);
        @(negedge clk_ref);
        start = 1'b1;
        @(negedge clk_ref);
        start = 1'b0;
        check(error === 1'b0, "error cleared when the next start is taken");
        wait (done === 1'b1);
        @(negedge clk_ref);
        $display("case %-28s count = %0d, error = %0b", "after osc held low", count, error);
        check(error === 1'b0 && count === 13'd256, "conversion after an error is good");

        // Oscillator held high: error
        osc_stop();
        osc_hi = 1'b1;
        error_case("osc held high", 128 + 40);
        osc_hi = 1'b0;

        // Oscillator stops inside the window: error; with the oscillator
        // still stopped the next conversion fails too; once it runs again a
        // conversion is good.
        osc_start(500.0, 77.0);
        repeat (3) @(negedge clk_ref);
        fork
            error_case("osc stops in the window", 128 + 40);
            begin
                repeat (60) @(negedge clk_ref);
                osc_stop();
            end
        join
        error_case("osc still stopped", 128 + 40);
        osc_start(500.0, 77.0);
        repeat (3) @(negedge clk_ref);
        good_case("osc running again", 1'b0, 256);

        // Late oscillator: it starts 25 us after start, later than the
        // 16-cycle allowance: error. A start taken right after that done
        // must give a good conversion (osc domain cleaned up).
        osc_stop();
        fork
            error_case("late osc", 128 + 40);
            begin
                repeat (25) @(negedge clk_ref);
                #(300.0) osc_half = 1.0e3 / 1.4;
                osc_phase = 0.0;
                osc_run   = 1'b1;
            end
        join
        good_case("right after late osc", 1'b0);
        // the same with a 0.7 MHz oscillator starting just inside and just
        // outside the allowance
        for (int i = 0; i < 2; i++) begin
            osc_stop();
            fork
                begin : late_conv
                    bit g;
                    int c;
                    convert(1'b0, 128 + 40, $sformatf("osc late by %0d us", 10 + 8 * i), g, c);
                    $display("case %-28s count = %0d, error = %0b, done after %0d cycles",
                             $sformatf("osc late by %0d us", 10 + 8 * i), count, error, c);
                end
                begin
                    repeat (10 + 8 * i) @(negedge clk_ref);
                    osc_half  = 1.0e3 / 1.4;
                    osc_phase = 0.0;
                    osc_run   = 1'b1;
                end
            join
            if (i == 0) check(error === 1'b0 && (count == ref_cnt),
                              "osc 10 us late: good conversion, count equals the reference");
            else        check(error === 1'b1 && count === 13'd0,
                              "osc 18 us late: error, count 0");
            good_case($sformatf("after osc late by %0d us", 10 + 8 * i), 1'b0);
        end

        // start while busy is ignored, and fine is taken only with start
        osc_start(500.0, 123.0);
        repeat (3) @(negedge clk_ref);
        dp = done_pulses;
        fork
            good_case("start while busy", 1'b0, 256);
            begin
                repeat (50) @(negedge clk_ref);
                start = 1'b1;
                fine  = 1'b1;
                @(negedge clk_ref);
                start = 1'b0;
                fine  = 1'b0;
            end
        join
        repeat (200) @(negedge clk_ref);
        check(done_pulses == dp + 1, "start while busy: exactly one done");
        check(busy === 1'b0, "start while busy: idle afterwards");

        // reset in the middle of a conversion: idle, no unknown outputs
        @(negedge clk_ref);
        start = 1'b1;
        @(negedge clk_ref);
        start = 1'b0;
        repeat (70) @(negedge clk_ref);
        #(123.0) rst_n = 1'b0;
        #(10.0);
        check(busy === 1'b0 && done === 1'b0 && error === 1'b0 && count === 13'd0 && hot === 1'b0,
              "reset mid-conversion: outputs cleared at once");
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
        dp = done_pulses;
        repeat (200) @(negedge clk_ref);
        check(busy === 1'b0 && done_pulses == dp && !$isunknown(outs),
              "reset mid-conversion: idle and known afterwards");
        good_case("after reset", 1'b0, 256);

        // reset while the oscillator is stopped: known outputs, error on
        // the next conversion
        osc_stop();
        rst_n = 1'b0;
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (5) @(negedge clk_ref);
        check(!$isunknown(outs), "reset without oscillator: known outputs");
        error_case("no osc since reset", 128 + 40);

        shutdown_cases();

        check(x_mask == '0, "no unknown output after reset");
        check(hot_mismatches == 0, $sformatf("hot follows the reference model (%0d mismatched cycles)", hot_mismatches));
        check(outcome_mismatches == 0, $sformatf("conversion outcomes follow the reference model (%0d mismatches)", outcome_mismatches));
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $display("failures = %0d", n_fail);
        $display("unknown_outputs = %0d", $countones(x_mask));
        $finish;
    end

    // watchdog of the bench itself
    initial begin
        #(100.0e6);
        $display("FAIL: bench watchdog expired");
        $display("%0d passed, %0d failed", n_pass, n_fail + 1);
        $display("failures = %0d", n_fail + 1);
        $finish;
    end

endmodule
