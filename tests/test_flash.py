# ---------------------------------------------------------------------------
# test_flash.py  swapped-taps fault and the flash order figure
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess

import pytest

from helpers import ROOT

PATCH = ROOT / "tests" / "faults" / "swapped_taps.patch"


def comparator_taps(text):
    return dict(re.findall(r"(?m)^(xcmp\d)\s+vdet\s+vrep\s+(tap\d)\s", text))


def test_patch_says_it_is_a_test_bug():
    first = PATCH.read_text().splitlines()[0].lower()
    assert "deliberate test bug" in first


def test_patch_swaps_taps_of_comparators_1_and_2(tmp_path):
    if not shutil.which("patch"):
        pytest.fail("patch is not installed")
    (tmp_path / "spice").mkdir()
    shutil.copy(ROOT / "spice" / "sniffhold_analog.spice", tmp_path / "spice")
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    before = comparator_taps((ROOT / "spice" / "sniffhold_analog.spice").read_text())
    after = comparator_taps((tmp_path / "spice" / "sniffhold_analog.spice").read_text())
    assert before == {"xcmp1": "tap1", "xcmp2": "tap2", "xcmp3": "tap3"}
    assert after == {"xcmp1": "tap2", "xcmp2": "tap1", "xcmp3": "tap3"}


def test_order_errors_formula_counts_both_swaps():
    deck = (ROOT / "benches" / "flash.sp").read_text()
    formula = re.search(r"(?m)^let order_errors = (.*)$", deck)[1]
    python = formula.replace(" le ", " <= ")
    def errors(first, second, third):
        return eval(python, {}, {"trip1_s": first, "trip2_s": second, "trip3_s": third})
    assert errors(1e-7, 2e-7, 3e-7) == 0
    assert errors(2e-7, 1e-7, 3e-7) == 1
    assert errors(1e-7, 3e-7, 2e-7) == 1
    assert errors(3e-7, 2e-7, 1e-7) == 2
    assert errors(1e-7, 1e-7, 3e-7) == 1
