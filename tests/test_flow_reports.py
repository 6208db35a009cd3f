import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import flow_reports
from measure.flow_reports import FlowReportError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TIMING_SCRIPT = ROOT / "logic" / "flow" / "timing.tcl"


def platform():
    flow_home = os.environ.get("FLOW_HOME")
    assert flow_home, "FLOW_HOME is not set"
    return Path(flow_home) / "platforms" / "ihp-sg13g2"


def run_folder(tmp_path, slow="flow_timing_slow.txt", fast="flow_timing_fast.txt",
               drc="flow_drc_empty.rpt", log="flow_route_clean.log"):
    shutil.copy(CASES / slow, tmp_path / "timing_slow.txt")
    shutil.copy(CASES / fast, tmp_path / "timing_fast.txt")
    for case, target in ((drc, flow_reports.DRC_REPORT), (log, flow_reports.ROUTE_LOG)):
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, tmp_path / target)
    return tmp_path


# TIMING FIGURES

def test_timing_known_answer():
    values = flow_reports.read_timing(CASES / "flow_timing_slow.txt")
    assert values == {
        "setup_slack_ns": 48.5,
        "hold_slack_ns": 0.29,
        "late_derate_pct": 4.9999922,
        "early_derate_pct": 5.0000008,
    }


@pytest.mark.parametrize("case", [
    "flow_timing_no_hold.txt",
    "flow_timing_garbled.txt",
    "flow_timing_twice.txt",
    "flow_timing_infinite.txt",
    "flow_timing_trailing.txt",
    "no_such_file.txt",
])
def test_timing_bad_input_fails(case):
    with pytest.raises(FlowReportError):
        flow_reports.read_timing(CASES / case)


@pytest.mark.parametrize("late, early", [(5.0, 4.2), (4.2, 5.0)])
def test_derate_takes_the_smaller_side(late, early):
    weak = {"late_derate_pct": late, "early_derate_pct": early}
    full = {"late_derate_pct": 5.0, "early_derate_pct": 5.0}
    assert flow_reports.derate_pct([weak, full]) == 4.2
    assert flow_reports.derate_pct([full, weak]) == 4.2


def test_derate_rounds_single_precision_readback():
    readback = {"late_derate_pct": 4.9999922, "early_derate_pct": 5.0000008}
    assert flow_reports.derate_pct([readback]) == 5.0
    assert flow_reports.derate_pct([{"late_derate_pct": 2.5, "early_derate_pct": 2.5}]) == 2.5


# ROUTE VIOLATIONS

def test_drc_report_counts():
    assert flow_reports.count_drc_report(CASES / "flow_drc_empty.rpt") == 0
    assert flow_reports.count_drc_report(CASES / "flow_drc_two.rpt") == 2


@pytest.mark.parametrize("case", ["flow_drc_no_bbox.rpt", "flow_drc_garbled.rpt", "no_such_file.rpt"])
def test_drc_report_bad_input_fails(case):
    with pytest.raises(FlowReportError):
        flow_reports.count_drc_report(CASES / case)


def test_route_log_last_count():
    assert flow_reports.final_route_count(CASES / "flow_route_clean.log") == 0
    assert flow_reports.final_route_count(CASES / "flow_route_two.log") == 2


def test_unfinished_route_fails():
    with pytest.raises(FlowReportError):
        flow_reports.final_route_count(CASES / "flow_route_unfinished.log")


def test_report_and_log_must_agree(tmp_path):
    folder = run_folder(tmp_path, drc="flow_drc_empty.rpt", log="flow_route_two.log")
    with pytest.raises(FlowReportError):
        flow_reports.route_violations(folder)


# FIGURES

def test_figures_known_answer(tmp_path):
    folder = run_folder(tmp_path, drc="flow_drc_two.rpt", log="flow_route_two.log")
    assert flow_reports.figures(folder) == {
        "setup_slack_slow_ns": 48.5,
        "hold_slack_slow_ns": 0.29,
        "setup_slack_fast_ns": 49.25,
        "hold_slack_fast_ns": 0.125,
        "derate_pct": 5.0,
        "route_violations": 2,
    }


