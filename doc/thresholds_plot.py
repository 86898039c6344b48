"""Plot T(k) against k at every corner from a thresholds run, and print its table for the notes."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from addunit.spice import figures  # noqa: E402

COUNT = 15
NAMES = [f"t{k:02d}" for k in range(1, COUNT + 1)] + ["lsb_mv", "dnl_max_lsb", "inl_max_lsb"]


def corner_figures(runs, corner):
    log = Path(runs) / corner / "post.log"
    if not log.is_file():
        raise SystemExit(f"error: no {log}")
    return figures(log.read_text(), NAMES, str(log))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/thresholds_plot.py")
    parser.add_argument("runs", help="the spec/thresholds folder of a signoff run or sim")
    parser.add_argument("png")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    found = {corner: corner_figures(args.runs, corner) for corner in args.corners}

    # plot
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    k = list(range(1, COUNT + 1))
    for corner, values in found.items():
        axes.plot(k, [values[f"t{index:02d}"] for index in k], marker="o", markersize=3,
                  linewidth=1, label=corner)
    axes.set_xlabel("comparator k")
    axes.set_ylabel("T(k) (V)")
    axes.set_xticks(k)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=3)
    axes.set_title("Transition levels of the extracted bank and gain stage")
    figure.tight_layout()
    figure.savefig(args.png)

    # table
    print("| corner | T1 (V) | T15 (V) | LSB (mV) | largest abs DNL (LSB) | largest abs INL (LSB) |")
    print("|---|---|---|---|---|---|")
    for corner, values in found.items():
        print(f"| {corner} | {values['t01']:.5f} | {values['t15']:.5f} | {values['lsb_mv']:.2f} | "
              f"{values['dnl_max_lsb']:.3f} | {values['inl_max_lsb']:.3f} |")
    print()
    print("| k | " + " | ".join(found) + " |")
    print("|---|" + "---|" * len(found))
    for index in k:
        print(f"| {index} | " + " | ".join(f"{values[f't{index:02d}']:.4f}" for values in found.values())
              + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
