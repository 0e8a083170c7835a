"""Input offset of one mismatch seed, found by bisection in a single shared ngspice."""

import argparse
import ctypes
import ctypes.util
import re
import sys
from pathlib import Path

import numpy as np

from romslice.bisection import BisectionError, bisect_offset
from romslice.delay import DelayError, decisions

LIBRARY_PATHS = ("/usr/local/lib/libngspice.so.0", "/usr/local/lib/libngspice.so")
SPICEINIT = Path(__file__).resolve().parent.parent / ".spiceinit"
PERIODS = 12
# largest internal step, as in the long transient benches: the print step would cap it
LARGEST_STEP = 50e-12
JUDGED_EDGES = 4
FAILURE = re.compile(r"\berror\b|aborted|timestep too small|cannot recover", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)


def find_library():
    found = ctypes.util.find_library("ngspice")
    candidates = ([found] if found else []) + list(LIBRARY_PATHS)
    for candidate in candidates:
        try:
            return ctypes.CDLL(candidate)
        except OSError:
            continue
    raise NgspiceError("libngspice not found (looked for " + ", ".join(candidates) + ")")


class Ngspice:
    """One shared ngspice instance, driven command by command."""

    def __init__(self):
        self.library = find_library()
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.output = []
        self.exited = False

        # ctypes callbacks must stay referenced while the library can call them
        self._callbacks = (
            SEND_CHAR(self._send_char),
            SEND_STAT(lambda text, ident, user: 0),
            CONTROLLED_EXIT(self._controlled_exit),
        )
        if self.library.ngSpice_Init(*self._callbacks, None, None, None, None) != 0:
            raise NgspiceError("ngSpice_Init failed")

    def _send_char(self, text, ident, user):
        self.output.append(text.decode("utf-8", "replace"))
        return 0

    def _controlled_exit(self, status, unload, quit, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one command and return the error lines it printed."""
        if self.exited:
            raise NgspiceError("ngspice has stopped and cannot take commands")
        self.output = []
        status = self.library.ngSpice_Command(text.encode())
        errors = [line for line in self.output if line.startswith("stderr") and FAILURE.search(line)]
        if status != 0 and not errors:
            errors = [f"ngspice returned {status} for {text!r}"]
        if self.exited and not errors:
            errors = ["ngspice stopped"]
        return [line.removeprefix("stderr ").strip() for line in errors]

    def current_plot(self):
        return self.library.ngSpice_CurPlot().decode()

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise NgspiceError(f"no vector {name} in plot {self.current_plot()}")
        info = info.contents
        if not info.v_realdata or info.v_length <= 0:
            raise NgspiceError(f"vector {name} holds no real data")
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()


class OffsetBench:
    def __init__(self, simulator, deck, source, clock_period):
        if not clock_period > 0:
            raise NgspiceError(f"clock period must be positive, got {clock_period}")
        self.simulator = simulator
        self.source = source.lower()
        self.period = clock_period
        self.stop = PERIODS * clock_period
        self.step = clock_period / 125
        self.log = []
        self.reason = None

        if not SPICEINIT.is_file():
            raise NgspiceError(f"project settings {SPICEINIT} not found")
        commands = ["set num_threads=1"]
        for line in SPICEINIT.read_text().splitlines():
            line = line.strip()
            if line and not line.startswith("*"):
                commands.append(line)
        for command in commands:
            self._require(command)

        deck = Path(deck)
        if not deck.is_file():
            raise NgspiceError(f"deck {deck} not found")
        self._require(f"source {deck.resolve()}")
        self._require(f"alter {self.source} dc=0")

    def _require(self, command):
        errors = self.simulator.command(command)
        if errors:
            raise NgspiceError(f"{command!r} failed: {errors[0]}")

    def _fail(self, value, reason):
        self.reason = reason
        self.log.append(f"vin_mv = {value * 1e3:+.6f} no decision ({reason})")
        return None

    def decide(self, value):
        simulator = self.simulator
        self.reason = None

        # Earlier plots are dropped so that a transient which never starts
        # cannot hand back the vectors of the step before.
        errors = simulator.command("destroy all")
        errors += simulator.command(f"alter {self.source} dc={value:.12g}")
        if errors:
            return self._fail(value, errors[0])
        errors = simulator.command(f"tran {self.step:.6g} {self.stop:.6g} 0 {LARGEST_STEP:.6g}")
        if errors:
            return self._fail(value, errors[0])
        if not simulator.current_plot().startswith("tran"):
            return self._fail(value, f"no transient plot, current plot is {simulator.current_plot()}")

        try:
            time = simulator.vector("time")
            clk, flag, flag_n, vdda = (
                simulator.vector(name) for name in ("v(clk)", "v(flag)", "v(flag_n)", "v(vdda)")
            )
        except NgspiceError as error:
            return self._fail(value, str(error))
        if time[-1] < self.stop * (1 - 1e-9):
            return self._fail(value, f"transient stopped at {time[-1]:.4e} s of {self.stop:.4e} s")

        try:
            found = decisions(time, clk, flag, flag_n, float(vdda[-1]), period=self.period)
        except DelayError as error:
            return self._fail(value, str(error))
        judged = [decision for decision in found if decision.judged]
        if len(judged) < JUDGED_EDGES:
            return self._fail(value, f"{len(judged)} judged clock edges, {JUDGED_EDGES} needed")
        levels = [decision.level for decision in judged[-JUDGED_EDGES:]]
        if None in levels:
            return self._fail(value, f"flag pair at no valid level in one of the last edges {levels}")

        self.log.append(f"vin_mv = {value * 1e3:+.6f} decisions = {' '.join(map(str, levels))}")
        return levels

    def probe(self, expression):
        """Operating-point value of an expression at zero input, such as a device's threshold."""
        self._require("destroy all")
        self._require(f"alter {self.source} dc=0")
        self._require("op")
        self._require(f"let probe_value = {expression}")
        return float(self.simulator.vector("probe_value")[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", required=True)
    parser.add_argument("--source", required=True)
    parser.add_argument("--clock-period", type=float, required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--low", type=float, default=-0.040)
    parser.add_argument("--high", type=float, default=0.040)
    # Ten steps after the two end checks give a 78 uV interval over +-40 mV.
    parser.add_argument("--steps", type=int, default=10)
    parser.add_argument("--probe", help="a value that must not change over the search, "
                        "e.g. an input device's threshold, which shows the draw is kept")
    args = parser.parse_args(argv)

    bench = None
    try:
        bench = OffsetBench(Ngspice(), args.deck, args.source, args.clock_period)
        before = bench.probe(args.probe) if args.probe else None
        offset = bisect_offset(bench.decide, args.low, args.high, args.steps)
        if args.probe:
            after = bench.probe(args.probe)
            bench.log.append(f"probe = {before:.9g} before, {after:.9g} after")
            if not np.isclose(before, after, rtol=1e-9, atol=0.0):
                raise NgspiceError(f"{args.probe} moved from {before:.9g} to {after:.9g} "
                                   "during the search, so the mismatch draw was not kept")
    except (NgspiceError, BisectionError) as error:
        reason = str(error)
        if bench is not None and bench.reason and bench.reason not in reason:
            reason += f" ({bench.reason})"
        _write(args.out, (bench.log if bench else []) + [f"error = {reason}"])
        print(f"offset: {reason}", file=sys.stderr)
        return 1

    result = f"offset_mv = {offset * 1e3:.4f}"
    if not _write(args.out, bench.log + [result]):
        return 1
    print(result)
    return 0


def _write(path, lines):
    try:
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
    except OSError as error:
        print(f"offset: cannot write {path}: {error}", file=sys.stderr)
        return False
    return True


if __name__ == "__main__":
    sys.exit(main())
