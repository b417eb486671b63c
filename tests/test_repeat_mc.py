# ----------------------------------------------------------------------------
# test_repeat_mc.py  summary of the channel repeatability run
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("repeat_mc", ROOT / "doc" / "repeat_mc.py")
repeat_mc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(repeat_mc)

NOMINAL = {"gain_nominal_db": 19.0, "phase_nominal_deg": -105.0, "nf_max_nominal_db": 2.0}


def make_run(out, sample, gain=None, before=None, phase=-105.0, code=6, text=None):
    folder = out / "spec" / "repeat" / f"tt_untrimmed_1.0_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* tt\n.option seed={sample}\n.temp 27\n")
    if text is None:
        values = {"trim_code": code, **NOMINAL,
                  "gain_db": gain, "phase_deg": phase, "nf_max_db": 2.0,
                  "gain_dev_db": gain - 19.0, "phase_dev_deg": phase + 105.0,
                  "gain_untrimmed_db": before, "phase_untrimmed_deg": phase - 1.0,
                  "nf_max_untrimmed_db": 2.1, "gain_dev_untrimmed_db": before - 19.0,
                  "phase_dev_untrimmed_deg": phase + 104.0}
        text = "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"
    (folder / "command.log").write_text(text)


def row(text, label, state):
    for line in text.splitlines():
        if line.startswith(label) and f" {state} " in line:
            return line.split()[-5:]
    raise AssertionError(f"no row {label!r} {state!r} in\n{text}")


def test_spread_before_and_after(tmp_path, capsys):
    make_run(tmp_path, 1, gain=19.1, before=19.4)
    make_run(tmp_path, 2, gain=18.9, before=18.6, phase=-104.0)
    repeat_mc.main(tmp_path, 2)
    text = capsys.readouterr().out
    assert row(text, "Gain at 4.5 GHz", "untrimmed") == ["19.000", "0.566", "18.600", "19.400",
                                                         "0.800"]
    assert row(text, "Gain at 4.5 GHz", "trimmed") == ["19.000", "0.141", "18.900", "19.100",
                                                       "0.200"]
    assert row(text, "Phase deviation from nominal", "trimmed")[2:4] == ["+0.00", "+1.00"]
    assert "gain sigma is 0.141 dB against 0.566 dB at code 7" in text
    assert "Every sample gave its figures." in text


def test_incomplete_samples_are_listed(tmp_path, capsys):
    make_run(tmp_path, 1, gain=19.1, before=19.4)
    make_run(tmp_path, 2, gain=18.9, before=18.6)
    make_run(tmp_path, 3, text="trim_code = 7\nrepeat: RangeError: code-7 reading too high\n")
    repeat_mc.main(tmp_path, 4)
    text = capsys.readouterr().out
    assert "Samples: 2 of 4 complete" in text
    assert "sample 3  seed 3  RangeError: code-7 reading too high" in text
    assert "sample 4  seed ?  no run folder" in text


def test_fewer_than_two_samples_fail(tmp_path):
    make_run(tmp_path, 1, gain=19.1, before=19.4)
    with pytest.raises(SystemExit):
        repeat_mc.main(tmp_path, 1)
