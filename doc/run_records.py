"""Reads the records of a signoff run of eskel for the datasheet's tables and plots."""
import csv
import re
import subprocess
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "eskel"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LOGS = ("run.log", "post.log", "command.log")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
CELL_HEADER = re.compile(r"^\* (\w+)(, extracted by the project)?\s*$")


class RecordError(ValueError):
    pass


def read_values(path):
    """Judged values of a run's values.csv, by row and corner, samples in file order."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is not there")
    found = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RecordError(f"{path} has no row, where and value columns")
        for line in reader:
            words = line["where"].split()
            if not words:
                raise RecordError(f"{path}: row {line['row']} has no corner")
            try:
                found[line["row"]][words[0]].append(float(line["value"]))
            except ValueError:
                raise RecordError(f"{path}: row {line['row']} at {line['where']} has no number") from None
    return found


class Run:
    def __init__(self, folder=RUN):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        if not self.spec.is_dir():
            raise RecordError(f"{self.spec} is not there: run signoff on eskel first")

    def corner_folder(self, bench, corner):
        folder = self.spec / bench / corner
        if not folder.is_dir():
            raise RecordError(f"{folder} is not there: the run has no {bench} at {corner}")
        return folder

    def printed(self, bench, corner, logs=LOGS):
        """Every 'name = number' figure that the bench printed at the corner, in its logs."""
        folder = self.corner_folder(bench, corner)
        found = {}
        for name in logs:
            path = folder / name
            if not path.is_file():
                continue
            for key, text in FIGURE.findall(path.read_text(errors="replace")):
                try:
                    value = float(text)
                except ValueError:
                    raise RecordError(f"{path}: {key} = {text!r} is not a number") from None
                if key in found and found[key] != value:
                    raise RecordError(f"{folder}: {key} printed twice, as {found[key]:g} and {value:g}")
                found[key] = value
        if not found:
            raise RecordError(f"{folder} has no printed figure")
        return found

    def figure(self, bench, corner, name):
        values = self.printed(bench, corner)
        if name not in values:
            raise RecordError(f"{bench} printed no {name} at {corner}")
        return values[name]

    def row_values(self, row):
        """Judged values of a row, by corner."""
        path = self.spec / "values.csv"
        values = read_values(path)
        if row not in values:
            raise RecordError(f"{path} has no value of row {row}")
        return dict(values[row])

    def netlists(self, bench, corner="tt"):
        """Cells of the bench's netlist, split into (extracted, schematic), from its cells.spice."""
        path = self.corner_folder(bench, corner) / "cells.spice"
        if not path.is_file():
            raise RecordError(f"{path} is not there")
        extracted, schematic, marked = [], [], set()
        for line in path.read_text().splitlines():
            header = CELL_HEADER.match(line)
            if header and header.group(2):
                marked.add(header.group(1))
            elif line.lower().startswith(".subckt"):
                cell = line.split()[1]
                (extracted if cell in marked else schematic).append(cell)
        if not extracted and not schematic:
            raise RecordError(f"{path} defines no cell")
        return extracted, schematic

    def netlist_words(self, bench, corner="tt"):
        extracted, schematic = self.netlists(bench, corner)
        if not extracted:
            return "schematics"
        if not schematic:
            return f"{', '.join(extracted)} extracted"
        return f"{', '.join(extracted)} extracted, other blocks schematic"

    def commit(self):
        """Short hash of the checkout that holds the run, marked when a file other than the
        documents differs from it."""
        checkout = self.folder.resolve().parents[2]
        try:
            head = subprocess.run(["git", "-C", str(checkout), "rev-parse", "--short", "HEAD"],
                                  capture_output=True, text=True, check=True).stdout.strip()
            status = subprocess.run(["git", "-C", str(checkout), "status", "--porcelain",
                                     "--untracked-files=no", "--", ".", ":!doc", ":!README.md"],
                                    capture_output=True, text=True, check=True).stdout.strip()
        except (OSError, subprocess.CalledProcessError) as error:
            raise RecordError(f"{checkout} is not a git checkout: {error}") from None
        return f"{head} with local changes" if status else head
