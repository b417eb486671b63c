#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py  trim search on one mismatch sample
# ----------------------------------------------------------------------------

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from grulna import ngspice, trim  # noqa: E402
from grulna.macro import MACROS  # noqa: E402

IC_TARGET    = 5.0e-3
TRIM_TEMP    = 27.0

# LP keeps 5 of the 8 fingers of the stage-1 sink
IC_LP_TARGET = IC_TARGET * 5 / 8


def main(name="grulna"):
    if name not in MACROS:
        raise RuntimeError(f"no macro {name}")
    header  = pathlib.Path(ngspice.bench_setting("SIGNOFF_HEADER")).resolve()
    netlist = pathlib.Path(ngspice.bench_setting("SIGNOFF_NETLIST")).resolve()
    vdd     = float(ngspice.bench_setting("SIGNOFF_VDD"))
    temp    = float(ngspice.bench_setting("SIGNOFF_TEMP"))
    folder  = pathlib.Path(ngspice.bench_setting("SIGNOFF_DIR"))

    # The code is chosen at 27 C by definition, so any other temperature is
    # a configuration fault rather than a figure.
    if abs(temp - TRIM_TEMP) > 0.5:
        raise RuntimeError(f"trim runs at {TRIM_TEMP:g} C, not {temp:g} C")

    os.chdir(folder)
    tester = ngspice.MacroTester(header, netlist, vdd, root=ROOT, log=folder / "ngspice.log",
                                 macro=MACROS[name])
    (folder / "trim.sp").write_text("\n".join(tester.deck) + "\n")

    # untrimmed
    tester.write_trim(trim.START_CODE)
    before = tester.q1_current()
    print(f"ic_before_pct = {100 * (before / IC_TARGET - 1):.4f}", flush=True)

    # search and trimmed current
    result = trim.trim(tester)
    after = tester.q1_current()

    # low-power current on the full-mode code
    tester.set_low_power(True)
    low_power = tester.q1_current()
    tester.set_low_power(False)

    with open(folder / "trim.txt", "w") as report:
        for code, reading in result.readings:
            report.write(f"code {code:2d}  itest {reading:.6e} A\n")
        report.write(f"chosen {result.code}  q1 before {before:.6e} A  after {after:.6e} A  "
                     f"LP {low_power:.6e} A\n")
        if tester.fine_gmin:
            fine_code, fine_lp, reason = tester.fine_gmin
            mode = "LP" if fine_lp else "full mode"
            report.write(f"finer gmin steps from code {fine_code} in {mode} after: {reason}\n")
        if tester.restart:
            code, reason = tester.restart
            report.write(f"restart at code {code} from a supply ramp after: {reason}\n")

    print(f"ic_error_pct = {100 * abs(after / IC_TARGET - 1):.4f}")
    print(f"ic_lp_error_pct = {100 * abs(low_power / IC_LP_TARGET - 1):.4f}")


# The reason is also left in the run's folder, so that a mismatch run can
# list every refused sample. The exit stays non-zero, because a refused part
# is not a trimmed part.
def record_failure(folder, reason):
    if folder:
        try:
            (folder / "trim_error.txt").write_text(reason + "\n")
        except OSError as error:
            print(f"trim: cannot write {folder / 'trim_error.txt'}: {error}", file=sys.stderr)


if __name__ == "__main__":
    run_folder = os.environ.get("SIGNOFF_DIR")
    run_folder = pathlib.Path(run_folder).resolve() if run_folder else None
    try:
        main(*sys.argv[1:])
    except Exception as error:
        reason = f"{type(error).__name__}: {error}"
        print(f"trim: {reason}", file=sys.stderr)
        record_failure(run_folder, reason)
        sys.exit(1)
