// Self-checking testbench of the trim search against the real-number model's code to current.
`timescale 1ns / 1ps

module trim_sar_tb;

    localparam real PERIOD_NS = 100.0;
    localparam real TARGET_MA = 20.0;
    localparam real COMPARATOR_DELAY_NS = 1.0;  // slowest comparator corner, 0.85 ns, rounded up
    localparam int SEARCH_CYCLES = 30;
    localparam int DONE_TIMEOUT_CYCLES = 80;
    localparam int OVERRIDE_LATENCY = 3;        // CLK edges from OVERRIDE_EN to the outputs
    localparam int OVERRIDE_HOLD_CYCLES = 6;
    localparam int WATCHDOG_CYCLES = 100000;
    localparam int PRINTED_FAILURES = 40;
    localparam int IN_RANGE_DIES = 32;
    localparam int DIES = IN_RANGE_DIES + 2;    // every target code, then too low and too high
    localparam int DIE_TOO_LOW = IN_RANGE_DIES;
    localparam int DIE_TOO_HIGH = IN_RANGE_DIES + 1;
    localparam logic [4:0] RESET_CODE = 5'd16;

    // DUT
    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       DECISION = 1'b0;
    logic       OVERRIDE_EN = 1'b0;
    logic [4:0] OVERRIDE_CODE = 5'd0;
    logic       OVERRIDE_ROUND = 1'b0;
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

    // MODEL
    // core carries the DUT's code and ROUND. sense is the replica's view, which the
    // comparator reads with ROUND low. lookup tabulates codes for choosing the dies.
    real        die_scale = 1.0;
    real        iq_ma;
    real        sense_ma;
    logic [4:0] lookup_code = 5'd0;
    real        lookup_scale = 1.0;
    real        lookup_ma;
    real        unused_amplitude [3];
    real        unused_gain [3];
    real        unused_phase [3];

    eskel_model core (
        .amplitude_in(0.0), .trim_code(TRIM_CODE), .round(ROUND), .die_scale(die_scale),
        .amplitude_out(unused_amplitude[0]), .gain_db(unused_gain[0]),
        .phase_deg(unused_phase[0]), .iq_ma(iq_ma)
    );

    eskel_model sense (
        .amplitude_in(0.0), .trim_code(TRIM_CODE), .round(1'b0), .die_scale(die_scale),
        .amplitude_out(unused_amplitude[1]), .gain_db(unused_gain[1]),
        .phase_deg(unused_phase[1]), .iq_ma(sense_ma)
    );

    eskel_model lookup (
        .amplitude_in(0.0), .trim_code(lookup_code), .round(1'b0), .die_scale(lookup_scale),
        .amplitude_out(unused_amplitude[2]), .gain_db(unused_gain[2]),
        .phase_deg(unused_phase[2]), .iq_ma(lookup_ma)
    );

    // COMPARATOR
    // The StrongARM decides on the rising STROBE and the SR latch holds it until the next one.
    logic decision_unknown = 1'b0;

    always @(posedge STROBE)
        DECISION <= #(COMPARATOR_DELAY_NS) decision_unknown ? 1'bx : sense_ma > TARGET_MA;

    // BOOKKEEPING
    int    failures = 0;
    int    known_misses = 0;
    int    checks = 0;
    string case_name = "start";

    function automatic bit is_known_miss(input string name);
        // The search never compares code 0 or 31 itself, so a die whose target is one of
        // them cannot be told from a die beyond that end of the range.
        return name == "out_of_range_low_at_code_0" || name == "out_of_range_low_at_code_31";
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("FAIL %s at %0d ns: %s", case_name, $time, message);
    endtask

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition)
            fail(message);
    endtask

    task automatic check_or_miss(input bit condition, input string name, input string message);
        checks++;
        if (condition)
            return;
        if (is_known_miss(name)) begin
            known_misses++;
            $display("known miss %s: %s", name, message);
        end else begin
            fail(message);
        end
    endtask

    // REFERENCE SEQUENCE
    // A cycle count of the intended sequence: two edges of reset synchroniser, then 30
    // search cycles of six phases, STROBE in phase 4 only. The override holds the search at
    // cycle 0 from the third edge after OVERRIDE_EN rises, and the search starts again on
    // the third edge after it falls. DECISION and OVERRIDE_EN are checked here as well,
    // because the logic raises DONE over an unknown decision and reads an unknown
    // OVERRIDE_EN as low.
    int   reference_edges = 0;
    logic [1:0] reference_override = 2'b00;
    bit   reference_overridden = 1'b0;
    int   reference_step = 0;
    bit   reference_done = 1'b0;
    int   sequence_steps = 0;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            reference_edges = 0;
            reference_override = 2'b00;
            reference_overridden = 1'b0;
            reference_step = 0;
            reference_done = 1'b0;
        end else if (reference_edges < 2) begin
            reference_edges++;
        end else begin
            if (OVERRIDE_EN !== 1'b0 && OVERRIDE_EN !== 1'b1)
                fail("unknown OVERRIDE_EN at a CLK edge");
            if (!reference_override[1] && !reference_overridden && !reference_done
                    && reference_step % 6 == 5 && DECISION !== 1'b0 && DECISION !== 1'b1)
                fail("unknown DECISION at a sampling edge");

            if (reference_override[1]) begin
                reference_overridden = 1'b1;
                reference_step = 0;
                reference_done = 1'b0;
            end else if (reference_overridden) begin
                reference_overridden = 1'b0;
            end else if (!reference_done) begin
                if (reference_step == SEARCH_CYCLES - 1)
                    reference_done = 1'b1;
                else
                    reference_step++;
            end
            reference_override = {reference_override[0], OVERRIDE_EN};
        end
    end

    // Outputs are compared 30 ns after every rising edge, clear of the stimulus, which
    // changes on the falling edge or 75 ns after the rising one. ROUND under override is
    // left to the override cases.
    always @(posedge CLK) begin : compare
        bit strobe_expected;

        #(0.3 * PERIOD_NS);
        strobe_expected = !reference_overridden && !reference_done && reference_step % 6 == 4;
        sequence_steps++;
        check(STROBE === strobe_expected,
            $sformatf("STROBE %b, reference %b", STROBE, strobe_expected));
        check(DONE === reference_done,
            $sformatf("DONE %b, reference %b", DONE, reference_done));
        if (!reference_done)
            check(OUT_OF_RANGE === 1'b0,
                $sformatf("OUT_OF_RANGE %b before DONE", OUT_OF_RANGE));
        if (!reference_overridden)
            check(ROUND === reference_done,
                $sformatf("ROUND %b, reference %b", ROUND, reference_done));
    end

    // DIES
    // Each target die puts 20 mA at a fraction of the step above its code, so that the code
    // is the highest one at or below the target. The fraction varies to reach both ends of
    // the step.
    real die [DIES];
    int  expected_code [DIES];
    real die_lsb_ma [DIES];

    task automatic look_up(input real scale, input int code, output real current_ma);
        lookup_scale = scale;
        lookup_code = code[4:0];
        #1ps;
        current_ma = lookup_ma;
    endtask

    task automatic choose_dies;
        real unit_ma [32];
        real current_ma;
        real next_ma;
        real fraction;
        int  step_low;

        // Icarus 13 crashes when an output argument is an element of an automatic array,
        // so every look-up goes through a scalar.
        for (int code = 0; code < 32; code++) begin
            look_up(1.0, code, current_ma);
            unit_ma[code] = current_ma;
        end

        for (int code = 0; code < IN_RANGE_DIES; code++) begin
            fraction = 0.15 + 0.7 * (code % 4) / 3.0;
            step_low = code == 31 ? 30 : code;
            die[code] = TARGET_MA
                / (unit_ma[code] + fraction * (unit_ma[step_low + 1] - unit_ma[step_low]));
        end
        die[DIE_TOO_LOW] = 0.95 * TARGET_MA / unit_ma[31];
        die[DIE_TOO_HIGH] = 1.05 * TARGET_MA / unit_ma[0];

        for (int index = 0; index < DIES; index++) begin
            expected_code[index] = 0;
            for (int code = 0; code < 32; code++) begin
                look_up(die[index], code, current_ma);
                if (current_ma <= TARGET_MA)
                    expected_code[index] = code;
            end
            step_low = expected_code[index] == 31 ? 30 : expected_code[index];
            look_up(die[index], step_low, current_ma);
            look_up(die[index], step_low + 1, next_ma);
            die_lsb_ma[index] = next_ma - current_ma;
        end

        case_name = "dies";
        for (int code = 0; code < IN_RANGE_DIES; code++)
            check(expected_code[code] == code,
                $sformatf("die %0d has its target at code %0d", code, expected_code[code]));
        check(expected_code[DIE_TOO_LOW] == 31, "the die too low does not end at code 31");
        check(expected_code[DIE_TOO_HIGH] == 0, "the die too high does not end at code 0");
    endtask

    // STIMULUS STEPS
    // Inputs change on the falling edge, away from the edges that sample them.
    task automatic cycles(input int count);
        repeat (count) @(posedge CLK);
        @(negedge CLK);
    endtask

    task automatic reset_with_die(input int index);
        @(negedge CLK);
        RST_N = 1'b0;
        OVERRIDE_EN = 1'b0;
        die_scale = die[index];
        cycles(3);
        RST_N = 1'b1;
    endtask

    // Returns at the falling edge after DONE rose, or after the time-out with a failure.
    task automatic wait_done(output int elapsed);
        elapsed = 0;
        while (DONE !== 1'b1 && elapsed < DONE_TIMEOUT_CYCLES) begin
            cycles(1);
            elapsed++;
        end
        check(DONE === 1'b1, $sformatf("DONE not high %0d cycles on", DONE_TIMEOUT_CYCLES));
    endtask

    task automatic check_trimmed(input int index);
        check(TRIM_CODE === expected_code[index],
            $sformatf("TRIM_CODE %0d, expected %0d", TRIM_CODE, expected_code[index]));
        check(ROUND === 1'b1, $sformatf("ROUND %b after DONE", ROUND));
        check(STROBE === 1'b0, $sformatf("STROBE %b after DONE", STROBE));
    endtask

    task automatic check_reset_values;
        check(TRIM_CODE === RESET_CODE && ROUND === 1'b0 && STROBE === 1'b0 && DONE === 1'b0
                && OUT_OF_RANGE === 1'b0,
            $sformatf("under reset TRIM_CODE %0d ROUND %b STROBE %b DONE %b OUT_OF_RANGE %b",
                TRIM_CODE, ROUND, STROBE, DONE, OUT_OF_RANGE));
    endtask

    task automatic check_overridden;
        check(TRIM_CODE === OVERRIDE_CODE && ROUND === OVERRIDE_ROUND && STROBE === 1'b0
                && DONE === 1'b0 && OUT_OF_RANGE === 1'b0,
            $sformatf("under override %0d/%b: TRIM_CODE %0d ROUND %b STROBE %b DONE %b OUT_OF_RANGE %b",
                OVERRIDE_CODE, OVERRIDE_ROUND, TRIM_CODE, ROUND, STROBE, DONE, OUT_OF_RANGE));
    endtask

    // Asserts OVERRIDE_EN for the hold, checks the outputs once it has passed the
    // synchroniser, and releases it.
    task automatic hold_override(input logic [4:0] code, input logic round);
        OVERRIDE_CODE = code;
        OVERRIDE_ROUND = round;
        OVERRIDE_EN = 1'b1;
        cycles(OVERRIDE_LATENCY);
        repeat (OVERRIDE_HOLD_CYCLES - OVERRIDE_LATENCY) begin
            check_overridden;
            cycles(1);
        end
        check_overridden;
        OVERRIDE_EN = 1'b0;
    endtask

    // CASE GROUPS
    task automatic every_target_code;
        int elapsed;
        int out_of_range_dies = 0;

        for (int index = 0; index < DIES; index++) begin
            case_name = $sformatf("target die %0d", index);
            reset_with_die(index);
            wait_done(elapsed);
            check_trimmed(index);
            if (index < IN_RANGE_DIES) begin
                check(iq_ma >= TARGET_MA - die_lsb_ma[index] / 2.0
                        && iq_ma <= TARGET_MA + die_lsb_ma[index] / 2.0,
                    $sformatf("trimmed current %.4f mA, half LSB %.4f mA",
                        iq_ma, die_lsb_ma[index] / 2.0));
                check_or_miss(OUT_OF_RANGE === 1'b0,
                    $sformatf("out_of_range_low_at_code_%0d", index),
                    $sformatf("OUT_OF_RANGE %b at target code %0d", OUT_OF_RANGE, index));
            end else begin
                check(OUT_OF_RANGE === 1'b1,
                    $sformatf("OUT_OF_RANGE %b for a die beyond the range", OUT_OF_RANGE));
                out_of_range_dies++;
            end
        end
        $display("targets: %0d target codes and %0d dies beyond the range trimmed",
            IN_RANGE_DIES, out_of_range_dies);
    endtask

    task automatic override_at_every_cycle;
        int  die_index [2] = '{21, 10};
        logic [4:0] override_code [2] = '{5'd0, 5'd31};
        int  runs = 0;
        int  elapsed;
        int  undisturbed_code;
        bit  undisturbed_range;

        foreach (die_index[d]) begin
            case_name = $sformatf("undisturbed die %0d", die_index[d]);
            reset_with_die(die_index[d]);
            wait_done(elapsed);
            check_trimmed(die_index[d]);
            undisturbed_code = TRIM_CODE;
            undisturbed_range = OUT_OF_RANGE;

            for (int cycle = 0; cycle < SEARCH_CYCLES; cycle++)
                foreach (override_code[c])
                    for (int round_value = 0; round_value < 2; round_value++) begin
                        case_name = $sformatf("override %0d/%0d at bit %0d phase %0d, die %0d",
                            override_code[c], round_value, 4 - cycle / 6, cycle % 6, die_index[d]);
                        reset_with_die(die_index[d]);
                        // the search cycle k runs between the edges k + 2 and k + 3 after the release
                        cycles(cycle + 2);
                        hold_override(override_code[c], round_value[0]);
                        wait_done(elapsed);
                        check(TRIM_CODE === undisturbed_code && OUT_OF_RANGE === undisturbed_range,
                            $sformatf("after the release TRIM_CODE %0d OUT_OF_RANGE %b, undisturbed %0d %b",
                                TRIM_CODE, OUT_OF_RANGE, undisturbed_code, undisturbed_range));
                        check(elapsed == SEARCH_CYCLES + OVERRIDE_LATENCY,
                            $sformatf("DONE %0d cycles after the release, expected %0d",
                                elapsed, SEARCH_CYCLES + OVERRIDE_LATENCY));
                        check(ROUND === 1'b1, "ROUND low after the search that follows the release");
                        runs++;
                    end
        end
        $display("override: %0d runs, asserted at each of %0d search cycles with codes 0 and 31 and ROUND both ways, on 2 dies",
            runs, SEARCH_CYCLES);
    endtask

    task automatic write_back;
        int   elapsed;
        int   runs = 0;
        logic [4:0] trimmed_code;
        real  trimmed_ma;

        for (int index = 0; index < DIES; index++) begin
            case_name = $sformatf("write-back die %0d", index);
            reset_with_die(index);
            wait_done(elapsed);
            trimmed_code = TRIM_CODE;
            trimmed_ma = iq_ma;

            OVERRIDE_CODE = trimmed_code;
            OVERRIDE_ROUND = 1'b1;
            OVERRIDE_EN = 1'b1;
            cycles(OVERRIDE_LATENCY);
            check_overridden;
            check(iq_ma >= trimmed_ma - 1e-9 && iq_ma <= trimmed_ma + 1e-9,
                $sformatf("written back %.6f mA, trimmed %.6f mA", iq_ma, trimmed_ma));

            // ROUND low takes half an LSB off, which is what a tester without it would get
            OVERRIDE_ROUND = 1'b0;
            cycles(1);
            check_overridden;
            check(iq_ma >= trimmed_ma - die_lsb_ma[index] / 2.0 - 1e-9
                    && iq_ma <= trimmed_ma - die_lsb_ma[index] / 2.0 + 1e-9,
                $sformatf("written back with ROUND low %.6f mA, trimmed %.6f mA, half LSB %.6f mA",
                    iq_ma, trimmed_ma, die_lsb_ma[index] / 2.0));

            OVERRIDE_EN = 1'b0;
            wait_done(elapsed);
            check_trimmed(index);
            check(elapsed == SEARCH_CYCLES + OVERRIDE_LATENCY,
                $sformatf("DONE %0d cycles after the release, expected %0d",
                    elapsed, SEARCH_CYCLES + OVERRIDE_LATENCY));
            check(iq_ma >= trimmed_ma - 1e-9 && iq_ma <= trimmed_ma + 1e-9,
                $sformatf("trimmed again %.6f mA, first %.6f mA", iq_ma, trimmed_ma));
            runs++;
        end
        $display("write-back: %0d trimmed codes written back with OVERRIDE_ROUND high and low, then released",
            runs);
    endtask

    // Reset falls three quarters into the chosen search cycle, from the die of the first
    // search, and the new search runs on another die.
    task automatic reset_at_every_phase;
        int elapsed;
        int runs = 0;
        int first_die = 21;
        int second_die = 10;

        for (int cycle = 0; cycle < SEARCH_CYCLES + 3; cycle++) begin
            case (cycle)
                SEARCH_CYCLES:     case_name = "reset after DONE";
                SEARCH_CYCLES + 1: case_name = "reset after DONE beyond the range";
                SEARCH_CYCLES + 2: case_name = "reset under override";
                default: case_name = $sformatf("reset at bit %0d phase %0d", 4 - cycle / 6, cycle % 6);
            endcase
            reset_with_die(cycle == SEARCH_CYCLES + 1 ? DIE_TOO_HIGH : first_die);
            if (cycle < SEARCH_CYCLES) begin
                cycles(cycle + 2);
            end else begin
                wait_done(elapsed);
                if (cycle == SEARCH_CYCLES + 2) begin
                    OVERRIDE_CODE = 5'd31;
                    OVERRIDE_ROUND = 1'b1;
                    OVERRIDE_EN = 1'b1;
                    cycles(OVERRIDE_LATENCY);
                    check_overridden;
                end
            end

            #(PERIOD_NS / 4.0);
            RST_N = 1'b0;
            OVERRIDE_EN = 1'b0;
            die_scale = die[second_die];
            #1;
            check_reset_values;
            repeat (3) begin
                cycles(1);
                check_reset_values;
            end

            RST_N = 1'b1;
            wait_done(elapsed);
            check_trimmed(second_die);
            check(OUT_OF_RANGE === 1'b0, "OUT_OF_RANGE high after the search that follows reset");
            check(elapsed == SEARCH_CYCLES + 2,
                $sformatf("DONE %0d cycles after the release of RST_N, expected %0d",
                    elapsed, SEARCH_CYCLES + 2));
            runs++;
        end
        $display("reset: %0d runs, asserted at every phase of every bit, after DONE and under override",
            runs);
    endtask

`ifdef BENCH_UNKNOWN_INPUTS
    // Shows that the bench's own input checks count: the comparator gives an unknown
    // decision for bit 2, and OVERRIDE_EN is unknown for one cycle after DONE.
    task automatic unknown_inputs;
        int elapsed;

        case_name = "unknown inputs";
        reset_with_die(21);
        cycles(2 + 2 * 6);
        decision_unknown = 1'b1;
        cycles(6);
        decision_unknown = 1'b0;
        wait_done(elapsed);
        OVERRIDE_EN = 1'bx;
        cycles(1);
        OVERRIDE_EN = 1'b0;
        cycles(2);
        $display("unknown inputs: an unknown DECISION at bit 2 and an unknown OVERRIDE_EN for one cycle");
    endtask
`endif

    // RUN
    initial begin
        choose_dies;
        every_target_code;
        override_at_every_cycle;
        write_back;
        reset_at_every_phase;
`ifdef BENCH_UNKNOWN_INPUTS
        unknown_inputs;
`endif
        $display("sequence: STROBE and DONE checked against the reference at %0d clock steps",
            sequence_steps);
        $display("checks = %0d", checks);
        $display("known_misses = %0d", known_misses);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        repeat (WATCHDOG_CYCLES) @(posedge CLK);
        $display("error: the bench did not finish within %0d cycles", WATCHDOG_CYCLES);
        $fatal(1);
    end

endmodule
