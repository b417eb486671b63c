# ----------------------------------------------------------------------------
# repeat_mc.py  summary of the channel repeatability run
# ----------------------------------------------------------------------------
# Usage: python3 doc/repeat_mc.py OUT_FOLDER SAMPLES > RECORD

import math
import pathlib
import re
import statistics
import sys

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
SEED   = re.compile(r"^\.option\s+seed\s*=\s*(\d+)", re.MULTILINE | re.IGNORECASE)
REASON = re.compile(r"^repeat: (.*)$", re.MULTILINE)
SAMPLE = re.compile(r"_sample_(\d+)$")

# figure, label, unit, format
FIGURES = [
    ("gain",          "Gain at 4.5 GHz",                 "dB",  "{:.3f}"),
    ("phase",         "S21 phase at 4.5 GHz",            "deg", "{:.2f}"),
    ("nf_max",        "Noise figure, worst in band",     "dB",  "{:.3f}"),
    ("gain_dev",      "Gain deviation from nominal",     "dB",  "{:+.3f}"),
    ("phase_dev",     "Phase deviation from nominal",    "deg", "{:+.2f}"),
]

UNITS = {"dB": "db", "deg": "deg"}


def key(figure, unit, state):
    suffix = "" if state == "trimmed" else "_untrimmed"
    return f"{figure}{suffix}_{UNITS[unit]}"


# ----------------------------------------------------------------------------
# one run folder
# ----------------------------------------------------------------------------

def read_run(folder):
    run = {"seed": None, "values": {}, "reason": ""}
    header = folder / "header.spice"
    if header.is_file():
        found = SEED.search(header.read_text())
        if found:
            run["seed"] = int(found.group(1))
    log = folder / "command.log"
    if not log.is_file():
        run["reason"] = "no command.log"
        return run
    text = log.read_text(errors="replace")
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            continue
        if math.isfinite(number):
            run["values"][name] = number
    found = REASON.search(text)
    if found:
        run["reason"] = found.group(1)
    return run


def complete(run):
    wanted = [key(figure, unit, state) for figure, _label, unit, _form in FIGURES
              for state in ("trimmed", "untrimmed")]
    return all(name in run["values"] for name in wanted + ["trim_code"])


# ----------------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------------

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


def spread(values, form):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values) if len(values) > 1 else math.nan
    return [form.format(mean).lstrip("+"), f"{sigma:.3f}",
            form.format(min(values)), form.format(max(values)),
            f"{max(values) - min(values):.3f}"]


def summary(runs):
    header = ["figure", "unit", "state", "mean", "sigma", "least", "most", "span"]
    rows = []
    for figure, label, unit, form in FIGURES:
        for state in ("untrimmed", "trimmed"):
            values = [run["values"][key(figure, unit, state)] for run in runs]
            rows.append([label, unit, state, *spread(values, form)])
    print_table(header, rows)


def sigma_of(runs, figure, unit, state):
    return statistics.stdev(run["values"][key(figure, unit, state)] for run in runs)


def per_sample(samples):
    header = ["sample", "seed", "code", "gain 7", "gain", "phase 7", "phase", "nf 7", "nf",
              "gain dev", "phase dev"]
    rows = []
    for sample, run in samples:
        values = run["values"]
        rows.append([str(sample), str(run["seed"]), str(int(values["trim_code"])),
                     f"{values['gain_untrimmed_db']:.3f}", f"{values['gain_db']:.3f}",
                     f"{values['phase_untrimmed_deg']:.2f}", f"{values['phase_deg']:.2f}",
                     f"{values['nf_max_untrimmed_db']:.3f}", f"{values['nf_max_db']:.3f}",
                     f"{values['gain_dev_db']:+.3f}", f"{values['phase_dev_deg']:+.2f}"])
    print_table(header, rows)


# ----------------------------------------------------------------------------
# record
# ----------------------------------------------------------------------------

def main(out, samples):
    folder = pathlib.Path(out) / "spec" / "repeat"
    if not folder.is_dir():
        sys.exit(f"{folder}: no repeat runs")
    found = {}
    for run_folder in folder.iterdir():
        match = SAMPLE.search(run_folder.name)
        if match:
            found[int(match[1])] = run_folder

    runs = {sample: read_run(found[sample]) if sample in found
            else {"seed": None, "values": {}, "reason": "no run folder"}
            for sample in range(1, samples + 1)}
    good = [(sample, run) for sample, run in runs.items() if complete(run)]
    bad = [(sample, run) for sample, run in runs.items() if not complete(run)]
    if len(good) < 2:
        sys.exit(f"{folder}: fewer than two complete samples")
    nominal = good[0][1]["values"]

    # The run is said to be on the extracted core only when signoff's
    # extraction of grulna_core is in the out folder.
    extracted = (pathlib.Path(out) / "cells" / "grulna_core" / "flat.spice").is_file()
    print("Netlist: " + ("extracted layout of grulna_core" if extracted
                         else "not the extracted core (no extraction found in the out folder)")
          + ", with the kit's mismatch models.")
    print(f"Samples: {len(good)} of {samples} complete, tt at 27 C and 1.20 V, seeds "
          f"{min(run['seed'] for _sample, run in good)} to "
          f"{max(run['seed'] for _sample, run in good)}.")
    print(f"Nominal macro (no mismatch, code 7): gain {nominal['gain_nominal_db']:.3f} dB, "
          f"S21 phase {nominal['phase_nominal_deg']:.2f} deg, worst noise figure "
          f"{nominal['nf_max_nominal_db']:.3f} dB.")
    print()
    print("Untrimmed is every sample at the fixed code 7, trimmed at the code that the trim")
    print("procedure chose for it. Deviations are from the nominal macro above.")
    print()
    summary([run for _sample, run in good])

    complete_runs = [run for _sample, run in good]
    print()
    print(f"After trim the gain sigma is {sigma_of(complete_runs, 'gain', 'dB', 'trimmed'):.3f} dB "
          f"against {sigma_of(complete_runs, 'gain', 'dB', 'untrimmed'):.3f} dB at code 7, and the "
          f"phase sigma {sigma_of(complete_runs, 'phase', 'deg', 'trimmed'):.3f} degrees against "
          f"{sigma_of(complete_runs, 'phase', 'deg', 'untrimmed'):.3f}.")

    print()
    if bad:
        print("Samples without a complete result:")
        print()
        for sample, run in bad:
            print(f"sample {sample}  seed {run['seed'] or '?'}  {run['reason'] or 'figures missing'}")
    else:
        print("Every sample gave its figures.")

    print()
    print("Samples one by one (7: at code 7 before trim; gain and noise figure in dB, phase in")
    print("degrees; deviations after trim):")
    print()
    per_sample(good)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: repeat_mc.py OUT_FOLDER SAMPLES")
    main(sys.argv[1], int(sys.argv[2]))
