// Single-vector wrapper of trim_search for the ngspice d_cosim model.

`timescale 1ns / 1ps

// The ivlng shim maps XSPICE connections to vector bits MSB first, so the
// first node of each XSPICE list is din[3] and dout[7].
module trim_search_cosim (
    input  logic [3:0] din,  // step_high, start, rst_n, clk
    output logic [7:0] dout  // out_of_range, done, sample, force_hi, code[3:0]
);

    trim_search search (
        .clk          (din[0]),
        .rst_n        (din[1]),
        .start        (din[2]),
        .step_high    (din[3]),
        .force_hi     (dout[4]),
        .sample       (dout[5]),
        .code         (dout[3:0]),
        .done         (dout[6]),
        .out_of_range (dout[7])
    );

endmodule
