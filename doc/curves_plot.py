import csv
import statistics
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SIZE = (6.4, 4.0)
SMALL = (5.0, 3.2)
DPI = 100
STYLES = {"tt": ("tab:green", "o"), "ss_cold": ("tab:blue", "v"), "ff_hot": ("tab:red", "^")}
LIMIT = {"color": "0.5", "linestyle": "--", "linewidth": 1}


def table(path):
    with open(path) as stream:
        return list(csv.DictReader(line for line in stream if not line.startswith("#")))


def corners(config):
    return {corner["name"]: corner for corner in tomllib.loads(Path(config).read_text())["corner"]}


def describe(corner, temperature=True):
    passives = f", {corner['res']} R and C" if "res" in corner else ""
    words = f"{corner['name']}: {corner['process']} devices{passives}, {corner['vdd']:g} V"
    return words + f", {corner['temp']:g} C" * temperature


def by_corner(rows):
    groups = {}
    for row in rows:
        groups.setdefault(row["corner"], []).append(row)
    return groups


def frequency_plot(rows, settings, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, points in by_corner(rows).items():
        color, marker = STYLES[corner]
        rf = [float(point["rf_mhz"]) / 1e3 for point in points]
        axes.plot(rf, [float(point["gain_db"]) for point in points], color=color, marker=marker, label=describe(settings[corner]))
    axes.axhline(6, **LIMIT, label="minimum at 915 MHz")
    axes.set_xlabel("RF frequency (GHz), LO 10 MHz below")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Conversion gain against RF frequency, extracted core")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)


def temperature_plot(rows, settings, path):
    figure, (gain_axes, noise_axes) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharex=True)
    for corner, points in by_corner(rows).items():
        color, marker = STYLES[corner]
        temp = [float(point["temp_c"]) for point in points]
        label = describe(settings[corner], temperature=False)
        gain_axes.plot(temp, [float(point["gain_db"]) for point in points], color=color, marker=marker, label=label)
        noise_axes.plot(temp, [float(point["nf_dsb_db"]) for point in points], color=color, marker=marker, label=label)
    gain_axes.axhline(6, **LIMIT)
    noise_axes.axhline(16, **LIMIT)
    gain_axes.set_ylim(0, 16)
    noise_axes.set_ylim(0, 20)
    gain_axes.set_ylabel("conversion gain at 915 MHz (dB)")
    noise_axes.set_ylabel("DSB noise figure (dB)")
    for axes in (gain_axes, noise_axes):
        axes.set_xlabel("temperature (C)")
        axes.grid(alpha=0.3)
    noise_axes.legend(fontsize=7, loc="lower right")
    figure.suptitle("Gain and noise figure against temperature, each corner's supply", fontsize=11)
    figure.tight_layout()
    figure.savefig(path)


def offset_plot(rows, path):
    offsets = [float(row["offset_mv"]) for row in rows]
    mean, sigma = statistics.fmean(offsets), statistics.stdev(offsets)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.hist(offsets, bins=range(-22, 23, 2), color="tab:green", edgecolor="white")
    for limit in (-20, 20):
        axes.axvline(limit, **LIMIT)
    for edge in (mean - 3 * sigma, mean + 3 * sigma):
        axes.axvline(edge, color="tab:green", linestyle=":", linewidth=1)
    axes.set_xlabel("differential IF offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"IF offset over {len(offsets)} mismatch samples at {rows[0]['corner']}, extracted core")
    axes.text(0.02, 0.95, f"mean {mean:.2f} mV\nsigma {sigma:.2f} mV\ndotted: mean and 3 sigma\ndashed: limit", transform=axes.transAxes, va="top", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "none"})
    axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(path)


def s11_plot(rows, settings, path):
    figure, axes = plt.subplots(figsize=SMALL, dpi=DPI)
    frequency = [float(row["frequency_ghz"]) for row in rows]
    for corner in settings:
        color, _ = STYLES[corner]
        axes.plot(frequency, [float(row[f"s11_{corner}_db"]) for row in rows], color=color, label=describe(settings[corner]))
    axes.hlines(-10, 0.5, 1.5, **LIMIT, label="maximum, 0.5 to 1.5 GHz")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential S11 (dB)")
    axes.set_title("S11 against 100 ohm, match high, pin DC 0 V, extracted core", fontsize=9)
    axes.set_ylim(-30, 0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)


def if_response_plot(rows, settings, path):
    figure, axes = plt.subplots(figsize=SMALL, dpi=DPI)
    frequency = [float(row["frequency_hz"]) for row in rows]
    for corner in settings:
        color, _ = STYLES[corner]
        axes.semilogx(frequency, [float(row[f"gain_{corner}_db"]) for row in rows], color=color, label=describe(settings[corner]))
    axes.axvspan(10e3, 50e3, color="0.9", label="corner, 10 to 50 kHz")
    axes.set_xlabel("IF frequency (Hz)")
    axes.set_ylabel("IF path against zif low at 10 MHz (dB)")
    axes.set_title("IF path with the servo closed, quad static, extracted core", fontsize=9)
    axes.set_ylim(-30, 3)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)


def main(folder, output):
    folder, output = Path(folder), Path(output)
    settings = corners(folder / "curves.toml")
    frequency_plot(table(folder / "gain_frequency.csv"), settings, output / "gain_frequency.png")
    temperature_plot(table(folder / "gain_noise_temperature.csv"), settings, output / "gain_noise_temperature.png")
    offset_plot(table(folder / "offset_samples.csv"), output / "offset_histogram.png")
    s11_plot(table(folder / "s11.csv"), settings, output / "s11.png")
    if_response_plot(table(folder / "if_response.csv"), settings, output / "if_response.png")


if __name__ == "__main__":
    main(*sys.argv[1:3])
