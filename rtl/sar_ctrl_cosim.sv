// Single-vector wrapper of sar_ctrl for the d_cosim model.

module sar_ctrl_cosim (
    input  logic [2:0]  inputs,  // clk, rst, comp
    output logic [26:0] outputs  // trk, tps, drv, cen, settled, ready, valid, d, dout
);

    sar_ctrl control (
        .clk     (inputs[2]),
        .rst     (inputs[1]),
        .comp    (inputs[0]),
        .trk     (outputs[26]),
        .tps     (outputs[25]),
        .drv     (outputs[24]),
        .cen     (outputs[23]),
        .settled (outputs[22]),
        .ready   (outputs[21]),
        .valid   (outputs[20]),
        .d       (outputs[19:10]),
        .dout    (outputs[9:0])
    );

endmodule
