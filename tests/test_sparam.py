# ---------------------------------------------------------------------------
# test_sparam.py  reduction of the sparam bench's Touchstone files
# ---------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sniffhold import sparam

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/rf"
FREQUENCY = np.linspace(0.5e9, 15e9, 1451)


def two_port(s11=0.0, s21=0.1, s12=0.0, s22=0.0, count=len(FREQUENCY)):
    s = np.zeros((count, 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


def write_touchstone(folder, mode, s, frequency=FREQUENCY):
    lines = ["# Hz S RI R 50"]
    for f, matrix in zip(frequency, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        lines.append(f"{f:.6e} " + " ".join(f"{v.real:.9e} {v.imag:.9e}" for v in values))
    (Path(folder) / f"sparam_m{mode}.s2p").write_text("\n".join(lines) + "\n")


def amplifier(gain_db, s11=0.05, s12=1e-4, s22=0.1):
    return two_port(s11=s11, s21=10 ** (gain_db / 20), s12=s12, s22=s22)


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "sniffhold.sparam", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def figures_from(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.strip().splitlines())}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_matched_attenuator():
    # a 20 dB pad with -40 dB return loss: delta = 1e-4 - 1e-2
    pad = two_port(s11=0.01, s21=0.1, s12=0.1, s22=0.01)
    figures = sparam.reduce({mode: (FREQUENCY, pad) for mode in sparam.MODES})
    for mode in sparam.MODES:
        assert figures[f"s21_m{mode}_db"] == pytest.approx(-20.0, abs=1e-9)
    assert figures["span_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["k_min"] == pytest.approx((1 - 2e-4 + 0.0099 ** 2) / 0.02, rel=1e-9)
    assert figures["s11_max_db"] == pytest.approx(-40.0, abs=1e-9)
    assert figures["s22_max_db"] == pytest.approx(-40.0, abs=1e-9)


def test_output_match_reads_s22_not_s11():
    # input return loss 20 dB, output 6 dB
    network = two_port(s11=0.1, s21=3.0, s12=1e-3, s22=0.5)
    figures = sparam.reduce({mode: (FREQUENCY, network) for mode in sparam.MODES})
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["s22_max_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-6)


@pytest.mark.parametrize("worst_mode, edge_hz", [(1, 5.3e9), (4, 5.1e9)])
def test_worst_output_match_over_modes_and_band(worst_mode, edge_hz):
    sweeps = {}
    for mode in sparam.MODES:
        s22 = np.full(len(FREQUENCY), 0.1, complex)
        s22[np.argmin(abs(FREQUENCY - 5.0e9))] = 0.9
        if mode == worst_mode:
            s22[np.argmin(abs(FREQUENCY - edge_hz))] = 0.3
        sweeps[mode] = (FREQUENCY, two_port(s11=0.1, s21=3.0, s12=1e-3, s22=s22))
    figures = sparam.reduce(sweeps)
    assert figures["s22_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-6)


def test_gain_reads_s21_not_s12():
    # forward gain 10 (20 dB) and reverse 0.01 (-40 dB) in one network
    network = two_port(s11=0.1, s21=10.0, s12=0.01, s22=0.2)
    figures = sparam.reduce({mode: (FREQUENCY, network) for mode in sparam.MODES})
    assert figures["s21_m1_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-6)


def test_unstable_network():
    # S11 = S22 = 0.9, S21 = 3, S12 = 0.1: delta = 0.51, K = (1-0.81-0.81+0.2601)/0.6
    network = two_port(s11=0.9, s21=3.0, s12=0.1, s22=0.9)
    figures = sparam.reduce({mode: (FREQUENCY, network) for mode in sparam.MODES})
    assert figures["k_min"] == pytest.approx((1 - 0.81 - 0.81 + 0.51 ** 2) / 0.6, rel=1e-9)
    assert figures["k_min"] < 1


def test_span_and_steps():
    gains = {1: 8.0, 2: 14.0, 3: 17.5, 4: 22.0}
    figures = sparam.reduce({mode: (FREQUENCY, amplifier(gain)) for mode, gain in gains.items()})
    assert figures["s21_m4_db"] == pytest.approx(22.0, abs=1e-6)
    assert figures["span_db"] == pytest.approx(14.0, abs=1e-6)
    assert figures["step_min_db"] == pytest.approx(3.5, abs=1e-6)


@pytest.mark.parametrize("gains, least", [
    ({1: 8.0, 2: 9.0, 3: 14.0, 4: 20.0}, 1.0),
    ({1: 8.0, 2: 14.0, 3: 19.0, 4: 19.5}, 0.5),
])
def test_least_step_in_either_place(gains, least):
    figures = sparam.reduce({mode: (FREQUENCY, amplifier(gain)) for mode, gain in gains.items()})
    assert figures["step_min_db"] == pytest.approx(least, abs=1e-6)


def test_falling_gain_gives_negative_step():
    gains = {1: 8.0, 2: 14.0, 3: 12.0, 4: 22.0}
    figures = sparam.reduce({mode: (FREQUENCY, amplifier(gain)) for mode, gain in gains.items()})
    assert figures["step_min_db"] == pytest.approx(-2.0, abs=1e-6)


# ---------------------------------------------------------------------------
# Worst mode and worst frequency
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("worst_mode", [1, 4])
def test_worst_mode_for_stability_and_match(worst_mode):
    sweeps = {mode: (FREQUENCY, amplifier(10.0 + mode, s11=0.1, s12=1e-3)) for mode in sparam.MODES}
    sweeps[worst_mode] = (FREQUENCY, amplifier(10.0 + worst_mode, s11=0.5, s12=0.05))
    figures = sparam.reduce(sweeps)
    expected_k = sparam.rollett_k(sweeps[worst_mode][1][:1])[0]
    assert figures["k_min"] == pytest.approx(expected_k, rel=1e-9)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-6)


@pytest.mark.parametrize("edge_hz", [5.1e9, 5.3e9])
def test_worst_match_at_band_edge(edge_hz):
    s11 = np.full(len(FREQUENCY), 0.1, complex)
    s11[np.argmin(abs(FREQUENCY - edge_hz))] = 0.4
    network = two_port(s11=s11, s21=3.0, s12=1e-3)
    figures = sparam.reduce({mode: (FREQUENCY, network) for mode in sparam.MODES})
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.4), abs=1e-6)


def test_match_outside_band_is_ignored():
    s11 = np.full(len(FREQUENCY), 0.1, complex)
    s11[np.argmin(abs(FREQUENCY - 5.0e9))] = 0.9
    s11[np.argmin(abs(FREQUENCY - 5.4e9))] = 0.9
    network = two_port(s11=s11, s21=3.0, s12=1e-3)
    figures = sparam.reduce({mode: (FREQUENCY, network) for mode in sparam.MODES})
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-6)


@pytest.mark.parametrize("edge_hz", [0.5e9, 15e9])
def test_least_k_at_sweep_edge(edge_hz):
    s12 = np.full(len(FREQUENCY), 1e-3, complex)
    s12[np.argmin(abs(FREQUENCY - edge_hz))] = 0.2
    network = two_port(s11=0.5, s21=3.0, s12=s12, s22=0.5)
    figures = sparam.reduce({mode: (FREQUENCY, network) for mode in sparam.MODES})
    delta = 0.25 - 0.6
    assert figures["k_min"] == pytest.approx((1 - 0.25 - 0.25 + delta ** 2) / 1.2, rel=1e-9)


# ---------------------------------------------------------------------------
# Files and failures
# ---------------------------------------------------------------------------

def test_command_prints_figures(tmp_path):
    for mode, gain in {1: 8.0, 2: 14.0, 3: 17.5, 4: 22.0}.items():
        write_touchstone(tmp_path, mode, amplifier(gain))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_from(result.stdout)
    assert list(figures) == ["s21_m1_db", "s21_m2_db", "s21_m3_db", "s21_m4_db", "span_db", "step_min_db",
                             *(f"s{port}_m{mode}_db" for mode in (1, 2, 3, 4) for port in (11, 22)),
                             "k_min", "s11_max_db", "s22_max_db"]
    assert figures["s21_m3_db"] == pytest.approx(17.5, abs=1e-3)
    assert figures["span_db"] == pytest.approx(14.0, abs=1e-3)


def test_missing_file_fails(tmp_path):
    for mode in (1, 2, 4):
        write_touchstone(tmp_path, mode, amplifier(10.0))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_garbled_file_fails(tmp_path):
    for mode in (2, 3, 4):
        write_touchstone(tmp_path, mode, amplifier(10.0))
    shutil.copy(CASES / "garbled_m1.s2p", tmp_path / "sparam_m1.s2p")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_short_sweep_fails(tmp_path):
    short = FREQUENCY[FREQUENCY <= 10e9]
    for mode in sparam.MODES:
        write_touchstone(tmp_path, mode, amplifier(10.0, s12=1e-3)[:len(short)], short)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_sweep_without_centre_point_fails(tmp_path):
    coarse = np.arange(0.5e9, 15.01e9, 0.3e9)
    for mode in sparam.MODES:
        write_touchstone(tmp_path, mode, amplifier(10.0)[:len(coarse)], coarse)
    result = run_post(tmp_path)
    assert result.returncode != 0


def test_not_a_number_fails(tmp_path):
    for mode in sparam.MODES:
        network = amplifier(10.0)
        if mode == 3:
            network[700, 1, 0] = np.nan
        write_touchstone(tmp_path, mode, network)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


# ---------------------------------------------------------------------------
# Match of each mode for the datasheet
# ---------------------------------------------------------------------------

def test_match_of_each_mode_is_its_own():
    sweeps = {mode: (FREQUENCY, amplifier(10.0 + mode, s11=0.02 * mode, s22=0.2 / mode)) for mode in sparam.MODES}
    figures = sparam.reduce(sweeps)
    for mode in sparam.MODES:
        assert figures[f"s11_m{mode}_db"] == pytest.approx(20 * np.log10(0.02 * mode), abs=1e-6)
        assert figures[f"s22_m{mode}_db"] == pytest.approx(20 * np.log10(0.2 / mode), abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(figures["s11_m4_db"], abs=1e-9)
    assert figures["s22_max_db"] == pytest.approx(figures["s22_m1_db"], abs=1e-9)
