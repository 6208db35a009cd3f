"""Writes the README results table from the figures of the last signoff run."""
import json
import re
import sys
import tomllib
from pathlib import Path

from doc.run_records import read_values

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "eskel.toml"
RUN = ROOT / "build" / "signoff" / "eskel"
README = ROOT / "README.md"
PENDING = ROOT / "signoff" / "pending"
BEGIN = "<!-- results: written by doc/results.py from build/signoff/eskel of `signoff run signoff/eskel.toml` -->"
END = "<!-- end of results -->"
STATUS = {"pass": "met", "fail": "missed"}
LOGIC_BENCHES = {"logic": "RTL and model in Icarus", "flow": "routed by OpenROAD"}


def spec_rows(config=CONFIG):
    """Rows in the order of the limits file, then the configuration's own."""
    text = tomllib.loads(config.read_text())
    rows = []
    if "include" in text:
        rows += tomllib.loads((ROOT / text["include"]).read_text()).get("spec", [])
    rows += text.get("spec", [])
    corners = [corner["name"] for corner in tomllib.loads((ROOT / text["include"]).read_text())["corner"]]
    return rows, corners


def netlists(config=CONFIG):
    """For each bench, the words that say which netlists its rows simulate: the drawn cells
    (those with a layout key) that the bench includes are extracted, the rest are schematics."""
    text = tomllib.loads(config.read_text())
    library = text["library"]["cells"]
    drawn = [cell["name"] for cell in text.get("cell", []) if "layout" in cell]
    words = {}
    for bench in text.get("bench", []):
        if "command" in bench and "cell" not in bench:
            if bench["name"] not in LOGIC_BENCHES:
                raise ValueError(f"bench {bench['name']} simulates no cell and has no words")
            words[bench["name"]] = LOGIC_BENCHES[bench["name"]]
            continue
        cells = bench.get("cell", library)
        cells = [cells] if isinstance(cells, str) else cells
        extracted = [cell for cell in drawn if cell in cells]
        words[bench["name"]] = f"{', '.join(extracted)} extracted" if extracted else "schematic"
        if bench["name"] == "model":
            words["model"] = f"model against {words['model']}"
    return words


def read_pending(path=PENDING):
    pending = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


def pending_reason(pending, row):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] == "spec" and re.fullmatch(parts[2].replace("*", ".*"), row):
            return reason
    return None


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"≥ {row['min']:g}{unit}"
    return f"≤ {row['max']:g}{unit}"


def cell_text(values):
    if not values:
        return ""
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def table(rows, corners, values, items, pending, words):
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Status |",
             "|---" * (len(corners) + 3) + "|"]
    for row in rows:
        name = row["name"]
        label = f"{name} (stretch)" if row.get("stretch") else name
        cells = [cell_text(values.get(name, {}).get(corner, [])) for corner in corners]
        reason = pending_reason(pending, name)
        if reason is not None:
            status = f"pending: {reason}"
        elif row.get("stretch"):
            status = "stretch, printed only"
            judged = row.get("corners", corners)
            missing = [corner for corner, cell in zip(corners, cells) if corner in judged and not cell]
            if len(missing) == len(judged):
                status += "; not measured"
            elif missing:
                status += "; no figure at " + ", ".join(missing)
        elif name in items:
            bench = row["figure"].split(".")[0]
            if bench not in words:
                raise ValueError(f"row {name} reads bench {bench}, which the configuration lacks")
            status = f"{STATUS.get(items[name], items[name])}, {words[bench]}"
        else:
            raise ValueError(f"row {name} is neither in the run's report nor pending")
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines)


def main(run=RUN, readme=README):
    report = json.loads((run / "report.json").read_text())
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        raise ValueError(f"{run / 'report.json'} has no spec check")
    items = {item["name"]: item["status"] for item in spec["items"]}
    rows, corners = spec_rows()
    text = table(rows, corners, read_values(run / "spec" / "values.csv"), items, read_pending(),
                 netlists())
    verdict = f"Verdict of that run: SIGNOFF {report['verdict']}."

    readme_text = readme.read_text()
    start, end = readme_text.find(BEGIN), readme_text.find(END)
    if start < 0 or end < start:
        raise ValueError(f"{readme} has no results markers")
    readme.write_text(readme_text[:start + len(BEGIN)] + "\n" + text + "\n\n" + verdict + "\n" + readme_text[end:])


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"results: {error}")
