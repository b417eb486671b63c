# ----------------------------------------------------------------------------
# test_trim_mc.py  summary of the trim mismatch run
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("trim_mc", ROOT / "doc" / "trim_mc.py")
trim_mc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_mc)


def make_run(out, corner, vdd, sample, before=None, after=None, error=None, log=None,
             restart=None):
    folder = out / "spec" / "trim" / f"{corner}_temp_27_vdd_{vdd}_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {corner}\n.option seed={sample}\n.temp 27\n")
    lines = []
    if before is not None:
        lines.append(f"ic_before_pct = {before}")
    if after is not None:
        lines.append(f"ic_error_pct = {after}")
    if error is not None:
        lines.append(f"trim: {error}")
        (folder / "trim_error.txt").write_text(error + "\n")
    (folder / "command.log").write_text(log if log is not None else "\n".join(lines) + "\n")
    if restart is not None:
        (folder / "trim.txt").write_text(
            f"chosen 4\nrestart at code {restart} from a supply ramp after: op: Error: x\n")
    return folder


def summary_row(text, label):
    for line in text.splitlines():
        if line.startswith(label):
            return line.split()[len(label.split()):]
    raise AssertionError(f"no row {label!r} in\n{text}")


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("befores, worst", [
    ((-3.0, 5.0), "+5.00"),
    ((5.0, -3.0), "+5.00"),
    ((-6.0, 5.0), "-6.00"),
    ((5.0, -6.0), "-6.00"),
])
def test_worst_is_largest_magnitude(tmp_path, capsys, befores, worst):
    for sample, (before, after) in enumerate(zip(befores, (1.0, 3.0)), start=1):
        make_run(tmp_path, "tt", "1.2", sample, before=before, after=after)
    trim_mc.main(tmp_path, 2, ["tt"], [1.2])
    cells = summary_row(capsys.readouterr().out, "tt 1.20 V")
    assert cells[:5] == ["2", "2", "0", "0", "0"]
    assert cells[5] == worst
    assert cells[8:] == ["3.00", "2.00", "1.41"]


def test_after_order_does_not_matter(tmp_path, capsys):
    make_run(tmp_path, "ss_hot", "1.14", 1, before=-10.0, after=3.5)
    make_run(tmp_path, "ss_hot", "1.14", 2, before=-12.0, after=0.5)
    trim_mc.main(tmp_path, 2, ["ss_hot"], [1.14])
    cells = summary_row(capsys.readouterr().out, "ss_hot 1.14 V")
    assert cells[5:8] == ["-12.00", "-11.00", "1.41"]
    assert cells[8] == "3.50"


# ----------------------------------------------------------------------------
# refused, failed and missing samples
# ----------------------------------------------------------------------------

def test_refused_and_failed_samples_are_listed(tmp_path, capsys):
    make_run(tmp_path, "tt", "1.2", 1, before=1.0, after=1.0)
    make_run(tmp_path, "tt", "1.2", 2, before=25.0, error="RangeError: code-7 reading too high")
    make_run(tmp_path, "tt", "1.2", 3, error="NgspiceError: op made no new plot")
    trim_mc.main(tmp_path, 4, ["tt"], [1.2])
    text = capsys.readouterr().out
    assert summary_row(text, "tt 1.20 V")[:5] == ["4", "1", "1", "1", "1"]
    assert "sample 2  seed 2  refused  RangeError: code-7 reading too high" in text
    assert "sample 3  seed 3  failed  NgspiceError: op made no new plot" in text
    assert "tt 1.20 V  samples 4" in text
    assert "Not finished: 1 of 4 samples" in text


def test_garbled_figure_is_a_failure(tmp_path, capsys):
    make_run(tmp_path, "tt", "1.2", 1, log="ic_before_pct = 1.0\nic_error_pct = abc\n")
    trim_mc.main(tmp_path, 1, ["tt"], [1.2])
    text = capsys.readouterr().out
    assert summary_row(text, "tt 1.20 V")[:5] == ["1", "0", "0", "1", "0"]
    assert "sample 1  seed 1  failed" in text


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        trim_mc.main(tmp_path, 2, ["tt"], [1.2])


# ----------------------------------------------------------------------------
# operating points taken again from a supply ramp
# ----------------------------------------------------------------------------

def test_restarted_samples_are_listed(tmp_path, capsys):
    make_run(tmp_path, "ff_cold", "1.2", 1, before=13.0, after=1.0)
    make_run(tmp_path, "ff_cold", "1.2", 2, before=11.3, after=1.2, restart=7)
    trim_mc.main(tmp_path, 2, ["ff_cold"], [1.2])
    text = capsys.readouterr().out
    assert summary_row(text, "ff_cold 1.20 V")[:5] == ["2", "2", "0", "0", "0"]
    assert "ff_cold 1.20 V  sample 2  seed 2  from code 7  trimmed" in text
    assert "sample 1  seed 1  from code" not in text


def test_no_restart_is_said(tmp_path, capsys):
    make_run(tmp_path, "tt", "1.2", 1, before=1.0, after=1.0)
    trim_mc.main(tmp_path, 1, ["tt"], [1.2])
    assert "No sample needed its operating point taken again" in capsys.readouterr().out


def test_samples_listed_one_by_one(tmp_path, capsys):
    make_run(tmp_path, "ff_cold", "1.2", 1, before=13.0, after=1.0)
    make_run(tmp_path, "ff_cold", "1.2", 2, before=11.3, after=1.2, restart=7)
    make_run(tmp_path, "ff_cold", "1.2", 3, error="NgspiceError: op made no new plot")
    trim_mc.main(tmp_path, 3, ["ff_cold"], [1.2], first=2)
    text = capsys.readouterr().out
    rows = [line.split()[3:] for line in text.splitlines()
            if line.split()[:3] == ["ff_cold", "1.20", "V"] and line.split()[5] in ("trimmed", "failed")]
    assert rows == [["2", "2", "trimmed", "+11.30", "1.20", "4", "from", "code", "7"],
                    ["3", "3", "failed", "-", "-", "-", "-"]]
