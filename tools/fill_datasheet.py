#!/usr/bin/env python3
"""Rewrites the generated sections of doc/datasheet.md and README.md from a sign-off run's folders and signoff/pending."""

import argparse
import csv
import fnmatch
import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from asaro import runs  # noqa: E402

SCRIPT = "tools/fill_datasheet.py"
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "schematic", "layout": "extracted layout", "configured": "configured"}
CONFIGURED = {"logic": "RTL in Icarus", "flow": "gate netlist"}
UNITS = {"deg": "°", "%": "%", "us": "µs"}
LAYOUT_PLOT = "ring_core_layout.png"
PLOTS = (
    ("ring_tuning.png", "Ring tuning", "The ring's frequency in every band at both ends of the control window, at each corner "
     "(`ring` bench), drawn by `doc/plots/make_plots.py`."),
    ("lock_transient.png", "Lock transient", "The closed loop on transistors from a preset band and `vctrl`, then a 0.5 ns "
     "reference step, with the model's step response over it (`loop` bench), drawn by `doc/plots/make_plots.py`."),
    ("phase_noise.png", "Phase noise", "Phase noise in lock by source at the corner with the most jitter (`model` bench), drawn by "
     "`doc/plots/phase_noise.py`. It is a model estimate from the ring's impulse sensitivity and `.noise` of the blocks."),
)


class DatasheetError(Exception):
    pass


def fail(message):
    raise DatasheetError(message)


def need(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path


# configuration

def load_config(root, config):
    """Corners, [[spec]] rows, bench cells and drawn cells of a configuration and its includes, in signoff's order."""
    corners, rows, benches, library, cells = [], [], {}, {}, {}

    def read(path):
        try:
            data = tomllib.loads(need(root / path).read_text())
        except tomllib.TOMLDecodeError as error:
            fail(f"{path} is not TOML: {error}")
        if "include" in data:
            for included in [data["include"]] if isinstance(data["include"], str) else data["include"]:
                read(included)
        corners.extend(data.get("corner", []))
        library.update(data.get("library", {}))
        for entry in data.get("cell", []):
            cells.setdefault(entry.get("name"), {}).update(entry)
        for entry in data.get("bench", []):
            cell = entry.get("cell", [])
            benches[entry.get("name")] = [cell] if isinstance(cell, str) else list(cell)
        for entry in data.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                fail(f"a [[spec]] entry of {path} has no name or figure")
            rows.append(entry)

    read(config)
    if not corners:
        fail(f"{config} and its includes define no [[corner]]")
    drawn = {name for name in [*library.get("cells", []), *cells] if cells.get(name, {}).get("layout", library.get("layout", ""))}
    return {"corners": corners, "rows": rows, "benches": benches, "drawn": drawn}


def parse_limit(text):
    """(least, greatest) from signoff's limit words, either one None."""
    low = high = None
    for part in text.split(","):
        match = re.fullmatch(r"\s*at (least|most) (-?[0-9.]+(?:e-?[0-9]+)?)\s*", part)
        if not match:
            fail(f"unparsed limit '{text}'")
        if match[1] == "least":
            low = float(match[2])
        else:
            high = float(match[2])
    return low, high


def margin(value, low, high):
    return min(value - low if low is not None else float("inf"), high - value if high is not None else float("inf"))


def worst(values, low, high):
    """The value with the least margin to its limits."""
    if low is None and high is None:
        fail("a row with no limit has no worst value")
    return min(values, key=lambda value: margin(value, low, high))


# the run's files

def split_row(line, path, number):
    if not (line.startswith("|") and line.endswith("|")):
        fail(f"{path}:{number}: unparsed line '{line}'")
    cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]
    if len(cells) != len(TABLE_COLUMNS):
        fail(f"{path}:{number}: {len(cells)} cells where the table has {len(TABLE_COLUMNS)}")
    return cells


def read_table(path):
    lines = need(path).read_text().splitlines()
    if len(lines) < 2 or split_row(lines[0].strip(), path, 1) != TABLE_COLUMNS:
        fail(f"{path}: the header is not {' | '.join(TABLE_COLUMNS)}")
    if not re.fullmatch(r"(\|-+)+\|", lines[1].strip()):
        fail(f"{path}:2: unparsed line '{lines[1]}'")
    table = []
    for number, line in enumerate(lines[2:], 3):
        if line.strip():
            table.append(dict(zip(TABLE_COLUMNS, split_row(line.strip(), path, number))))
    return table


