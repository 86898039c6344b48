import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from .checks.linearity import WITHIN_LSB, within_0p9
from .spice import SimulationError, figures

CORNER = "tt_1v80_27"
POST_LOG = "post.log"
NAMES = ["lsb_mv", "dnl_max_lsb", "inl_max_lsb", "dnl_within_0p9"]
PERCENTILES = [50, 90, 95, 99]
BINS_PER_LSB = 20       # histogram bins of 0.05 LSB
PRINTED_LSB = 0.5e-5    # half the last digit of dnl_max_lsb as the post script prints it
REPORT = "mc_report.md"
HISTOGRAM = "dnl_histogram.png"


@dataclass
class Sample:
    seed: int
    lsb_mv: float
    dnl_max: float
    inl_max: float
    within: int


@dataclass
class Spread:
    percentiles: dict
    worst: float
    worst_seed: int


# READING

def folder_name(corner, seed):
    return f"{corner}_sample_{seed}"


def read_sample(folder, seed):
    """The figures of one sample from its post.log."""
    what = f"sample {seed}"
    if not folder.is_dir():
        raise SimulationError(f"{what}: no folder {folder}")
    log = folder / POST_LOG
    if not log.is_file():
        raise SimulationError(f"{what}: no {POST_LOG} in {folder}")
    found = figures(log.read_text(errors="replace"), NAMES, f"{what} ({log})")

    for name, value in found.items():
        if not math.isfinite(value):
            raise SimulationError(f"{what} ({log}): {name} = {value} is not a finite number")
    if found["lsb_mv"] <= 0:
        raise SimulationError(f"{what} ({log}): lsb_mv = {found['lsb_mv']:g} is not positive")
    for name in ("dnl_max_lsb", "inl_max_lsb"):
        if found[name] < 0:
            raise SimulationError(f"{what} ({log}): {name} = {found[name]:g} is negative")
    flag = found["dnl_within_0p9"]
    if flag not in (0, 1):
        raise SimulationError(f"{what} ({log}): dnl_within_0p9 = {flag:g} is neither 0 nor 1")
    # The flag is set from the unrounded DNL, so a printed value on the bound may disagree.
    on_bound = abs(found["dnl_max_lsb"] - WITHIN_LSB) <= PRINTED_LSB
    if int(flag) != within_0p9(found["dnl_max_lsb"]) and not on_bound:
        raise SimulationError(f"{what} ({log}): dnl_within_0p9 = {flag:g} disagrees with "
                              f"dnl_max_lsb = {found['dnl_max_lsb']:g} against {WITHIN_LSB} LSB")

    return Sample(seed, found["lsb_mv"], found["dnl_max_lsb"], found["inl_max_lsb"], int(flag))


def read_runs(runs, corner, count):
    """Samples 1 to count of a corner; every problem found is raised together."""
    runs = Path(runs)
    if count < 1:
        raise SimulationError(f"--samples {count}: at least one sample is needed")
    if not runs.is_dir():
        raise SimulationError(f"no runs folder {runs}")

    problems = []
    samples = []
    for seed in range(1, count + 1):
        try:
            samples.append(read_sample(runs / folder_name(corner, seed), seed))
        except SimulationError as error:
            problems.append(str(error))

    # leftovers of a larger run
    expected = {folder_name(corner, seed) for seed in range(1, count + 1)}
    pattern = re.compile(re.escape(corner) + r"_sample_\d+")
    extra = sorted((path.name for path in runs.iterdir()
                    if pattern.fullmatch(path.name) and path.name not in expected),
                   key=lambda name: int(name.rsplit("_", 1)[1]))
    if extra:
        problems.append(f"more sample folders than --samples {count} in {runs}: "
                        + ", ".join(extra))

    if problems:
        raise SimulationError("\n".join(problems))
    return samples


# FIGURES

def spread(values, seeds):
    values = numpy.asarray(values, dtype=float)
    worst = int(numpy.argmax(values))
    levels = numpy.percentile(values, PERCENTILES)     # default linear method
    return Spread({p: float(level) for p, level in zip(PERCENTILES, levels)},
                  float(values[worst]), seeds[worst])


def summary(samples):
    seeds = [sample.seed for sample in samples]
    lsb = numpy.array([sample.lsb_mv for sample in samples])
    passed = sum(sample.within for sample in samples)
    return {
        "samples": len(samples),
        "passed": passed,
        "share": passed / len(samples),
        "dnl": spread([sample.dnl_max for sample in samples], seeds),
        "inl": spread([sample.inl_max for sample in samples], seeds),
        "lsb_mean": float(lsb.mean()),
        "lsb_std": float(lsb.std(ddof=1)) if len(lsb) > 1 else None,
        "lsb_min": float(lsb.min()),
        "lsb_max": float(lsb.max()),
        "failed": [sample.seed for sample in samples if not sample.within],
    }


