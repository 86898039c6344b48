import sys

from ..spice import post_main
from . import latch_timing, wordlines


def figures(folder, args):
    result = latch_timing.timing(folder)
    return (latch_timing.report(result)
            + wordlines.report(wordlines.wordlines(folder, result.boundaries)))


def main(argv=None):
    return post_main("python -m addunit.checks.latch_bench", "the trials, delays and levels",
                     figures, argv)


if __name__ == "__main__":
    sys.exit(main())
