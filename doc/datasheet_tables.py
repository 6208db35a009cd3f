"""Writes the datasheet's summary table from the records of a signoff run of eskel."""
import argparse
import json
import sys
from pathlib import Path

from doc.run_records import CORNERS, ROOT, RUN, RecordError, Run

OUT = ROOT / "doc" / "datasheet_tables.rst"
CORE_REPORT = Path("..") / "pa_core" / "report.json"   # beside the eskel run folder


def number(digits):
    return lambda value: f"{value:.{digits}f}"


def printed(bench, name, digits):
    def cell(run, corner):
        return number(digits)(run.figure(bench, corner, name))
    return cell


def op1db(name):
    # Where the sweep never compresses by 1 dB, its largest compression is given instead.
    def cell(run, corner):
        values = run.printed("large_signal", corner)
        if name in values:
            return f"{values[name]:.2f}"
        if "compression_max_db" not in values:
            raise RecordError(f"large_signal printed neither {name} nor compression_max_db at {corner}")
        return f"none, {values['compression_max_db']:.2f} dB at most"
    return cell


def peak_gain(run, corner):
    values = run.printed("small_signal", corner)
    return f"{values['gain_peak_db']:.2f} at {values['gain_peak_freq_ghz']:.2f} GHz"


def band(run, corner):
    values = run.printed("small_signal", corner)
    return f"{values['band_3db_low_ghz']:.2f} to {values['band_3db_high_ghz']:.2f}"


def k_with_delta(run, corner):
    values = run.printed("small_signal", corner)
    return f"{values['k_min']:.1f} (\\|Δ\\| {values['delta_at_k_min']:.3f})"


def spread(row):
    def cell(run, corner):
        values = run.row_values(row).get(corner)
        if not values:
            raise RecordError(f"row {row} has no value at {corner}")
        return f"{min(values):.2f} to {max(values):.2f} ({len(values)})"
    return cell


def typical_only(bench, name, digits):
    def cell(run, corner):
        return number(digits)(run.figure(bench, corner, name)) if corner == "tt" else "tt only"
    return cell


