#!/usr/bin/env python3
import glob
import math
import os
import re
import sys

CORNERS = ("tt", "slow", "fast")
SINES = ((30, 0.5), (30, 2), (100, 2), (30, 10), (300, 2), (300, 10))  # mV, MHz


class JitterError(Exception):
    pass


def noise_of(path):
    """noise_uv of one nse run log."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise JitterError(f"{path}: {error.strerror}") from None
    found = re.findall(r"^noise_uv\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise JitterError(f"{path}: {len(found)} noise_uv lines, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise JitterError(f"{path}: noise_uv is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise JitterError(f"{path}: noise_uv {value} is not a positive noise")
    return value


def worst_noise(folder):
    """{corner: largest noise_uv over its runs} of an nse output folder (CORNER or CORNER_vref_X runs)."""
    worst = {}
    for path in sorted(glob.glob(os.path.join(folder, "*", "run.log"))):
        corner = os.path.basename(os.path.dirname(path)).split("_")[0]
        worst[corner] = max(worst.get(corner, 0.0), noise_of(path))
    missing = [corner for corner in CORNERS if corner not in worst]
    if missing:
        raise JitterError(f"{folder}: no nse run at {', '.join(missing)}")
    return worst


def slope(amplitude_mv, frequency_mhz):
    """Slope of a sine at its crossing, mV/ns."""
    return 2 * math.pi * frequency_mhz * 1e-3 * amplitude_mv


def jitter_ns(noise_uv, slope_mv_ns):
    return noise_uv * 1e-3 / slope_mv_ns


def table(noise):
    width = (11, 11, 13) + (12,) * len(CORNERS)
    heads = ("Amplitude", "Frequency", "Slope") + tuple(f"{corner} (ns)" for corner in CORNERS)
    rule = " ".join("=" * size for size in width)
    lines = [rule, " ".join(head.ljust(size) for head, size in zip(heads, width)).rstrip(), rule]
    for amplitude, frequency in SINES:
        rate = slope(amplitude, frequency)
        words = (f"{amplitude} mV", f"{frequency:g} MHz", f"{rate:.3g} mV/ns") + tuple(
            f"{jitter_ns(noise[corner], rate):.3g}" for corner in CORNERS)
        lines.append(" ".join(word.ljust(size) for word, size in zip(words, width)).rstrip())
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 1:
        raise JitterError("usage: jitter_table.py NSE_FOLDER")
    noise = worst_noise(arguments[0])
    for corner in CORNERS:
        print(f"noise_{corner}_uv = {noise[corner]:.6g}")
    print(table(noise), end="")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except JitterError as error:
        print(f"jitter_table.py: {error}", file=sys.stderr)
        sys.exit(1)
