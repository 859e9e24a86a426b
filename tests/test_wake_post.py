import importlib.util
from pathlib import Path

import pytest

from orata.calibrate import Calibration
from orata.code import Raw, Trim

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "wake"


def load():
    spec = importlib.util.spec_from_file_location("wake_post", ROOT / "bench" / "wake_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


wake_post = load()
LSB = 17.4e-12
# The trim and LSB that the linearity bench found at tt on commit 6cb03cb
TT = Calibration(trim=Trim(n_min=7, n_max=13, n_th=15, pd_ofs=1), lsb=LSB, tphi=6 * LSB, spans=(6,) * 8, stair=LSB)


def run(monkeypatch, capsys, folder, cal=TT):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(wake_post, "corner_calibration", lambda folder: cal)
    wake_post.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# The case: EN at 1.03 ns, NB last outside its band at 20 ns, first DONE at 61.05 ns,
# intervals of 20.02 and 20.00 ns reading codes 110 and 109 with tt's trim.
def test_known_answer(monkeypatch, capsys):
    found = run(monkeypatch, capsys, CASE)
    assert found == {"code_first": "110", "code_settled": "109", "code_difference_lsb": "-0.149", "valid": "1",
                     "valid_ns": "60.020", "bias_settle_ns": "18.970", "lsb_ps": "17.400"}


def test_corner_lsb_and_gain_judge_the_codes(monkeypatch, capsys):
    # A gain of 5 turns the codes to 92 and 91 (18 phase steps), and an LSB twice as wide halves the
    # interval's share of the difference.
    wide = Calibration(trim=Trim(n_min=8, n_max=13, n_th=15, pd_ofs=1), lsb=2 * LSB, tphi=10 * LSB, spans=(5,) * 8,
                       stair=2 * LSB)
    found = run(monkeypatch, capsys, CASE, wide)
    assert (found["code_first"], found["code_settled"]) == ("92", "91")
    difference = 1 - (20.0201e-9 - 20.0001e-9) / (2 * LSB)
    assert float(found["code_difference_lsb"]) == pytest.approx(difference, abs=0.05)


def test_header_from_the_deck(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text("* run at tt\n.lib models\n.temp 25\n.include cells.spice\nvdd vdd 0 1.8\n")
    monkeypatch.setattr(wake_post, "calibration", lambda mode: (TT, None))
    assert wake_post.corner_calibration(tmp_path) is TT
    assert (tmp_path / "header.spice").read_text() == ".lib models\n.temp 25\n"
    (tmp_path / "run.sp").write_text("* run at tt\n.lib models\nvdd vdd 0 1.8\n")
    with pytest.raises(wake_post.sim.SimError):
        wake_post.corner_calibration(tmp_path)


def test_difference_follows_the_interval_in_lsb():
    # A first interval 3 LSB longer that reads 3 codes higher agrees with the settled code;
    # a swapped sign gives 6 LSB and a doubled LSB 1.5.
    assert wake_post.code_difference(20e-9 + 3 * LSB, 20e-9, (112, 109), LSB) == pytest.approx(0, abs=1e-9)
    assert wake_post.code_difference(20e-9, 20e-9 + 3 * LSB, (112, 109), LSB) == pytest.approx(6)
    assert wake_post.code_difference(20e-9 + 3 * LSB, 20e-9, (112, 109), 2 * LSB) == pytest.approx(1.5)


def test_invalid_first_code_prints_no_valid_ns(monkeypatch, capsys, tmp_path):
    text = (CASE / "wake.data").read_text()
    # STOP of the settled conversion 100 ps later, so the two codes lie 5.6 LSB apart
    (tmp_path / "wake.data").write_text(text.replace("1.26020000e-07", "1.26120000e-07").replace("1.26080000e-07", "1.26180000e-07"))
    found = run(monkeypatch, capsys, tmp_path)
    assert found["valid"] == "0"
    assert float(found["code_difference_lsb"]) == pytest.approx(1 + 0.08e-9 / LSB, abs=1e-3)
    assert "valid_ns" not in found


def test_bias_settle_known_answer_and_a_bias_that_never_slept():
    times = [0, 1e-9, 5e-9, 10e-9, 54e-9, 55e-9, 56e-9]
    assert wake_post.bias_settle((times, [0, 0, 0.59, 0.6, 0.6, 0.6, 0.6]), 56e-9, 1e-9) == pytest.approx(4e-9)
    with pytest.raises(wake_post.sim.SimError):
        wake_post.bias_settle((times, [0.6] * 7), 56e-9, 1e-9)


@pytest.mark.parametrize("damage", ["missing", "truncated", "no_column", "garbled", "no_done"])
def test_bad_input_fails_and_prints_nothing(monkeypatch, capsys, tmp_path, damage):
    lines = (CASE / "wake.data").read_text().splitlines()
    if damage == "truncated":
        lines = lines[:5]
    elif damage == "no_column":
        lines = [line.replace("v(xdut.nb)", "v(nb)") for line in lines]
    elif damage == "garbled":
        lines[12] = lines[12].replace("e", "x", 3)
    elif damage == "no_done":
        column = lines[0].split().index("v(done)")
        lines = lines[:1] + [" ".join(word if i != column else "0" for i, word in enumerate(line.split())) for line in lines[1:]]
    if damage != "missing":
        (tmp_path / "wake.data").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit) as exit:
        run(monkeypatch, capsys, tmp_path)
    assert exit.value.code
    assert capsys.readouterr().out == ""


def raw(c1a=17, p1=(1, 1, 0, 0), c2a=1, p2=(1, 1, 1, 0)):
    return Raw(c1a=c1a, c1b=c1a, p1=p1, c2a=c2a, c2b=c2a, p2=p2)


def runs(first, settled, t_first=20e-9, t_settled=20e-9):
    return ((t_first, first, 61e-9), (t_settled, settled, 111e-9)), 1e-9, 19e-9


def test_same_coarse_reading_is_judged_on_the_fine_counts():
    # Fine counts 2 and 3 (bank A, readings 2 and 3): the first code is one higher.
    found = wake_post.judged_raw(runs(raw(p2=(1, 1, 1, 0)), raw(p2=(1, 1, 1, 1))))
    assert found == {"fine_first": "2", "fine_settled": "3", "fine_difference": "1", "interval_difference_ps": "0.000",
                     "valid": "1", "valid_ns": "60.000", "bias_settle_ns": "19.000"}
    # In the other order the sign turns.
    assert wake_post.judged_raw(runs(raw(p2=(1, 1, 1, 1)), raw(p2=(1, 1, 1, 0))))["fine_difference"] == "-1"


def test_fine_counts_three_apart_are_invalid_without_a_calibration():
    found = wake_post.judged_raw(runs(raw(p2=(1, 1, 1, 0)), raw(p2=(0, 0, 1, 1))))
    assert (found["fine_difference"], found["valid"]) == ("3", "0")
    assert "valid_ns" not in found


def test_cases_the_bound_leaves_open_go_to_the_calibration():
    # Two fine codes apart with the intervals 1 ps apart: 1.9 to 2.1 LSB
    assert wake_post.judged_raw(runs(raw(p2=(1, 1, 1, 0)), raw(p2=(0, 1, 1, 1)), 20.001e-9)) is None
    # Another coarse reading
    assert wake_post.judged_raw(runs(raw(p1=(1, 1, 0, 0)), raw(p1=(1, 1, 1, 0)))) is None
    assert wake_post.judged_raw(runs(raw(c1a=17), raw(c1a=18))) is None


def test_same_coarse_reading_in_the_run_needs_no_calibration(monkeypatch, capsys, tmp_path):
    # The settled STOP 20 ps later, so both intervals are 20.02 ns and read the same coarse count
    text = (CASE / "wake.data").read_text()
    (tmp_path / "wake.data").write_text(text.replace("1.26020000e-07", "1.26040000e-07").replace("1.26080000e-07", "1.26100000e-07"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(wake_post, "corner_calibration", lambda folder: pytest.fail("calibration run"))
    wake_post.main()
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert (found["fine_difference"], found["valid"], found["valid_ns"]) == ("1", "1", "60.020")
    assert abs(float(found["interval_difference_ps"])) < 0.5
