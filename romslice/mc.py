"""Offset of each mismatch seed by bisection, outside sign-off (make mc)."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

import numpy as np

from romslice.offset_bench import DECK, PERIOD, PROBE
from romslice.sim import ROOT, build, corner_params

RESULT = re.compile(r"^offset_mv = (\S+)$", re.MULTILINE)


def run_seed(seed, folder, process, vdd, temp, vtrip):
    folder = os.path.join(folder, f"seed_{seed}")
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "offset.sp")
    with open(deck, "w") as handle:
        handle.write(build(DECK, process, vdd, temp, seed=seed, params=corner_params(process, vtrip)))
    completed = subprocess.run(
        [sys.executable, "-m", "romslice.offset", "--deck", deck, "--source", "vin",
         "--clock-period", str(PERIOD), "--probe", PROBE,
         "--out", os.path.join(folder, "bisection.log")],
        cwd=ROOT, capture_output=True, text=True)
    match = RESULT.search(completed.stdout)
    if completed.returncode != 0 or not match:
        return seed, None, completed.stderr.strip() or "no offset printed"
    return seed, float(match.group(1)), ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdd", type=float, default=1.5)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vtrip", type=float, default=1.8)
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "mc"))
    args = parser.parse_args(argv)

    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run_seed, seed, args.folder, args.process, args.vdd, args.temp,
                               args.vtrip) for seed in range(1, args.seeds + 1)]
        for future in concurrent.futures.as_completed(futures):
            seed, value, reason = future.result()
            results[seed] = (value, reason)

    failed = 0
    for seed in sorted(results):
        value, reason = results[seed]
        if value is None:
            failed += 1
            print(f"seed {seed}: failed: {reason}")
        else:
            print(f"seed {seed}: offset_mv = {value:+.3f}")
    values = np.array([value for value, _ in results.values() if value is not None])
    if failed or values.size < 2:
        print(f"{failed} of {args.seeds} seeds failed", file=sys.stderr)
        return 1
    print(f"offset_mean_mv = {values.mean():.3f}")
    print(f"offset_sigma_mv = {values.std(ddof=1):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
