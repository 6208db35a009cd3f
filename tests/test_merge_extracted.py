import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import merge_extracted  # noqa: E402
from measure.merge_extracted import NetlistError, read_subcircuit, value  # noqa: E402

SCHEMATIC = CASES / "merge_schematic.sp"
EXTRACTED = CASES / "merge_extracted.sp"


def run(tmp_path, extracted=EXTRACTED, schematic=SCHEMATIC):
    output = tmp_path / "merged.sp"
    status = merge_extracted.main([str(extracted), "--schematic", str(schematic), "--cell", "amp", "-o", str(output)])
    return status, output


def devices(path):
    return {element.name: element for element in read_subcircuit(path, "amp").elements}


def size(element, key):
    return value(element.params[key])


def reorder(tmp_path, source, name, first, second):
    """Copy a case with two of its lines exchanged."""
    lines = source.read_text().splitlines()
    a = next(i for i, line in enumerate(lines) if line.startswith(first + " "))
    b = next(i for i, line in enumerate(lines) if line.startswith(second + " "))
    lines[a], lines[b] = lines[b], lines[a]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / f"edited_{source.name}"
    path.write_text(text.replace(old, new, 1))
    return path


# KNOWN ANSWER

def test_fingers_become_the_schematic_devices(tmp_path):
    status, output = run(tmp_path)
    assert status == 0
    merged = devices(output)

    # 16 um of lv fingers shared 4 to 12; the flipped fingers bring 7p each to the mid side
    assert size(merged["XMa"], "w") == pytest.approx(4e-6)
    assert size(merged["XMb"], "w") == pytest.approx(12e-6)
    assert merged["XMb"].params["ng"] == "6"
    assert merged["XMa"].nodes == ["mid", "IN", "VSS", "VSS"]
    assert size(merged["XMa"], "ad") == pytest.approx(26e-12 / 4)
    assert size(merged["XMa"], "as") == pytest.approx(25e-12 / 4)
    assert size(merged["XMb"], "pd") == pytest.approx(0.75 * (5 * 3e-6 + 3 * 9e-6))
    assert size(merged["XMb"], "ps") == pytest.approx(0.75 * (5 * 4e-6 + 3 * 8e-6))

    # areas of an m device are given for one of its copies
    assert merged["XMc"].params["m"] == "2"
    assert size(merged["XMc"], "w") == pytest.approx(3e-6)
    assert size(merged["XMc"], "ad") == pytest.approx(0.9e-12 / 2)
    assert size(merged["XMc"], "as") == pytest.approx(1.3e-12 / 2)

    assert size(merged["XMp"], "ad") == pytest.approx(0.5e-12)
    assert merged["XMa"].params["pre_layout"] == "0"


def test_every_capacitor_and_passive_is_kept(tmp_path):
    _, output = run(tmp_path)
    merged = devices(output)
    capacitors = [element for element in merged.values() if element.name.startswith("C")]
    assert len(capacitors) == 3
    assert sum(value(element.text.split()[3]) for element in capacitors) == pytest.approx(3.75e-15)
    assert merged["X13"].model == "cap_cmim"
    assert merged["X14"].model == "rppd"
    assert "Rfloat0" in merged


def test_shorted_dummies_merge_into_one(tmp_path):
    _, output = run(tmp_path)
    merged = devices(output)
    dummies = [element for element in merged.values() if element.nodes == ["VSS"] * 4]
    assert len(dummies) == 1
    assert size(dummies[0], "w") == pytest.approx(4e-6)
    assert dummies[0].params["ng"] == "2"


def test_counts_printed_beside_the_schematic(tmp_path, capsys):
    run(tmp_path)
    printed = capsys.readouterr().out.splitlines()
    assert printed[1].split() == ["MOS", "4", "13", "5"]
    assert printed[2].split() == ["MIM", "1", "1", "1"]
    assert printed[4].split() == ["C", "total", "fF", "0.0", "3.8", "3.8"]


