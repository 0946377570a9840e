"""Rewrites the results of doc/crossings.rst, below the line that names this script, from the
signoff sim runs that `make crossings` leaves in build/crossings/CORNER.

    python3 tools/crossings_table.py build/crossings doc/crossings.rst
"""

import datetime
import hashlib
import subprocess
import sys
import tomllib
from pathlib import Path

root = Path(__file__).resolve().parents[1]
config = root / "tools" / "crossings.toml"
MARKER = ".. The table below is written by tools/crossings_table.py, which make crossings runs."
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class TableError(Exception):
    pass


def rows_of(path):
    """Every [[spec]] row of a configuration and of the files it includes, by name."""
    data = tomllib.loads(path.read_text())
    rows = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows.update(rows_of(root / name))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_table(path, rows):
    """signoff's table.md of one run, as {row name: its cells}."""
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    split = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(split) < 3 or split[0] != COLUMNS:
        raise TableError(f"{path}: not a signoff table")
    found = {}
    for cells in split[2:]:
        if len(cells) != len(COLUMNS):
            raise TableError(f"{path}: unparsed line {' | '.join(cells)}")
        record = dict(zip(COLUMNS, cells))
        names = [name for name, row in rows.items() if row.get("about") == record["Row"]]
        if len(names) != 1:
            raise TableError(f"{path}: no single row is about {record['Row']!r}")
        found[names[0]] = record
    return found


def cell(record, corner):
    if record is None:
        return "not run"
    status = record["Status"]
    if status.startswith("met"):
        return record["Worst"]
    if status.startswith("missed"):
        where = record["Where"].removeprefix(corner).strip()
        return f"{record['Worst']} at {where} (missed)" if where else f"{record['Worst']} (missed)"
    return status


def netlists(folder, corner):
    """Hashes of the cell netlists that each run of one corner simulated."""
    spec = folder / corner / "spec"
    found = {}
    for path in sorted(spec.glob("*/*/cells.spice")):
        bench, run = path.relative_to(spec).parts[:2]
        found[bench, run.removeprefix(corner)] = hashlib.sha256(path.read_bytes()).hexdigest()
    if not found:
        raise TableError(f"{spec}: no cells.spice")
    return found


def run_line(folder, corners):
    first = netlists(folder, corners[0])
    for corner in corners[1:]:
        if netlists(folder, corner) != first:
            raise TableError(f"the cells of {corner} differ from those of {corners[0]}; run again")
    fingerprint = hashlib.sha256("".join(first[key] for key in sorted(first)).encode()).hexdigest()[:12]
    stamps = [(folder / corner / "spec" / "table.md").stat().st_mtime for corner in corners]
    date = datetime.datetime.fromtimestamp(max(stamps), datetime.timezone.utc).strftime("%Y-%m-%d")
    git = ["git", "--no-optional-locks", "-C", str(root)]
    commit = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    changed = subprocess.run(git + ["status", "--porcelain", "--", "cells"], capture_output=True, text=True, check=True)
    files = sorted(line[3:].removeprefix("cells/") for line in changed.stdout.splitlines())
    cells = f"the cells of commit {commit.stdout.strip()}"
    if files:
        cells += ", with uncommitted changes to " + ", ".join(files)
    return f"The run of {date} (UTC) used {cells} (netlist fingerprint {fingerprint})."


def results(folder):
    rows = rows_of(config)
    corners = [corner["name"] for corner in tomllib.loads(config.read_text()).get("corner", [])]
    if not corners:
        raise TableError(f"{config}: no corner of its own")
    runs = {corner: read_table(folder / corner / "spec" / "table.md", rows) for corner in corners}
    names = [name for name in rows if any(name in run for run in runs.values())]

    text = [MARKER, "", run_line(folder, corners), "", ".. list-table::", "   :header-rows: 1", ""]
    text += ["   * - Row (bench)", "     - Limit"] + [f"     - {corner}" for corner in corners]
    missed = {}
    for name in names:
        row = rows[name]
        bench = row["figure"].split(".")[0] + (", stretch" if row.get("stretch") else "")
        first = next(run[name] for run in runs.values() if name in run)
        limit = f"{first['Limit']} {first['Unit']}".strip()
        text += [f"   * - {name} ({bench})", f"     - {limit}"]
        for corner in corners:
            record = runs[corner].get(name)
            text.append(f"     - {cell(record, corner)}")
            if record is None or not record["Status"].startswith("met"):
                missed.setdefault(name, []).append(corner)
    text.append("")
    for kind, stretch in (("binding", False), ("stretch", True)):
        listed = [name for name in missed if bool(rows[name].get("stretch")) == stretch]
        if not listed:
            text.append(f"Every {kind} row is met at every crossing.")
            continue
        where = [f"{name} at {'every crossing' if missed[name] == corners else ', '.join(missed[name])}" for name in listed]
        text.append(f"{kind.capitalize()} rows not met: {', '.join(where)}.")
    return "\n".join(text) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    folder, document = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        table = results(folder)
        text = document.read_text()
        if MARKER not in text:
            raise TableError(f"{document}: no line {MARKER!r}")
    except (TableError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"Error: crossings table: {error}")
    document.write_text(text[: text.index(MARKER)] + table)


if __name__ == "__main__":
    main()
