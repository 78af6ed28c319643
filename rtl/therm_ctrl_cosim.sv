`timescale 1ns / 1ps
// Conversion control for d_cosim

// ngspice's Icarus interface takes one input and one output vector, and the
// first node of an instance's vector is the most significant bit:
// din = {trip[9:0], hyst[5:0], watch, fine, start, osc, rst_n, clk_ref},
// dout = {hot, error, busy, done, count[12:0]}.
module therm_ctrl_cosim (
    input  wire [21:0] din,
    output wire [16:0] dout
);

    therm_ctrl u_ctrl (
        .clk_ref (din[0]),
        .rst_n   (din[1]),
        .osc     (din[2]),
        .start   (din[3]),
        .fine    (din[4]),
        .watch   (din[5]),
        .hyst    (din[11:6]),
        .trip    (din[21:12]),
        .count   (dout[12:0]),
        .done    (dout[13]),
        .busy    (dout[14]),
        .error   (dout[15]),
        .hot     (dout[16])
    );

endmodule
