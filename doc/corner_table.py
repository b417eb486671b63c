# ----------------------------------------------------------------------------
# corner_table.py  per-corner table from a sign-off values file
# ----------------------------------------------------------------------------
# Usage: python3 doc/corner_table.py VALUES_CSV > TABLE_MD

import csv
import sys
from collections import defaultdict

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold", "ss_fastrc"]

# row, label, limit, format
ROWS = [
    ("gain_4p5",     "Gain at 4.5 GHz (dB)",                   ">= 16",  "{:.2f}"),
    ("gain_ripple",  "Gain ripple, 3 to 6 GHz (dB)",           "<= 3.0", "{:.2f}"),
    ("nf_max",       "Noise figure, worst in band (dB)",       "<= 4.0", "{:.2f}"),
    ("s11_max",      "S11, worst in band (dB)",                "<= -5",  "{:.2f}"),
    ("s22_max",      "S22, worst in band (dB)",                "<= -10", "{:.1f}"),
    ("stability_k",  "Least K, 0.1 to 20 GHz",                 "> 1",    "{:.2f}"),
    ("stability_b1", "Least B1, 0.1 to 20 GHz",                "> 0",    "{:.3f}"),
    ("function",     "Tone gain after power-up (dB)",          ">= 16",  "{:.2f}"),
    ("loop_margin",  "Least bias loop phase margin (deg)",     ">= 45",  "{:.0f}"),
    ("startup",      "Reference after a supply ramp, share",   ">= 0.7", "{:.2f}"),
    ("ic_trimmed",   "Q1 current after trim, worst (%)",       "<= 4.0", "{:.2f}"),
    ("model_gain",   "Model gain against transistors (dB)",    "<= 1.0", "{:.2f}"),
]

# the project's own mode rows, in a second table
MODE_ROWS = [
    ("off_current_27",  "Supply current with EN low, 27 C (uA)",   "<= 1.0", "{:.3f}"),
    ("off_current_85",  "Supply current with EN low, 85 C (uA)",   "<= 5.0", "{:.3f}"),
    ("off_time",        "EN falling to off current (us)",          "<= 1.0", "{:.2f}"),
    ("wake_current",    "EN rising to Q1 within 2 % (us)",         "<= 5.0", "{:.2f}"),
    ("wake_gain",       "EN rising to gain within 0.5 dB (us)",    "<= 5.0", "{:.1f}"),
    ("wake_peak",       "Peak of Q1's current after EN (%)",       "<= 110", "{:.1f}"),
    ("lp_power",        "LP supply power (mW)",                    "<= 7.0", "{:.2f}"),
    ("lp_gain_4p5",     "LP gain at 4.5 GHz (dB)",                 ">= 12",  "{:.2f}"),
    ("lp_gain_ripple",  "LP gain ripple, 3 to 6 GHz (dB)",         "<= 3.5", "{:.2f}"),
    ("lp_nf_max",       "LP noise figure, worst in band (dB)",     "<= 5.0", "{:.2f}"),
    ("lp_s11_max",      "LP S11, worst in band (dB)",              "<= -5",  "{:.2f}"),
    ("lp_s22_max",      "LP S22, worst in band (dB)",              "<= -10", "{:.1f}"),
    ("lp_stability_k",  "LP least K, 0.1 to 20 GHz",               "> 1",    "{:.2f}"),
    ("lp_stability_b1", "LP least B1, 0.1 to 20 GHz",              "> 0",    "{:.3f}"),
    ("lp_loop_margin",  "LP least bias loop phase margin (deg)",   ">= 45",  "{:.0f}"),
    ("lp_ic_trimmed",   "LP Q1 current after trim, worst (%)",     "<= 4.0", "{:.2f}"),
    ("lp_model_gain",   "LP model gain against transistors (dB)",  "<= 1.0", "{:.2f}"),
]

# rows where the worst value is the least one
LEAST = {"gain_4p5", "stability_k", "stability_b1", "function", "loop_margin", "startup",
         "lp_gain_4p5", "lp_stability_k", "lp_stability_b1", "lp_loop_margin"}


def main(path):
    values = defaultdict(list)
    sources = set()
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            try:
                values[record["row"], corner].append(float(record["value"]))
            except ValueError:
                sys.exit(f"{path}: value {record['value']!r} of {record['row']} is no number")
            sources.add(record["netlist"])
    for rows in (ROWS, MODE_ROWS):
        print("| Figure | Limit | " + " | ".join(CORNERS) + " |")
        print("|---|---|" + "---|" * len(CORNERS))
        for row, label, limit, form in rows:
            cells = []
            for corner in CORNERS:
                found = values.get((row, corner))
                if not found:
                    cells.append("-")
                    continue
                worst = min(found) if row in LEAST else max(found)
                cells.append(form.format(worst))
            print(f"| {label} | {limit} | " + " | ".join(cells) + " |")
        print()
    print("Netlists: " + ", ".join(sorted(sources)) + ".")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: corner_table.py VALUES_CSV")
    main(sys.argv[1])
