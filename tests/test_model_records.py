import json

import pytest

from doc import model_records
from measure.model_bench import PARAMETERS_FILE


def write_record(folder, gain_db, p1db_error=None):
    folder.mkdir(parents=True)
    parameters = {key: 1.0 for key, _, _ in model_records.TABLE_ROWS}
    parameters["gain_ss_db"] = gain_db
    figures = {key: 0.5 for key, _, _ in model_records.FIGURE_ROWS if key != "p1db_error_db"}
    if p1db_error is not None:
        figures["p1db_error_db"] = p1db_error
    (folder / PARAMETERS_FILE).write_text(json.dumps({"parameters": parameters, "figures": figures}))


def test_table_keeps_each_corner_in_its_column(tmp_path):
    gains = dict(zip(model_records.CORNERS, (20.0, 22.0, 16.5, 23.3, 18.6)))
    for corner, gain in gains.items():
        write_record(tmp_path / corner, gain, None if corner.endswith("hot") else 0.04)
    table = model_records.parameter_table(tmp_path, "a test")
    rows = table.split("   * - ")
    gain_row = next(row for row in rows if row.startswith("small-signal gain"))
    assert [line.strip("- \n") for line in gain_row.splitlines()[1:]] == \
        ["20.00", "22.00", "16.50", "23.30", "18.60"]
    error_row = next(row for row in rows if row.startswith("model error at the 1 dB input"))
    assert error_row.count("not reached") == 2


def test_table_fails_when_a_corner_has_no_record(tmp_path):
    for corner in model_records.CORNERS[:-1]:
        write_record(tmp_path / corner, 20.0, 0.04)
    with pytest.raises(ValueError):
        model_records.parameter_table(tmp_path, "a test")


def test_garbled_record_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / PARAMETERS_FILE).write_text("{not json")
    with pytest.raises(ValueError):
        model_records.load(tmp_path / "tt")
