# Datasheet plots of the PUF column

import argparse
import csv
import importlib.util
import math
import os
import re
import sys

ELEMENTS = 16
VDD_POINTS = (1.6, 1.8, 1.95)
TEMP_POINTS = (-20.0, 25.0, 85.0)
ERROR_LIMIT_PCT = 0.1
LARGEST_PNG_BYTES = 100_000
CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
SPARE_COLOURS = ("tab:purple", "tab:orange", "tab:brown", "tab:olive", "tab:cyan")

ELEMENT_LINE = re.compile(
    r"^xe(\d+): p1 ([01]), stressed (N1|N2|both|none), read ([01]), dVth (\S+) mV, "
    r"offset before (.+), after (.+), (reinforced|not reinforced)$")
POINT_LINE = re.compile(
    r"^point (\S+) V (\S+) C: worst (\d+) of (\d+) bits, smallest offset (\S+) mV$")


class InputError(Exception):
    pass


def report(message):
    print(f"datasheet_plots: {message}", flush=True)


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise InputError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read {path}: {error}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not a finite number")
    return value


def run_folders(folder, bench):
    bench_folder = os.path.join(folder, "spec", bench)
    if not os.path.isdir(bench_folder):
        raise InputError(f"no {bench} bench runs in {bench_folder}")
    names = sorted(name for name in os.listdir(bench_folder)
                   if os.path.isdir(os.path.join(bench_folder, name)))
    if not names:
        raise InputError(f"{bench_folder} holds no run folder")
    return [(name, os.path.join(bench_folder, name)) for name in names]


def figures(text, name, path):
    found = [line.split("=", 1)[1].strip() for line in text.splitlines()
             if re.match(rf"^{re.escape(name)}\s*=", line)]
    if len(found) != 1:
        raise InputError(f"{path} has {len(found)} lines of {name}, not one")
    return number(found[0], f"{path}, {name}")


def corner_rank(corner):
    return list(CORNER_COLOURS).index(corner) if corner in CORNER_COLOURS else len(CORNER_COLOURS)


def corner_colour(corner, colours):
    if corner not in colours:
        spare = [colour for colour in SPARE_COLOURS if colour not in colours.values()]
        if not spare:
            raise InputError(f"too many corners to colour apart ({corner} is one more)")
        colours[corner] = spare[0]
    return colours[corner]


# Read the judged figures of the run
def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    rows = list(csv.reader(read_text(path).splitlines()))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise InputError(f"{path} does not begin with the header row,where,value,unit,netlist")
    if len(rows) < 2:
        raise InputError(f"{path} holds no figure")
    values = {}
    for line, fields in enumerate(rows[1:], start=2):
        if len(fields) != 5:
            raise InputError(f"{path} line {line} has {len(fields)} fields, not 5")
        row, where, value = fields[:3]
        values.setdefault(row, {}).setdefault(where, []).append(number(value, f"{path} line {line}"))
    report(f"read {path}: {len(rows) - 1} figures of {len(values)} rows")
    return values


def judged(values, rows, run, path):
    where = [key for row in rows for key in values.get(row, {}) if key.replace(" ", "_") == run]
    if not where:
        raise InputError(f"{path}: values.csv has no {' or '.join(rows)} figure for run {run}, "
                         "so the logs do not belong to this run")
    return [value for row in rows for value in values[row].get(where[0], [])]


# Read one offset of an element line
def offset_before(text, path):
    match = re.fullmatch(r"(\S+) mV", text)
    if match:
        return number(match.group(1), f"{path}, offset before"), True
    if text == "above 60 mV":
        return 62.0, False
    if text == "below -60 mV":
        return -62.0, False
    raise InputError(f"{path}: offset before '{text}' is not a reading of the staircase")


def offset_after(text, before, path):
    match = re.fullmatch(r"(\S+) mV", text)
    if match:
        return number(match.group(1), f"{path}, offset after")
    match = re.fullmatch(r"shifted by (\S+) mV", text)
    if match:
        return before + number(match.group(1), f"{path}, shift")
    raise InputError(f"{path}: offset after '{text}' is not a reading")


