import json
import subprocess

import pytest

from doc import datasheet_tables
from doc.run_records import CORNERS, RecordError, Run

CELLS = """* The cells of bench large_signal
* pa_core, extracted by the project
* pa_core
.subckt pa_core TAP_P TAP_N
.ends pa_core
* bias
.subckt bias NB NBD VDD VSS
.ends bias
"""


def make_run(root, figures=None, values=None, cells=CELLS):
    """A run folder at root/build/signoff/eskel inside a git checkout, as signoff writes it."""
    subprocess.run(["git", "init", "-q", str(root)], check=True)
    (root / "tracked.txt").write_text("one\n")
    subprocess.run(["git", "-C", str(root), "add", "tracked.txt"], check=True)
    subprocess.run(["git", "-C", str(root), "-c", "user.name=eskel", "-c", "user.email=eskel@localhost",
                    "commit", "-qm", "records"], check=True)
    folder = root / "build" / "signoff" / "eskel"
    for (bench, corner), printed in (figures or {}).items():
        place = folder / "spec" / bench / corner
        place.mkdir(parents=True, exist_ok=True)
        (place / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in printed.items()))
        (place / "cells.spice").write_text(cells)
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},mA,schematic"
                                                 for row, where, value in (values or [])]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


# PRINTED FIGURES

def test_printed_reads_every_log(tmp_path):
    folder = make_run(tmp_path, {("large_signal", "tt"): {"psat_dbm": 21.4151}})
    place = folder / "spec" / "large_signal" / "tt"
    (place / "run.log").write_text("i_pa                =  -1.99e-02 from=  1.3e-06\ntrim_code = 15\n")
    printed = Run(folder).printed("large_signal", "tt")
    assert printed == {"psat_dbm": 21.4151, "trim_code": 15.0}


def test_printed_refuses_garbled_and_conflicting(tmp_path):
    folder = make_run(tmp_path, {("trim", "tt"): {"iq_ma": "nan-ish"}})
    with pytest.raises(RecordError, match="not a number"):
        Run(folder).printed("trim", "tt")
    place = folder / "spec" / "trim" / "tt"
    (place / "post.log").write_text("iq_ma = 19.8\n")
    (place / "run.log").write_text("iq_ma = 20.1\n")
    with pytest.raises(RecordError, match="twice"):
        Run(folder).printed("trim", "tt")
    (place / "run.log").write_text("\n")
    (place / "post.log").write_text("no figures here\n")
    with pytest.raises(RecordError, match="no printed figure"):
        Run(folder).printed("trim", "tt")


def test_missing_run_or_corner_fails(tmp_path):
    with pytest.raises(RecordError):
        Run(tmp_path / "nothing")
    folder = make_run(tmp_path, {("trim", "tt"): {"iq_ma": 19.8}})
    with pytest.raises(RecordError, match="ss_hot"):
        Run(folder).printed("trim", "ss_hot")
    with pytest.raises(RecordError, match="no pq_mw"):
        Run(folder).figure("trim", "tt", "pq_mw")


# JUDGED VALUES

def test_row_values_by_corner_and_sample(tmp_path):
    folder = make_run(tmp_path, values=[("iq_trimmed_mismatch", "tt sample 1", 19.3),
                                        ("iq_trimmed_mismatch", "tt sample 2", 20.6),
                                        ("iq_trimmed_mismatch", "ss_hot sample 1", 19.9),
                                        ("psat", "tt", 21.4)])
    assert Run(folder).row_values("iq_trimmed_mismatch") == {"tt": [19.3, 20.6], "ss_hot": [19.9]}
    with pytest.raises(RecordError, match="no value"):
        Run(folder).row_values("op1db")


def test_row_values_refuse_garbled_file(tmp_path):
    folder = make_run(tmp_path)
    (folder / "spec" / "values.csv").write_text("name;value\npsat;21\n")
    with pytest.raises(RecordError, match="columns"):
        Run(folder).row_values("psat")
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(RecordError):
        Run(folder).row_values("psat")


# NETLISTS AND COMMIT

def test_netlists_from_cell_headers(tmp_path):
    folder = make_run(tmp_path, {("large_signal", "tt"): {"psat_dbm": 21.4}})
    run = Run(folder)
    assert run.netlists("large_signal") == (["pa_core"], ["bias"])
    assert run.netlist_words("large_signal") == "pa_core extracted, other blocks schematic"
    (folder / "spec" / "large_signal" / "tt" / "cells.spice").write_text(CELLS.replace(", extracted by the project", ""))
    assert run.netlist_words("large_signal") == "schematics"
    (folder / "spec" / "large_signal" / "tt" / "cells.spice").write_text("* nothing\n")
    with pytest.raises(RecordError, match="no cell"):
        run.netlists("large_signal")


def test_commit_marks_changed_sources_only(tmp_path):
    folder = make_run(tmp_path)
    run = Run(folder)
    head = run.commit()
    assert len(head) >= 7 and " " not in head
    (tmp_path / "tracked.txt").write_text("two\n")
    assert run.commit() == f"{head} with local changes"


