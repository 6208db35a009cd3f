// Reset test of the trim search: no output may be unknown under reset or after its release.
`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam real PERIOD_NS = 100.0;
    localparam int RESET_CYCLES = 4;
    localparam int RELEASE_CYCLES = 40;         // past the end of a search
    localparam int SEARCH_START_CYCLES = 12;    // into bit 3
    localparam logic [4:0] DECISION_ABOVE = 5'd20;

    // DUT
    logic       CLK = 1'b0;
    logic       RST_N = 1'bx;
    logic       DECISION = 1'bx;
    logic       OVERRIDE_EN = 1'bx;
    logic [4:0] OVERRIDE_CODE = 5'bxxxxx;
    logic       OVERRIDE_ROUND = 1'bx;
    logic [4:0] TRIM_CODE;
    logic       ROUND;
    logic       STROBE;
    logic       DONE;
    logic       OUT_OF_RANGE;

    trim_sar dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .DECISION(DECISION),
        .OVERRIDE_EN(OVERRIDE_EN),
        .OVERRIDE_CODE(OVERRIDE_CODE),
        .OVERRIDE_ROUND(OVERRIDE_ROUND),
        .TRIM_CODE(TRIM_CODE),
        .ROUND(ROUND),
        .STROBE(STROBE),
        .DONE(DONE),
        .OUT_OF_RANGE(OUT_OF_RANGE)
    );

    always #(PERIOD_NS / 2.0) CLK = ~CLK;

    // COMPARATOR
    // A known decision on every strobe once the inputs are known: above target from code 20.
    bit inputs_known = 1'b0;

    always @(posedge STROBE)
        if (inputs_known)
            DECISION <= #1 TRIM_CODE >= DECISION_ABOVE;

    // CHECKS
    int    unknown_outputs = 0;
    int    samples = 0;
    string case_name = "start";

    task automatic sample_outputs(input string moment);
        logic [8:0] outputs;

        outputs = {TRIM_CODE, ROUND, STROBE, DONE, OUT_OF_RANGE};
        samples++;
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown_outputs++;
        if (^outputs === 1'bx)
            $display("UNKNOWN %s, %s at %0d ns: TRIM_CODE %b ROUND %b STROBE %b DONE %b OUT_OF_RANGE %b",
                case_name, moment, $time, TRIM_CODE, ROUND, STROBE, DONE, OUT_OF_RANGE);
    endtask

    // Samples twice a cycle, just after each edge, for the given number of cycles.
    task automatic sample_cycles(input int count, input string moment);
        repeat (count) begin
            @(posedge CLK);
            #1;
            sample_outputs(moment);
            @(negedge CLK);
            #1;
            sample_outputs(moment);
        end
    endtask

    task automatic drive_unknown;
        inputs_known = 1'b0;
        DECISION = 1'bx;
        OVERRIDE_EN = 1'bx;
        OVERRIDE_CODE = 5'bxxxxx;
        OVERRIDE_ROUND = 1'bx;
    endtask

    task automatic drive_known;
        inputs_known = 1'b1;
        DECISION = 1'b0;
        OVERRIDE_EN = 1'b0;
        OVERRIDE_CODE = 5'd0;
        OVERRIDE_ROUND = 1'b0;
    endtask

    // RST_N falls a third of a cycle after a rising edge, away from the clock.
    task automatic assert_reset;
        @(posedge CLK);
        #(PERIOD_NS / 3.0);
        RST_N = 1'b0;
        #1;
        sample_outputs("at the assertion");
        sample_cycles(RESET_CYCLES, "under reset");
    endtask

    // Inputs become known a cycle before RST_N rises on a falling edge.
    task automatic release_reset(input int count);
        @(negedge CLK);
        drive_known;
        sample_cycles(1, "under reset");
        @(negedge CLK);
        RST_N = 1'b1;
        sample_cycles(count, "after the release");
    endtask

    task automatic assert_reset_unknown_inputs;
        fork
            assert_reset;
            begin
                @(negedge RST_N);
                drive_unknown;
            end
        join
    endtask

    // CASES
    // The first three releases are followed into the search, so the next reset falls in it.
    initial begin
        case_name = "power-up, inputs unknown";
        #(2.5 * PERIOD_NS);
        assert_reset;
        release_reset(SEARCH_START_CYCLES);

        case_name = "mid-search, inputs known";
        assert_reset;
        release_reset(SEARCH_START_CYCLES + 7);

        case_name = "mid-search, inputs unknown under reset";
        assert_reset_unknown_inputs;
        release_reset(RELEASE_CYCLES);

        case_name = "after DONE, inputs known";
        assert_reset;
        release_reset(RELEASE_CYCLES);

        case_name = "under override, inputs unknown under reset";
        @(negedge CLK);
        OVERRIDE_CODE = 5'd31;
        OVERRIDE_ROUND = 1'b1;
        OVERRIDE_EN = 1'b1;
        repeat (5) @(posedge CLK);
        assert_reset_unknown_inputs;
        release_reset(RELEASE_CYCLES);

        $display("reset test: 5 cases, RST_N asserted with the clock running, inputs known and unknown under reset and known from a cycle before the release, %0d samples",
            samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
