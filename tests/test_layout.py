# ----------------------------------------------------------------------------
# test_layout.py  TopMetal2 spaces beside wide lines in the drawn core
# ----------------------------------------------------------------------------
# The RF ground plane is cut by slots, and a slot beside two wide bands is a
# space that TM2.bR of the kit's layout rules bounds. The count is made by
# tests/tm2_wide_space.py on the core that `make layout` draws, and on a copy
# of the layout scripts with slots drawn too long (tests/cases/long_slots.patch).

import os
import pathlib
import shutil
import subprocess

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CHECK   = ROOT / "tests" / "tm2_wide_space.py"
CORE    = ROOT / "build" / "layout" / "grulna_core.gds"
PLANTED = ROOT / "tests" / "cases" / "long_slots.patch"


def count_spaces(gds):
    run = subprocess.run([os.environ["PYTHON_EXE"], str(CHECK), str(gds), "grulna_core"],
                         capture_output=True, text=True, timeout=600)
    lines = run.stdout.strip().splitlines()
    assert lines and lines[-1].startswith("TM2.bR spaces: "), run.stdout + run.stderr
    return run.returncode, int(lines[-1].split(": ")[1]), run.stdout


def test_core_has_no_narrow_space_beside_a_wide_topmetal2_line():
    assert CORE.is_file(), f"{CORE} is missing: make layout draws it"
    status, count, report = count_spaces(CORE)
    assert (status, count) == (0, 0), report


def test_slots_drawn_too_long_are_counted(tmp_path):
    copy = tmp_path / "grulna"
    copy.mkdir()
    shutil.copy(ROOT / "Makefile", copy)
    shutil.copytree(ROOT / "layout", copy / "layout")
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PLANTED)],
                   check=True, capture_output=True, timeout=60)
    build = subprocess.run(["make", "-C", str(copy), "layout"],
                           capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    status, count, report = count_spaces(copy / "build" / "layout" / "grulna_core.gds")
    assert status == 3 and count > 0, report
