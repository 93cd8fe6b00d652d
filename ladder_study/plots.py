import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ladder_study import choose, estimate  # noqa: E402

DPI = 100
SIZE = (6.4, 3.6)  # inches


def curves(choice, tables, corners=estimate.CORNER_NAMES):
    levels = estimate.read_choice(choice)
    index = estimate.table_index(tables)
    return {corner: estimate.estimate(estimate.load_levels(tables, levels, corner, index), folder=tables)
            for corner in corners}


def draw(path, command, results, column, ylabel, limits, scale="linear"):
    figure, axes = plt.subplots(figsize=SIZE)
    codes = np.arange(estimate.CODES)
    for corner, values in results.items():
        axes.plot(codes, values[column], linewidth=1, label=corner)
    for value, label in limits:
        axes.axhline(value, color="black", linestyle="--", linewidth=0.8)
        axes.annotate(label, (2, value), fontsize=7, va="bottom")
    axes.set_yscale(scale)
    axes.set_xlim(0, estimate.CODES - 1)
    axes.set_xlabel("code")
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=4)
    figure.text(0.01, 0.005, command, fontsize=5, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Description": command})
    plt.close(figure)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    parser = argparse.ArgumentParser(prog="python3 -m ladder_study.plots",
                                     description="settle_ns and leak_lsb against code for a tree choice.")
    parser.add_argument("--choice", default=str(choose.CHOICE), help="choice JSON")
    parser.add_argument("--tables", default=str(estimate.TABLES), help="folder of gate tables")
    parser.add_argument("--out-dir", default="doc/study", help="folder of settle.png and leak.png")
    parser.add_argument("--corner", action="append", choices=estimate.CORNER_NAMES,
                        help="corner to draw (repeat; default every study corner)")
    options = parser.parse_args(arguments)
    corners = [name for name in estimate.CORNER_NAMES if name in (options.corner or estimate.CORNER_NAMES)]
    command = estimate.command_line("ladder_study.plots", arguments)

    try:
        results = curves(options.choice, options.tables, corners)
    except (estimate.TableError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    results = {corner: {"settle": settle, "leak": leak} for corner, (settle, leak) in results.items()}

    out = Path(options.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    draw(out / "settle.png", command, results, "settle", "settling to 0.5 LSB (ns)",
         [(choose.TARGET_NS, "target"), (1000.0, "limit")], scale="log")
    draw(out / "leak.png", command, results, "leak", "leakage error at OUT (LSB)",
         [(choose.LEAK_BOUND_LSB, "bound"), (-choose.LEAK_BOUND_LSB, ""),
          (choose.LEAK_TARGET_LSB, "target"), (-choose.LEAK_TARGET_LSB, "")])
    return 0


if __name__ == "__main__":
    sys.exit(main())
