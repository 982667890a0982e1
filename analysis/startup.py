"""Start-up time: when every watched node, read once a clock cycle, stays within a band of its final value."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from analysis.record import RecordError, crossings, read_waveforms


def settle_time(time, clock, nodes, start, band, read_before=1e-9, tail=0.5e-6):
    """Time after start from which every node, read read_before ahead of each rising clock edge,
    stays within band of its last reading."""
    threshold = (clock.max() + clock.min()) / 2
    reads = crossings(time, clock, threshold, rising=True) - read_before
    reads = reads[(reads > time[0]) & (reads < time[-1])]
    if len(reads) < 4:
        raise RecordError(f"only {len(reads)} clock edges in the run")
    last_outside = start
    for name, value in nodes.items():
        sampled = np.interp(reads, time, value)
        outside = np.nonzero(np.abs(sampled - sampled[-1]) > band)[0]
        if len(outside):
            last_outside = max(last_outside, reads[min(outside[-1] + 1, len(reads) - 1)])
    if last_outside > time[-1] - tail:
        raise RecordError(f"a node is still moving {(time[-1] - last_outside) * 1e9:.0f} ns before the end of the run")
    return last_outside - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("nodes", nargs="+", help="columns to watch")
    parser.add_argument("--file", help="wrdata file (default: startup.txt in $SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, default=1e-6, help="end of the supply ramp, s")
    parser.add_argument("--band", type=float, default=10e-3, help="V")
    arguments = parser.parse_args(argv)
    path = arguments.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt"
    try:
        waves = read_waveforms(path, ["clk_src", *arguments.nodes])
        nodes = {name: waves[name] for name in arguments.nodes}
        settle = settle_time(waves["time"], waves["clk_src"], nodes, arguments.start, arguments.band)
    except RecordError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {settle * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
