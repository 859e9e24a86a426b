from pathlib import Path

import pytest

from orata import sim

KIT = Path(__file__).parent / "cases" / "kit"


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(KIT))


def test_kit_cells_copies_only_the_named_cells(kit, tmp_path):
    path = sim.kit_cells(["xa a 0 0 vdd vdd b sky130_fd_sc_hd__inv_2"], tmp_path / "run_kit.spice")
    text = path.read_text()
    assert text.count(".subckt") == 1
    assert ".subckt sky130_fd_sc_hd__inv_2 " in text
    assert text.rstrip().endswith(".ends")
    assert "sky130_fd_sc_hd__inv_1" not in text


def test_kit_cells_of_two_texts(kit, tmp_path):
    texts = ["x1 a 0 0 vdd vdd b sky130_fd_sc_hd__inv_1", "x2 b 0 0 vdd vdd c sky130_fd_sc_hd__inv_2"]
    assert sim.kit_cells(texts, tmp_path / "run_kit.spice").read_text().count(".subckt") == 2


def test_kit_cells_missing_cell_fails(kit, tmp_path):
    with pytest.raises(sim.SimError, match="inv_3"):
        sim.kit_cells(["x1 a 0 0 vdd vdd b sky130_fd_sc_hd__inv_3"], tmp_path / "run_kit.spice")


def test_kit_cells_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sim.SimError, match="no standard-cell netlist"):
        sim.kit_cells(["sky130_fd_sc_hd__inv_1"], tmp_path / "run_kit.spice")
