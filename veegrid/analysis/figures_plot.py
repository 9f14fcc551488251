"""Plots of the study results."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def plot_sweep(rows, path, title):
    bits = max(row.thermometer_bits for row in rows)
    x = [100 * row.thermometer_bits / bits for row in rows]
    scale = min(row.total_area for row in rows)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogy(x, [row.analog_area / scale for row in rows], "o-", label="analog (INL and DNL bounds)")
    axes.semilogy(x, [row.decode_area / scale for row in rows], "s-", label="decoder")
    axes.semilogy(x, [row.total_area / scale for row in rows], "^-", label="total")
    axes.set_xlabel("segmentation (%)")
    axes.set_ylabel("area / least total")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "veegrid.analysis.study report (make sizing)"})
    plt.close(figure)
