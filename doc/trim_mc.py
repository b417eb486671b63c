# ----------------------------------------------------------------------------
# trim_mc.py  summary of the trim mismatch run
# ----------------------------------------------------------------------------
# Usage: python3 doc/trim_mc.py OUT_FOLDER SAMPLES CORNERS VDDS [FIRST] > RECORD

import math
import pathlib
import re
import statistics
import sys

REFUSALS = ("RangeError", "OrderError", "ToleranceError", "ReadingError")

FIGURE = re.compile(r"^(ic_before_pct|ic_error_pct)\s*=\s*(\S+)\s*$", re.MULTILINE)
SEED   = re.compile(r"^\.option\s+seed\s*=\s*(\d+)", re.MULTILINE | re.IGNORECASE)
RESTART = re.compile(r"^restart at code (\d+)", re.MULTILINE)
CHOSEN  = re.compile(r"^chosen (\d+)", re.MULTILINE)
FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>[\d.]+)_vdd_(?P<vdd>[\d.]+)"
                    r"_sample_(?P<sample>\d+)$")


# ----------------------------------------------------------------------------
# one run folder
# ----------------------------------------------------------------------------

def read_run(folder):
    run = {"seed": None, "before": None, "after": None, "outcome": "not run", "reason": "",
           "restart": None, "code": None}

    header = folder / "header.spice"
    if header.is_file():
        found = SEED.search(header.read_text())
        if found:
            run["seed"] = int(found.group(1))

    report = folder / "trim.txt"
    if report.is_file():
        lines = report.read_text(errors="replace")
        found = RESTART.search(lines)
        if found:
            run["restart"] = int(found.group(1))
        found = CHOSEN.search(lines)
        if found:
            run["code"] = int(found.group(1))

    log = folder / "command.log"
    if not log.is_file():
        return run
    text = log.read_text(errors="replace")
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    run["before"] = figures.get("ic_before_pct")

    error = folder / "trim_error.txt"
    if error.is_file():
        reason = error.read_text(errors="replace").strip()
        refused = reason.split(":", 1)[0] in REFUSALS
        run["outcome"] = "refused" if refused else "failed"
        run["reason"] = reason
    elif "ic_error_pct" in figures and math.isfinite(figures["ic_error_pct"]):
        run["outcome"] = "trimmed"
        run["after"] = figures["ic_error_pct"]
    else:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        run["outcome"] = "failed"
        last = lines[-1] if lines else "nothing"
        run["reason"] = f"no trimmed figure and no reason given (last output: {last})"
    return run


# ----------------------------------------------------------------------------
# statistics
# ----------------------------------------------------------------------------

def spread(values, signed):
    if not values:
        return "-", "-", "-"
    worst = max(values, key=abs) if signed else max(values)
    mean = statistics.fmean(values)
    sigma = f"{statistics.stdev(values):.2f}" if len(values) > 1 else "-"
    form = "{:+.2f}" if signed else "{:.2f}"
    return form.format(worst), form.format(mean), sigma


def table_row(label, runs):
    before = [run["before"] for run in runs if run["before"] is not None]
    after = [run["after"] for run in runs if run["outcome"] == "trimmed"]
    counts = [sum(run["outcome"] == outcome for run in runs)
              for outcome in ("trimmed", "refused", "failed", "not run")]
    cells = [label, str(len(runs)), *map(str, counts),
             *spread(before, signed=True), *spread(after, signed=False)]
    return cells


def ranges(numbers):
    spans = []
    for number in numbers:
        if spans and number == spans[-1][1] + 1:
            spans[-1][1] = number
        else:
            spans.append([number, number])
    return ", ".join(f"{low}" if low == high else f"{low} to {high}" for low, high in spans)


def print_table(header, rows):
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    line = "  ".join("-" * width for width in widths)
    print(line)
    print("  ".join(cell.rjust(width) if column else cell.ljust(width)
                    for column, (cell, width) in enumerate(zip(header, widths))))
    print(line)
    for row in rows:
        print("  ".join(cell.rjust(width) if column else cell.ljust(width)
                        for column, (cell, width) in enumerate(zip(row, widths))))
    print(line)


# ----------------------------------------------------------------------------
# record
# ----------------------------------------------------------------------------

def print_samples(runs, conditions, first, samples):
    header = ["condition", "sample", "seed", "outcome", "before", "after", "code", "restart"]
    rows = []
    for corner, vdd in conditions:
        for sample in range(first, samples + 1):
            run = runs[corner, vdd, sample]
            rows.append([f"{corner} {vdd:.2f} V", str(sample),
                         str(run["seed"]) if run["seed"] is not None else "-", run["outcome"],
                         f"{run['before']:+.2f}" if run["before"] is not None else "-",
                         f"{run['after']:.2f}" if run["after"] is not None else "-",
                         str(run["code"]) if run["code"] is not None else "-",
                         f"from code {run['restart']}" if run["restart"] is not None else "-"])
    print_table(header, rows)


