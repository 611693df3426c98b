# Loop gain figures

import argparse
import re
import sys

import numpy as np

from measure.wrdata import MeasureError, check_axis, read_table

PHASE_LIMIT_DEG = 5.0


def loop_figures(frequency, loop_gain, margin=False):
    """Return gain_db, ugb_mhz and pm_deg of a return ratio L(j 2 pi f).

    frequency is in Hz and rising, loop_gain the complex L at each point.
    With margin, gain_margin_db is added, and a loop whose phase never
    crosses -180 deg above the unity-gain frequency fails.
    """
    frequency = check_axis(frequency, "frequency")
    loop_gain = np.asarray(loop_gain, complex)
    if loop_gain.shape != frequency.shape:
        raise MeasureError(f"{loop_gain.size} loop gain points for {frequency.size} frequencies")
    if frequency[0] <= 0:
        raise MeasureError(f"frequency starts at {frequency[0]:g} Hz, not above 0")
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # Check the low-frequency end
    if abs(phase[0]) > PHASE_LIMIT_DEG:
        raise MeasureError(
            f"phase is {phase[0]:.1f} deg at {frequency[0]:g} Hz, not within "
            f"{PHASE_LIMIT_DEG:g} deg of 0 (sweep starts too high or loop gain has the wrong sign)")
    gain_db = 20 * np.log10(magnitude[0])

    # Find the single unity crossing
    above = magnitude > 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if not above[0]:
        raise MeasureError(f"|L| is {magnitude[0]:.3g} at the lowest frequency, not above 1")
    if len(crossings) == 0:
        raise MeasureError(f"|L| never falls through 1 (still {magnitude[-1]:.3g} "
                           f"at {frequency[-1]:g} Hz)")
    if len(crossings) > 1:
        places = ", ".join(f"{frequency[index]:.4g}" for index in crossings)
        raise MeasureError(f"|L| crosses 1 {len(crossings)} times (near {places} Hz)")

    # Interpolate in log frequency and log magnitude
    index = crossings[0]
    log_frequency = np.log10(frequency[index:index + 2])
    log_magnitude = np.log10(magnitude[index:index + 2])
    weight = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    ugb = 10 ** (log_frequency[0] + weight * (log_frequency[1] - log_frequency[0]))
    phase_at_ugb = phase[index] + weight * (phase[index + 1] - phase[index])

    figures = {"gain_db": gain_db, "ugb_mhz": ugb / 1e6, "pm_deg": 180 + phase_at_ugb}
    if margin:
        figures["gain_margin_db"] = gain_margin(frequency, magnitude, phase, ugb, phase_at_ugb < -180)
    return figures


def gain_margin(frequency, magnitude, phase, ugb, unstable=False):
    """Smallest -20 log10 |L| where the unwrapped phase crosses -180 deg (mod 360) above ugb.

    A loop whose phase is already past -180 deg at ugb also counts the last
    crossing below ugb, where |L| is above 1, so its margin is negative.
    """
    turns = (phase + 180) / 360
    log_frequency = np.log10(frequency)
    log_magnitude = np.log10(magnitude)
    margins = []
    below = []
    for index in range(len(frequency) - 1):
        low, high = sorted(turns[index:index + 2])
        for level in range(int(np.floor(low)) + 1, int(np.floor(high)) + 1):
            # Interpolate in log frequency and log magnitude against the phase
            weight = (level - turns[index]) / (turns[index + 1] - turns[index])
            crossing = log_frequency[index] + weight * (log_frequency[index + 1] - log_frequency[index])
            gain = log_magnitude[index] + weight * (log_magnitude[index + 1] - log_magnitude[index])
            if 10 ** crossing > ugb:
                margins.append(-20 * gain)
            else:
                below.append(-20 * gain)
    if unstable and below:
        margins.append(below[-1])

    # Fail without a crossing
    if not margins:
        above = phase[frequency > ugb]
        span = f"{above.max():.1f} to {above.min():.1f} deg" if len(above) else "no point"
        raise MeasureError(
            f"phase never crosses -180 deg (mod 360) above the unity-gain frequency of "
            f"{ugb / 1e6:.4g} MHz ({span} up to {frequency[-1]:g} Hz), so there is no gain margin")
    return min(margins)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.loop",
        description="Print gain_db, ugb_mhz, pm_deg and gain_margin_db of a loop gain L taken as "
                    "the return ratio, so positive and real at low frequency. gain_db is 20 log10 "
                    "|L| at the lowest frequency of the file, where the phase must be within 5 deg "
                    "of 0. ugb_mhz is the single frequency where |L| falls through 1, interpolated "
                    "in log frequency and log magnitude, and pm_deg is 180 + arg L there, with the "
                    "phase unwrapped from the low-frequency end. gain_margin_db is the smallest "
                    "-20 log10 |L| at the crossings of -180 deg (mod 360) above ugb_mhz, and at the "
                    "last one below it when pm_deg is negative. A loop whose phase never crosses "
                    "there fails.")
    parser.add_argument("file", help="wrdata file of one complex vector: frequency, real, imaginary")
    parser.add_argument("--prefix", default="", help="put before each figure name, e.g. drive_")
    args = parser.parse_args(argv)
    if args.prefix and not re.fullmatch(r"[A-Za-z_]\w*", args.prefix):
        parser.error(f"prefix {args.prefix!r} is not a plain identifier")

    try:
        table = read_table(args.file, columns=3)
        figures = loop_figures(table[:, 0], table[:, 1] + 1j * table[:, 2], margin=True)
    except MeasureError as error:
        sys.exit(f"measure.loop: {args.file}: {error}")

    for name, value in figures.items():
        print(f"{args.prefix}{name} = {value:.6g}")


if __name__ == "__main__":
    main()
