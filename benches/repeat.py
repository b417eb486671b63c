#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# repeat.py  channel gain, phase and noise after trim on one sample
# ----------------------------------------------------------------------------

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from grulna import channel, ngspice, trim  # noqa: E402

IC_TARGET = 5.0e-3
TRIM_TEMP = 27.0


def switch(name):
    value = os.environ.get(name, "0")
    if value not in ("0", "1", "0.0", "1.0"):
        raise ngspice.NgspiceError(f"{name} must be 0 or 1, not {value!r}")
    return float(value) == 1.0


def print_figures(values, suffix=""):
    for name, value in values.items():
        base, unit = name.rsplit("_", 1)
        print(f"{base}{suffix}_{unit} = {value:.6f}")


def deviation(values, nominal):
    return {"gain_dev_db": values["gain_db"] - nominal["gain_db"],
            "phase_dev_deg": channel.wrapped(values["phase_deg"] - nominal["phase_deg"])}


def main():
    header  = pathlib.Path(ngspice.bench_setting("SIGNOFF_HEADER")).resolve()
    netlist = pathlib.Path(ngspice.bench_setting("SIGNOFF_NETLIST")).resolve()
    vdd     = float(ngspice.bench_setting("SIGNOFF_VDD"))
    temp    = float(ngspice.bench_setting("SIGNOFF_TEMP"))
    folder  = pathlib.Path(ngspice.bench_setting("SIGNOFF_DIR"))
    code    = int(float(ngspice.bench_setting("SIGNOFF_TRIM_CODE")))
    bench   = channel.CHANNELS[os.environ.get("SIGNOFF_MACRO", "grulna")]
    untrimmed = switch("SIGNOFF_UNTRIMMED")

    if abs(temp - TRIM_TEMP) > 0.5:
        raise RuntimeError(f"the trim runs at {TRIM_TEMP:g} C, not {temp:g} C")

    os.chdir(folder)
    tester = ngspice.MacroTester(header, netlist, vdd, root=ROOT, log=folder / "ngspice.log",
                                 macro=bench.macro)

    # trim as at test
    result = trim.trim(tester)
    print(f"trim_code = {result.code}")
    print(f"ic_error_pct = {100 * abs(tester.q1_current() / IC_TARGET - 1):.4f}", flush=True)

    # The nominal macro has no mismatch and keeps the corner's own code.
    measurement = channel.Measurement(tester, bench, root=ROOT)
    nominal_path = folder / "nominal.spice"
    nominal_path.write_text(channel.nominal_header(header.read_text()))
    nominal = measurement.figures(code, nominal_path)

    trimmed = measurement.figures(result.code)
    print_figures(trimmed)
    print_figures(deviation(trimmed, nominal))
    print_figures(nominal, "_nominal")

    if untrimmed:
        before = trimmed if result.code == trim.START_CODE else measurement.figures(trim.START_CODE)
        print_figures(before, "_untrimmed")
        print_figures(deviation(before, nominal), "_untrimmed")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"repeat: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