def figure_lines(results):
    dnl = results["dnl"]
    return [f"samples = {results['samples']}",
            f"within_0p9_share = {results['share']:.4f}",
            f"dnl_p50_lsb = {dnl.percentiles[50]:.5f}",
            f"dnl_p95_lsb = {dnl.percentiles[95]:.5f}",
            f"dnl_worst_lsb = {dnl.worst:.5f}"]


# REPORT

def spread_row(label, row):
    cells = [f"{row.percentiles[p]:.5f}" for p in PERCENTILES]
    cells += [f"{row.worst:.5f}", str(row.worst_seed)]
    return f"| {label} | " + " | ".join(cells) + " |"


def report(corner, results):
    count = results["samples"]
    runs = "1 sample, seed 1" if count == 1 else f"{count} samples, seeds 1 to {count}"
    std = "n/a" if results["lsb_std"] is None else f"{results['lsb_std']:.4f}"
    if results["failed"]:
        numbers = ", ".join(map(str, results["failed"]))
        if len(results["failed"]) == 1:
            failed = f"Sample {numbers} is over 0.9 LSB."
        else:
            failed = f"The samples over 0.9 LSB are {numbers}."
    else:
        failed = "No sample is over 0.9 LSB."

    lines = [
        f"# Monte Carlo linearity at {corner}",
        "",
        f"We ran the thresholds testbench with device mismatch at corner {corner} for {runs}, "
        "where each sample uses its own number as the seed. For every sample "
        "the post script finds the transition levels T1 to T15 and gives the largest |DNL| and "
        "|INL| against the end-point line. A sample passes when its largest |DNL| is 0.9 LSB or "
        "less.",
        "",
        "## Pass rate",
        "",
        f"{results['passed']} of {count} samples ({results['share']:.1%}) have a largest |DNL| of "
        f"0.9 LSB or less. {failed}",
        "",
        "## Spread",
        "",
        "Percentiles are taken over the samples with numpy.percentile and its default linear "
        "interpolation between ranks. With few samples the upper percentiles therefore lie "
        "between the largest values rather than on one of them.",
        "",
        "| Largest per sample | Median | 90th | 95th | 99th | Worst | Worst sample |",
        "|---|---|---|---|---|---|---|",
        spread_row("abs(DNL) (LSB)", results["dnl"]),
        spread_row("abs(INL) (LSB)", results["inl"]),
        "",
        "The LSB of each sample is the end-point span from T1 to T15 divided by 14. The standard "
        "deviation is taken with N - 1 in the denominator.",
        "",
        "| LSB | Mean | Standard deviation | Min | Max |",
        "|---|---|---|---|---|",
        f"| mV | {results['lsb_mean']:.4f} | {std} | {results['lsb_min']:.4f} | "
        f"{results['lsb_max']:.4f} |",
        "",
        f"The histogram of the largest |DNL| is in {HISTOGRAM}.",
    ]
    return "\n".join(lines) + "\n"


def histogram(path, corner, samples):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    values = [sample.dnl_max for sample in samples]
    # Edges are whole bin numbers divided by BINS_PER_LSB, so 0.9 is an exact edge.
    bins = math.ceil(max(max(values), WITHIN_LSB) * BINS_PER_LSB) + 1
    edges = numpy.arange(bins + 1) / BINS_PER_LSB

    figure = Figure(figsize=(7, 4.5))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.hist(values, bins=edges, color="tab:blue", edgecolor="black", linewidth=0.5)
    axes.axvline(WITHIN_LSB, color="tab:red", linestyle="--",
                 label=f"pass bound {WITHIN_LSB} LSB")
    axes.set_xlim(0, edges[-1])
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel("largest |DNL| of a sample (LSB)")
    axes.set_ylabel("samples (count)")
    axes.set_title(f"Largest |DNL| at {corner}, {len(samples)} mismatch samples")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, format="png", dpi=120)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m addunit.montecarlo")
    parser.add_argument("runs", help="folder of the thresholds runs (DIR/spec/thresholds)")
    parser.add_argument("out", help="folder for the report and the histogram")
    parser.add_argument("--samples", type=int, required=True, help="samples 1 to SAMPLES")
    parser.add_argument("--corner", default=CORNER)
    args = parser.parse_args(argv)

    try:
        samples = read_runs(args.runs, args.corner, args.samples)
    except SimulationError as error:
        for line in str(error).splitlines():
            print(f"error: {line}", file=sys.stderr)
        return 1

    results = summary(samples)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / REPORT).write_text(report(args.corner, results))
    histogram(out / HISTOGRAM, args.corner, samples)
    print("\n".join(figure_lines(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
