"""The gempix datasheet's curves and its table of characteristics, from a sign-off run.

usage: datasheet.py RUN_NAME PIXEL ENC_DIRS MODEL_CSV
  RUN_NAME   the name of the `signoff run` whose folders build/signoff/gempix and build/signoff/gempix_disc
             are read (spec/values.csv, and the saved output of thresh, tot and nearthr)
  PIXEL      a `pixel` run folder (pixel.dat, pixel.args)
  ENC_DIRS   `signoff sim ... enc --at cdet=...` folders, comma-separated
  MODEL_CSV  the model's ToT curve (`make model-curve`)

Writes doc/ds_*.png and the block between the markers of doc/datasheet.md.
"""

import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import results_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot"]
COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2a9d8f", "ff_hot": "#d1495b", "ss_hot": "#e9a03b"}
FIGSIZE = (5.2, 3.4)


def save(fig, ax, out):
    ax.legend(fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


def need(figures, name, where):
    if name not in figures:
        raise SystemExit(f"datasheet: {where} has no figure {name}")
    return figures[name]


# ---- THRESHOLD DISTRIBUTION
def threshold_samples(run):
    samples = {}
    for folder in glob.glob(os.path.join(run, "spec", "thresh", "*_sample_*")):
        corner = os.path.basename(folder).rsplit("_sample_", 1)[0]
        samples.setdefault(corner, []).append(
            need(results_table.read_figures(os.path.join(folder, "post.log")), "thr_hit_e", folder))
    if not samples:
        raise SystemExit(f"datasheet: no thresh samples under {run}")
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
    ax.set_xlabel("threshold for 1 ns hits after correction (e)")
    ax.set_ylabel("samples")
    save(fig, ax, out)


# ---- TOT AGAINST CHARGE
def tot_points(run):
    points = {}
    for corner in CORNERS:
        log = os.path.join(run, "spec", "tot", corner, "post.log")
        if os.path.exists(log):
            figures = results_table.read_figures(log)
            points[corner] = [(q, need(figures, f"tot{q}_ns", log)) for q in (1, 4, 8)]
    if not points:
        raise SystemExit(f"datasheet: no tot runs under {run}")
    return points


def model_curve(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "charge_fc" not in rows[0] or "tot_ns" not in rows[0]:
        raise SystemExit(f"datasheet: {path} needs columns charge_fc and tot_ns")
    return [float(r["charge_fc"]) for r in rows], [float(r["tot_ns"]) for r in rows]


def plot_tot(points, curve, out):
    fig, ax = plt.subplots(figsize=FIGSIZE)
    charges, tots = curve
    ax.plot(charges, tots, color="0.3", linewidth=1.2, label="model, tt")
    markers = {"tt": "o", "ss_cold": "s", "ff_hot": "^", "ss_hot": "D"}
    for corner, values in points.items():
        ax.plot([q for q, _ in values], [t for _, t in values], markers[corner], markersize=4,
                fillstyle="none", color=COLOURS[corner], label=f"transistors, {corner}")
    ax.set_xlabel("charge (fC)")
    ax.set_ylabel("ToT (ns)")
    ax.set_xlim(0, 8.5)
    ax.set_ylim(0, None)
    save(fig, ax, out)


# ---- TOA AGAINST CHARGE
def toa_points(run):
    points = {}
    for corner in CORNERS:
        path = os.path.join(run, "spec", "nearthr", corner, "nearthr_toa.csv")
        if os.path.exists(path):
            with open(path) as handle:
                rows = list(csv.DictReader(handle))
            if not rows or "charge_e" not in rows[0] or "toa_ns" not in rows[0]:
                raise SystemExit(f"datasheet: {path} needs columns charge_e and toa_ns")
            points[corner] = sorted((float(r["charge_e"]) * 1.602176634e-4, float(r["toa_ns"])) for r in rows)
    if not points:
        raise SystemExit(f"datasheet: no nearthr runs under {run}")
    return points


def plot_toa(points, out):
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for corner in CORNERS:
        if corner in points:
            ax.plot([q for q, _ in points[corner]], [t for _, t in points[corner]], "o-", markersize=3,
                    color=COLOURS[corner], label=corner)
    ax.axhline(25, color="0.5", linestyle=":", linewidth=1, label="one 40 MHz clock")
    ax.set_xscale("log")
    ax.set_xticks([0.3, 0.5, 1, 2, 4, 8])
    ax.set_xticklabels(["0.3", "0.5", "1", "2", "4", "8"])
    ax.minorticks_off()
    ax.set_xlabel("charge of a 1 ns hit (fC)")
    ax.set_ylabel("ToA, hit to DOUT (ns)")
    ax.set_ylim(0, None)
    save(fig, ax, out)


# ---- ENC AGAINST DETECTOR CAPACITANCE
ENC_CDET_FF = [0.0, 50.0, 100.0, 150.0, 200.0]   # the Makefile's sweep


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
                    raise SystemExit(f"datasheet: {folder}: unread point {row['where']}")
                corner, cdet = match.group(1), farads(match.group(2))
                curves.setdefault(corner, []).append((cdet * 1e15, float(row["value"])))
    if not curves:
        raise SystemExit("datasheet: no enc sweep found")
    for corner, points in curves.items():
        if sorted(round(c, 3) for c, _ in points) != ENC_CDET_FF:
            raise SystemExit(f"datasheet: the enc sweep at {corner} has {sorted(c for c, _ in points)} fF, "
                             f"not {ENC_CDET_FF}")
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
    save(fig, ax, out)


# ---- WAKE-UP
def read_columns(path):
    with open(path) as handle:
        names = handle.readline().split()
        columns = {name: [] for name in names}
        for line in handle:
            values = line.split()
            if len(values) != len(names):
                raise SystemExit(f"datasheet: {path}: a line of {len(values)} values")
            for name, value in zip(names, values):
                columns[name].append(float(value))
    return columns


def plot_wakeup(pixel, out):
    data = read_columns(os.path.join(pixel, "pixel.dat"))
    for name in ("time", "ready", "dout", "az", "csa_out"):
        if name not in data:
            raise SystemExit(f"datasheet: pixel.dat has no column {name}")
    t_en = None
    with open(os.path.join(pixel, "pixel.args")) as handle:
        for line in handle:
            if line.startswith("t_en "):
                t_en = float(line.split()[1])
    if t_en is None:
        raise SystemExit("datasheet: pixel.args has no t_en")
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


# ---- TABLE OF CHARACTERISTICS
# (label, configuration, row, unit); min and max over every corner and point run, typ the worst at tt
CHARACTERISTICS = [
    ("threshold for 1 ns hits, mean of 40 samples", "gempix", "thr_mean", "e"),
    ("threshold dispersion after correction", "gempix", "thr_disp", "e rms"),
    ("threshold dispersion before correction", "gempix", "thr_raw", "e rms"),
    ("noise frozen by a correction", "gempix", "frozen_noise", "e rms"),
    ("false repeats of the check, per correction", "gempix", "chk_false_repeat", ""),
    ("ENC, 100 fF and 5 nA", "gempix", "enc", "e rms"),
    ("ToA jitter at 2 fC", "gempix", "jitter", "ps rms"),
    ("ToT nonlinearity, 1, 4 and 8 fC", "gempix", "tot_lin_tr", "%"),
    ("ToT nonlinearity, 1 to 8 fC on the model", "gempix", "tot_inl", "%"),
    ("model against transistors, ToT at 4 fC", "gempix", "model_tot4", "%"),
    ("model against transistors, threshold for 1 ns hits", "gempix", "model_hit_thr", "%"),
    ("8 fC peak short of eight times 1 fC", "gempix", "swing", "%"),
    ("csa_out 200 ns after an 8 fC pulse", "gempix", "undershoot", "mV"),
    ("wake-up, EN to READY", "gempix", "wakeup", "us"),
    ("wake-up with one repeated correction", "gempix", "azhit_wakeup", "us"),
    ("active power", "gempix", "p_active", "uW"),
    ("power-down current, VDDA", "gempix", "ipd", "nA"),
    ("CSA phase margin, 0 and 100 fF", "gempix", "csa_pm", "deg"),
    ("held reference droop", "gempix", "hold_ref", "mV/ms"),
    ("threshold shift at the end of a hold", "gempix", "hold_end", "e"),
    ("threshold shift across a refresh", "gempix", "refresh_thr", "e"),
    ("drawn core alone, trip spread", "gempix_disc", "core_thr_disp", "mV rms"),
]


def characteristics(run_name, run):
    figures = {config: results_table.figures(config) for config in results_table.CONFIGS}
    limits = {config: {r["name"]: r for r in results_table.rows(config)} for config in results_table.CONFIGS}
    drawn = {config: results_table.drawn_benches(config) for config in results_table.CONFIGS}
    lines = [f"Generated by `scripts/datasheet.py` from `{run_name}` (`spec/values.csv` of both "
             "configurations, and the saved output of `tot`). Typical is tt; min and max run over the corners "
             "that each row names.", "",
             "| parameter | min | typ | max | unit | limit | source |", "|---|---|---|---|---|---|---|"]
    for label, config, name, unit in CHARACTERISTICS:
        row = limits[config][name]
        values = figures[config].get(name, {})
        if not values:
            lines.append(f"| {label} | | | | {unit} | {results_table.limit_text(row)} | not measured |")
            continue
        numbers = [v for v, _ in values.values()]
        typ = results_table.worst_at(row, values, "tt")
        netlist = next(iter(values.values()))[1]
        on_core = row["figure"].split(".")[0] in drawn[config]
        if name in ("tot_inl", "model_tot4", "model_hit_thr"):
            where = "model"
        else:
            where = results_table.source(name, netlist, on_core)
        lines.append(f"| {label} | {min(numbers):.4g} | {'' if typ is None else f'{typ[0]:.4g}'} | "
                     f"{max(numbers):.4g} | {unit} | {results_table.limit_text(row)} | {where} |")
    for tag, label in (("thr11", "1.1 times the threshold"), ("2fc", "2 fC")):
        toas = toa_by_corner(run, tag)
        typ = toas.get("tt")
        lines.append(f"| ToA delay at {label} | {min(toas.values()):.4g} | {'' if typ is None else f'{typ:.4g}'} | "
                     f"{max(toas.values()):.4g} | ns | | core extracted, rest schematic |")
    for charge, tots in tot_by_charge(run).items():
        typ = tots.get("tt")
        lines.append(f"| ToT at {charge} fC | {min(tots.values()):.4g} | {'' if typ is None else f'{typ:.4g}'} | "
                     f"{max(tots.values()):.4g} | ns | | core extracted, rest schematic |")
    return "\n".join(lines)


def toa_by_corner(run, tag):
    toas = {}
    for corner in CORNERS:
        log = os.path.join(run, "spec", "nearthr", corner, "post.log")
        if os.path.exists(log):
            toas[corner] = need(results_table.read_figures(log), f"toa_{tag}_ns", log)
    if not toas:
        raise SystemExit(f"datasheet: no nearthr runs under {run}")
    return toas


def tot_by_charge(run):
    table = {}
    for corner, points in tot_points(run).items():
        for charge, tot in points:
            table.setdefault(charge, {})[corner] = tot
    return table


def open_items():
    path = os.path.join(results_table.ROOT, "signoff", "pending")
    items = []
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                key, _, reason = line.strip().partition(" ")
                items.append(f"- `{key}`: {reason.strip()}")
    return "\n".join(items) if items else "None."


def write_block(path, marker, text):
    with open(path) as handle:
        doc = handle.read()
    begin, end = f"<!-- {marker} begin -->", f"<!-- {marker} end -->"
    if begin not in doc or end not in doc:
        raise SystemExit(f"datasheet: {path} has no {marker} markers")
    doc = re.sub(re.escape(begin) + ".*?" + re.escape(end), lambda _: begin + "\n" + text + "\n" + end, doc,
                 flags=re.S)
    with open(path, "w") as handle:
        handle.write(doc)


def main(argv):
    if len(argv) != 5:
        raise SystemExit(__doc__)
    run_name, pixel, enc_dirs, model_csv = argv[1:]
    run = os.path.join(results_table.ROOT, "build", "signoff", "gempix")
    out = os.path.join(results_table.ROOT, "doc")
    table = characteristics(run_name, run)
    plot_threshold(threshold_samples(run), os.path.join(out, "ds_threshold.png"))
    plot_tot(tot_points(run), model_curve(model_csv), os.path.join(out, "ds_tot.png"))
    plot_toa(toa_points(run), os.path.join(out, "ds_toa.png"))
    plot_enc(enc_curves(enc_dirs.split(",")), os.path.join(out, "ds_enc.png"))
    plot_wakeup(pixel, os.path.join(out, "ds_wakeup.png"))
    write_block(os.path.join(out, "datasheet.md"), "characteristics", table)
    write_block(os.path.join(out, "datasheet.md"), "open", open_items())


if __name__ == "__main__":
    main(sys.argv)
