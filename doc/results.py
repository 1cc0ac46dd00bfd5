import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
BEGIN = "<!-- results: written by doc/results.py -->"
END = "<!-- end of results -->"


def read_run(run):
    folder = ROOT / "build" / "signoff" / run / "spec"
    values_path, table_path = folder / "values.csv", folder / "table.md"
    for path in (values_path, table_path):
        if not path.is_file():
            sys.exit(f"results: {path} does not exist; run signoff first")

    values = {}
    with open(values_path, newline="") as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], []).append((row["where"], float(row["value"]), row["unit"], row["netlist"]))

    # the table's rows come in the order of the limits file, with their limit and status
    status = []
    for line in table_path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            sys.exit(f"results: cannot read this line of {table_path}: {line!r}")
        status.append({"about": cells[0], "limit": cells[1], "worst": cells[2], "where": cells[4],
                       "unit": cells[3], "status": cells[7]})
    return values, status


def row_names():
    # the locked rows come first in signoff's table, then the configuration's own
    names = []
    for path in (ROOT / "signoff" / "tia.limits.toml", ROOT / "signoff" / "tia.toml"):
        names += re.findall(r'^\[\[spec\]\]\s*\nname = "([^"]+)"', path.read_text(), re.MULTILINE)
    if not names:
        sys.exit("results: no [[spec]] rows found in signoff/tia.limits.toml or signoff/tia.toml")
    return names


def cell(entries, corner):
    found = [value for where, value, _, _ in entries if where.split()[0] == corner]
    if not found:
        return ""
    if len(found) == 1:
        return f"{found[0]:.4g}"
    return f"{min(found):.4g} to {max(found):.4g}"


def margin(limit, worst, where):
    # distance from the worst value to the nearer bound; negative where the row is missed
    if not worst:
        return ""
    value = float(worst)
    bounds = re.findall(r"at (least|most) (-?[0-9.eE+-]+)", limit)
    if not bounds:
        return ""
    distances = [value - float(bound) if kind == "least" else float(bound) - value for kind, bound in bounds]
    return f"{min(distances):.3g} at {where}"


def model_rows():
    # rows whose figure the model bench prints
    rows = set()
    for path in (ROOT / "signoff" / "tia.limits.toml", ROOT / "signoff" / "tia.toml"):
        with open(path, "rb") as handle:
            rows |= {spec["name"] for spec in tomllib.load(handle).get("spec", [])
                     if spec["figure"].startswith("model.")}
    return rows


def drawn_cells():
    # cells that signoff/tia.toml simulates from their layout's extraction
    text = (ROOT / "signoff" / "tia.toml").read_text()
    return re.findall(r'^\[\[cell\]\]\s*\nname = "([^"]+)"\s*\nlayout = "[^"]+"', text, re.MULTILINE)


def table(run, label):
    values, status = read_run(run)
    names = row_names()
    drawn = drawn_cells()
    # signoff calls a mix of extracted and schematic cells "on the schematic"
    where = f"with {' and '.join(drawn)} extracted" if drawn else "on the schematic"
    if len(names) != len(status):
        sys.exit(f"results: {len(names)} rows in the limits, {len(status)} in the run's table")

    lines = [
        BEGIN,
        f"Figures from {label}. Each cell is the value at that corner (a range where the row runs at",
        "several photocurrents); an empty cell was not measured or is not required there.",
        "",
        "| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Margin at the worst corner | Status |",
        "|---|---|---|" + "---|" * len(CORNERS) + "---|---|",
    ]
    for name, entry in zip(names, status):
        entries = values.get(name, [])
        cells = [cell(entries, corner) for corner in CORNERS]
        spare = margin(entry["limit"], entry["worst"], entry["where"])
        fitted = f"by the model, fitted {where}" if name in model_rows() else where
        state = entry["status"].replace("on the schematic", fitted)
        lines.append(
            f"| {name} | {entry['limit']} | {entry['unit']} | " + " | ".join(cells) + f" | {spare} | {state} |"
        )
    lines.append(END)
    return lines


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: results.py RUN LABEL   (RUN: the folder under build/signoff; LABEL: the run, named in the text)")
    run, label = sys.argv[1], sys.argv[2]
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"results: README.md has no {BEGIN} ... {END} section")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    readme.write_text(head + "\n".join(table(run, label)) + tail)


if __name__ == "__main__":
    main()