# SUMMARY CELLS

def test_op1db_cell_falls_back_to_largest_compression(tmp_path):
    folder = make_run(tmp_path, {("large_signal", "tt"): {"op1db_dbm": 21.3715, "compression_max_db": 2.4},
                                 ("large_signal", "ss_hot"): {"compression_max_db": 0.944},
                                 ("large_signal", "ff_hot"): {"psat_dbm": 21.9}})
    run = Run(folder)
    cell = datasheet_tables.op1db("op1db_dbm")
    assert cell(run, "tt") == "21.37"
    assert cell(run, "ss_hot") == "none, 0.94 dB at most"
    with pytest.raises(RecordError):
        cell(run, "ff_hot")


def test_spread_in_both_orders(tmp_path):
    folder = make_run(tmp_path, values=[("iq", "tt sample 1", 21.1), ("iq", "tt sample 2", 18.9),
                                        ("iq", "ss_hot sample 1", 18.9), ("iq", "ss_hot sample 2", 21.1)])
    cell = datasheet_tables.spread("iq")
    assert cell(Run(folder), "tt") == cell(Run(folder), "ss_hot") == "18.90 to 21.10 (2)"
    with pytest.raises(RecordError):
        cell(Run(folder), "ff_cold")


def whole_run(tmp_path):
    printed = {
        "large_signal": {"psat_dbm": 21.4151, "pin_dbm": 3.825, "drain_eff_pct": 40.83, "pae_pct": 36.01,
                         "op1db_dbm": 21.37, "op1db_peak_dbm": 20.27, "compression_max_db": 2.4,
                         "vdd_pa_psat_ma": 229.7, "vdd_psat_ma": 32.3, "core_lv_vgs_peak_v": 1.4593,
                         "core_lv_vgd_peak_v": 1.416, "core_lv_vds_peak_v": 0.8, "core_hv_vds_peak_v": 2.02,
                         "core_hv_vdg_peak_v": 1.32, "core_hv_vdb_peak_v": 2.78, "driver_vds_peak_v": 0.69},
        "small_signal": {"gain_2p9ghz_db": 19.0, "gain_db": 19.66, "gain_3p1ghz_db": 20.3, "gain_peak_db": 21.99,
                         "gain_peak_freq_ghz": 3.3, "band_3db_low_ghz": 2.71, "band_3db_high_ghz": 3.92,
                         "s11_db": -20.0, "k_min": 152.6, "delta_at_k_min": 0.12, "mu_min": 1.023,
                         "mu_core_min": 1.209, "cm_reflection_max": 0.948, "cm_core_reflection_max": 0.70},
        "trim": {"iq_ma": 19.78, "trim_code": 15, "vdd_pa_ma": 19.78, "vdd_pa_ref_ma": 3.26, "vdd_ma": 30.8,
                 "pq_mw": 71.38},
        "model": {"iq_lsb_ma": 0.4032},
    }
    figures = {(bench, corner): values for bench, values in printed.items() for corner in CORNERS}
    values = [(row, f"{corner} sample {sample}", 19.0 + sample / 10)
              for row in ("iq_trimmed_mismatch", "iq_pretrim_mismatch") for corner in CORNERS for sample in (1, 2)]
    folder = make_run(tmp_path, figures, values)
    (folder.parent / "pa_core").mkdir()
    (folder.parent / "pa_core" / "report.json").write_text(json.dumps({"figures": {"pa_core.area_um2": 406921.9}}))
    return folder


def test_whole_table(tmp_path):
    text = datasheet_tables.tables(Run(whole_run(tmp_path)), "the test run")
    assert "   * - Saturated output power\n     - dBm\n     - 21.42\n" in text
    assert "     - 21.99 at 3.30 GHz\n" in text
    assert "     - 152.6 (\\|Δ\\| 0.120)\n" in text
    assert "     - 19.10 to 19.20 (2)\n" in text
    assert "     - 0.403\n     - tt only\n" in text
    assert "0.407 mm²" in text
    assert text.count("extracted core (large_signal)") == sum(bench == "large_signal"
                                                               for _, _, bench, _ in datasheet_tables.ROWS)


def test_whole_table_needs_the_core_run(tmp_path):
    folder = whole_run(tmp_path)
    (folder.parent / "pa_core" / "report.json").unlink()
    with pytest.raises(RecordError, match="pa_core run"):
        datasheet_tables.tables(Run(folder), "the test run")


# PLOTS

def test_plots_say_what_a_partial_run_lacks(tmp_path, capsys):
    from doc import plots
    folder = make_run(tmp_path)
    assert plots.main([str(folder), "-o", str(tmp_path / "out")]) == 0
    said = capsys.readouterr().out
    assert said.count("not drawn") == len(plots.PLOTS)
    assert "make SAMPLES=30" in said
    assert plots.main([str(folder), "-o", str(tmp_path / "out"), "--every"]) == 1
    assert plots.main([str(tmp_path / "no_run"), "-o", str(tmp_path / "out")]) == 1
