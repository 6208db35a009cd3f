import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import cli, rf, stepped
from measure.compression import compression_points
from measure.decks import ROOT, bench_deck, printed, run_deck
from measure.model_fit import (AM_AM_NAMES, R_IN_OHM, R_LOAD_OHM, amplitude, fit_am_am, fit_am_pm,
                               fit_code_current)

SWEEP_BENCH = "benches/large_signal.sp"
PARAMETERS_FILE = "model_parameters.json"
CODES_BENCH = "benches/held_codes.sp"
MODEL_SOURCE = ROOT / "model" / "eskel_model.sv"
CODES = 32

# MODEL RUN
# The model is simulated in Icarus with the fitted parameters: the output amplitude at every
# requested input amplitude, and the core current at code 16 with ROUND high.
PARAMETER_NAMES = {
    "gain_ss_db": "GAIN_SS_DB",
    "expansion_db": "EXPANSION_DB",
    "v_expansion": "V_EXPANSION",
    "expansion_order": "EXPANSION_ORDER",
    "v_saturation": "V_SATURATION",
    "smoothness": "SMOOTHNESS",
    "phase_per_expansion": "PHASE_PER_EXPANSION",
    "phase_per_compression": "PHASE_PER_COMPRESSION",
    "iq_code0_ma": "IQ_CODE0_MA",
    "iq_lsb_ma": "IQ_LSB_MA",
}
MODEL_LINE = re.compile(r"^model (\d+) amplitude_out = (\S+) phase_deg = (\S+)$", re.MULTILINE)
TOP = """`timescale 1ns / 1ps
module model_top;
    real amplitude_in, amplitude_out, gain_db, phase_deg, iq_ma;
    logic [4:0] trim_code = 5'd16;
    logic round = 1'b1;
    eskel_model #(
{parameters}
    ) model (
        .amplitude_in(amplitude_in), .trim_code(trim_code), .round(round), .die_scale(1.0),
        .amplitude_out(amplitude_out), .gain_db(gain_db), .phase_deg(phase_deg), .iq_ma(iq_ma)
    );
    initial begin
{steps}
        $display("model iq_ma = %.9e", iq_ma);
        $finish;
    end
endmodule
"""


def model_top(parameters, inputs):
    lines = ",\n".join(f"        .{PARAMETER_NAMES[name]}({float(value):.12g})" for name, value in parameters.items())
    steps = "\n".join(f"        amplitude_in = {float(value):.12g};\n        #1 $display(\"model {index} amplitude_out = %.9e "
                      f"phase_deg = %.9e\", amplitude_out, phase_deg);"
                      for index, value in enumerate(inputs))
    return TOP.format(parameters=lines, steps=steps)


def run_model(directory, parameters, inputs):
    """Output amplitude and phase of the model at each input amplitude, and its current at code 16."""
    missing = set(PARAMETER_NAMES) - set(parameters)
    if missing:
        raise ValueError(f"model parameters missing: {', '.join(sorted(missing))}")
    directory = Path(directory).resolve()
    source = directory / "model_top.sv"
    image = directory / "model_top.vvp"
    source.write_text(model_top(parameters, inputs))
    for command in (["iverilog", "-g2012", "-o", str(image), str(MODEL_SOURCE), str(source)],
                    ["vvp", "-n", str(image)]):
        result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
        if result.returncode != 0:
            raise ValueError(f"{command[0]} failed: {result.stderr.strip() or result.stdout.strip()}")
    output = result.stdout
    (directory / "model.log").write_text(output)

    found = {int(index): (float(out), float(phase)) for index, out, phase in MODEL_LINE.findall(output)}
    if sorted(found) != list(range(len(inputs))):
        raise ValueError(f"model printed {len(found)} of {len(inputs)} points")
    outputs = np.array([found[index][0] for index in range(len(inputs))])
    phases = np.array([found[index][1] for index in range(len(inputs))])
    return outputs, phases, printed(output, "model iq_ma")


