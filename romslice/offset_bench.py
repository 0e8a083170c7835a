"""Offset bench of one sign-off sample: builds the deck from the sign-off header and cells."""

import os
import sys

from romslice import offset
from romslice.sim import command_deck

DECK = "benches/offset.sp"
PERIOD = 2.5e-9
PROBE = "@m.xdut.xcore.xpreamp.xinm1.msky130_fd_pr__nfet_01v8[vth]"


def build(root, header_path, netlist_path):
    with open(os.path.join(root, DECK)) as handle:
        lines = handle.read().splitlines()
    texts = []
    for path in (header_path, netlist_path):
        with open(path) as handle:
            texts.append(handle.read())
    # sign-off's netlist holds the listed cells only; the core's schematic comes from the deck
    return command_deck(lines, *texts, set())


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"offset_bench: {missing} is not set", file=sys.stderr)
        return 1
    deck = os.path.join(folder, "offset.sp")
    with open(deck, "w") as handle:
        handle.write(build(os.getcwd(), header, netlist))
    return offset.main(["--deck", deck, "--source", "vin", "--clock-period", str(PERIOD),
                        "--probe", PROBE, "--out", os.path.join(folder, "bisection.log")])


if __name__ == "__main__":
    sys.exit(main())
