#!/usr/bin/env python3
"""Small PNG plots for the documentation, from a bench's run folder."""

import csv
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import loop_measure as measure  # noqa: E402
from loop import RESOLVED_SAVED, SAVED, settle_moment  # noqa: E402


def run_name(folder, given):
    """The run named on the command line, else the source recorded in the folder's loop_params.json."""
    if given:
        return given
    params = Path(folder) / "loop_params.json"
    if params.is_file():
        return json.loads(params.read_text()).get("source", "").split(";")[0].split(" at ")[-1]
    return ""


def tuning(folder, target, run=""):
    rows = list(csv.DictReader(open(Path(folder) / "bands.csv")))
    if not rows:
        raise SystemExit(f"{folder}/bands.csv is empty")
    columns = [name for name in rows[0] if name.startswith("f_v")]
    volts = [float(name[3:-4]) for name in columns]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for row in rows:
        code = int(row["code"])
        axes.plot(volts, [float(row[name]) for name in columns], color="tab:blue" if code % 2 else "tab:orange", linewidth=0.8)
    axes.axhspan(1.6, 3.1, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    label = run_name(folder, run)
    axes.set_title(f"ring bands 0 to {len(rows) - 1}, {Path(folder).name} corner, schematic{', ' + label if label else ''}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def settling_run(folder):
    """The settling run and the time at which its charge tolerance tightened, from its log."""
    data = measure.read_columns(Path(folder) / "settle.data", RESOLVED_SAVED)
    try:
        return data, settle_moment((Path(folder) / "settle.log").read_text(errors="replace"), "resolved")
    except measure.MeasureError as error:
        raise SystemExit(f"{folder}/settle.log: {error}")


def lock(folder, target, run=""):
    """The whole transistor run (full.data, or what a stopped one left in full.partial.data) where there is one,
    else the settling run of the two-run form."""
    full, partial = Path(folder) / "full.data", Path(folder) / "full.partial.data"
    source = next((path for path in (full, partial) if path.is_file()), None)
    data, join = (measure.read_columns(source, SAVED), None) if source else settling_run(folder)
    vdd = 1.2
    reference = measure.rising_edges(data["time"], data["ref"], vdd / 2)
    feedback = measure.rising_edges(data["time"], data["fb"], vdd / 2)
    errors = measure.edge_errors(reference, feedback, 10e-9)
    bands = measure.bus_codes(data["time"], [data[f"b{bit}"] for bit in range(5)], vdd / 2, reference)
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6), dpi=100, sharex=True)
    top.plot(data["time"] * 1e6, data["vctrl"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    middle.step(reference * 1e6, bands, where="post", linewidth=0.8)
    middle.set_ylabel("band code")
    middle.set_ylim(min(bands) - 1, max(bands) + 1)
    middle.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    bottom.plot(errors[:, 0] * 1e6, errors[:, 1] * 1e12, ".", markersize=2)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-2000, 2000)
    bottom.axhspan(-50, 50, color="0.9", zorder=0)
    if join is not None:
        for axes in (top, middle, bottom):
            axes.axvline(join * 1e6, color="0.6", linestyle=":", linewidth=0.8)
    kind = {full: "whole loop on transistors",
            partial: f"whole loop on transistors, stopped at {data['time'][-1] * 1e6:.2f} us before its end"}.get(
        source, "settling run: ring and divider stand-ins, other blocks on transistors,\n"
                "default charge tolerance to the dotted line, 1e-17 C after it")
    label = run_name(folder, run)
    top.set_title(f"{kind}\n{Path(folder).name} corner, schematic{', ' + label if label else ''}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def phase_noise(folder, target, run=""):
    """Closed-loop phase noise by source at 3.1 GHz from the model bench's phase_noise.csv."""
    rows = list(csv.DictReader(open(Path(folder) / "phase_noise.csv")))
    if not rows:
        raise SystemExit(f"{folder}/phase_noise.csv is empty")
    offsets = np.array([float(row["offset_hz"]) for row in rows])
    sources = [name for name in rows[0] if name != "offset_hz"]
    densities = {name: np.array([float(row[name]) for row in rows]) for name in sources}
    if any(np.any(~np.isfinite(values)) or np.any(values <= 0) for values in densities.values()):
        raise SystemExit(f"{folder}/phase_noise.csv holds a density that is not a positive number")
    total = sum(densities.values())
    # the slice levels drawn as one source, the other tuning lines dashed
    levels = [name for name in sources if name.startswith("line_lev")]
    if levels:
        densities["line_slice_levels"] = sum(densities.pop(name) for name in levels)
        sources = [name for name in sources if name not in levels] + ["line_slice_levels"]
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for name in sources:
        line = name.startswith("line_")
        axes.semilogx(offsets, 10 * np.log10(densities[name] / 2), linewidth=0.9, linestyle="--" if line else "-",
                      label=name.removeprefix("line_").replace("_", " ") + (" line" if line else ""))
    axes.semilogx(offsets, 10 * np.log10(total / 2), color="black", linewidth=1.4, label="total")
    axes.set_xlabel("offset from 3.1 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", color="0.9")
    axes.legend(fontsize=7, ncol=2)
    corner = Path(folder).name
    params = Path(folder) / "loop_params.json"
    if params.is_file():
        corner = json.loads(params.read_text()).get("corner", corner)
    label = run_name(folder, run)
    axes.set_title(f"closed-loop phase noise at 3.1 GHz by source, {corner} corner\n"
                   f"model estimate from ISF and .noise of the schematic, not a noise simulation{chr(10) + label if label else ''}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def main():
    plots = {"tuning": tuning, "lock": lock, "phase_noise": phase_noise}
    if len(sys.argv) not in (4, 5) or sys.argv[1] not in plots:
        raise SystemExit("usage: plots.py tuning|lock|phase_noise RUN_FOLDER TARGET.png [RUN]")
    try:
        plots[sys.argv[1]](*sys.argv[2:])
    except (OSError, KeyError, ValueError, measure.MeasureError) as error:
        raise SystemExit(f"plot failed: {error}")


if __name__ == "__main__":
    main()