def code_currents(output):
    if printed(output, "bits_wrong") != 0:
        raise ValueError("the held-code run did not count through the codes")
    return [printed(output, f"iq_ma_code{code}") for code in range(CODES)]


def figures(directory):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # BLOCK RUNS
    sweep_log = run_deck(directory, "sweep", bench_deck(SWEEP_BENCH, header, netlist, directory))
    if printed(sweep_log, "trim_done") != 1:
        raise ValueError("the trim before the drive sweep did not finish")
    levels = stepped.levels(directory / stepped.FILE)
    pin = np.array([level.pin_w for level in levels])
    pout = np.array([level.pout_w for level in levels])
    phase = np.array([level.phase_deg for level in levels])
    codes_log = run_deck(directory, "codes", bench_deck(CODES_BENCH, header, netlist, directory))
    return model_figures(directory, pin, pout, phase, code_currents(codes_log))


def model_figures(directory, pin, pout, phase, currents):
    """Fit the model to a drive sweep and the held codes, and compare it at the 1 dB input."""
    pin, pout, phase = (np.asarray(values, dtype=float) for values in (pin, pout, phase))

    # FIT
    parameters, am_am_rms = fit_am_am(pin, pout)
    parameters["phase_per_expansion"], parameters["phase_per_compression"], am_pm_rms = \
        fit_am_pm(pin, phase, parameters)
    code0, lsb, deviation = fit_code_current(currents)
    parameters["iq_code0_ma"], parameters["iq_lsb_ma"] = code0, lsb

    # MODEL AGAINST THE SWEEP
    pin_dbm = np.array([rf.dbm(power) for power in pin])
    pout_dbm = np.array([rf.dbm(power) for power in pout])
    sweep_inputs = list(amplitude(pin, R_IN_OHM))
    values = {name: parameters[name] for name in (*AM_AM_NAMES, "phase_per_expansion", "phase_per_compression",
                                                   "iq_code0_ma", "iq_lsb_ma")}
    values.update({"am_am_rms_db": am_am_rms, "am_pm_rms_deg": am_pm_rms, "code_deviation_lsb": deviation,
                   "levels": len(pin)})

    # 1 DB COMPRESSION INPUT
    # Taken from the transistors' sweep between its levels, and the model is run there. A sweep
    # that never compresses by 1 dB has no such input, and only its compression is printed.
    points = compression_points(pin_dbm, pout_dbm)
    values["compression_max_db"] = points["compression_max_db"]
    reached = "ip1db_dbm" in points
    if not reached:
        print(f"note: the transistors compress by at most {points['compression_max_db']:.3f} dB, "
              "so there is no 1 dB compression input", file=sys.stderr)
    inputs = sweep_inputs + ([float(amplitude(1e-3 * 10 ** (points["ip1db_dbm"] / 10), R_IN_OHM))]
                             if reached else [])
    outputs, _, iq_model = run_model(directory, parameters, inputs)
    model_dbm = np.array([rf.dbm(out ** 2 / (2 * R_LOAD_OHM)) for out in outputs])
    values["model_sweep_error_max_db"] = float(np.max(np.abs(model_dbm[:len(pin)] - pout_dbm)))
    values["iq_code16_round_ma"] = iq_model
    if reached:
        values.update({"ip1db_dbm": points["ip1db_dbm"], "op1db_dbm": points["op1db_dbm"],
                       "model_op1db_dbm": float(model_dbm[-1]),
                       "p1db_error_db": float(abs(model_dbm[-1] - points["op1db_dbm"]))})

    # RECORD
    # The fitted parameters and the sweep they came from, for the datasheet and the model records.
    record = {"parameters": parameters, "figures": values,
              "sweep": {"pin_w": pin.tolist(), "pout_w": pout.tolist(), "phase_deg": phase.tolist()},
              "code_currents_ma": [float(current) for current in currents]}
    (directory / PARAMETERS_FILE).write_text(json.dumps(record, indent=1) + "\n")
    return values


if __name__ == "__main__":
    sys.exit(cli.main(figures))
