// Vector wrapper of the logic for ngspice d_cosim, whose Verilator shim reorders scalar ports.

module rebquad_cosim (
    input  wire [26:0] inputs,   // {tw[23:0], en, rst_n, clk}
    output wire [9:0]  outputs   // {neg_cos, neg_sin, sel, d[6:0]}
);

    rebquad_logic logic_core (
        .clk     (inputs[0]),
        .rst_n   (inputs[1]),
        .en      (inputs[2]),
        .tw      (inputs[26:3]),
        .d       (outputs[6:0]),
        .sel     (outputs[7]),
        .neg_sin (outputs[8]),
        .neg_cos (outputs[9])
    );

endmodule
