"""Datasheet plots from the waveform run and the margin bench's samples."""

import argparse
import sys

from vicrep import margin

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

WIDTH_IN, HEIGHT_IN, DPI = 7.0, 4.2, 100


class PlotError(ValueError):
    pass


def read_table(path):
    """Columns of a whitespace table with a header line, as {name: [floats]}."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    if len(lines) < 3:
        raise PlotError(f"{path}: no data under the header")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise PlotError(f"{path}: a row has not {len(names)} columns")
    try:
        columns = list(zip(*[[float(word) for word in row] for row in rows]))
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    return {name.lower(): list(column) for name, column in zip(names, columns)}


def crossing(times, values, level, rising, after=0.0):
    """First time after `after` at which values cross level in the given direction."""
    for index in range(1, len(times)):
        if times[index - 1] < after:
            continue
        before, now = values[index - 1], values[index]
        if (before < level <= now) if rising else (before > level >= now):
            share = (level - before) / (now - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise PlotError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def window(waves, start, stop):
    """Time in ns from start, and each wave, inside [start, stop] seconds."""
    keep = [index for index, time in enumerate(waves["time"]) if start <= time <= stop]
    if len(keep) < 2:
        raise PlotError("the window holds fewer than two points")
    clipped = {name: [wave[index] for index in keep] for name, wave in waves.items()}
    clipped["ns"] = [1e9 * (time - start) for time in clipped["time"]]
    return clipped


def figure():
    fig, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes.set_xlabel("time, ns")
    axes.set_ylabel("V")
    axes.grid(True, linewidth=0.3)
    return fig, axes


def plot_read(waves, vdd, path):
    # the last CLK rise launches the read shown
    rises, after = [], 0.0
    while True:
        try:
            after = crossing(waves["time"], waves["v(clk)"], vdd / 2, True, after)
        except PlotError:
            break
        rises.append(after)
    if not rises:
        raise PlotError("CLK never rises")
    start = rises[-1] - 0.3e-9
    shown = window(waves, start, start + 3.0e-9)
    fig, axes = figure()
    for name, label in (("v(clk)", "CLK"), ("v(xdut.wl1)", "WL1"), ("v(xdut.wlsum)", "WLSUM"),
                        ("v(xdut.xrcore.dbl)", "dummy bitline"), ("v(xdut.sae)", "SAE"),
                        ("v(xdut.xarray.x0.bl)", "BL"), ("v(xdut.xarray.x0.blb)", "BLB"), ("v(q0)", "Q0")):
        axes.plot(shown["ns"], shown[name], label=label, linewidth=1)
    axes.set_title("Read of word 1 at tt, 1.8 V, 27 C (column 0)")
    axes.legend(fontsize=7, ncol=4, loc="lower right")
    fig.tight_layout()
    fig.savefig(path)


def plot_wake(waves, vdd, path):
    falls = crossing(waves["time"], waves["v(pd)"], vdd / 2, False, 5e-9)
    start = falls - 1e-9
    shown = window(waves, start, start + 10e-9)
    fig, axes = figure()
    for name, label in (("v(pd)", "PD"), ("v(xdut.sleep)", "SLEEP"), ("v(xdut.vvdd)", "VVDD"),
                        ("v(xdut.pgood)", "PGOOD"), ("v(xdut.iso)", "ISO"), ("v(rdy)", "RDY")):
        axes.plot(shown["ns"], shown[name], label=label, linewidth=1)
    axes.axhline(0.95 * vdd, color="grey", linewidth=0.5, linestyle="--")
    axes.set_title("Wake-up from a collapsed rail at tt, 1.8 V, 27 C")
    axes.legend(fontsize=7, ncol=3, loc="center right")
    fig.tight_layout()
    fig.savefig(path)


def plot_paths(samples, path):
    fig, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    low = min(samples["path_a_ps"] + samples["path_b_ps"])
    high = max(samples["path_a_ps"] + samples["path_b_ps"])
    bins = [low + (high - low) * step / 24 for step in range(25)]
    axes.hist(samples["path_a_ps"], bins=bins, alpha=0.6, label="path A, CLK to 10% split")
    axes.hist(samples["path_b_ps"], bins=bins, alpha=0.6, label="path B, CLK to SAE")
    axes.set_xlabel("delay, ps")
    axes.set_ylabel("samples")
    axes.set_title(f"Paths A and B at ss, 1.62 V, -20 C, {len(samples['path_a_ps'])} mismatch samples")
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", help="wrdata table of the waveform run")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--read", help="read waveform PNG")
    parser.add_argument("--wake", help="wake-up waveform PNG")
    parser.add_argument("--samples", help="per-sample path A and B table of the margin bench")
    parser.add_argument("--paths", help="path histogram PNG")
    args = parser.parse_args(argv)
    try:
        if args.read or args.wake:
            if not args.waves:
                raise PlotError("--read and --wake need --waves")
            waves = read_table(args.waves)
            if args.read:
                plot_read(waves, args.vdd, args.read)
            if args.wake:
                plot_wake(waves, args.vdd, args.wake)
        if args.paths:
            if not args.samples:
                raise PlotError("--paths needs --samples")
            with open(args.samples) as stream:
                path_a, path_b = margin.read_table(stream.read(), args.samples)
            plot_paths({"path_a_ps": path_a, "path_b_ps": path_b}, args.paths)
    except (PlotError, margin.MarginError, OSError, KeyError) as error:
        print(f"vicrep.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
