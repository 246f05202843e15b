import sys
from pathlib import Path

import matplotlib
import numpy as np

from .jitter import JitterError, rms

matplotlib.use("Agg")
from matplotlib import pyplot  # the backend must be chosen before pyplot loads
from matplotlib.ticker import MaxNLocator

BINS = 20


def read_arrivals(path):
    """Arrival times in seconds, one a line, as the jitter bench saves them; comment lines start with #."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path}: no arrival-time file")
    try:
        values = np.loadtxt(path, ndmin=1)
    except ValueError as error:
        raise JitterError(f"{path.name}: unreadable arrival times ({error})") from None
    if values.ndim != 1 or values.size < 2:
        raise JitterError(f"{path.name}: expected one column of two or more arrival times, found shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise JitterError(f"{path.name}: an arrival time is not a finite number")
    return values


def histogram(arrivals_path, png_path, title=None, bins=BINS):
    """Histogram of the arrival times about their mean, in ps, written as a PNG; returns the rms in ps."""
    values = read_arrivals(arrivals_path)
    spread = (values - values.mean()) * 1e12
    jitter = rms(values) * 1e12
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=120)
    axes.hist(spread, bins=bins, color="0.35", edgecolor="white")
    axes.set_xlabel("arrival time about the mean (ps)")
    axes.set_ylabel("events")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(title or f"{values.size} events, {jitter:.1f} ps rms", fontsize=10)
    figure.tight_layout()
    figure.savefig(png_path)
    pyplot.close(figure)
    return jitter


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: python3 -m sanfrontsizer.measure.histogram ARRIVALS PNG [TITLE]", file=sys.stderr)
        return 2
    try:
        jitter = histogram(*argv)
    except JitterError as error:
        print(f"histogram: {error}", file=sys.stderr)
        return 1
    print(f"jitter_ps = {jitter:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
