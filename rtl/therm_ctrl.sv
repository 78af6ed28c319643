`timescale 1ns / 1ps
// Conversion control

module therm_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        osc,
    input  logic        start,
    input  logic        fine,
    input  logic        watch,
    input  logic [9:0]  trip,
    input  logic [5:0]  hyst,
    output logic [12:0] count,
    output logic        done,
    output logic        busy,
    output logic        error,
    output logic        hot
);

    localparam int unsigned CW = 13;
    localparam int unsigned TW = 11;
    localparam int unsigned LW = 10;

    localparam logic [TW-1:0] FAST_LAST = TW'(128 - 1);
    localparam logic [TW-1:0] FINE_LAST = TW'(1024 - 1);
    // Allow 16 clk_ref cycles for each acknowledgement, because a healthy
    // 0.7 MHz oscillator can need 6 at an unlucky phase. A late or stopped
    // oscillator ends the conversion with error set and count 0, so it never
    // reads as a cold die.
    localparam logic [TW-1:0] ACK_LIMIT = TW'(16);
    // Until the first rise acknowledgement after reset, allow 64 cycles instead,
    // because the core may take up to 50 us after the supply ramp to start the
    // oscillator. A window whose acknowledgement came that late is closed and
    // opened again, since its count would miss the oscillator's first edges.
    localparam logic [TW-1:0] WAKE_LIMIT = TW'(64);
    localparam logic [TW-1:0] ARM_MIN   = TW'(1);

    // Reset synchronisers
    logic [1:0] rst_ref_q;
    logic       rst_ref_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) rst_ref_q <= 2'b00;
        else        rst_ref_q <= {rst_ref_q[0], 1'b1};
    end
    assign rst_ref_n = rst_ref_q[1];

    logic [1:0] rst_osc_q;
    logic       rst_osc_n;

    always_ff @(posedge osc or negedge rst_n) begin
        if (!rst_n) rst_osc_q <= 2'b00;
        else        rst_osc_q <= {rst_osc_q[0], 1'b1};
    end
    assign rst_osc_n = rst_osc_q[1];

    // Gate synchroniser, counter and fall acknowledgement (osc domain)
    logic          gate_q;
    logic [2:0]    gsync_q;
    logic          gate_s;
    logic          gate_s_prev;
    logic [CW-1:0] osc_cnt_q;
    logic          fall_ack_q;
    logic          rise_ack;

    always_ff @(posedge osc or negedge rst_osc_n) begin
        if (!rst_osc_n) gsync_q <= 3'b000;
        else            gsync_q <= {gsync_q[1], gsync_q[0], gate_q};
    end
    assign gate_s      = gsync_q[1];
    assign gate_s_prev = gsync_q[2];
    assign rise_ack    = gsync_q[2];

    always_ff @(posedge osc or negedge rst_osc_n) begin
        if (!rst_osc_n)                  osc_cnt_q <= '0;
        else if (gate_s && !gate_s_prev) osc_cnt_q <= CW'(1);
        else if (gate_s && !(&osc_cnt_q)) osc_cnt_q <= osc_cnt_q + 1'b1;
    end

    always_ff @(posedge osc or negedge rst_osc_n) begin
        if (!rst_osc_n)                  fall_ack_q <= 1'b0;
        else if (gate_s && !gate_s_prev) fall_ack_q <= 1'b0;
        else if (!gate_s && gate_s_prev) fall_ack_q <= 1'b1;
    end

    // Acknowledgement synchronisers
    logic [1:0] rise_sync_q;
    logic [1:0] fall_sync_q;
    logic       ack_rise_s;
    logic       ack_fall_s;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            rise_sync_q <= 2'b00;
            fall_sync_q <= 2'b00;
        end else begin
            rise_sync_q <= {rise_sync_q[0], rise_ack};
            fall_sync_q <= {fall_sync_q[0], fall_ack_q};
        end
    end
    assign ack_rise_s = rise_sync_q[1];
    assign ack_fall_s = fall_sync_q[1];

    // Controller
    // S_ARM holds gate low until the osc domain has dropped its rise
    // acknowledgement from the previous conversion.
    typedef enum logic [1:0] {
        S_IDLE = 2'd0,
        S_ARM  = 2'd1,
        S_GATE = 2'd2,
        S_FALL = 2'd3
    } state_t;

    state_t        state_q, state_d;
    logic [TW-1:0] tmr_q, tmr_d;
    logic          gate_d;
    logic          fine_q, fine_d;
    logic          host_q, host_d;
    logic          pending_q, pending_d;
    logic          pending_fine_q, pending_fine_d;
    logic          retry_q, retry_d;
    logic          osc_seen_q;
    logic          rise_seen_q, rise_seen_d;
    logic          fall_armed_q, fall_armed_d;
    logic [LW-1:0] trip_q, trip_d;
    logic [LW-1:0] release_q, release_d;
    logic [TW-1:0] ack_limit;
    logic          host_taken;
    logic          queue;
    logic          begin_conv;
    logic          finish_ok;
    logic          finish_err;

    // A part whose oscillator has never answered since reset gets the longer allowance
    assign ack_limit = osc_seen_q ? ACK_LIMIT : WAKE_LIMIT;

    // A host start during a watch conversion waits for its end
    assign queue = start && state_q != S_IDLE && !host_q && !pending_q;

    always_comb begin
        state_d        = state_q;
        tmr_d          = tmr_q + 1'b1;
        gate_d         = gate_q;
        fine_d         = fine_q;
        host_d         = host_q;
        pending_d      = pending_q | queue;
        pending_fine_d = queue ? fine : pending_fine_q;
        retry_d        = retry_q;
        rise_seen_d    = rise_seen_q | ack_rise_s;
        fall_armed_d   = fall_armed_q | ~ack_fall_s;
        trip_d         = trip_q;
        release_d      = release_q;
        host_taken     = queue;
        begin_conv     = 1'b0;
        finish_ok      = 1'b0;
        finish_err     = 1'b0;

        case (state_q)
            S_IDLE: begin
                tmr_d = '0;
                if (start) begin
                    host_taken = 1'b1;
                    host_d     = 1'b1;
                    fine_d     = fine;
                    begin_conv = 1'b1;
                end else if (watch) begin
                    host_d     = 1'b0;
                    fine_d     = 1'b0;
                    begin_conv = 1'b1;
                end
            end
            S_ARM: begin
                if (!ack_rise_s && tmr_q >= ARM_MIN) begin
                    gate_d       = 1'b1;
                    tmr_d        = '0;
                    rise_seen_d  = 1'b0;
                    fall_armed_d = 1'b0;
                    state_d      = S_GATE;
                end else if (tmr_q == ack_limit) begin
                    finish_err = 1'b1;
                end
            end
            S_GATE: begin
                if (!rise_seen_q && !ack_rise_s && tmr_q == ack_limit) begin
                    finish_err = 1'b1;
                end else if (!rise_seen_q && ack_rise_s && tmr_q > ACK_LIMIT) begin
                    gate_d  = 1'b0;
                    tmr_d   = '0;
                    retry_d = 1'b1;
                    state_d = S_FALL;
                end else if (tmr_q == (fine_q ? FINE_LAST : FAST_LAST)) begin
                    gate_d  = 1'b0;
                    tmr_d   = '0;
                    state_d = S_FALL;
                end
            end
            S_FALL: begin
                if (ack_fall_s && !ack_rise_s && fall_armed_q) begin
                    if (retry_q) begin
                        retry_d = 1'b0;
                        tmr_d   = '0;
                        state_d = S_ARM;
                    end else begin
                        finish_ok = 1'b1;
                    end
                end else if (tmr_q == ack_limit) begin
                    finish_err = 1'b1;
                end
            end
            default: begin
                state_d = S_IDLE;
            end
        endcase

        // Serve a queued host start as soon as the watch conversion ends
        if (finish_ok || finish_err) begin
            state_d = S_IDLE;
            gate_d  = 1'b0;
            tmr_d   = '0;
            retry_d = 1'b0;
            if (pending_d) begin
                host_d     = 1'b1;
                fine_d     = pending_fine_d;
                pending_d  = 1'b0;
                begin_conv = 1'b1;
            end
        end

        // Take trip and hyst at the start of each conversion; the release level stops at 0
        if (begin_conv) begin
            state_d   = S_ARM;
            trip_d    = trip;
            release_d = (trip > LW'(hyst)) ? trip - LW'(hyst) : '0;
        end
    end

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state_q        <= S_IDLE;
            tmr_q          <= '0;
            gate_q         <= 1'b0;
            fine_q         <= 1'b0;
            host_q         <= 1'b0;
            pending_q      <= 1'b0;
            pending_fine_q <= 1'b0;
            retry_q        <= 1'b0;
            osc_seen_q     <= 1'b0;
            rise_seen_q    <= 1'b0;
            fall_armed_q   <= 1'b0;
            trip_q         <= '0;
            release_q      <= '0;
        end else begin
            state_q        <= state_d;
            tmr_q          <= tmr_d;
            gate_q         <= gate_d;
            fine_q         <= fine_d;
            host_q         <= host_d;
            pending_q      <= pending_d;
            pending_fine_q <= pending_fine_d;
            retry_q        <= retry_d;
            osc_seen_q     <= osc_seen_q | ack_rise_s;
            rise_seen_q    <= rise_seen_d;
            fall_armed_q   <= fall_armed_d;
            trip_q         <= trip_d;
            release_q      <= release_d;
        end
    end

    // Shutdown levels of this conversion, eight times higher in fine mode
    logic [CW-1:0] set_level;
    logic [CW-1:0] release_level;

    assign set_level     = fine_q ? {trip_q, 3'b000} : CW'(trip_q);
    assign release_level = fine_q ? {release_q, 3'b000} : CW'(release_q);

    // Outputs
    // count, done, busy and error belong to host conversions. A watch
    // conversion moves hot only, so a host code stays until it is read.
    logic [CW-1:0] count_q;
    logic          done_q;
    logic          busy_q;
    logic          error_q;
    logic          hot_q;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            count_q <= '0;
            done_q  <= 1'b0;
            busy_q  <= 1'b0;
            error_q <= 1'b0;
            hot_q   <= 1'b0;
        end else begin
            done_q <= (finish_ok | finish_err) & host_q;
            busy_q <= (host_d && state_d != S_IDLE) || pending_d;
            // The osc counter is still once the fall acknowledgement is through
            if (host_q && finish_ok)       count_q <= osc_cnt_q;
            else if (host_q && finish_err) count_q <= '0;
            if (host_taken)                error_q <= 1'b0;
            else if (host_q && finish_err) error_q <= 1'b1;
            // A stopped oscillator must never hide a hot die
            if (finish_err)                          hot_q <= 1'b1;
            else if (finish_ok && osc_cnt_q >= set_level)    hot_q <= 1'b1;
            else if (finish_ok && osc_cnt_q < release_level) hot_q <= 1'b0;
        end
    end

    assign count = count_q;
    assign done  = done_q;
    assign busy  = busy_q;
    assign error = error_q;
    assign hot   = hot_q;

endmodule
