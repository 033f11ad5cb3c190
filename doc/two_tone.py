import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402
from measure import twotone  # noqa: E402

FIRST, COUNT = -40.0, 7
FIELDS = ("source", "level_dbm", "tone_10_mv", "tone_15_mv", "product_5_mv", "product_20_mv")


def run(folder, output):
    """two-tone runs of the transistors and of the fitted model from one run folder of the model bench"""
    folder = Path(folder).resolve()
    header, netlist, model = folder / "header.spice", folder / "cells.spice", folder / "model.spice"
    for path in (header, netlist, model):
        if not path.is_file():
            raise SystemExit(f"{path}: missing; run the model bench at this corner first")
    temp = float(next(line.split()[1] for line in header.read_text().splitlines() if line.startswith(".temp")))
    vdd = float(next(line.split("=")[1] for line in header.read_text().splitlines() if line.startswith(".param vdd=")))
    rows = []
    for source in ("transistors", "model"):
        sweep = folder / f"sweep_{source}"
        sweep.mkdir(exist_ok=True)
        runs = bench.Runs(sweep, header, netlist, vdd, temp)
        params = dict(conversion_run=0, single_count=0, pair_first=FIRST, pair_count=COUNT)
        runs.simulate("tones.sp", "tones", params, model=model if source == "model" else None)
        for index in range(COUNT):
            found = bench.pair_amplitudes(sweep / f"pair_{index}.dat")
            product_low, product_high = twotone.products(bench.IF, bench.IF_2)
            rows.append(
                dict(
                    source=source,
                    level_dbm=FIRST + 5 * index,
                    tone_10_mv=1e3 * found[bench.IF],
                    tone_15_mv=1e3 * found[bench.IF_2],
                    product_5_mv=1e3 * found[product_low],
                    product_20_mv=1e3 * found[product_high],
                )
            )
    with open(output, "w", newline="") as stream:
        stream.write(f"# written by make two-tone-curve (doc/two_tone.py) from {folder.relative_to(ROOT)}\n")
        writer = csv.DictWriter(stream, FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def plot(table, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    lines = [line for line in Path(table).read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    styles = {"transistors": dict(marker="o", linestyle="none"), "model": dict(linestyle="-")}
    extrapolations = {"transistors": ":", "model": "--"}
    # labels right of the intercepts, where no curve runs
    places = {"transistors": (1.0, -8.0), "model": (1.0, 13.0)}
    key = []
    for source, style in styles.items():
        chosen = [row for row in rows if row["source"] == source]
        level = [float(row["level_dbm"]) for row in chosen]
        tone = [20 * math.log10(float(row["tone_10_mv"]) / 1e3) for row in chosen]
        # the larger of the two products, which sets the intercept
        product = [20 * math.log10(max(float(row["product_5_mv"]), float(row["product_20_mv"])) / 1e3) for row in chosen]
        axes.plot(level, tone, color="tab:blue", label=f"tone, {source}", **style)
        axes.plot(level, product, color="tab:red", label=f"third-order product, {source}", **style)
        intercept, intercept_output, used = twotone.extrapolated_intercept(level, tone, product)
        span = [used[0], intercept + 1]
        dash = extrapolations[source]
        axes.plot(span, [intercept_output + x - intercept for x in span], color="tab:blue", linestyle=dash, linewidth=1)
        axes.plot(span, [intercept_output + 3 * (x - intercept) for x in span], color="tab:red", linestyle=dash, linewidth=1)
        axes.plot([intercept], [intercept_output], marker="o", markerfacecolor="white", markeredgecolor="black", linestyle="none")
        axes.annotate(
            f"{source}\nIIP3 {intercept:.2f} dBm",
            (intercept, intercept_output),
            xytext=places[source],
            fontsize=8,
            verticalalignment="center",
            arrowprops=dict(arrowstyle="-", color="black", linewidth=0.6),
        )
        key.append(
            Line2D([], [], color="black", linestyle=dash, linewidth=1, label=f"slopes 1 and 3 fitted, {source}")
        )
    axes.set_xlim(-42, 10)
    axes.set_ylim(top=22)
    axes.set_xlabel("input power per tone, dBm available from 100 ohm")
    axes.set_ylabel("IF output, dBV peak differential")
    axes.set_title("Two tones at 915 and 920 MHz, LO 905 MHz, typical corner")
    axes.grid(True, alpha=0.3)
    handles, _ = axes.get_legend_handles_labels()
    axes.legend(handles=handles + key, fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    command, *arguments = sys.argv[1:] or [""]
    if command == "run" and len(arguments) == 2:
        run(*arguments)
    elif command == "plot" and len(arguments) == 2:
        plot(*arguments)
    else:
        raise SystemExit("usage: doc/two_tone.py run MODEL_RUN_FOLDER CSV | plot CSV PNG")
