import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
from results import CORNERS, drawn_cells, read_run, row_names  # noqa: E402

DATASHEET = ROOT / "doc" / "datasheet.rst"
BEGIN = ".. characteristics: written by doc/datasheet.py"
END = ".. end of characteristics"
CONDITIONS = {"ipd": ("photocurrent", 1e6, "uA"), "offset": ("servo offset", 1e3, "mV")}


def fail(message):
    sys.exit(f"datasheet: {message}")


def specs():
    rows = {}
    for path in (ROOT / "signoff" / "tia.limits.toml", ROOT / "signoff" / "tia.toml"):
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def match(names, rows, status):
    # signoff's table lists the rows in the order of the limits, named by their about text;
    # two rows may share a text, so each name takes the next unused line that carries it
    found, position = {}, 0
    for name in names:
        for index in range(position, len(status)):
            if status[index]["about"] == rows[name].get("about", ""):
                found[name] = status[index]
                position = index + 1
                break
    return found


def listed(value):
    return value if isinstance(value, list) else [value]


def and_list(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def corners_run(spec):
    # a mismatch row without its own corners runs at the typical corner alone
    return list(spec.get("corners", ["tt"] if "samples" in spec else CORNERS))


def conditions(spec):
    corners = corners_run(spec)
    parts = ["five corners" if corners == list(CORNERS) else and_list(corners)]
    for key, values in spec.get("at", {}).items():
        words, scale, unit = CONDITIONS.get(key, (key, 1.0, ""))
        shown = and_list(f"{scale * value:g}" for value in listed(values))
        parts.append(f"{words} {shown} {unit}".rstrip())
    if "samples" in spec:
        parts.append(f"{spec['samples']} seeds")
    return ", ".join(parts)


def expected_values(spec):
    count = spec.get("samples", 1)
    for values in spec.get("at", {}).values():
        count *= len(listed(values))
    return count


def figure(value):
    return f"{value:.4g}"


def span(values):
    if len(values) == 1:
        return figure(values[0])
    return f"{figure(min(values))} to {figure(max(values))}"


def characteristic(name, spec, entries, line, folder, netlist):
    if line is None or not entries:
        fail(f"row {name} is missing from the run in {folder}")
    if line["status"].startswith("not measured"):
        fail(f"row {name} was not measured in {folder}: {line['status']}")

    by_corner = {}
    for where, value, _, _ in entries:
        if not math.isfinite(value):
            fail(f"row {name} has the value {value} at {where}")
        by_corner.setdefault(where.split()[0], []).append(value)
    for corner in corners_run(spec):
        count = len(by_corner.get(corner, []))
        if count != expected_values(spec):
            fail(f"row {name} has {count} values at {corner} in {folder}, {expected_values(spec)} expected")

    values = [value for _, value, _, _ in entries]
    typical = span(by_corner["tt"]) if "tt" in by_corner else "not run at tt"
    limit = line["limit"] + (" (stretch)" if spec.get("stretch") else "")
    state = re.split(r" (?:on|with) ", line["status"])[0].replace("measured", "printed")
    bench = spec["figure"].split(".")[0]
    source = "model" if bench == "model" else netlist
    return [
        f"{spec.get('about', name).split(';')[0]} ({name})",
        conditions(spec),
        figure(min(values)),
        typical,
        figure(max(values)),
        spec.get("unit") or "–",
        limit,
        state,
        f"{bench} bench, {source}",
    ]


def section(run, label, chosen=None):
    values, status = read_run(run)
    rows = specs()
    names = row_names()
    for name in chosen or []:
        if name not in rows:
            fail(f"no row {name} in signoff/tia.limits.toml or signoff/tia.toml")
    found = match(names, rows, status)
    drawn = drawn_cells()
    netlist = "extracted core" if drawn else "schematic"

    lines = [
        BEGIN,
        "",
        f"Figures from {label}. Typ is the value at tt, and min and max are the least and greatest",
        "values over every corner, photocurrent and seed that the row runs.",
    ]
    if drawn:
        lines += [
            f'In the Source column "extracted core" stands for {" and ".join(drawn)} extracted from the',
            'layout, the other blocks on the schematic, and "model" for the Python model.',
        ]
    lines += [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 28 16 8 8 8 6 12 7 14",
        "",
    ]
    header = ["Parameter (row)", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Status", "Source"]
    table = [header]
    for name in chosen or names:
        folder = ROOT / "build" / "signoff" / run
        table.append(characteristic(name, rows[name], values.get(name, []), found.get(name), folder, netlist))
    for cells in table:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    lines += ["", END]
    return lines


def main():
    if len(sys.argv) < 3:
        sys.exit(
            "usage: datasheet.py RUN LABEL [ROW ...]   (RUN: the folder under build/signoff; LABEL: the run,"
            " named in the text; with ROWs, only those rows are printed and the datasheet is left as it is)"
        )
    run, label, chosen = sys.argv[1], sys.argv[2], sys.argv[3:]
    lines = section(run, label, chosen)
    if chosen:
        print("\n".join(lines))
        return

    text = DATASHEET.read_text()
    if BEGIN not in text or END not in text:
        fail(f"{DATASHEET.name} has no {BEGIN} ... {END} section")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    DATASHEET.write_text(head + "\n".join(lines) + tail)


if __name__ == "__main__":
    main()
