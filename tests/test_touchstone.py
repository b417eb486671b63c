# ----------------------------------------------------------------------------
# test_touchstone.py  Touchstone views from a sign-off run
# ----------------------------------------------------------------------------

import pathlib
import shutil

import pytest

from grulna import touchstone
from grulna.sparams import FigureError

CASE = pathlib.Path(__file__).parent / "cases" / "sp_series50.s2p"


def fake_run(root, skip=()):
    for corner in touchstone.CORNERS:
        for mode in touchstone.MODES:
            if (corner, mode) in skip:
                continue
            folder = touchstone.run_folder(root, corner, mode)
            folder.mkdir(parents=True)
            shutil.copy(CASE, folder / "sp.s2p")
    return root


def test_every_corner_and_mode_written(tmp_path):
    written = touchstone.write_views(fake_run(tmp_path / "run"), tmp_path / "views")
    assert len(written) == 10
    names = {path.name for path in written}
    assert "grulna_ss_fastrc_lp.s2p" in names and "grulna_tt_full.s2p" in names
    text = (tmp_path / "views" / "grulna_ff_cold_lp.s2p").read_text()
    assert text.startswith("! grulna macro, ff_cold corner, lp mode")
    assert text.endswith(CASE.read_text())


def test_lp_folder_is_the_parameter_run(tmp_path):
    assert touchstone.run_folder(tmp_path, "tt", "lp").name == "tt_lp_1"
    assert touchstone.run_folder(tmp_path, "tt", "full").name == "tt"
    (tmp_path / "spec" / "sp" / "tt_lp_1.0").mkdir(parents=True)
    assert touchstone.run_folder(tmp_path, "tt", "lp").name == "tt_lp_1.0"


def test_both_lp_folders_fail(tmp_path):
    for name in ("tt_lp_1", "tt_lp_1.0"):
        (tmp_path / "spec" / "sp" / name).mkdir(parents=True)
    with pytest.raises(FigureError, match="both"):
        touchstone.run_folder(tmp_path, "tt", "lp")


def test_missing_run_fails(tmp_path):
    run = fake_run(tmp_path / "run", skip={("ss_cold", "lp")})
    with pytest.raises(FigureError, match="ss_cold in lp mode"):
        touchstone.write_views(run, tmp_path / "views")


def test_garbled_file_fails(tmp_path):
    run = fake_run(tmp_path / "run")
    (touchstone.run_folder(run, "tt", "full") / "sp.s2p").write_text("# GHz S RI R 50\n1 2 3\n")
    with pytest.raises(FigureError):
        touchstone.write_views(run, tmp_path / "views")


def test_command_line_fails_without_a_run(tmp_path, capsys):
    assert touchstone.main(["touchstone.py", str(tmp_path / "none"), str(tmp_path / "views")]) == 1
    assert "no sp bench result" in capsys.readouterr().err
