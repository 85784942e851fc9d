# ---------------------------------------------------------------------------
# plot.py  output waveforms of a measurement slot
# ---------------------------------------------------------------------------
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import measure as m


def plot_outputs(table, path, title="Measurement slot at tt"):
    time = m.column(table, "time") * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=90)
    top.plot(time, m.column(table, "voutp"), label="outp", linewidth=0.8)
    top.plot(time, m.column(table, "voutn"), label="outn", linewidth=0.8)
    top.set_ylabel("output (V)")
    top.legend(loc="lower right")
    top.set_title(title)
    top.grid(True, alpha=0.3)
    bottom.plot(time, m.column(table, "vod") * 1e3, linewidth=0.8, color="black")
    bottom.set_ylabel("outp - outn (mV)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
