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
    logic        osc_gen = 1'b0;
    logic        osc_hi  = 1'b0;    // forces the oscillator input high
    wire         osc     = osc_gen | osc_hi;
    wire  [12:0] count;
    wire         done;
    wire         busy;
    wire         error;

    therm_ctrl dut (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .osc     (osc),
        .start   (start),
        .fine    (fine),
        .count   (count),
        .done    (done),
        .busy    (busy),
        .error   (error)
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
    logic [15:0] x_mask     = '0;
    wire  [15:0] outs       = {error, busy, done, count};

    always @(negedge clk_ref) begin
        if (reset_seen) begin
            for (int i = 0; i < 16; i++) begin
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
    // Cases
    // ------------------------------------------------------------------
    initial begin : main
        bit   got;
        int   cycles;
        int   dp;
        real  ph;

        #5 rst_n = 1'b0;
        reset_seen = 1'b1;
        osc_start(500.0, 137.0);
        repeat (5) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (5) @(negedge clk_ref);
        check(busy === 1'b0 && done === 1'b0 && error === 1'b0 && count === 13'd0,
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
        check(busy === 1'b0 && done === 1'b0 && error === 1'b0 && count === 13'd0,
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

        check(x_mask == '0, "no unknown output after reset");
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $display("failures = %0d", n_fail);
        $display("unknown_outputs = %0d", $countones(x_mask));
        $finish;
    end

    // watchdog of the bench itself
    initial begin
        #(50.0e6);
        $display("FAIL: bench watchdog expired");
        $display("%0d passed, %0d failed", n_pass, n_fail + 1);
        $display("failures = %0d", n_fail + 1);
        $finish;
    end

endmodule
