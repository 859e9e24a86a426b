#!/usr/bin/env python3
import os
import sys
from pathlib import Path

from orata import sim
from orata.bench import OUTPUTS, calibration, measured
from orata.code import FINE_OFS, CodeError, assemble, phase, steps

# CONVERSIONS OF bench/wake.sp
# (START, interval, bound) of the first conversion after EN and of the settled one
FIRST = (56e-9, 20e-9, 86e-9)
SETTLED = (106e-9, 20e-9, 136e-9)
EN_AFTER = 0.5e-9  # EN rises at 1 ns
VALID_LSB = 2
LSB_FLOOR = 10e-12  # the smallest fine LSB that the specification allows
NB_BAND = 0.7e-3  # 1 % of the unit current at gm/ID 15
NODES = ["start", "stop", "en", "xdut.nb"] + OUTPUTS


def code_difference(first, settled, codes, lsb):
    """First code less the settled one in LSB, the settled code moved to the first interval."""
    return codes[0] - codes[1] - (first - settled) / lsb


def bias_settle(nb, start, t_en):
    """From EN to the last sample before START at which NB lies outside NB_BAND of its level 1 ns before START."""
    times, levels = nb
    final = sim.value(nb, start - 1e-9)
    outside = [time for time, level in zip(times, levels) if time < start and abs(level - final) > NB_BAND]
    if not outside:
        raise sim.SimError(f"NB never lies {NB_BAND * 1e3:g} mV from its settled {final:.4f} V, so the run did not start from sleep")
    return outside[-1] - t_en


def conversions(folder, volts):
    """The two conversions of the wake run in folder, with EN's rise and NB's settling."""
    half = volts / 2
    waves = sim.read(Path(folder) / "wake.data", NODES)
    found = measured(waves, [FIRST, SETTLED], half)
    if any(done is None for _, _, done in found):
        raise sim.SimError("a conversion of the wake run gave no DONE by its bound")
    t_en = sim.first(waves["en"], half, True, EN_AFTER)
    return found, t_en, bias_settle(waves["xdut.nb"], FIRST[0], t_en)


def judged_raw(runs):
    """Figures of the wake run's conversions judged without a calibration, or None where one is needed.

    Two conversions with the same coarse reading give the same coarse code whatever the trim,
    so their codes differ by the fine counts alone. The interval's share of the difference is
    at most its difference over the smallest LSB allowed, and a case that this bound leaves
    open goes to the calibration."""
    ((first, raw_first, done_first), (settled, raw_settled, _)), t_en, settle = runs
    coarse = lambda raw: (raw.c1a, raw.c1b, phase(raw.p1))
    if coarse(raw_first) != coarse(raw_settled):
        return None
    fine = [steps(raw.c2a, raw.c2b, phase(raw.p2), FINE_OFS) for raw in (raw_first, raw_settled)]
    difference, share = fine[1] - fine[0], abs(first - settled) / LSB_FLOOR
    if abs(difference) + share <= VALID_LSB:
        valid = True
    elif abs(difference) - share > VALID_LSB:
        valid = False
    else:
        return None
    found = {"fine_first": f"{fine[0]}", "fine_settled": f"{fine[1]}", "fine_difference": f"{difference}",
             "interval_difference_ps": f"{(first - settled) * 1e12:.3f}", "valid": f"{int(valid)}"}
    if valid:
        found["valid_ns"] = f"{(done_first - t_en) * 1e9:.3f}"
    found["bias_settle_ns"] = f"{settle * 1e9:.3f}"
    return found


def figures(runs, cal):
    """Figures of the wake run's conversions, assembled and judged with the corner's calibration cal."""
    ((first, raw_first, done_first), (settled, raw_settled, _)), t_en, settle = runs
    codes = [assemble(raw, cal.trim)[0] for raw in (raw_first, raw_settled)]
    difference = code_difference(first, settled, codes, cal.lsb)
    found = {"code_first": f"{codes[0]}", "code_settled": f"{codes[1]}", "code_difference_lsb": f"{difference:.3f}",
             "valid": f"{int(abs(difference) <= VALID_LSB)}"}
    if abs(difference) <= VALID_LSB:
        found["valid_ns"] = f"{(done_first - t_en) * 1e9:.3f}"
    found["bias_settle_ns"] = f"{settle * 1e9:.3f}"
    found["lsb_ps"] = f"{cal.lsb * 1e12:.3f}"
    return found


def corner_calibration(folder):
    """Calibration from block runs at the wake run's own corner and sample.

    signoff writes no model header for a deck's post script, so the header is taken from
    the deck that it ran (run.sp), between its title and its cells.
    """
    folder = Path(folder)
    deck = (folder / "run.sp").read_text().splitlines()
    if ".include cells.spice" not in deck:
        raise sim.SimError(f"{folder / 'run.sp'} holds no cells line, so its model header can't be found")
    header = folder / "header.spice"
    header.write_text("\n".join(deck[1:deck.index(".include cells.spice")]) + "\n")
    os.environ["SIGNOFF_HEADER"] = str(header)
    os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.spice")
    return calibration("fine")[0]


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("wake_post: SIGNOFF_DIR not set: run the wake bench through 'signoff sim' or 'signoff run'")
    folder = os.environ["SIGNOFF_DIR"]
    try:
        runs = conversions(folder, sim.vdd())
        found = judged_raw(runs)
        if found is None:
            found = figures(runs, corner_calibration(folder))
    except (OSError, ValueError, sim.SimError, CodeError) as error:
        sys.exit(f"wake_post: {error}")
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
