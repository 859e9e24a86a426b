import shutil
from pathlib import Path

import pytest

from orata import cpu

CASE = Path(__file__).resolve().parent / "cases" / "cpu"


def test_known_answer():
    # quad holds two pairs of two transistors; the second pair definition is ignored as
    # ngspice ignores it; the resistor and capacitor count nothing.
    transistors, ns = cpu.deck_cost(CASE / "spec" / "bench" / "tt" / "run.sp")
    assert transistors == 4 + 2 + 1
    assert ns == pytest.approx(12.5)
    assert cpu.job_cost(CASE / "spec" / "bench" / "tt") == [("run.sp", 7, pytest.approx(12.5))]


def test_total_printed(capsys):
    cpu.main([str(CASE)])
    out = capsys.readouterr().out
    assert "spec/bench/tt: 0.000 M transistor.ns" in out
    assert "total = 0.000 M" in out


@pytest.mark.parametrize("unit, factor", [("p", 1e-3), ("n", 1), ("u", 1e3)])
def test_time_units(unit, factor):
    assert cpu.seconds(f"2.5{unit}") * 1e9 == pytest.approx(2.5 * factor)


@pytest.mark.parametrize("damage", ["tran", "cell", "missing"])
def test_garbled_job_fails(tmp_path, damage):
    job = tmp_path / "bench" / "tt"
    shutil.copytree(CASE / "spec" / "bench" / "tt", job)
    if damage == "tran":
        deck = job / "run.sp"
        deck.write_text(deck.read_text().replace("tran 10p 2.5n", "tran 10p 2.5q"))
    elif damage == "cell":
        deck = job / "run.sp"
        deck.write_text(deck.read_text().replace("+ pair", "+ nosuch"))
    else:
        (job / "cells.spice").unlink()
    with pytest.raises(SystemExit) as exit:
        cpu.main([str(tmp_path)])
    assert exit.value.code not in (0, None, cpu.OVER_BUDGET)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        cpu.main([str(tmp_path)])


def test_over_budget_fails(monkeypatch):
    monkeypatch.setattr(cpu, "BUDGET", 50)
    with pytest.raises(SystemExit) as exit:
        cpu.main([str(CASE)])
    assert exit.value.code == cpu.OVER_BUDGET


def test_a_deck_without_a_transient_counts_nothing(tmp_path):
    job = tmp_path / "spec" / "jitter" / "tt"
    shutil.copytree(CASE / "spec" / "bench" / "tt", job)
    deck = job / "run.sp"
    deck.write_text(deck.read_text().replace("tran 20p 10n\ntran 10p 2.5n", "noise v(out) vin dec 10 1k 10g"))
    (job / "run.log").write_text("Circuit: run at tt\n")
    assert cpu.job_cost(job) == [("run.sp", 7, 0)]


def test_unfinished_run_counts_its_planned_length(tmp_path):
    job = tmp_path / "bench" / "tt"
    shutil.copytree(CASE / "spec" / "bench" / "tt", job)
    (job / "run.log").write_text("Circuit: run at tt\nError: no such vector\n")
    assert cpu.job_cost(job) == [("run.sp unfinished", 7, pytest.approx(12.5))]