def test_figures_follow_their_corner(tmp_path):
    folder = run_folder(tmp_path, slow="flow_timing_fast.txt", fast="flow_timing_slow.txt")
    values = flow_reports.figures(folder)
    assert values["setup_slack_slow_ns"] == 49.25
    assert values["hold_slack_fast_ns"] == 0.29


def test_missing_corner_prints_nothing(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "timing_fast.txt").unlink()
    result = subprocess.run(
        [sys.executable, "-m", "measure.flow_reports", str(folder)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert result.stdout == ""


# TIMING SCRIPT
# The routed design's parasitics, written by hand for the two flops: 2 fF on the one net.
TWO_FLOPS_PARASITICS = """*SPEF "IEEE 1481-1998"
*DESIGN "flow_two_flops"
*DATE "0"
*VENDOR "none"
*PROGRAM "none"
*VERSION "0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET first 0.002
*CONN
*I first_stage:Q O
*I second_stage:D I
*CAP
1 first_stage:Q 0.002
*END
"""

@pytest.fixture(scope="module")
def two_flops(tmp_path_factory):
    folder = tmp_path_factory.mktemp("two_flops")
    kit = platform()
    (folder / "build.tcl").write_text(
        f"read_lef {kit}/lef/sg13g2_tech.lef\n"
        f"read_lef {kit}/lef/sg13g2_stdcell.lef\n"
        f"read_liberty {kit}/lib/sg13g2_stdcell_typ_1p20V_25C.lib\n"
        f"read_verilog {CASES}/flow_two_flops.v\n"
        "link_design flow_two_flops\n"
        "write_db 6_final.odb\n"
    )
    result = subprocess.run(["openroad", "-no_init", "-exit", "build.tcl"],
                            cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    (folder / "6_final.spef").write_text(TWO_FLOPS_PARASITICS)
    return folder


def time_two_flops(folder, sdc, period=10, early=0.8, late=1.1):
    figures = folder / f"figures_{sdc}_{period}.txt"
    figures.unlink(missing_ok=True)
    environment = dict(
        os.environ,
        TIMING_LIBERTY=str(platform() / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"),
        TIMING_RESULTS=str(folder),
        TIMING_SDC=str(CASES / sdc),
        TIMING_FIGURES=str(figures),
        FLOW_TEST_PERIOD=str(period),
        FLOW_TEST_EARLY=str(early),
        FLOW_TEST_LATE=str(late),
    )
    result = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING_SCRIPT)],
                            cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    return result, figures


def test_timing_script_reads_back_the_derate(two_flops):
    result, figures = time_two_flops(two_flops, "flow_two_flops.sdc")
    assert result.returncode == 0, result.stdout + result.stderr
    values = flow_reports.read_timing(figures)
    assert values["late_derate_pct"] == pytest.approx(10.0, abs=0.01)
    assert values["early_derate_pct"] == pytest.approx(20.0, abs=0.01)


def test_timing_script_setup_slack_follows_the_period(two_flops):
    short_result, short_figures = time_two_flops(two_flops, "flow_two_flops.sdc", period=10)
    long_result, long_figures = time_two_flops(two_flops, "flow_two_flops.sdc", period=20)
    assert short_result.returncode == 0 and long_result.returncode == 0
    short = flow_reports.read_timing(short_figures)
    long = flow_reports.read_timing(long_figures)
    assert long["setup_slack_ns"] - short["setup_slack_ns"] == pytest.approx(10.0, abs=1e-3)
    assert 0 < short["setup_slack_ns"] < 10
    assert long["hold_slack_ns"] == pytest.approx(short["hold_slack_ns"], abs=1e-6)
    assert short["hold_slack_ns"] > 0


def test_timing_script_fails_on_an_unconstrained_output(two_flops):
    result, figures = time_two_flops(two_flops, "flow_two_flops_open.sdc")
    assert result.returncode != 0
    assert not figures.exists()
