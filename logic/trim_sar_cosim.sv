// Packs the trim logic ports into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module trim_sar_cosim (
    input  logic [8:0] pins_in,    // CLK, RST_N, DECISION, OVERRIDE_EN, OVERRIDE_CODE[4:0]
    output logic [7:0] pins_out    // TRIM_CODE[4:0], ROUND, STROBE, DONE
);

    trim_sar sar (
        .CLK(pins_in[8]),
        .RST_N(pins_in[7]),
        .DECISION(pins_in[6]),
        .OVERRIDE_EN(pins_in[5]),
        .OVERRIDE_CODE(pins_in[4:0]),
        .TRIM_CODE(pins_out[7:3]),
        .ROUND(pins_out[2]),
        .STROBE(pins_out[1]),
        .DONE(pins_out[0])
    );

endmodule