def print_listed(samples, heading, describe, empty):
    print()
    if not samples:
        print(empty)
        return
    for line in heading:
        print(line)
    print()
    for (corner, vdd, sample), run in samples:
        seed = run["seed"] if run["seed"] is not None else "?"
        print(f"{corner} {vdd:.2f} V  sample {sample}  seed {seed}  {describe(run)}")


def main(out, samples, corners, vdds, first=None):
    out = pathlib.Path(out)
    runs_folder = out / "spec" / "trim"
    if not runs_folder.is_dir():
        sys.exit(f"{runs_folder}: no trim runs")

    found = {}
    for folder in runs_folder.iterdir():
        match = FOLDER.match(folder.name)
        if match:
            key = (match["corner"], float(match["vdd"]), int(match["sample"]))
            found[key] = (float(match["temp"]), folder)

    conditions = [(corner, vdd) for corner in corners for vdd in vdds]
    runs = {}
    for corner, vdd in conditions:
        for sample in range(1, samples + 1):
            entry = found.get((corner, vdd, sample))
            if entry is None:
                runs[corner, vdd, sample] = {"seed": None, "before": None, "after": None,
                                             "outcome": "not run", "reason": "no run folder",
                                             "restart": None, "code": None}
                continue
            temp, folder = entry
            if abs(temp - 27.0) > 0.5:
                sys.exit(f"{folder}: run at {temp:g} C, the trim runs at 27 C")
            runs[corner, vdd, sample] = read_run(folder)

    # The run is said to be on the extracted core only when signoff's
    # extraction of grulna_core is in the out folder.
    extracted = (out / "cells" / "grulna_core" / "flat.spice").is_file()
    netlist = ("extracted layout of grulna_core" if extracted
               else "not the extracted core (no extraction found in the out folder)")

    seeds = sorted(run["seed"] for run in runs.values() if run["seed"] is not None)
    total = len(runs)
    missing = sum(run["outcome"] == "not run" for run in runs.values())

    print(f"Netlist: {netlist}, with the kit's mismatch models at 27 C.")
    if seeds:
        print(f"Seeds: {seeds[0]} to {seeds[-1]}, from signoff's header of each sample.")
    if missing:
        print(f"Not finished: {missing} of {total} samples have no result and are listed "
              f"as not run.")
    else:
        print(f"Finished: every one of the {total} samples ran.")
    print()

    print("Q1's collector current error from its 5.0 mA target, in percent. Before trim is")
    print("signed and taken at code 7 on every sample that reached that reading. After trim")
    print("is the magnitude on every trimmed sample. Worst is the largest magnitude.")
    print()
    header = ["condition", "samples", "trimmed", "refused", "failed", "not run",
              "before worst", "before mean", "before sigma",
              "after worst", "after mean", "after sigma"]
    rows = []
    for corner, vdd in conditions:
        selected = [runs[corner, vdd, sample] for sample in range(1, samples + 1)]
        rows.append(table_row(f"{corner} {vdd:.2f} V", selected))
    rows.append(table_row("overall", list(runs.values())))
    print_table(header, rows)

    print_listed(
        [(key, run) for key, run in runs.items() if run["outcome"] in ("refused", "failed")],
        ["Samples refused by the trim procedure or failed in simulation:"],
        lambda run: f"{run['outcome']}  {run['reason']}",
        "No sample was refused by the trim procedure or failed in simulation.")
    print_listed(
        [(key, run) for key, run in runs.items() if run["restart"] is not None],
        ["Samples whose operating point was taken again from a supply ramp after a",
         "failed op (trim.txt of the run):"],
        lambda run: f"from code {run['restart']}  {run['outcome']}",
        "No sample needed its operating point taken again from a supply ramp.")

    if first is not None:
        print()
        print(f"Samples {first} to {samples} one by one, errors in percent as in the table above,")
        print("with the chosen code and the code of any op taken again from a supply ramp.")
        print()
        print_samples(runs, conditions, first, samples)
    if missing:
        print()
        print("Samples without a result:")
        print()
        for corner, vdd in conditions:
            absent = [sample for sample in range(1, samples + 1)
                      if runs[corner, vdd, sample]["outcome"] == "not run"]
            if absent:
                print(f"{corner} {vdd:.2f} V  samples {ranges(absent)}")


if __name__ == "__main__":
    if len(sys.argv) not in (5, 6):
        sys.exit("usage: trim_mc.py OUT_FOLDER SAMPLES CORNERS VDDS [FIRST]")
    main(sys.argv[1], int(sys.argv[2]), sys.argv[3].split(","),
         [float(vdd) for vdd in sys.argv[4].split(",")],
         int(sys.argv[5]) if len(sys.argv) == 6 else None)
