"""Phase margins of broken-loop return ratios, read from ngspice wrdata columns."""

import argparse
import os
import sys

import numpy as np


class LoopError(ValueError):
    pass


def read_columns(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise LoopError(f"no loop data at {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise LoopError(f"{path}: fewer than two points")
    names = lines[0]
    if names[0] != "frequency" or len(set(names)) != len(names):
        raise LoopError(f"{path}: header is not 'frequency' and unique vector names")
    rows = lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise LoopError(f"{path}: a row does not have {len(names)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise LoopError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: NaN or infinite values")
    return {name: data[:, index] for index, name in enumerate(names)}


def downward_crossings(frequency, gain, phase_deg):
    """(frequency, phase margin) at every point where |T| falls through 1.

    The crossing is interpolated in log frequency and log gain, and the phase
    linearly in log frequency. The margin is 180 degrees plus the phase, with
    the phase taken continuously from the lowest frequency (ngspice's cph).
    """
    frequency, gain, phase_deg = (np.asarray(x, dtype=float) for x in (frequency, gain, phase_deg))
    if not (frequency.shape == gain.shape == phase_deg.shape and frequency.ndim == 1):
        raise LoopError("frequency, gain and phase differ in length")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("frequency must be positive and rising")
    if np.any(gain <= 0):
        raise LoopError("gain must be positive")
    level = np.log(gain)
    found = []
    for index in np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]:
        share = level[index] / (level[index] - level[index + 1])
        logf = np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])
        phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
        found.append((float(np.exp(logf)), float(180.0 + phase)))
    return found


def worst_margin(loops):
    """Lowest margin over every downward crossing of every loop, with its loop and frequency.

    A loop whose gain stays under 1 at every frequency has no crossing and cannot
    oscillate, so it sets no margin. A loop still at or above 1 at the last
    frequency is undecided, and so is a set of loops with no crossing at all.
    """
    if not loops:
        raise LoopError("no loop given")
    worst = None
    for name, (frequency, gain, phase_deg) in loops.items():
        crossings = downward_crossings(frequency, gain, phase_deg)
        if np.asarray(gain)[-1] >= 1:
            raise LoopError(f"loop {name}: the gain is still {gain[-1]:.3g} at the last frequency")
        for where, margin in crossings:
            if worst is None or margin < worst[2]:
                worst = (name, where, margin)
    if worst is None:
        raise LoopError("no loop's gain falls through 1")
    return worst


def second_pole(frequency, phase_deg, lag=135.0):
    """Where the phase has fallen `lag` degrees below its value at the lowest frequency."""
    frequency, phase_deg = np.asarray(frequency, dtype=float), np.asarray(phase_deg, dtype=float)
    drop = phase_deg[0] - phase_deg
    beyond = np.nonzero(drop >= lag)[0]
    if beyond.size == 0 or beyond[0] == 0:
        raise LoopError(f"the phase never falls {lag} degrees")
    index = beyond[0] - 1
    share = (lag - drop[index]) / (drop[index + 1] - drop[index])
    return float(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))


def read_loop(path):
    """(frequency, gain, phase in degrees) of one loop file with columns gain and phase."""
    columns = read_columns(path)
    try:
        return columns["frequency"], columns["gain"], columns["phase"]
    except KeyError as error:
        raise LoopError(f"{path}: no column {error.args[0]}") from None


def cmfb_figures(folder, breaks=("vcmc", "vbp"), states=("reset", "eval")):
    """Figures of the CMFB loop bench from its files loop_<break>_<state>.txt.

    pm_deg covers both breaks in both latch states, and ugf_mhz is the crossing
    that sets it. The fast path's own gain and second pole come from the vcmc
    break with vbp held (files loop_held_<state>.txt).
    """
    def loop(name):
        return read_loop(os.path.join(folder, f"loop_{name}.txt"))

    closed = {f"{where}_{state}": loop(f"{where}_{state}") for where in breaks for state in states}
    name, where, margin = worst_margin(closed)
    held = [loop(f"held_{state}") for state in states]
    figures = {
        "pm_deg": margin,
        "ugf_mhz": where / 1e6,
        "dc_gain_db": min(20 * np.log10(gain[0]) for _, gain, _ in held),
        "p2_mhz": min(second_pole(frequency, phase) for frequency, _, phase in held) / 1e6,
    }
    return figures, f"{name} at {where / 1e6:.4g} MHz"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures, where = cmfb_figures(args.folder)
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"note: lowest margin on {where}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
