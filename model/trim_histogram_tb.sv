// Power-up trim of a population of dies by trim_sar around the model's code to current.
`timescale 1ns / 1ps

// Parameter overrides of every model instance, empty for the model's own defaults
// (for example -DMODEL_PARAMETERS=".IQ_CODE0_MA(13.56),.IQ_LSB_MA(0.403)").
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif

module trim_histogram_tb;

    localparam real PERIOD_NS = 100.0;
    localparam real TARGET_MA = 20.0;
    localparam real COMPARATOR_DELAY_NS = 1.0;
    localparam int RESET_CYCLES = 3;
    localparam int DONE_TIMEOUT_CYCLES = 80;
    localparam int CODES = 32;

    // DUT
    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       DECISION = 1'b0;
    logic [4:0] TRIM_CODE;
    logic       ROUND;
    logic       STROBE;
    logic       DONE;
    logic       OUT_OF_RANGE;

    trim_sar dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .DECISION(DECISION),
        .OVERRIDE_EN(1'b0),
        .OVERRIDE_CODE(5'd0),
        .OVERRIDE_ROUND(1'b0),
        .TRIM_CODE(TRIM_CODE),
        .ROUND(ROUND),
        .STROBE(STROBE),
        .DONE(DONE),
        .OUT_OF_RANGE(OUT_OF_RANGE)
    );

    always #(PERIOD_NS / 2.0) CLK = ~CLK;

    // MODEL
    // core carries the DUT's code and ROUND, sense is the replica's view with ROUND low, and
    // unit tabulates the relation of a die at factor 1.
    real        die_scale = 1.0;
    real        offset_ma = 0.0;            // comparator and replica error, referred to the target
    real        iq_ma;
    real        sense_ma;
    logic [4:0] unit_code = 5'd0;
    logic       unit_round = 1'b0;
    real        unit_ma;
    real        unused_amplitude [3];
    real        unused_gain [3];
    real        unused_phase [3];

    eskel_model #(`MODEL_PARAMETERS) core (
        .amplitude_in(0.0), .trim_code(TRIM_CODE), .round(ROUND), .die_scale(die_scale),
        .amplitude_out(unused_amplitude[0]), .gain_db(unused_gain[0]),
        .phase_deg(unused_phase[0]), .iq_ma(iq_ma)
    );

    eskel_model #(`MODEL_PARAMETERS) sense (
        .amplitude_in(0.0), .trim_code(TRIM_CODE), .round(1'b0), .die_scale(die_scale),
        .amplitude_out(unused_amplitude[1]), .gain_db(unused_gain[1]),
        .phase_deg(unused_phase[1]), .iq_ma(sense_ma)
    );

    eskel_model #(`MODEL_PARAMETERS) unit (
        .amplitude_in(0.0), .trim_code(unit_code), .round(unit_round), .die_scale(1.0),
        .amplitude_out(unused_amplitude[2]), .gain_db(unused_gain[2]),
        .phase_deg(unused_phase[2]), .iq_ma(unit_ma)
    );

    // COMPARATOR
    // The StrongARM decides on the rising STROBE against the die's shifted target, and the SR
    // latch holds it until the next one.
    always @(posedge STROBE)
        DECISION <= #(COMPARATOR_DELAY_NS) sense_ma > TARGET_MA + offset_ma;

    // RELATION AT FACTOR 1
    task automatic print_unit_table;
        for (int code = 0; code < CODES; code++)
            for (int half = 0; half < 2; half++) begin
                unit_code = code[4:0];
                unit_round = half[0];
                #1ps;
                $display("unit %0d %0d %.9e", code, half, unit_ma);
            end
    endtask

    // ONE DIE
    // The current before trim is read under reset, at code 16 with ROUND low.
    task automatic trim_die(input int index, input real scale, input real offset);
        real pretrim_ma;
        int  elapsed;

        @(negedge CLK);
        RST_N = 1'b0;
        die_scale = scale;
        offset_ma = offset;
        repeat (RESET_CYCLES) @(negedge CLK);
        pretrim_ma = iq_ma;
        RST_N = 1'b1;

        elapsed = 0;
        while (DONE !== 1'b1) begin
            if (elapsed == DONE_TIMEOUT_CYCLES) begin
                $display("error: die %0d: DONE not high %0d cycles after reset", index, elapsed);
                $fatal(1);
            end
            @(negedge CLK);
            elapsed++;
        end
        $display("die %0d %.9e %.9e %0d %b %b %.9e %.9e", index, scale, offset, TRIM_CODE, ROUND,
            OUT_OF_RANGE, iq_ma, pretrim_ma);
    endtask

    // DIES FROM THE FILE
    // One die a line: its factor on the core current and its target offset in mA.
    task automatic trim_dies(input string path);
        int  file;
        int  fields;
        int  count = 0;
        real scale;
        real offset;

        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $fatal(1);
        end
        forever begin
            fields = $fscanf(file, "%f %f\n", scale, offset);
            if (fields == -1)
                break;
            if (fields != 2 || !(scale > 0.0)) begin
                $display("error: %s: garbled die after %0d dies", path, count);
                $fatal(1);
            end
            trim_die(count, scale, offset);
            count++;
        end
        $fclose(file);
        $display("dies = %0d", count);
    endtask

    // RUN
    string path;

    initial begin
        if ($test$plusargs("table"))
            print_unit_table;
        else if ($value$plusargs("dies=%s", path))
            trim_dies(path);
        else begin
            $display("error: give +table or +dies=FILE");
            $fatal(1);
        end
        $finish;
    end

endmodule
