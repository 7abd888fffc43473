import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMIT_FILES = [ROOT / "signoff" / "rasvel.limits.toml", ROOT / "signoff" / "rasvel.toml"]
BEGIN = "<!-- crossed results begin -->"
END = "<!-- crossed results end -->"

# CROSSINGS
# Each crossing is a corner of the limits file with some of its settings moved.
CROSSINGS = [
    {"name": "slow_cold", "title": "Slow and cold", "corner": "ss",
     "settings": {"vdd": 0.665, "temp": -40, "rscale": 1.2, "cscale": 1.2}},
    {"name": "fast_hot_low", "title": "Fast and hot, low supply", "corner": "ff",
     "settings": {"vdd": 0.665, "temp": 125, "rscale": 0.8, "cscale": 0.8}},
    {"name": "fast_passives_high", "title": "Fast, passives +20%", "corner": "ff",
     "settings": {"vdd": 0.735, "temp": -40, "rscale": 1.2, "cscale": 1.2}},
    {"name": "slow_passives_low", "title": "Slow, passives -20%", "corner": "ss",
     "settings": {"vdd": 0.665, "temp": 125, "rscale": 0.8, "cscale": 0.8}},
]

FIGURES = {
    "dco": ["fmin_ghz", "fmax_ghz", "overlap_pct"],
    "divider": ["fmax_ghz", "retime_margin_ps"],
    "dcc": ["duty_pct"],
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$")


class CrossedError(Exception):
    pass


# READING A RUN

def read_figures(text):
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if "=" not in line or ":" in line.split("=")[0]:
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise CrossedError(f"line {number} is not a figure: {line!r}")
        key, value = match.groups()
        try:
            figure = float(value)
        except ValueError:
            raise CrossedError(f"line {number}: {key} is not a number: {value!r}") from None
        if not math.isfinite(figure):
            raise CrossedError(f"line {number}: {key} is not finite: {value!r}")
        if key in figures:
            raise CrossedError(f"line {number}: {key} is printed twice")
        figures[key] = figure
    return figures


def header_number(text):
    try:
        return float(text)
    except ValueError:
        raise CrossedError(f"the deck header has {text!r} where a number belongs") from None


def read_header(text):
    settings = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            settings["temp"] = header_number(words[1])
        elif len(words) == 2 and words[0].lower() == ".param" and "=" in words[1]:
            name, value = words[1].split("=", 1)
            settings[name] = header_number(value)
        elif len(words) == 2 and words[0].lower() == ".include":
            model = re.search(r"7nm_(\w+)\.pm$", words[1])
            if model:
                settings["process"] = model.group(1).lower()
    return settings


def check_header(settings, process, expected):
    if settings.get("process") != process:
        raise CrossedError(f"the deck header includes the {settings.get('process')} models, not {process}")
    for name, value in expected.items():
        if name not in settings:
            raise CrossedError(f"the deck header sets no {name}")
        if not math.isclose(settings[name], value, rel_tol=1e-6, abs_tol=1e-9):
            raise CrossedError(f"the deck header sets {name} = {settings[name]}, not {value}")


def run_folder(folder, bench):
    logs = sorted((Path(folder) / "spec" / bench).glob("*/command.log"))
    if len(logs) != 1:
        raise CrossedError(f"{folder}: expected one command.log of {bench}, found {len(logs)}")
    return logs[0].parent


def last_error(text):
    errors = [line.strip() for line in text.splitlines() if re.search(r"\w*Error\b", line)]
    return errors[-1] if errors else ""


def read_run(folder, bench, crossing):
    where = run_folder(folder, bench)
    header = where / "header.spice"
    if not header.is_file():
        raise CrossedError(f"{where}: no header.spice")
    check_header(read_header(header.read_text()), crossing["corner"], crossing["settings"])
    text = (where / "command.log").read_text()
    error = last_error(text)
    cause = f" ({error})" if error else ""
    if "Traceback (most recent call last)" in text:
        raise CrossedError(f"the bench stopped{cause}")
    try:
        figures = read_figures(text)
    except CrossedError as garbled:
        raise CrossedError(f"{garbled}{cause}") from None
    missing = [name for name in FIGURES[bench] + ["cpu_s"] if name not in figures]
    if missing:
        raise CrossedError(f"no {', '.join(missing)} printed{cause}")
    return figures


# LIMITS

def load_limits(files=LIMIT_FILES):
    limits = {}
    for path in files:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            limits[row["figure"]] = row
    return limits


def judge(value, row):
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise CrossedError(f"row {row['name']} has no limit")
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


# RESULTS TABLE

def results(top, limits):
    table, cpu, failures = [], {}, []
    for crossing in CROSSINGS:
        for bench, names in FIGURES.items():
            try:
                figures = read_run(Path(top) / crossing["name"] / bench, bench, crossing)
                cpu[(crossing["name"], bench)] = figures["cpu_s"]
            except CrossedError as error:
                figures = {}
                failures.append(f"{crossing['name']} {bench}: {error}")
            for name in names:
                figure = f"{bench}.{name}"
                if figure not in limits:
                    raise CrossedError(f"no row of the sign-off judges {figure}")
                row = limits[figure]
                value = figures.get(name)
                table.append({"crossing": crossing["title"], "row": row["name"], "figure": figure, "value": value,
                              "unit": row.get("unit", ""), "limit": limit_text(row),
                              "inside": None if value is None else judge(value, row)})
    return table, cpu, failures


def markdown(table):
    lines = ["| Crossing | Row | Figure | Value | Limit | Unit | Status |",
             "|---|---|---|---|---|---|---|"]
    for entry in table:
        if entry["value"] is None:
            value, status = "none", "**not measured**"
        else:
            value, status = f"{entry['value']:g}", "met" if entry["inside"] else "**outside**"
        lines.append(f"| {entry['crossing']} | {entry['row']} | {entry['figure']} | {value} "
                     f"| {entry['limit']} | {entry['unit']} | {status} |")
    for crossing in CROSSINGS:
        lines.append(f"| {crossing['title']} | tdc rows | tdc.* | not run | | | not run |")
    return "\n".join(lines)


def replace_table(document, table_text):
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise CrossedError("the document has no single results block to replace")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{table_text}\n{END}{tail}"


def main(argv):
    if len(argv) != 3:
        print("usage: crossed.py RUN_FOLDER DOCUMENT")
        return 2
    top, document = Path(argv[1]), Path(argv[2])
    try:
        table, cpu, failures = results(top, load_limits())
        text = replace_table(document.read_text(), markdown(table))
    except (CrossedError, OSError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    document.write_text(text)

    for (crossing, bench), seconds in cpu.items():
        print(f"{crossing} {bench}: cpu_s = {seconds:g}")
    outside = [entry for entry in table if entry["inside"] is False]
    for entry in outside:
        print(f"outside: {entry['crossing']}, {entry['figure']} = {entry['value']:g} ({entry['limit']})")
    for failure in failures:
        print(f"Error: {failure}")
    print(f"{len(table)} figures, {len(outside)} outside, {len(failures)} runs not measured")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
