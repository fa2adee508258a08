"""Two-UI eye diagram of the compared bits."""

import numpy as np

from .ber import sampling_instants


def fold(time, values, result, ui):
    """Two-UI traces, one per compared bit, each with its sampling instant at 1 UI."""
    traces = []
    for bit in range(result.first, result.last + 1):
        left = sampling_instants(bit, result.lag, result.centre, ui, result.t0) - ui
        right = left + 2 * ui
        if left < time[0] or right > time[-1]:
            continue
        inside = (time > left) & (time < right)
        trace_time = np.concatenate(([left], time[inside], [right]))
        trace_values = np.interp(trace_time, time, values)
        traces.append(np.column_stack(((trace_time - left) / ui, trace_values)))
    return traces


def eye_plot(time, dout, result, ui, vdd, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import LineCollection

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.add_collection(LineCollection(fold(time, dout, result, ui), linewidths=0.5,
                                       colors="tab:blue", alpha=0.3))
    axes.axhline(vdd / 2, color="grey", linewidth=0.8, linestyle="--")
    axes.axvline(1.0, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, 2)
    axes.set_ylim(-0.1 * vdd, 1.1 * vdd)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("v(dout) (V)")
    axes.set_title(f"errors {result.errors}, eye {result.eye_ui:.3f} UI, "
                   f"latency {result.latency_ns:.2f} ns")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
