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


def plot_drawn_sweep(estimate, drawn, path, title, generator):
    """The estimate sweep against the drawn one, in um2; the drawn rows without a decoder are lower
    bounds and are drawn open."""
    bits = max(row.thermometer_bits for row in estimate)
    percent = [100 * row.thermometer_bits / bits for row in estimate]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogy(percent, [row.analog_area for row in estimate], "o-", color="tab:blue",
                  label="analog (INL and DNL bounds)")
    axes.semilogy(percent, [row.decode_area for row in estimate], "s--", color="tab:orange", alpha=0.6,
                  label="logic, estimated")
    axes.semilogy(percent, [row.total_area for row in estimate], "^--", color="tab:green", alpha=0.6,
                  label="total, estimated")
    for rows, marker, colour, label in ((drawn, "s", "tab:orange", "logic and decoder, drawn"),
                                        (drawn, "^", "tab:green", "total, drawn")):
        key = (lambda row: row.decode_area) if marker == "s" else (lambda row: row.total_area)
        axes.semilogy(percent, [key(row) for row in rows], "-", color=colour)
        closed = [row for row in rows if not row.bound]
        axes.semilogy([100 * row.thermometer_bits / bits for row in closed], [key(row) for row in closed], marker,
                      color=colour, label=label)
        open_rows = [row for row in rows if row.bound]
        axes.semilogy([100 * row.thermometer_bits / bits for row in open_rows], [key(row) for row in open_rows],
                      marker, color=colour, markerfacecolor="none")
    axes.set_xlabel("segmentation (%)")
    axes.set_ylabel("area (um2)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": generator})
    plt.close(figure)
