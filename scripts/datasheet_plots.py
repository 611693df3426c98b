# Datasheet plots

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import plot_macro  # noqa: E402
from datasheet_records import GENERATOR, PNG_LIMIT, DatasheetError, macro_record, read_wave, run_folder  # noqa: E402
from datasheet_tables import limit_text  # noqa: E402
from measure.wrdata import MeasureError, read_transient  # noqa: E402

CORNER_COLOURS = {"tt": "tab:blue", "slow_cold": "tab:red", "fast_hot": "tab:green"}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > PNG_LIMIT:
        raise DatasheetError(f"{path} is {size} bytes, over {PNG_LIMIT}")
    print(f"datasheet: wrote {path} ({size // 1000} kB)", flush=True)


def plot_macro_run(run, path):
    """Redraw the macro bench's picture from the sign-off run's macro run at tt."""
    record = macro_record(run.folder)
    try:
        plot_macro.main([str(record.parent), str(path)])
    except SystemExit as error:
        raise DatasheetError(str(error.code)) from None
    size = Path(path).stat().st_size
    if size > PNG_LIMIT:
        raise DatasheetError(f"{path} is {size} bytes, over {PNG_LIMIT}")


def plot_loop(run, corners, path, source):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.2), sharex=True)
    for corner in corners:
        table = read_wave(run_folder(run, "ac", corner) / "loop.txt", 3)
        loop = table[:, 1] + 1j * table[:, 2]
        colour = CORNER_COLOURS.get(corner)
        top.semilogx(table[:, 0], 20 * np.log10(np.abs(loop)), color=colour, label=corner)
        bottom.semilogx(table[:, 0], np.degrees(np.unwrap(np.angle(loop))), color=colour, label=corner)
    top.axhline(0, color="black", linewidth=0.6)
    bottom.axhline(-180, color="black", linewidth=0.6)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"rajamp loop gain of the follower, {source} ({GENERATOR})", fontsize=10)
    save(figure, path)


def plot_wake(run, corners, path, source, wake):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True, height_ratios=[1, 1.2])
    for corner in corners:
        folder = run_folder(run, "wake", corner)
        colour = CORNER_COLOURS.get(corner)
        for code, style in (("16", "-"), ("48", "--")):
            try:
                time, vectors = read_transient(folder / f"wake{code}.txt")
            except MeasureError as error:
                raise DatasheetError(f"{folder / f'wake{code}.txt'}: {error}") from None
            out = vectors[0]
            final = out[time >= time[-1] - 0.02 * (time[-1] - time[0])].mean()
            top.plot(time * 1e6, out, style, color=colour, linewidth=1, label=f"{corner}, code {code}")
            bottom.plot(time * 1e6, 1e3 * (out - final), style, color=colour, linewidth=1)
        bottom.axvline(2 + wake.per_corner[corner], color=colour, linestyle=":", linewidth=1)
    for sign in (1, -1):
        bottom.axhline(sign * 0.5, color="black", linewidth=0.6)
    top.set_ylabel("out (V)")
    top.legend(fontsize=7, ncol=3, loc="upper right")
    bottom.set_ylim(-5, 5)
    bottom.set_xlim(1.5, 5)
    bottom.set_ylabel("out less its final value (mV)")
    bottom.set_xlabel("time (us); pd falls at 2 us, dotted lines mark the wake figure")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"rajamp wake from power-down, 0.4 V to 0.9 V step, {source} ({GENERATOR})", fontsize=10)
    save(figure, path)


def plot_drive(run, corners, path, source, row):
    """Settled error of the inverting gain of -1 into 2 kOhm against the ideal output."""
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in corners:
        table = read_wave(run_folder(run, "drive", corner) / "drivesweep.txt", 4)
        ideal, error = table[:, 1], table[:, 3]
        inside = (ideal > -0.05) & (ideal < 2.05)
        axis.plot(ideal[inside], error[inside], color=CORNER_COLOURS.get(corner), label=corner)
    bound = row.get("max")
    if bound is None:
        raise DatasheetError(f"row {row['name']} has no upper limit to draw")
    for sign in (1, -1):
        axis.axhline(sign * bound, color="gray", linestyle="--", linewidth=1,
                     label=f"{limit_text(row)} at 0.2 V and vdda - 0.2 V" if sign > 0 else None)
    axis.set_ylim(-3 * bound, 3 * bound)
    axis.set_xlim(0, 2.0)
    axis.set_xlabel("ideal output (V), 2 kOhm and 5 pF to 0.9 V")
    axis.set_ylabel("out less the ideal output (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.suptitle(f"rajamp settled error, inverting gain of -1, code 32, {source} ({GENERATOR})", fontsize=10)
    save(figure, path)


def plot_spectrum(run, corners, bench, file_name, scale, ylabel, title, path, logarithmic, row):
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in corners:
        table = read_wave(run_folder(run, bench, corner) / file_name, 2)
        if not np.all(table[:, 0] > 0):
            raise DatasheetError(f"{run_folder(run, bench, corner) / file_name}: frequency not above 0")
        plot = axis.loglog if logarithmic else axis.semilogx
        plot(table[:, 0], scale * table[:, 1], color=CORNER_COLOURS.get(corner), label=corner)
    bound = row.get("max", row.get("min"))
    if bound is not None:
        axis.axhline(bound, color="gray", linestyle="--", linewidth=1, label=f"{limit_text(row)} at 1 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.suptitle(f"{title} ({GENERATOR})", fontsize=10)
    save(figure, path)


def plot_noise_blocks(frequency, blocks, total, corner, path, source, row):
    """Total input noise of one corner and each block's input-referred part."""
    figure, axis = plt.subplots(figsize=(8, 4.6))
    axis.loglog(total[:, 0], 1e9 * total[:, 1], color="black", linewidth=2, label="total")

    # Draw the blocks, largest at 1 kHz first
    at_1k = {block: np.interp(3, np.log10(frequency), values) for block, values in blocks.items()}
    styles = ["-", "--", "-.", ":"]
    for index, block in enumerate(sorted(blocks, key=lambda name: -at_1k[name])):
        values = np.array(blocks[block])
        shown = values > 0
        axis.loglog(np.array(frequency)[shown], values[shown], styles[index // 10 % len(styles)],
                    linewidth=1, label=block)
    bound = row.get("max")
    if bound is not None:
        axis.axhline(bound, color="gray", linestyle="--", linewidth=1, label=f"{limit_text(row)} at 1 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1))
    figure.suptitle(f"rajamp input noise by block at {corner}, {source} ({GENERATOR})", fontsize=10)
    save(figure, path)
