# ---------------------------------------------------------------------------
# sparam.py  gain, stability and match figures from Touchstone files
# ---------------------------------------------------------------------------
"""Reduce the sparam bench's four Touchstone files to the figures it prints.

Run from the repository root as `python3 -m sniffhold.sparam [folder]`; the
folder defaults to $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

CENTRE_HZ = 5.2e9
BAND_HZ = (5.1e9, 5.3e9)
STABILITY_HZ = (0.5e9, 15e9)
MODES = (1, 2, 3, 4)
GRID_TOLERANCE_HZ = 1e6


class ReductionError(Exception):
    """The files can't give the figures."""


def read_mode(folder, mode):
    """Frequencies (Hz) and the 2x2 S-matrices of one mode's Touchstone file."""
    import skrf

    path = Path(folder) / f"sparam_m{mode}.s2p"
    if not path.is_file():
        raise ReductionError(f"{path} is missing")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ReductionError(f"{path} can't be read: {error}") from None
    if network.s.shape[1:] != (2, 2) or len(network.f) < 2:
        raise ReductionError(f"{path} holds no two-port sweep")
    if not np.allclose(network.z0, 50):
        raise ReductionError(f"{path} is not referred to 50 ohm")
    return network.f, network.s


def rollett_k(s):
    """Rollett stability factor for each 2x2 matrix of s."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def _at(frequency, target):
    index = int(np.argmin(abs(frequency - target)))
    if abs(frequency[index] - target) > GRID_TOLERANCE_HZ:
        raise ReductionError(f"the sweep has no point at {target / 1e9:g} GHz")
    return index


def _window(frequency, low, high):
    inside = (frequency >= low - GRID_TOLERANCE_HZ) & (frequency <= high + GRID_TOLERANCE_HZ)
    if frequency.min() > low + GRID_TOLERANCE_HZ or frequency.max() < high - GRID_TOLERANCE_HZ or inside.sum() < 2:
        raise ReductionError(f"the sweep does not cover {low / 1e9:g} to {high / 1e9:g} GHz")
    return inside


def reduce(sweeps):
    """Figures from {mode: (frequency, s)} for modes 1 to 4."""
    figures = {}
    for mode in MODES:
        if mode not in sweeps:
            raise ReductionError(f"mode {mode} is missing")
        frequency, s = sweeps[mode]
        if not np.all(np.isfinite(s)):
            raise ReductionError(f"mode {mode} holds values that are not numbers")
        figures[f"s21_m{mode}_db"] = 20 * np.log10(abs(s[_at(frequency, CENTRE_HZ), 1, 0]))

    gains = [figures[f"s21_m{mode}_db"] for mode in MODES]
    figures["span_db"] = gains[-1] - gains[0]
    figures["step_min_db"] = min(high - low for low, high in zip(gains, gains[1:]))

    k_least, s11_worst, s22_worst = np.inf, -np.inf, -np.inf
    for mode in MODES:
        frequency, s = sweeps[mode]
        wide = _window(frequency, *STABILITY_HZ)
        k_least = min(k_least, rollett_k(s[wide]).min())
        band = _window(frequency, *BAND_HZ)
        figures[f"s11_m{mode}_db"] = (20 * np.log10(abs(s[band, 0, 0]))).max()
        figures[f"s22_m{mode}_db"] = (20 * np.log10(abs(s[band, 1, 1]))).max()
        s11_worst = max(s11_worst, figures[f"s11_m{mode}_db"])
        s22_worst = max(s22_worst, figures[f"s22_m{mode}_db"])
    figures["k_min"] = k_least
    figures["s11_max_db"] = s11_worst
    figures["s22_max_db"] = s22_worst
    return figures


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sparam: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = reduce({mode: read_mode(folder, mode) for mode in MODES})
    except ReductionError as error:
        print(f"sparam: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