# Read the column runs
def read_column(folder, values):
    runs = []
    for run, run_folder in run_folders(folder, "column"):
        path = os.path.join(run_folder, "run.log")
        text = read_text(path)
        if re.search(r"^Error: ", text, re.MULTILINE):
            raise InputError(f"{path}: the column bench stopped without its figures")
        elements = {}
        for line in text.splitlines():
            if not line.startswith("xe"):
                continue
            match = ELEMENT_LINE.match(line)
            if not match:
                raise InputError(f"{path}: garbled element line '{line}'")
            index = int(match.group(1))
            if index in elements:
                raise InputError(f"{path}: xe{index} is reported twice")
            before, inside = offset_before(match.group(6), path)
            elements[index] = {
                "before": before,
                "inside": inside,
                "after": offset_after(match.group(7), before, path),
                "dvth": number(match.group(5), f"{path}, xe{index} dVth"),
                "reinforced": match.group(8) == "reinforced",
            }
        if sorted(elements) != list(range(ELEMENTS)):
            raise InputError(f"{path} reports elements {sorted(elements)}, not xe0 to xe{ELEMENTS - 1}")

        # Check the run against its judged figure
        reinforced = figures(text, "reinforced_bits", path)
        if reinforced != sum(element["reinforced"] for element in elements.values()):
            raise InputError(f"{path}: reinforced_bits = {reinforced:g} disagrees with its element lines")
        if any(value != reinforced for value in judged(values, ("function_tt", "function"), run, path)):
            raise InputError(f"{path}: reinforced_bits = {reinforced:g} is not the figure in values.csv")

        corner = run.split("_sample_")[0]
        befores = [element["before"] for element in elements.values()]
        smallest = min(abs(element["after"]) for element in elements.values())
        shifts = [element["dvth"] for element in elements.values()]
        outside = sum(not element["inside"] for element in elements.values())
        report(f"read {path}: {int(reinforced)} of {ELEMENTS} reinforced, before {min(befores):g} to "
               f"{max(befores):g} mV, smallest after {smallest:.1f} mV, dVth {min(shifts):.1f} to "
               f"{max(shifts):.1f} mV, {outside} beyond the staircase")
        runs.append((run, corner, [elements[index] for index in range(ELEMENTS)]))
    return sorted(runs, key=lambda entry: (corner_rank(entry[1]), entry[0]))


# Read the model runs
def read_points(path):
    points = {}
    size = None
    for line in read_text(path).splitlines():
        if not line.startswith("point "):
            continue
        match = POINT_LINE.match(line)
        if not match:
            raise InputError(f"{path}: garbled point line '{line}'")
        vdd = number(match.group(1), f"{path}, supply")
        temp = number(match.group(2), f"{path}, temperature")
        worst, bits = int(match.group(3)), int(match.group(4))
        key = (round(vdd, 2), round(temp))
        if key in points:
            raise InputError(f"{path}: the point {vdd:g} V, {temp:g} C is reported twice")
        if bits <= 0 or worst > bits or (size is not None and bits != size):
            raise InputError(f"{path}: '{line}' does not count bits of one column")
        size = bits
        points[key] = 100.0 * worst / bits
    expected = {(round(vdd, 2), round(temp)) for vdd in VDD_POINTS for temp in TEMP_POINTS}
    if set(points) != expected:
        missing = sorted(expected - set(points))
        raise InputError(f"{path} lacks the points {missing} or has others")
    return points, size


def read_model(folder, values):
    runs = []
    for run, run_folder in run_folders(folder, "model"):
        log = os.path.join(run_folder, "command.log")
        text = read_text(log)
        rates = {}
        printed = {}
        sizes = set()
        for label, name in (("reinforced", "error_rate_pct"), ("unreinforced", "error_rate_unreinforced_pct")):
            printed[label] = figures(text, name, log)
            path = os.path.join(run_folder, f"model_{label}.log")
            rates[label], bits = read_points(path)
            sizes.add(bits)

            # Check the points against the printed worst
            # The bench prints its figures to four decimals.
            worst = max(rates[label].values())
            if abs(worst - printed[label]) > 0.00006:
                raise InputError(f"{path}: the worst point, {worst:.4f} %, is not "
                                 f"{name} = {printed[label]:g} of {log}")
        if len(sizes) != 1:
            raise InputError(f"{run_folder}: the two harness logs count different numbers of bits")
        if any(abs(value - printed["reinforced"]) > 0.00006
               for value in judged(values, ("error_rate",), run, log)):
            raise InputError(f"{log}: error_rate_pct is not the figure in values.csv")
        report(f"read {run_folder}: worst point {printed['reinforced']:.4f} % reinforced, "
               f"{printed['unreinforced']:.4f} % not reinforced")
        runs.append((run, rates, sizes.pop()))
    return sorted(runs, key=lambda entry: (corner_rank(entry[0]), entry[0]))


# Draw the plots
def start_figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "savefig.dpi": 100})
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100, layout="constrained")
    return pyplot, figure, axes