# ORDER

def test_schematic_order_does_not_move_the_shares(tmp_path):
    schematic = reorder(tmp_path, SCHEMATIC, "schematic.sp", "XMa", "XMb")
    _, output = run(tmp_path, schematic=schematic)
    merged = devices(output)
    assert size(merged["XMa"], "w") == pytest.approx(4e-6)
    assert size(merged["XMb"], "w") == pytest.approx(12e-6)
    assert size(merged["XMb"], "ad") == pytest.approx(0.75 * 26e-12)


def test_finger_order_does_not_move_the_areas(tmp_path):
    extracted = reorder(tmp_path, EXTRACTED, "extracted.sp", "X0", "X1")
    extracted = reorder(tmp_path, extracted, "extracted2.sp", "X3", "X6")
    _, output = run(tmp_path, extracted=extracted)
    merged = devices(output)
    assert size(merged["XMa"], "ad") == pytest.approx(26e-12 / 4)
    assert size(merged["XMc"], "ad") == pytest.approx(0.45e-12)
    assert size(merged["XMc"], "as") == pytest.approx(0.65e-12)


# BAD INPUT

def test_garbled_parameter_fails(tmp_path, capsys):
    status, output = run(tmp_path, extracted=CASES / "merge_garbled.sp")
    assert status == 1
    assert "garbled parameter" in capsys.readouterr().err
    assert not output.exists()


def test_missing_file_fails(tmp_path):
    status, _ = run(tmp_path, extracted=tmp_path / "absent.sp")
    assert status == 1


def test_missing_ends_fails(tmp_path):
    status, _ = run(tmp_path, extracted=edited(tmp_path, EXTRACTED, ".ends amp", ""))
    assert status == 1


def test_half_the_fingers_fails(tmp_path, capsys):
    lines = [line for line in EXTRACTED.read_text().splitlines() if not line.startswith(("X0 ", "X2 ", "X5 ", "X7 "))]
    path = tmp_path / "half.sp"
    path.write_text("\n".join(lines) + "\n")
    status, _ = run(tmp_path, extracted=path)
    assert status == 1
    assert "extracted width" in capsys.readouterr().err


def test_device_on_a_net_the_schematic_lacks_fails(tmp_path, capsys):
    extracted = edited(tmp_path, EXTRACTED, "X10 OUT OUT VDD", "X10 OUT net_9 VDD")
    status, _ = run(tmp_path, extracted=extracted)
    assert status == 1
    assert "no schematic device" in capsys.readouterr().err


def test_schematic_device_not_drawn_fails(tmp_path, capsys):
    lines = [line for line in EXTRACTED.read_text().splitlines() if not line.startswith("X10 ")]
    path = tmp_path / "no_load.sp"
    path.write_text("\n".join(lines) + "\n")
    status, _ = run(tmp_path, extracted=path)
    assert status == 1
    assert "XMp" in capsys.readouterr().err


def test_other_ports_fail(tmp_path):
    extracted = edited(tmp_path, EXTRACTED, ".subckt amp OUT IN BIAS VDD VSS", ".subckt amp IN OUT BIAS VDD VSS")
    status, _ = run(tmp_path, extracted=extracted)
    assert status == 1


def test_value_reads_suffixes():
    assert value("120u") == pytest.approx(120e-6)
    assert value("1.5meg") == pytest.approx(1.5e6)
    assert value("2.04p") == pytest.approx(2.04e-12)
    with pytest.raises(NetlistError):
        value("u12")


def test_merged_netlist_is_refused_as_input(tmp_path, capsys):
    _, output = run(tmp_path)
    again = tmp_path / "again.sp"
    status = merge_extracted.main([str(output), "--schematic", str(SCHEMATIC), "--cell", "amp", "-o", str(again)])
    assert status == 1
    assert "not one device a finger" in capsys.readouterr().err
