// =============================================================================
// trim_ctrl_cosim.sv   Vector wrapper of trim_ctrl for ngspice d_cosim
// =============================================================================

`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, first element as the MSB
module trim_ctrl_cosim (
    input  logic [9:0]  din,
    output logic [10:0] dout
);

    trim_ctrl controller (
        .clk       (din[9]),
        .rst_n     (din[8]),
        .test_en   (din[7]),
        .pd        (din[6]),
        .start     (din[5]),
        .cmp       (din[4]),
        .bank_code (din[3:0]),
        .bank      (dout[10:7]),
        .kept      (dout[6:3]),
        .done      (dout[2]),
        .wide      (dout[1]),
        .empty     (dout[0])
    );

endmodule
