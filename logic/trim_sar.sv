// Successive-approximation search for the core bias trim code, with a tester override.
`timescale 1ns / 1ps

module trim_sar (
    input  logic       CLK,             // 10 MHz
    // Hold RST_N low until VDD, VDD_PA, VDD_PA_REF and IREF have settled.
    // A trim that runs before VDD_PA is up ends at a wrong code and still raises DONE.
    input  logic       RST_N,           // asserted low, asynchronous assert
    input  logic       DECISION,        // 1 when the replica current is above its target
    input  logic       OVERRIDE_EN,
    input  logic [4:0] OVERRIDE_CODE,
    input  logic       OVERRIDE_ROUND,  // ROUND while the override is in force
    output logic [4:0] TRIM_CODE,
    output logic       ROUND,           // half-LSB cell on
    output logic       STROBE,          // comparator clock
    output logic       DONE,
    output logic       OUT_OF_RANGE     // all five decisions agreed, code 0 or 31
);

    localparam logic [4:0] START_CODE = 5'b10000;
    localparam logic [4:0] LAST_CODE = 5'b11111;
    localparam logic [2:0] STROBE_PHASE = 3'd4;
    localparam logic [2:0] LAST_PHASE = 3'd5;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] override_sync;
    logic       override;
    logic       overridden;
    logic [4:0] code;
    logic [4:0] next_code;
    logic [4:0] mask;
    logic [2:0] phase;

    // RESET SYNCHRONISER
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // OVERRIDE SYNCHRONISER
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)
            override_sync <= 2'b00;
        else
            override_sync <= {override_sync[0], OVERRIDE_EN};

    assign override = override_sync[1];

    // SEARCH
    // Each bit takes six cycles: phases 0 to 3 let the bias settle, STROBE is high in
    // phase 4, and DECISION is sampled on the edge that ends phase 5.
    // The final code is 0 only if every decision was high and 31 only if every decision was
    // low, so OUT_OF_RANGE is taken from the code that ends the search.
    assign next_code = (DECISION ? code & ~mask : code) | (mask >> 1);

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            code <= START_CODE;
            mask <= START_CODE;
            phase <= 3'd0;
            overridden <= 1'b0;
            STROBE <= 1'b0;
            ROUND <= 1'b0;
            DONE <= 1'b0;
            OUT_OF_RANGE <= 1'b0;
        end else if (override) begin
            code <= OVERRIDE_CODE;
            mask <= START_CODE;
            phase <= 3'd0;
            overridden <= 1'b1;
            STROBE <= 1'b0;
            ROUND <= OVERRIDE_ROUND;
            DONE <= 1'b0;
            OUT_OF_RANGE <= 1'b0;
        end else if (overridden) begin
            // release: start over from the MSB so no override bit survives
            code <= START_CODE;
            overridden <= 1'b0;
            ROUND <= 1'b0;
        end else if (!DONE) begin
            STROBE <= phase == STROBE_PHASE - 3'd1;
            if (phase == LAST_PHASE) begin
                phase <= 3'd0;
                code <= next_code;
                mask <= mask >> 1;
                if (mask[0]) begin
                    ROUND <= 1'b1;
                    DONE <= 1'b1;
                    OUT_OF_RANGE <= next_code == 5'b00000 || next_code == LAST_CODE;
                end
            end else begin
                phase <= phase + 3'd1;
            end
        end
    end

    assign TRIM_CODE = code;

endmodule
