# ---------------------------------------------------------------------------
# plots.py  the model's datasheet plots from a run of its bench
# ---------------------------------------------------------------------------
"""python3 -m model.plots RUN_FOLDER OUT_FOLDER: the gain staircase (model, with
the transistors' point at gain 32), the input-referred noise density against
frequency, and the histogram of the duty-cycled per-slot noise, from the
plot data that the model bench leaves in its run folder (model_plot.npz)."""
import argparse
import os
import sys

import numpy as np

PLOT_DATA = "model_plot.npz"
LIMIT_DB = 0.3


def save(path, **arrays):
    np.savez_compressed(path, **{k: np.asarray(v) for k, v in arrays.items()})


def load(folder):
    path = os.path.join(folder, PLOT_DATA)
    try:
        with np.load(path) as data:
            return {k: data[k] for k in data.files}
    except OSError as error:
        raise SystemExit(f"model.plots: cannot read {path}: {error}") from error


def staircase(data, path, plt):
    codes = data["codes"]
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    axis.plot(codes, data["staircase_db"], "o-", color="tab:blue", label="model")
    if "transistor_db" in data:
        axis.plot([5], [float(data["transistor_db"])], "s", color="tab:red", markersize=8,
                  label="transistors (code 5)")
    for level in (-LIMIT_DB, LIMIT_DB):
        axis.axhline(level, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xticks(codes)
    axis.set_xticklabels([f"{c}\n({2 ** min(c, 5)})" for c in codes])
    axis.set_xlabel("gain code (gain)")
    axis.set_ylabel("gain error (dB)")
    axis.set_ylim(-0.35, 0.35)
    axis.set_title(f"Gain error by code, {data['corner']}")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def noise(data, path, plt):
    f = data["frequency"]
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    axis.loglog(f, np.sqrt(data["density"]) * 1e9, color="tab:blue", label="choppers held")
    axis.loglog(f, np.sqrt(data["ota_density"]) * 1e9, color="tab:orange", linewidth=0.9,
                label="OTA share")
    axis.axhline(float(np.sqrt(data["chopped"])) * 1e9, color="tab:green", linestyle="--",
                 label="chopped, at baseband")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title(f"Input-referred noise density at gain 32, {data['corner']}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def slots(data, path, plt):
    averages = data["slot_averages"] * 1e6
    rms = float(np.std(averages))
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    axis.hist(averages, bins=60, color="tab:blue", alpha=0.8)
    grid = np.linspace(averages.min(), averages.max(), 200)
    width = (averages.max() - averages.min()) / 60
    axis.plot(grid, len(averages) * width * np.exp(-0.5 * (grid / rms) ** 2) / (rms * np.sqrt(2 * np.pi)),
              color="black", linewidth=0.9)
    axis.set_xlabel("per-slot average, input-referred (uV)")
    axis.set_ylabel("slots")
    axis.set_title(f"Duty-cycled noise, {len(averages)} slots, {data['corner']}: {rms:.2f} uV rms")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.plots")
    parser.add_argument("run", help="the model bench's run folder")
    parser.add_argument("out", help="folder for model_staircase.png, model_noise.png, model_slots.png")
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    data = load(args.run)
    os.makedirs(args.out, exist_ok=True)
    for name, draw in (("staircase", staircase), ("noise", noise), ("slots", slots)):
        path = os.path.join(args.out, f"model_{name}.png")
        draw(data, path, plt)
        print(f"{path}: {os.path.getsize(path) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
