// Packs the trim logic ports into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module trim_sar_cosim (
    input  logic [9:0] pins_in,    // CLK, RST_N, DECISION, OVERRIDE_EN, OVERRIDE_ROUND, OVERRIDE_CODE[4:0]
    output logic [8:0] pins_out    // TRIM_CODE[4:0], ROUND, STROBE, DONE, OUT_OF_RANGE
);

    trim_sar sar (
        .CLK(pins_in[9]),
        .RST_N(pins_in[8]),
        .DECISION(pins_in[7]),
        .OVERRIDE_EN(pins_in[6]),
        .OVERRIDE_ROUND(pins_in[5]),
        .OVERRIDE_CODE(pins_in[4:0]),
        .TRIM_CODE(pins_out[8:4]),
        .ROUND(pins_out[3]),
        .STROBE(pins_out[2]),
        .DONE(pins_out[1]),
        .OUT_OF_RANGE(pins_out[0])
    );

endmodule
