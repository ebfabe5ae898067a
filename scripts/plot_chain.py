#!/usr/bin/env python3
"""Plot of the chain bench: rail, trim code and output through wake-up and conversion."""

import argparse
import glob
import os
import sys

import numpy as np


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[1] % 2:
        raise ValueError(f"{path}: expected time and value pairs")
    time = data[:, 0]
    return time, data[:, 1::2]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of one chain run (build/signoff/mosprism.sim.chain/spec/chain/CORNER)")
    parser.add_argument("png", help="output picture")
    args = parser.parse_args(argv)

    files = sorted(glob.glob(os.path.join(args.run, "chain_wave*.txt")))
    if not files:
        print(f"plot_chain: no chain_wave*.txt in {args.run}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    for path in files:
        label = "LO " + os.path.basename(path)[len("chain_wave"):-len(".txt")].replace("e9", " GHz")
        print(f"plot_chain: reading {path}")
        time, columns = load(path)
        rail, logic_high, code_bits, output = columns[:, 0], columns[:, 1], columns[:, 2:8], columns[:, 8]
        threshold = 0.5 * np.max(logic_high)
        code = sum((code_bits[:, bit] > threshold).astype(int) << bit for bit in range(6))
        axes[0].plot(time * 1e9, rail, label=label)
        axes[1].step(time * 1e9, code, where="post", label=label)
        axes[2].plot(time * 1e9, output * 1e3, linewidth=0.6, label=label)

    axes[0].set_ylabel("VDDA_SW (V)")
    axes[1].set_ylabel("trim code")
    axes[2].set_ylabel("OUTP - OUTN (mV)")
    axes[2].set_xlabel("time from start (ns), EN rises at 5 ns")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"plot_chain: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
