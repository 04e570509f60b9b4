import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot, ticker  # noqa: E402

from ..report import si  # noqa: E402
from . import DatasheetError, number  # noqa: E402
from .inputs import worst_of  # noqa: E402
from .runs import capacitance_noise, crossing, running_noise, typical_noise  # noqa: E402

PLOT_SIZE = (6, 4)
PLOT_DPI = 100
PLOT_BYTES = 100_000


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    pyplot.close(figure)
    size = Path(path).stat().st_size
    if size > PLOT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {PLOT_BYTES}")
    return Path(path)


def plot_potential(dc, path):
    figure, panels = pyplot.subplots(len(dc), 1, sharex=True, figsize=PLOT_SIZE, dpi=PLOT_DPI)
    for (corner, run), axes, colour in zip(dc.items(), panels, pyplot.rcParams["axes.prop_cycle"].by_key()["color"]):
        axes.plot([i * 1e6 for i in run["current"]], [v * 1e3 for v in run["potential"]], "o-", color=colour,
                  label=corner)
        axes.ticklabel_format(axis="y", useOffset=False)
        axes.legend(loc="upper right", fontsize="small")
        axes.grid(True, alpha=0.3)
    panels[len(panels) // 2].set_ylabel("V(RE) - V(WE) (mV)")
    panels[-1].set_xlabel("sensor current (uA)")
    return _save(figure, path)


def plot_gain_error(dc, bound, path):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    for corner, run in dc.items():
        axes.plot([i * 1e6 for i in run["current"]], [100 * e for e in run["gain_error"]], "o-", label=corner)
    for sign in (1, -1):
        axes.axhline(sign * bound, color="black", linestyle="--", linewidth=1,
                     label="gain_error bound" if sign > 0 else None)
    axes.set_xlabel("sensor current (uA)")
    axes.set_ylabel("100 (I(iout) / I(sensor) - 1) (%)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    return _save(figure, path)


def _plain_log_labels(axis):
    """Log-axis labels as plain numbers, the minor ones at 2 and 5 of each decade."""
    def label(value, _):
        leading = round(value / 10 ** math.floor(math.log10(value) + 1e-9)) if value > 0 else 0
        return f"{value:g}" if leading in (1, 2, 5) else ""
    axis.set_major_formatter(ticker.FuncFormatter(label))
    axis.set_minor_formatter(ticker.FuncFormatter(label))


def plot_noise(noise, bound, path):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    frequency, density = noise["frequency"], [d * 1e12 for d in noise["density"]]
    lines = axes.loglog(frequency, density, color="tab:blue", label="density (left)")
    axes.set_ylim(0.8 * min(density), 5 * max(density))
    _plain_log_labels(axes.yaxis)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (pA/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    integral = axes.twinx()
    lines += integral.plot(frequency, [n * 1e9 for n in running_noise(frequency, noise["density"])],
                           color="tab:red", label="running integral (right)")
    lines.append(integral.axhline(bound, color="tab:red", linestyle="--", linewidth=1,
                                  label="input_noise bound (right)"))
    integral.set_ylabel("input-referred noise (nA rms)")
    integral.set_ylim(0, 1.5 * bound)
    axes.legend(handles=lines, loc="upper right", fontsize="small")
    return _save(figure, path)


def plot_loop(loop, minimum, path):
    figure, (magnitude, phase) = pyplot.subplots(2, 1, sharex=True, figsize=PLOT_SIZE, dpi=PLOT_DPI)
    for current, frequency, gain, angle in zip(loop["currents"], loop["frequency"], loop["gain"], loop["phase"]):
        where, margin = crossing(frequency, gain, angle)
        label = f"{current * 1e6:g} uA, {margin:.1f} deg at {si(where, 'Hz')}"
        line = magnitude.semilogx(frequency, [20 * math.log10(g) for g in gain], label=label)[0]
        phase.semilogx(frequency, angle, color=line.get_color())
        phase.plot([where], [margin - 180], "o", color=line.get_color())
    magnitude.axhline(0, color="black", linewidth=1)
    phase.yaxis.set_major_locator(ticker.MultipleLocator(90))
    phase.axhline(minimum - 180, color="black", linestyle="--", linewidth=1,
                  label=f"phase_margin bound, {minimum:g} deg margin")
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize="small", loc="lower left")
    phase.legend(fontsize="small", loc="lower left")
    return _save(figure, path)


def plot_noise_capacitance(noises, bound, path):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    integral = axes.twinx()
    lines = []
    for noise in noises:
        total = running_noise(noise["frequency"], noise["density"])
        label = f"C_WE {si(number(noise['cdl_we']), 'F')}, {total[-1] * 1e9:.3g} nA rms"
        line = axes.loglog(noise["frequency"], [d * 1e12 for d in noise["density"]], label=label)[0]
        lines.append(line)
        integral.plot(noise["frequency"], [n * 1e9 for n in total], color=line.get_color(), linestyle=":")
    lines.append(integral.axhline(bound, color="black", linestyle="--", linewidth=1,
                                  label="input_noise bound (right)"))
    _plain_log_labels(axes.yaxis)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (pA/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    integral.set_ylabel("running integral, dotted (nA rms)")
    integral.set_ylim(0, 1.1 * max(1.4 * bound, *(running_noise(n["frequency"], n["density"])[-1] * 1e9
                                                   for n in noises)))
    axes.legend(handles=lines, loc="upper right", fontsize="small")
    return _save(figure, path)


def plot_startup(startup, window, path):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    for corner, run in startup.items():
        line = axes.plot([t * 1e3 for t in run["time"]], [v * 1e3 for v in run["vre"]], label=corner)[0]
        axes.axhline(run["vre_op"] * 1e3, color=line.get_color(), linestyle=":", linewidth=1)
    axes.set_xlim(0, window * 1e3)
    axes.set_xlabel("time from the start of the supply ramp (ms)")
    axes.set_ylabel("V(RE) (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small", loc="lower right")
    return _save(figure, path)


def plot_mismatch(samples, bounds, limits, path):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    axes.hist(samples, bins=12, color="tab:blue", edgecolor="white", label=f"{len(samples)} samples")
    for index, value in enumerate(bounds):
        axes.axvline(value, color="tab:red", linestyle="--", linewidth=1,
                     label="mean minus and plus 3 sigma" if index == 0 else None)
    for index, value in enumerate(limits):
        axes.axvline(value, color="black", linewidth=1, label="gain_mismatch bounds" if index == 0 else None)
    axes.set_xlabel("100 (I(iout) / I(sensor) - 1) (%)")
    axes.set_ylabel("samples")
    axes.legend(fontsize="small")
    return _save(figure, path)


def plot_tempco(tempco, path):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    for process, sweep in tempco.items():
        axes.plot(sweep["temperature_c"], sweep["potential_mv"], "o-",
                  label=f"{process}, {sweep['tc_uv_per_c']:.4g} uV/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("V(RE) - V(WE) (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    return _save(figure, path)


def plot_margin(sweep, minimum, path):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    axes.plot(sweep["r_re_kohm"], sweep["pm_deg"], "o-",
              label=f"{sweep['corner']}, C_WE of {si(number(sweep['cdl_we']), 'F')}")
    axes.axhline(minimum, color="black", linestyle="--", linewidth=1, label=f"phase_margin bound, {minimum:g} deg")
    axes.axvline(sweep["largest_r_re_kohm"], color="tab:red", linestyle=":", linewidth=1,
                 label=f"largest R_RE, {sweep['largest_r_re_kohm']:.4g} kOhm")
    if min(sweep["r_re_kohm"]) > 0 and max(sweep["r_re_kohm"]) > 20 * min(sweep["r_re_kohm"]):
        axes.set_xscale("log")
        _plain_log_labels(axes.xaxis)
    axes.set_xlabel("R_RE (kOhm)")
    axes.set_ylabel("phase margin (deg)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small")
    return _save(figure, path)


def nice(value):
    """The least of 1, 2 and 5 times a power of ten that is at least the value."""
    power = 10 ** math.floor(math.log10(value))
    return next(step * power for step in (1, 2, 5, 10) if step * power >= value)


def draw(inputs, runs, folder):
    """Every plot of the page, written into the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rows, corners = inputs["rows"], inputs["corners"]
    dc = {corner.name: runs["dc", corner.name] for corner in corners}
    startup = {corner.name: runs["startup", corner.name] for corner in corners}
    settle_ms = worst_of(inputs["values"], {"startup": rows["startup"]})["startup"][0]
    mismatch, measured = inputs["mismatch"], inputs["sweeps"]
    return [plot_potential(dc, folder / "potential.png"),
            plot_gain_error(dc, rows["gain_error"]["max"], folder / "gain_error.png"),
            plot_noise(typical_noise(inputs, runs), rows["input_noise"]["max"], folder / "noise.png"),
            plot_noise_capacitance(capacitance_noise(inputs, runs), rows["input_noise"]["max"],
                                   folder / "noise_capacitance.png"),
            plot_loop(runs["loop", "tt"], rows["phase_margin"]["min"], folder / "loop.png"),
            plot_startup(startup, nice(3 * settle_ms * 1e-3), folder / "startup.png"),
            plot_mismatch(mismatch["samples"], mismatch["bounds"], mismatch["limits"], folder / "mismatch.png"),
            plot_tempco(measured["tempco"], folder / "tempco.png"),
            plot_margin(measured["margin_rre"], rows["phase_margin"]["min"], folder / "margin_rre.png")]