def save(pyplot, figure, path):
    figure.savefig(path, format="png", metadata={"Software": None})
    pyplot.close(figure)
    size = os.path.getsize(path)
    if size > LARGEST_PNG_BYTES:
        raise InputError(f"{path} came out at {size} bytes, over {LARGEST_PNG_BYTES}")
    report(f"wrote {path} ({size} bytes)")


def plot_offsets(runs, path):
    pyplot, figure, axes = start_figure()
    colours = dict(CORNER_COLOURS)
    labelled = set()
    for run, corner, elements in runs:
        colour = corner_colour(corner, colours)
        for inside in (True, False):
            chosen = [element for element in elements if element["inside"] == inside]
            if not chosen:
                continue
            label = corner if inside and corner not in labelled else None
            if label:
                labelled.add(corner)
            axes.scatter([element["before"] for element in chosen], [element["after"] for element in chosen],
                         s=18, marker="o" if inside else ">", label=label,
                         facecolors=colour if inside else "none", edgecolors=colour, linewidths=0.8)
    reach = max(max(abs(element["after"]) for element in elements) for _, _, elements in runs) * 1.1
    axes.plot([-reach, reach], [-reach, reach], color="grey", linestyle="--", linewidth=0.8,
              label="no reinforcement")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.axvline(0, color="black", linewidth=0.5)
    axes.set_xlim(-70, 70)
    axes.set_ylim(-reach, reach)
    axes.set_xlabel("offset before stress (mV)")
    axes.set_ylabel("offset after stress (mV)")
    axes.set_title(f"Column elements, {len(runs)} runs of {ELEMENTS}")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left")
    save(pyplot, figure, path)


def plot_error_rate(runs, path):
    pyplot, figure, axes = start_figure()
    colours = dict(CORNER_COLOURS)
    keys = [(round(vdd, 2), round(temp)) for vdd in VDD_POINTS for temp in TEMP_POINTS]
    spacing = 0.6 / max(len(runs), 1)
    highest = ERROR_LIMIT_PCT
    for order, (run, rates, _) in enumerate(runs):
        colour = corner_colour(run, colours)
        shift = (order - (len(runs) - 1) / 2) * spacing
        places = [index + shift for index in range(len(keys))]
        for label, filled in (("reinforced", True), ("unreinforced", False)):
            rates_here = [rates[label][key] for key in keys]
            highest = max(highest, max(rates_here))
            axes.scatter(places, rates_here, s=22, marker="o" if filled else "s",
                         facecolors=colour if filled else "none", edgecolors=colour, linewidths=0.8,
                         label=f"{run}, {'reinforced' if filled else 'not reinforced'}")
    axes.axhline(ERROR_LIMIT_PCT, color="black", linestyle="--", linewidth=0.8,
                 label=f"limit {ERROR_LIMIT_PCT:g} %")
    axes.set_yscale("symlog", linthresh=0.01, linscale=0.5)
    axes.set_ylim(0, highest * 2)
    axes.set_xticks(range(len(keys)), [f"{vdd:g} V\n{temp:g} C" for vdd, temp in keys])
    axes.set_ylabel("worst share of flipped bits (%)")
    sizes = sorted({bits for _, _, bits in runs})
    axes.set_title(f"Column model, {' and '.join(str(size) for size in sizes)} elements at each point")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(loc="center right", fontsize=7)
    save(pyplot, figure, path)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a signoff run folder.")
    parser.add_argument("folder", help="run folder holding spec/values.csv and the benches' logs")
    parser.add_argument("--plots", nargs="+", choices=("offsets", "error_rate"),
                        default=["offsets", "error_rate"])
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args()

    try:
        if not os.path.isdir(arguments.folder):
            raise InputError(f"{arguments.folder} is not a folder")
        if not os.path.isdir(arguments.out):
            raise InputError(f"{arguments.out} is not a folder")
        values = read_values(arguments.folder)

        # Read every input before drawing
        readings = {}
        if "offsets" in arguments.plots:
            readings["offsets"] = read_column(arguments.folder, values)
        if "error_rate" in arguments.plots:
            readings["error_rate"] = read_model(arguments.folder, values)

        if importlib.util.find_spec("matplotlib") is None:
            raise InputError("matplotlib is missing; make datasheet-plots installs it under build/")
        if "offsets" in readings:
            plot_offsets(readings["offsets"], os.path.join(arguments.out, "datasheet_offsets.png"))
        if "error_rate" in readings:
            plot_error_rate(readings["error_rate"], os.path.join(arguments.out, "datasheet_error_rate.png"))
    except InputError as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