# SUMMARY ROWS
# (figure, unit, bench whose netlists tag the row, cell function)
ROWS = (
    ("Saturated output power", "dBm", "large_signal", printed("large_signal", "psat_dbm", 2)),
    ("Input power delivered at saturation", "dBm", "large_signal", printed("large_signal", "pin_dbm", 2)),
    ("Drain efficiency at saturation", "%", "large_signal", printed("large_signal", "drain_eff_pct", 1)),
    ("Power-added efficiency at saturation", "%", "large_signal", printed("large_signal", "pae_pct", 1)),
    ("OP1dB against the small-signal gain", "dBm", "large_signal", op1db("op1db_dbm")),
    ("OP1dB against the peak gain", "dBm", "large_signal", op1db("op1db_peak_dbm")),
    ("Gain at 2.9 GHz", "dB", "small_signal", printed("small_signal", "gain_2p9ghz_db", 2)),
    ("Gain at 3.0 GHz", "dB", "small_signal", printed("small_signal", "gain_db", 2)),
    ("Gain at 3.1 GHz", "dB", "small_signal", printed("small_signal", "gain_3p1ghz_db", 2)),
    ("Peak gain", "dB", "small_signal", peak_gain),
    ("3 dB band", "GHz", "small_signal", band),
    ("Input match S11 at 3.0 GHz", "dB", "small_signal", printed("small_signal", "s11_db", 1)),
    ("Lowest K, 0.5 to 12 GHz", "", "small_signal", k_with_delta),
    ("Lowest μ or μ', 0.5 to 12 GHz", "", "small_signal", printed("small_signal", "mu_min", 3)),
    ("Lowest μ or μ', 2.5 to 3.5 GHz", "", "small_signal", printed("small_signal", "mu_core_min", 3)),
    ("Largest common-mode reflection, 10 MHz to 12 GHz", "", "small_signal",
     printed("small_signal", "cm_reflection_max", 3)),
    ("Largest common-mode reflection, 2.5 to 3.5 GHz", "", "small_signal",
     printed("small_signal", "cm_core_reflection_max", 3)),
    ("Core current after trim", "mA", "trim", printed("trim", "iq_ma", 2)),
    ("Trim code", "", "trim", printed("trim", "trim_code", 0)),
    ("Core current after trim, mismatch samples", "mA", "trim", spread("iq_trimmed_mismatch")),
    ("Core current before trim (code 16), the same samples", "mA", "trim", spread("iq_pretrim_mismatch")),
    ("Core current per code (LSB)", "mA", "model", typical_only("model", "iq_lsb_ma", 3)),
    ("Quiescent current, VDD_PA", "mA", "trim", printed("trim", "vdd_pa_ma", 2)),
    ("Quiescent current, VDD_PA_REF", "mA", "trim", printed("trim", "vdd_pa_ref_ma", 2)),
    ("Quiescent current, VDD", "mA", "trim", printed("trim", "vdd_ma", 2)),
    ("Quiescent power", "mW", "trim", printed("trim", "pq_mw", 1)),
    ("Current at saturation, VDD_PA", "mA", "large_signal", printed("large_signal", "vdd_pa_psat_ma", 1)),
    ("Current at saturation, VDD", "mA", "large_signal", printed("large_signal", "vdd_psat_ma", 1)),
    ("Peak core lv Vgs", "V", "large_signal", printed("large_signal", "core_lv_vgs_peak_v", 3)),
    ("Peak core lv Vgd", "V", "large_signal", printed("large_signal", "core_lv_vgd_peak_v", 3)),
    ("Peak core lv Vds", "V", "large_signal", printed("large_signal", "core_lv_vds_peak_v", 3)),
    ("Peak core hv Vds", "V", "large_signal", printed("large_signal", "core_hv_vds_peak_v", 3)),
    ("Peak core hv Vdg", "V", "large_signal", printed("large_signal", "core_hv_vdg_peak_v", 3)),
    ("Peak core hv Vdb", "V", "large_signal", printed("large_signal", "core_hv_vdb_peak_v", 3)),
    ("Peak driver lv Vds", "V", "large_signal", printed("large_signal", "driver_vds_peak_v", 3)),
)


def source(run, bench):
    if bench == "model":
        return "model, fitted to the extracted core"
    extracted, _ = run.netlists(bench)
    return f"{'extracted core' if extracted else 'schematic'} ({bench})"


def core_area(run):
    path = run.folder / CORE_REPORT
    if not path.is_file():
        raise RecordError(f"{path} is not there: the pa_core run is needed for the area")
    figures = json.loads(path.read_text()).get("figures", {})
    if "pa_core.area_um2" not in figures:
        raise RecordError(f"{path} has no pa_core.area_um2")
    return figures["pa_core.area_um2"]


def tables(run, run_name):
    commit = run.commit()
    lines = [f".. generated by doc/datasheet_tables.py from {run_name} on commit {commit}; do not edit", "",
             f"Figures of {run_name} on commit {commit}. pa_core is its merged extraction in every bench "
             "that the source column calls extracted core, with the other blocks as schematics. "
             "Mismatch cells give the least and greatest of the samples, with their count.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Unit"] + [f"     - {corner}" for corner in CORNERS] + ["     - Source"]
    for label, unit, bench, cell in ROWS:
        lines += [f"   * - {label}", f"     - {unit}"]
        lines += [f"     - {cell(run, corner)}" for corner in CORNERS]
        lines += [f"     - {source(run, bench)}"]
    area = core_area(run)
    lines += ["", f"pa_core, drawn, occupies {area / 1e6:.3f} mm² (the pa_core run's layout report).", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=RUN, type=Path, help="eskel run folder")
    parser.add_argument("--name", default="signoff run signoff/eskel.toml", help="how the run is named")
    parser.add_argument("-o", "--output", default=OUT, type=Path)
    arguments = parser.parse_args(argv)
    try:
        text = tables(Run(arguments.run), arguments.name)
    except RecordError as error:
        print(f"datasheet tables: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
