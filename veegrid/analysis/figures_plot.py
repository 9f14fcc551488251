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
    _save(figure, axes, path, title, "area / least total", "veegrid.analysis.study report (make sizing)")


def _save(figure, axes, path, title, label, generator):
    axes.set_xlabel("segmentation (%)")
    axes.set_ylabel(label)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": generator})
    plt.close(figure)


def plot_drawn_sweep(estimate, drawn, path, title, generator):
    """The estimate sweep against the drawn one, in um2; drawn rows without a decoder are lower
    bounds, marked open."""
    bits = max(row.thermometer_bits for row in estimate)

    def percent(rows):
        return [100 * row.thermometer_bits / bits for row in rows]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogy(percent(estimate), [row.analog_area for row in estimate], "o-", color="tab:blue",
                  label="analog (INL and DNL bounds)")
    axes.semilogy(percent(estimate), [row.decode_area for row in estimate], "s--", color="tab:orange", alpha=0.5,
                  label="logic, estimated")
    axes.semilogy(percent(estimate), [row.total_area for row in estimate], "^--", color="tab:green", alpha=0.5,
                  label="total, estimated")

    closed = [row for row in drawn if not row.bound]
    bounds = [row for row in drawn if row.bound]
    for area, marker, colour, label in ((lambda row: row.decode_area, "s", "tab:orange", "logic row and decoder"),
                                        (lambda row: row.total_area, "^", "tab:green", "total")):
        axes.semilogy(percent(drawn), [area(row) for row in drawn], "-", color=colour)
        axes.semilogy(percent(closed), [area(row) for row in closed], marker, color=colour, label=label)
        axes.semilogy(percent(bounds), [area(row) for row in bounds], marker, color=colour, markerfacecolor="none")
    axes.plot([], [], "o", color="grey", markerfacecolor="none", label="no decoder built, a lower bound")
    _save(figure, axes, path, title, "area (um2)", generator)
