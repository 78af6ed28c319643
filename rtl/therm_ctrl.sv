`timescale 1ns / 1ps
// Conversion control

module therm_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        osc,
    input  logic        start,
    input  logic        fine,
    output logic [12:0] count,
    output logic        done,
    output logic        busy,
    output logic        error
);

    localparam int unsigned CW = 13;
    localparam int unsigned TW = 11;

    localparam logic [TW-1:0] FAST_LAST = TW'(128 - 1);
    localparam logic [TW-1:0] FINE_LAST = TW'(1024 - 1);
    // Allow 16 clk_ref cycles for each acknowledgement, because a healthy
    // 0.7 MHz oscillator can need 6 at an unlucky phase. A late or stopped
    // oscillator ends the conversion with error set and count 0, so it never
    // reads as a cold die.
    localparam logic [TW-1:0] ACK_LIMIT = TW'(16);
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
    logic          rise_seen_q, rise_seen_d;
    logic          fall_armed_q, fall_armed_d;
    logic          accept;
    logic          finish_ok;
    logic          finish_err;

    always_comb begin
        state_d      = state_q;
        tmr_d        = tmr_q + 1'b1;
        gate_d       = gate_q;
        fine_d       = fine_q;
        rise_seen_d  = rise_seen_q | ack_rise_s;
        fall_armed_d = fall_armed_q | ~ack_fall_s;
        accept       = 1'b0;
        finish_ok    = 1'b0;
        finish_err   = 1'b0;

        case (state_q)
            S_IDLE: begin
                tmr_d = '0;
                if (start) begin
                    accept  = 1'b1;
                    fine_d  = fine;
                    state_d = S_ARM;
                end
            end
            S_ARM: begin
                if (!ack_rise_s && tmr_q >= ARM_MIN) begin
                    gate_d       = 1'b1;
                    tmr_d        = '0;
                    rise_seen_d  = 1'b0;
                    fall_armed_d = 1'b0;
                    state_d      = S_GATE;
                end else if (tmr_q == ACK_LIMIT) begin
                    finish_err = 1'b1;
                end
            end
            S_GATE: begin
                if (!rise_seen_q && !ack_rise_s && tmr_q == ACK_LIMIT) begin
                    finish_err = 1'b1;
                end else if (tmr_q == (fine_q ? FINE_LAST : FAST_LAST)) begin
                    gate_d  = 1'b0;
                    tmr_d   = '0;
                    state_d = S_FALL;
                end
            end
            S_FALL: begin
                if (ack_fall_s && !ack_rise_s && fall_armed_q) begin
                    finish_ok = 1'b1;
                end else if (tmr_q == ACK_LIMIT) begin
                    finish_err = 1'b1;
                end
            end
            default: begin
                state_d = S_IDLE;
            end
        endcase

        if (finish_ok || finish_err) begin
            state_d = S_IDLE;
            gate_d  = 1'b0;
            tmr_d   = '0;
        end
    end

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state_q      <= S_IDLE;
            tmr_q        <= '0;
            gate_q       <= 1'b0;
            fine_q       <= 1'b0;
            rise_seen_q  <= 1'b0;
            fall_armed_q <= 1'b0;
        end else begin
            state_q      <= state_d;
            tmr_q        <= tmr_d;
            gate_q       <= gate_d;
            fine_q       <= fine_d;
            rise_seen_q  <= rise_seen_d;
            fall_armed_q <= fall_armed_d;
        end
    end

    // Outputs
    logic [CW-1:0] count_q;
    logic          done_q;
    logic          busy_q;
    logic          error_q;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            count_q <= '0;
            done_q  <= 1'b0;
            busy_q  <= 1'b0;
            error_q <= 1'b0;
        end else begin
            done_q <= finish_ok | finish_err;
            busy_q <= (state_d != S_IDLE);
            // The osc counter is still once the fall acknowledgement is through
            if (finish_ok)       count_q <= osc_cnt_q;
            else if (finish_err) count_q <= '0;
            if (accept)          error_q <= 1'b0;
            else if (finish_err) error_q <= 1'b1;
        end
    end

    assign count = count_q;
    assign done  = done_q;
    assign busy  = busy_q;
    assign error = error_q;

endmodule
