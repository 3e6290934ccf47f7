"""Plots of the gempix datasheet, from a sign-off run's saved bench output.

usage: datasheet_plots.py RUN PIXEL ENC_DIRS MODEL_CSV OUT
  RUN        a `signoff run` or `signoff sim` folder holding spec/thresh and spec/tot
  PIXEL      a `pixel` run folder (pixel.dat, pixel.args)
  ENC_DIRS   `signoff sim ... enc --at cdet=...` folders, comma-separated
  MODEL_CSV  the model's ToT curve (`make model-curve`)
  OUT        folder for the PNGs
"""

import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot"]
COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2a9d8f", "ff_hot": "#d1495b", "ss_hot": "#e9a03b"}
FIGSIZE = (5.2, 3.4)


def read_figures(path):
    """name = number lines of a post.log or run.log."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, name, where):
    if name not in figures:
        raise SystemExit(f"datasheet_plots: {where} has no figure {name}")
    return figures[name]


# ---- THRESHOLD DISTRIBUTION
def threshold_samples(run):
    samples = {}
    for folder in glob.glob(os.path.join(run, "spec", "thresh", "*_sample_*")):
        corner = os.path.basename(folder).rsplit("_sample_", 1)[0]
        samples.setdefault(corner, []).append(
            need(read_figures(os.path.join(folder, "post.log")), "thr_e", folder))
    if not samples:
        raise SystemExit(f"datasheet_plots: no thresh samples under {run}")
    return samples


def plot_threshold(samples, out):
    fig, ax = plt.subplots(figsize=FIGSIZE)
    bins = [1000 + 25 * i for i in range(41)]
    for corner in CORNERS:
        if corner not in samples:
            continue
        values = samples[corner]
        mean = sum(values) / len(values)
        sigma = (sum((v - mean) ** 2 for v in values) / (len(values) - 1)) ** 0.5
        ax.hist(values, bins=bins, histtype="step", linewidth=1.4, color=COLOURS[corner],
                label=f"{corner}: {mean:.0f} e, {sigma:.1f} e rms ({len(values)})")
    ax.axvspan(1200, 1800, color="0.92", zorder=0)
    ax.set_xlabel("threshold after correction (e)")
    ax.set_ylabel("samples")
    ax.legend(fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


# ---- TOT AGAINST CHARGE
def tot_points(run):
    points = {}
    for corner in CORNERS:
        log = os.path.join(run, "spec", "tot", corner, "post.log")
        if os.path.exists(log):
            figures = read_figures(log)
            points[corner] = [(q, need(figures, f"tot{q}_ns", log)) for q in (1, 4, 8)]
    if not points:
        raise SystemExit(f"datasheet_plots: no tot runs under {run}")
    return points


def model_curve(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "charge_fc" not in rows[0] or "tot_ns" not in rows[0]:
        raise SystemExit(f"datasheet_plots: {path} needs columns charge_fc and tot_ns")
    return [float(r["charge_fc"]) for r in rows], [float(r["tot_ns"]) for r in rows]


def plot_tot(points, curve, out):
    fig, ax = plt.subplots(figsize=FIGSIZE)
    charges, tots = curve
    ax.plot(charges, tots, color="0.3", linewidth=1.2, label="model, tt")
    for corner, values in points.items():
        ax.plot([q for q, _ in values], [t for _, t in values], "o", markersize=4,
                color=COLOURS[corner], label=f"transistors, {corner}")
    ax.set_xlabel("charge (fC)")
    ax.set_ylabel("ToT (ns)")
    ax.set_xlim(0, 8.5)
    ax.set_ylim(0, None)
    ax.legend(fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


# ---- ENC AGAINST DETECTOR CAPACITANCE
def farads(text):
    scale = {"f": 1e-15, "p": 1e-12}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def enc_curves(folders):
    curves = {}
    for folder in folders:
        with open(os.path.join(folder, "spec", "values.csv")) as handle:
            for row in csv.DictReader(handle):
                if row["row"] != "enc":
                    continue
                match = re.match(r"(\S+) cdet=(\S+)", row["where"])
                if not match:
                    raise SystemExit(f"datasheet_plots: {folder}: unread point {row['where']}")
                corner, cdet = match.group(1), farads(match.group(2))
                curves.setdefault(corner, []).append((cdet * 1e15, float(row["value"])))
    if not curves:
        raise SystemExit("datasheet_plots: no enc sweep found")
    return curves


def plot_enc(curves, out):
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for corner in CORNERS:
        if corner in curves:
            points = sorted(curves[corner])
            ax.plot([c for c, _ in points], [e for _, e in points], "o-", markersize=3,
                    color=COLOURS[corner], label=corner)
    ax.axhline(200, color="0.5", linestyle=":", linewidth=1)
    ax.axvline(100, color="0.5", linestyle=":", linewidth=1)
    ax.set_xlabel("detector capacitance (fF)")
    ax.set_ylabel("ENC, 5 nA leakage (e rms)")
    ax.legend(fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


# ---- WAKE-UP
def read_columns(path):
    with open(path) as handle:
        names = handle.readline().split()
        columns = {name: [] for name in names}
        for line in handle:
            values = line.split()
            if len(values) != len(names):
                raise SystemExit(f"datasheet_plots: {path}: a line of {len(values)} values")
            for name, value in zip(names, values):
                columns[name].append(float(value))
    return columns


def plot_wakeup(pixel, out):
    data = read_columns(os.path.join(pixel, "pixel.dat"))
    for name in ("time", "ready", "dout", "az", "csa_out"):
        if name not in data:
            raise SystemExit(f"datasheet_plots: pixel.dat has no column {name}")
    t_en = None
    with open(os.path.join(pixel, "pixel.args")) as handle:
        for line in handle:
            if line.startswith("t_en "):
                t_en = float(line.split()[1])
    if t_en is None:
        raise SystemExit("datasheet_plots: pixel.args has no t_en")
    time_us = [(t - t_en) * 1e6 for t in data["time"]]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 4.0), sharex=True,
                                      gridspec_kw={"height_ratios": [1, 1.4]})
    for offset, name in enumerate(("az", "ready", "dout")):
        top.plot(time_us, [v / max(data[name]) * 0.8 + 1.1 * offset for v in data[name]],
                 linewidth=1, color="0.2")
        top.text(-0.9, 1.1 * offset + 0.3, name.upper(), fontsize=7)
    top.set_yticks([])
    bottom.plot(time_us, data["csa_out"], linewidth=1, color=COLOURS["tt"])
    bottom.set_ylabel("csa_out (V)")
    bottom.set_xlabel("time from EN (us)")
    bottom.set_xlim(-1, max(time_us))
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


def main(argv):
    if len(argv) != 6:
        raise SystemExit(__doc__)
    run, pixel, enc_dirs, model_csv, out = argv[1:]
    os.makedirs(out, exist_ok=True)
    plot_threshold(threshold_samples(run), os.path.join(out, "ds_threshold.png"))
    plot_tot(tot_points(run), model_curve(model_csv), os.path.join(out, "ds_tot.png"))
    plot_enc(enc_curves(enc_dirs.split(",")), os.path.join(out, "ds_enc.png"))
    plot_wakeup(pixel, os.path.join(out, "ds_wakeup.png"))


if __name__ == "__main__":
    main(sys.argv)