def parse_where(where, path, number):
    """Corner, and the rest of the label (conditions and sample)."""
    words = where.split()
    if not words:
        fail(f"{path}:{number}: no corner in '{where}'")
    rest = words[1:]
    while rest:
        if re.fullmatch(r"[\w.]+=\S+", rest[0]):
            rest = rest[1:]
        elif rest[0] == "sample" and len(rest) > 1 and rest[1].isdigit():
            rest = rest[2:]
        else:
            fail(f"{path}:{number}: unparsed place '{where}'")
    return words[0]


def read_values(path):
    with open(need(path), newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            fail(f"{path}: the columns are {header}, not {VALUE_COLUMNS}")
        values = []
        for number, line in enumerate(reader, 2):
            if len(line) != len(VALUE_COLUMNS):
                fail(f"{path}:{number}: unparsed line {line}")
            name, where, text, unit, netlist = line
            try:
                value = float(text)
            except ValueError:
                fail(f"{path}:{number}: '{text}' is not a number")
            if netlist not in (*NETLISTS, "configured"):
                fail(f"{path}:{number}: unknown netlist '{netlist}'")
            values.append({"row": name, "where": where, "corner": parse_where(where, path, number), "value": value,
                           "unit": unit, "netlist": netlist})
    return values


def read_pending(path):
    pending = []
    for number, line in enumerate(need(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"([\w*./-]+(?::[\w*./-]+)*)\s+(\S.*)", line.strip())
        if not match:
            fail(f"{path}:{number}: unparsed line '{line}'")
        pending.append((match[1], match[2]))
    return pending


def read_report(path):
    try:
        report = json.loads(need(path).read_text())
    except json.JSONDecodeError as error:
        fail(f"{path} is not JSON: {error}")
    for key in ("version", "verdict"):
        if key not in report:
            fail(f"{path} has no '{key}'")
    return report


def commit_of(folder):
    """The checkout's short commit, if the folder is the top of a git work tree."""
    try:
        top = subprocess.run(["git", "-C", str(folder), "rev-parse", "--show-toplevel"], capture_output=True, text=True)
        if top.returncode or Path(top.stdout.strip()).resolve() != folder.resolve():
            return None
        commit = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True, check=True)
        changed = subprocess.run(["git", "-C", str(folder), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return commit.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def describe_run(build, report_path, report, label):
    written = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    if not label:
        commit = commit_of(build.parent)
        label = f"the `signoff run` of commit {commit}" if commit else "a `signoff run` whose commit is not recorded"
    return f"{label} (signoff {report['version']}, verdict {report['verdict']}, report written {written})"


def changed_inputs(root, report):
    """Files that the run hashed and that differ from, or are missing in, this tree."""
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = root / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


# text

def number(value):
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.3e}"
    return text.replace("-", "−")


def escape(text):
    return text.replace("|", r"\|")


def with_unit(text, unit):
    if unit in ("deg", "%"):
        return text + UNITS[unit]
    return f"{text} {UNITS.get(unit, unit)}".strip()


def limit_words(row):
    unit = row.get("unit", "")
    return " and ".join(with_unit(f"at {side} {number(row[key])}", unit) for key, side in (("min", "least"), ("max", "most")) if key in row)


def source(row, found, cells, spec_folder):
    """Where a row's figures come from, by the netlists that the run's decks held, with signoff's own label beside them.

    A models configuration labels every figure "schematic" even where a deck held a drawn block's extraction,
    so the words come from each run's cells.spice, not from the configuration.
    """
    bench = row["figure"].split(".")[0]
    if not found:
        return "no figure"
    if cells:
        try:
            words = runs.describe(runs.bench_netlists(spec_folder, bench))
        except runs.RunError as error:
            fail(str(error))
    else:
        words = CONFIGURED.get(bench, "configured netlist")
    labels = ", ".join(NETLISTS[netlist] for netlist in sorted({value["netlist"] for value in found}))
    words = f"{words} (signoff's label: {labels})"
    return "model, from blocks on the " + words if bench == "model" else words


def is_pending(config_name, row_name, pending):
    """Whether a pending key covers the row: the row itself, a pattern, the row's schematic item or the whole check."""
    key = f"{config_name}:spec:{row_name}"
    return any(pattern == f"{config_name}:spec" or fnmatch.fnmatchcase(key, pattern.split("/")[0]) for pattern, _ in pending)


def failed_runs(report):
    """Rows whose runs could not all give a figure, from the report's spec items."""
    items = report.get("checks", {}).get("spec", {}).get("items", [])
    return {item["name"] for item in items if item.get("status") == "error"}


def results_section(config_name, setup, table, values, pending, run, changed, spec_folder, errors=()):
    corners, rows = setup["corners"], setup["rows"]
    if len(table) != len(rows):
        fail(f"table.md has {len(table)} rows and the configuration {len(rows)}; the run was made from another configuration")
    known = {row["name"]: row for row in rows}
    for value in values:
        if value["row"] not in known:
            fail(f"values.csv names row '{value['row']}', which the configuration does not have")
        if value["unit"] != known[value["row"]].get("unit", ""):
            fail(f"values.csv gives row '{value['row']}' in '{value['unit']}', not '{known[value['row']].get('unit', '')}'")
        if value["corner"] not in [corner["name"] for corner in corners]:
            fail(f"values.csv names corner '{value['corner']}', which the configuration does not have")

    names = [corner["name"] for corner in corners]
    lines = [
        f"<!-- generated by {SCRIPT}; edit the script, not this section -->",
        "",
        f"This section is generated by `{SCRIPT}` from {run}, using its `spec/table.md` and `spec/values.csv`.",
    ]
    drawn = ", ".join(f"`{name}`" for name in sorted(setup["drawn"]))
    lines.append(f"This tree's configuration gives a layout for {drawn}, which is simulated as extracted." if drawn else
                 "No block has a layout in this tree's configuration yet, so every block is simulated from its SPICE netlist.")
    lines.append(f"The run's netlists and patches differ from this tree's in {', '.join(f'`{name}`' for name in changed)}."
                 if changed else "The netlists and patches that the run hashed are the same as this tree's.")
    lines += ["", "The corners are these:", "", "| Corner | Process | Supply (V) | Temperature (°C) | Resistors and capacitors |",
              "|---|---|---|---|---|"]
    for corner in corners:
        passives = " and ".join(sorted({corner.get("res", "typical"), corner.get("cap", "typical")}))
        lines.append(f"| {corner['name']} | {corner.get('process', corner['name'])} | {corner['vdd']} | "
                     f"{number(corner['temp'])} | {passives} |")
    lines += ["", "Each figure is the worst at that corner, over its mismatch samples and supply and temperature points where the "
              "row has them. A figure outside its limit is in bold. A dash marks a corner at which the row is not run, and an empty "
              "cell a corner at which it printed no figure.", "",
              "| Row | Figure | Limit | " + " | ".join(names) + " | From | Status |", "|---" * (5 + len(names)) + "|"]

    for index, (row, line) in enumerate(zip(rows, table), 1):
        about = row.get("about", row["name"])
        if line["Row"] != about:
            fail(f"table.md row {index} reads '{line['Row']}', but the configuration's row {index} ({row['name']}) is about '{about}'")
        if line["Unit"] != row.get("unit", ""):
            fail(f"table.md row {index} is in '{line['Unit']}', but row {row['name']} is in '{row.get('unit', '')}'")
        low, high = parse_limit(line["Limit"])
        if (low, high) != (row.get("min"), row.get("max")):
            fail(f"table.md row {index} has the limit '{line['Limit']}', which is not row {row['name']}'s")
        found = [value for value in values if value["row"] == row["name"]]
        if found:
            overall = worst([value["value"] for value in found], low, high)
            try:
                printed = float(line["Worst"])
            except ValueError:
                fail(f"table.md row {index} ({row['name']}) has values but its worst is '{line['Worst']}'")
            if abs(overall - printed) > 1e-4 * max(abs(overall), 1e-12):
                fail(f"row {row['name']}: the worst of values.csv is {overall:g}, but table.md prints {line['Worst']}")
        elif line["Worst"]:
            fail(f"table.md row {index} ({row['name']}) has a worst of {line['Worst']} but values.csv has no value for it")

        cells = []
        for name in names:
            here = [value["value"] for value in found if value["corner"] == name]
            if here:
                value = worst(here, low, high)
                cells.append(f"**{number(value)}**" if margin(value, low, high) < 0 else number(value))
            elif "corners" in row and name not in row["corners"]:
                cells.append("—")
            else:
                cells.append("")
        most = max(sum(value["corner"] == name for value in found) for name in names)
        kind = "mismatch samples" if "samples" in row else "points"
        figure = about + (f" (worst of {most} {kind} a corner)" if most > 1 else "")
        bench = row["figure"].split(".")[0]
        status = line["Status"] + (", a run gave no figure" if row["name"] in errors else "")
        status += ", pending" if is_pending(config_name, row["name"], pending) else ""
        lines.append(f"| `{row['name']}` | {escape(figure)} | {limit_words(row)} | " + " | ".join(cells)
                     + f" | `{bench}` bench, {source(row, found, setup['benches'].get(bench, []), spec_folder)} | {status} |")
    return lines


def pending_section(config_name, pending):
    lines = [f"<!-- generated by {SCRIPT} from signoff/pending; edit that file, not this section -->", ""]
    if not pending:
        return lines + ["Nothing is pending."]
    lines += ["`signoff/pending` lists what is not met or not built yet, and CI prints it with every run. A row listed here "
              "is run and printed, but it is not signed off.", "", "| Item | Reason |", "|---|---|"]
    prefix = f"{config_name}:spec:"
    for key, reason in pending:
        item = f"row `{key[len(prefix):]}`" if key.startswith(prefix) else f"part `{key}`" if ":" not in key else f"`{key}`"
        lines.append(f"| {item} | {escape(reason)} |")
    return lines


def plots_section(plots, prefix):
    lines = [f"<!-- generated by {SCRIPT} from the plots in doc/plots -->", "",
             "The plots are committed images that their scripts redraw from a run's folders, so they can be older than "
             "the tables above. The title of each plot names its bench, corner and netlist.", ""]
    for name, title, caption in PLOTS:
        if not (plots / name).is_file():
            fail(f"the plot {plots / name} is missing")
        lines += [f"![{title}]({prefix}{name})", "", caption, ""]
    if (plots / LAYOUT_PLOT).is_file():
        lines += [f"![Ring core layout]({prefix}{LAYOUT_PLOT})", "", "The ring core as drawn, boost capacitors included."]
    else:
        lines.append("The ring core's layout is not drawn yet, so there is no layout plot.")
    return lines


def replace_sections(text, sections):
    for name, body in sections.items():
        begin, end = f"<!-- begin generated: {name} -->", f"<!-- end generated: {name} -->"
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            fail(f"the document needs exactly one '{begin}' before one '{end}'")
        head, rest = text.split(begin)
        tail = rest.split(end)[1]
        text = head + begin + "\n" + "\n".join(body) + "\n" + end + tail
    return text


def bench_cpu(folder, corners):
    """CPU seconds and run count for each (group, bench, corner), from the cpu_s in every command.log under a run folder."""
    totals = {}
    for log in sorted(folder.rglob("command.log")):
        parts = log.relative_to(folder).parts[:-1]
        # a run's folder is its corner, or the corner with its sample or its supply and temperature point
        at = [(index, corner) for index, part in enumerate(parts) for corner in corners
              if part == corner or part.startswith(corner + "_")]
        if not at or at[0][0] == 0:
            fail(f"{log}: no bench and corner in its path")
        index, corner = at[0]
        group = parts[:index - 1]
        group = f"fault {group[1]}" if len(group) > 1 and group[0] == "faults" else "/".join(part for part in group if part != "spec")
        key = (group, parts[index - 1], corner)
        try:
            seconds = runs.cpu_seconds(log)
        except runs.RunError as error:
            fail(str(error))
        spent, count = totals.get(key, (0.0, 0))
        totals[key] = (spent + seconds, count + 1)
    if not totals:
        fail(f"no command.log under {folder}")
    return totals


def ci_time(path):
    """Wall seconds and the children's user and system seconds that .ci/run recorded."""
    found = {}
    for line in need(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match:
            fail(f"{path}: unparsed line '{line}'")
        found[match[1]] = match[2]
    try:
        wall = float(found["wall_s"])
        user, system = (int(minutes) * 60 + float(seconds) for minutes, seconds in re.findall(r"(\d+)m([0-9.]+)s", found["children"]))
    except (KeyError, ValueError):
        fail(f"{path} lacks wall_s or a children line of two times")
    return wall, user, system


def cpu_section(build, configs, corner_names):
    lines = [f"<!-- generated by {SCRIPT} from the cpu_s that each bench prints in signoff's command.log -->", ""]
    times = build / "ci_time.txt"
    if times.is_file():
        wall, user, system = ci_time(times)
        lines += [f"The CI run took {wall / 60:.1f} minutes of wall time and {(user + system) / 60:.1f} CPU-minutes "
                  f"(user {user / 60:.1f}, system {system / 60:.1f}), as `.ci/run` recorded them.", ""]
    else:
        lines += ["This build folder holds no `ci_time.txt`, so the run's wall and total CPU time are not given.", ""]
    lines += ["| Configuration | Bench | Runs | " + " | ".join(corner_names) + " | Total |", "|---" * (4 + len(corner_names)) + "|"]
    overall = 0.0
    for config in configs:
        name = Path(config).stem
        totals = bench_cpu(build / "signoff" / name, corner_names)
        for group, bench in sorted({(group, bench) for group, bench, _ in totals}):
            here = {corner: totals.get((group, bench, corner)) for corner in corner_names}
            spent = sum(value[0] for value in here.values() if value)
            overall += spent
            count = sum(value[1] for value in here.values() if value)
            label = f"`{bench}`" + (f" ({group})" if group else "")
            cells = [f"{value[0] / 60:.1f}" if value else "—" for value in here.values()]
            lines.append(f"| {name} | {label} | {count} | " + " | ".join(cells) + f" | {spent / 60:.1f} |")
    lines += ["", f"The benches printed {overall / 60:.1f} CPU-minutes in all, in minutes at each corner above; the rest of "
              "CI's time is the build, the tests and signoff's own checks."]
    return lines


def fill(build, root=ROOT, config="signoff/asaro_phase.toml", datasheet=None, plots=None, label=None, readme=None, configs=None):
    datasheet = datasheet or root / "doc" / "datasheet.md"
    readme = readme or root / "README.md"
    plots = plots or root / "doc" / "plots"
    config_name = Path(config).stem
    folder = build / "signoff" / config_name
    setup = load_config(root, config)
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    pending = read_pending(root / "signoff" / "pending")
    report = read_report(folder / "report.json")
    run = describe_run(build, folder / "report.json", report, label)
    prefix = Path(os.path.relpath(plots, datasheet.parent))
    results = results_section(config_name, setup, table, values, pending, run, changed_inputs(root, report), folder / "spec",
                              failed_runs(report))
    sections = {
        "results": results,
        "pending": pending_section(config_name, pending),
        "plots": plots_section(plots, f"{prefix.as_posix()}/"),
    }
    names = [corner["name"] for corner in setup["corners"]]
    readme_sections = {"results": results, "cpu": cpu_section(build, configs or [config], names)}
    datasheet.write_text(replace_sections(need(datasheet).read_text(), sections))
    if readme.is_file():
        readme.write_text(replace_sections(readme.read_text(), readme_sections))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=Path, help="the build folder that holds signoff/asaro_phase/")
    parser.add_argument("--run", help="words naming the run, in place of its checkout's commit")
    parser.add_argument("--config", default="signoff/asaro_phase.toml", help="the configuration whose rows are tabulated")
    parser.add_argument("--cpu", nargs="*", default=sorted(str(path.relative_to(ROOT)) for path in (ROOT / "signoff").glob("*.toml")
                                                          if not path.name.endswith(".limits.toml")),
                        help="configurations whose benches' CPU time is tabulated")
    args = parser.parse_args(argv)
    try:
        fill(args.build, config=args.config, label=args.run, configs=args.cpu)
    except DatasheetError as error:
        print(f"fill_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
