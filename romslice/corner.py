"""Model header for a process, supply and temperature, on the kit's continuous model files."""

import argparse
import os
import sys

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESCAP = {
    "nom": ("nom", "res_typical__cap_typical"),
    "high": ("high", "res_high__cap_high"),
    "low": ("low", "res_low__cap_low"),
}
DEFAULT_RESCAP = {"tt": "nom", "ss": "high", "ff": "low", "sf": "nom", "fs": "nom"}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    combined = os.path.join(root, "sky130A", "libs.tech", "combined")
    if not os.path.isdir(combined):
        raise RuntimeError(f"no sky130A combined models under {root}")
    return combined


def header(process, vdd, temp, rescap=None, seed=None, params=None):
    if process not in PROCESSES:
        raise ValueError(f"unknown process corner {process!r}")
    rescap = rescap or DEFAULT_RESCAP[process]
    if rescap not in RESCAP:
        raise ValueError(f"unknown resistor and capacitor corner {rescap!r}")
    suffix, pair = RESCAP[rescap]
    combined = kit_root()
    continuous = os.path.join(combined, "continuous")
    mismatch = 1 if seed is not None else 0
    lines = [
        f"* {process}, {vdd} V, {temp} C, res and cap {rescap}",
        f".param MC_MM_SWITCH={mismatch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{suffix}.spice",
        f".include {continuous}/parameters_cap_{suffix}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{name}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{pair}.spice",
        f".include {combined}/rescap/{pair}__lin.spice",
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("process", choices=PROCESSES)
    parser.add_argument("temp", type=float)
    parser.add_argument("vdd", type=float)
    parser.add_argument("--rescap", choices=sorted(RESCAP))
    parser.add_argument("--seed", type=int)
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args(argv)
    params = dict(item.split("=", 1) for item in args.param)
    sys.stdout.write(header(args.process, args.vdd, args.temp, args.rescap, args.seed, params))


if __name__ == "__main__":
    main()
