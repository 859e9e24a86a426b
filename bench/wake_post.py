#!/usr/bin/env python3
import os
import sys
from pathlib import Path

from orata import sim
from orata.bench import NOMINAL, OUTPUTS, measured
from orata.code import CodeError, assemble

# CONVERSIONS OF bench/wake.sp
# (START, interval, read) of the first conversion after EN and of the settled one
FIRST = (56e-9, 20e-9, 86e-9)
SETTLED = (106e-9, 20e-9, 136e-9)
EN_AFTER = 0.5e-9  # EN rises at 1 ns
LSB = 17.4e-12  # the channel LSB at tt (linearity lsb_fit_ps)
VALID_LSB = 2
NB_BAND = 0.7e-3  # 1 % of the unit current at gm/ID 15
NODES = ["start", "stop", "en", "xdut.nb"] + OUTPUTS


def code_difference(first, settled, codes, lsb=LSB):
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


def figures(folder, volts):
    half = volts / 2
    waves = sim.read(Path(folder) / "wake.data", NODES)
    (first, raw_first, done_first), (settled, raw_settled, _) = measured(waves, [FIRST, SETTLED], half)
    if done_first is None:
        raise sim.SimError("the first conversion after EN gave no DONE")
    t_en = sim.first(waves["en"], half, True, EN_AFTER)
    codes = [assemble(raw, NOMINAL)[0] for raw in (raw_first, raw_settled)]
    difference = code_difference(first, settled, codes)
    found = {"code_first": f"{codes[0]}", "code_settled": f"{codes[1]}", "code_difference_lsb": f"{difference:.3f}",
             "valid": f"{int(abs(difference) <= VALID_LSB)}"}
    if abs(difference) <= VALID_LSB:
        found["valid_ns"] = f"{(done_first - t_en) * 1e9:.3f}"
    found["bias_settle_ns"] = f"{bias_settle(waves['xdut.nb'], FIRST[0], t_en) * 1e9:.3f}"
    return found


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("wake_post: SIGNOFF_DIR not set: run the wake bench through 'signoff sim' or 'signoff run'")
    try:
        found = figures(os.environ["SIGNOFF_DIR"], sim.vdd())
    except (OSError, ValueError, sim.SimError, CodeError) as error:
        sys.exit(f"wake_post: {error}")
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
