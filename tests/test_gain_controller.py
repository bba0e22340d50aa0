# ---------------------------------------------------------------------------
# test_gain_controller.py  controller in Icarus and through d_cosim
# ---------------------------------------------------------------------------
"""Directed tests of the gain controller, RTL and gate netlist."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
TESTBENCH = CASES / "gain_controller_tb.sv"
RTL = ROOT / "rtl" / "gain_controller.sv"
COSIM = ROOT / "spice" / "gain_controller_cosim.spice"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"
KIT_MODELS = [STDCELL / "verilog" / "sg13g2_stdcell.v", STDCELL / "verilog" / "sg13g2_udp.v"]
KIT_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

CHECKS = [
    "reset",
    "blanking",
    "attack",
    "short_gap",
    "climb",
    "pd_hold",
    "alternating",
    "non_thermometer",
    "reset_in_pd",
    "no_unknown",
]

PORTS = "clk rst_n pd flash0 flash1 flash2 leg_en0 leg_en1 leg_en2 mode0 mode1 vdd vss"


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def require_tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def require_file(path):
    if not Path(path).is_file():
        pytest.fail(f"missing file {path}")
    return Path(path)


def run(command, cwd, timeout, env=None):
    result = subprocess.run(
        [str(part) for part in command],
        cwd=cwd,
        env=env,
        capture_output=True,
        text=True,
        timeout=timeout,
    )
    if result.returncode != 0:
        pytest.fail(
            f"{' '.join(map(str, command))} returned {result.returncode}\n"
            f"{result.stdout[-3000:]}\n{result.stderr[-3000:]}"
        )
    return result


def subckt_header(text, name):
    """Ports of a .subckt, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    pytest.fail(f".subckt {name} not found")


def parse_checks(text):
    """Map each CHECK line of the testbench to PASS or its failure text."""
    if not re.search(r"^DONE failures=\d+", text, re.MULTILINE):
        pytest.fail(f"testbench did not finish\n{text[-3000:]}")
    results = {}
    for match in re.finditer(r"^CHECK (\w+) (PASS|FAIL.*)$", text, re.MULTILINE):
        results[match.group(1)] = match.group(2)
    return results


def simulate(design_sources, workdir):
    require_tool("iverilog")
    require_tool("vvp")
    sources = [require_file(TESTBENCH)] + [require_file(path) for path in design_sources]
    sources += [require_file(path) for path in KIT_MODELS]
    image = workdir / "testbench.vvp"
    run(["iverilog", "-g2012", "-s", "gain_controller_tb", "-o", image, *sources],
        cwd=workdir, timeout=120)
    result = run(["vvp", "-n", image], cwd=workdir, timeout=300)
    return parse_checks(result.stdout)


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """Build the synthesised views from source into a scratch folder."""
    for tool in ("make", "yosys", "iverilog", "python3"):
        require_tool(tool)
    require_file(ROOT / "synth" / "rtl.mk")
    build = tmp_path_factory.mktemp("rtl")
    run(["make", "-f", "synth/rtl.mk", "rtl", f"RTL_BUILD={build}"], cwd=ROOT, timeout=600)
    for name in ("gain_controller.spice", "gain_controller_gates.v", "gain_controller_gates.vvp"):
        require_file(build / name)
    return build


@pytest.fixture(scope="module")
def rtl_results(tmp_path_factory):
    return simulate([RTL], tmp_path_factory.mktemp("rtl_sim"))


@pytest.fixture(scope="module")
def gate_results(views, tmp_path_factory):
    return simulate([views / "gain_controller_gates.v"], tmp_path_factory.mktemp("gate_sim"))


# ---------------------------------------------------------------------------
# Icarus, RTL and gate netlist
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("check", CHECKS)
def test_rtl(rtl_results, check):
    assert rtl_results.get(check) == "PASS", rtl_results.get(check, "check missing")


@pytest.mark.parametrize("check", CHECKS)
def test_gates(gate_results, check):
    assert gate_results.get(check) == "PASS", gate_results.get(check, "check missing")


def test_spice_netlist(views):
    lines = (views / "gain_controller.spice").read_text().splitlines()
    assert any("Generated by" in line for line in lines if line.startswith("*"))
    assert not any(line.lower().startswith((".include", ".lib")) for line in lines)
    assert subckt_header("\n".join(lines), "gain_controller") == PORTS.split()

    kit_cells = {}
    for line in require_file(KIT_SPICE).read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt":
            kit_cells[fields[1]] = len(fields) - 2
    instances = [line.split() for line in lines if line.startswith("X")]
    assert len(instances) > 20
    for fields in instances:
        assert fields[-1] in kit_cells, fields
        assert len(fields) - 2 == kit_cells[fields[-1]], fields
        assert fields[-3:-1] == ["vdd", "vss"], fields


# ---------------------------------------------------------------------------
# ngspice, d_cosim view
# ---------------------------------------------------------------------------

# Reset, then flash0 alone (mode 3, which also checks the bit order across
# the d_cosim boundary), then all three comparators (mode 1).
SMOKE_DECK = """\
gain controller d_cosim smoke run
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vcc=1.5
.temp 27
.include {kit_spice}
.include gain_controller_cosim.spice
.option method=gear reltol=1e-4

Vdd    vdd    0 {{vdd}}
Vclk   clk    0 PULSE(0 {{vdd}} 12.5n 100p 100p 12.4n 25n)
Vrst   rst_n  0 PWL(0 0 40n 0 40.1n {{vdd}})
Vpd    pd     0 0
Vweak  weak   0 PWL(0 0 450n 0 450.1n {{vdd}})
Vhigh  strong 0 PWL(0 0 600n 0 600.1n {{vdd}})

Xdut clk rst_n pd weak strong strong leg_en0 leg_en1 leg_en2 mode0 mode1 vdd 0
+ gain_controller_cosim

XCW0 leg_en0 0 cparasitic c=5f
XCW1 leg_en1 0 cparasitic c=5f
XCW2 leg_en2 0 cparasitic c=5f
XCW3 mode0   0 cparasitic c=5f
XCW4 mode1   0 cparasitic c=5f

.control
set num_threads=1
save leg_en0 leg_en1 leg_en2 mode0 mode1
tran 50p 750n
meas tran reset_leg_en0 find v(leg_en0) at=30n
meas tran reset_leg_en1 find v(leg_en1) at=30n
meas tran reset_leg_en2 find v(leg_en2) at=30n
meas tran reset_mode0   find v(mode0)   at=30n
meas tran reset_mode1   find v(mode1)   at=30n
meas tran idle_leg_en0  find v(leg_en0) at=430n
meas tran idle_leg_en1  find v(leg_en1) at=430n
meas tran idle_leg_en2  find v(leg_en2) at=430n
meas tran idle_mode0    find v(mode0)   at=430n
meas tran idle_mode1    find v(mode1)   at=430n
meas tran weak_leg_en0  find v(leg_en0) at=580n
meas tran weak_leg_en1  find v(leg_en1) at=580n
meas tran weak_leg_en2  find v(leg_en2) at=580n
meas tran weak_mode0    find v(mode0)   at=580n
meas tran weak_mode1    find v(mode1)   at=580n
meas tran strong_leg_en0 find v(leg_en0) at=730n
meas tran strong_leg_en1 find v(leg_en1) at=730n
meas tran strong_leg_en2 find v(leg_en2) at=730n
meas tran strong_mode0   find v(mode0)   at=730n
meas tran strong_mode1   find v(mode1)   at=730n
.endc
.end
"""

# expected logic level of leg_en0..2 and mode0..1 at each sample
SMOKE_LEVELS = {
    "reset":  {"leg_en0": 0, "leg_en1": 0, "leg_en2": 1, "mode0": 1, "mode1": 1},
    "idle":   {"leg_en0": 0, "leg_en1": 0, "leg_en2": 1, "mode0": 1, "mode1": 1},
    "weak":   {"leg_en0": 0, "leg_en1": 1, "leg_en2": 0, "mode0": 0, "mode1": 1},
    "strong": {"leg_en0": 0, "leg_en1": 0, "leg_en2": 0, "mode0": 0, "mode1": 0},
}

VDD = 1.2


def test_cosim_smoke(views, tmp_path):
    require_tool("ngspice")
    cosim_text = require_file(COSIM).read_text()
    assert '"$ROOT/build/rtl/gain_controller_gates.vvp"' in cosim_text
    assert subckt_header(cosim_text, "gain_controller_cosim") == PORTS.split()

    shutil.copy(require_file(SPICEINIT), tmp_path / ".spiceinit")
    (tmp_path / "gain_controller_cosim.spice").write_text(
        cosim_text.replace("$ROOT/build/rtl", str(views)))
    (tmp_path / "deck.sp").write_text(SMOKE_DECK.format(kit_spice=require_file(KIT_SPICE)))

    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, timeout=600, env=env)

    measured = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE):
        measured[match.group(1)] = float(match.group(2))

    errors = []
    for sample, levels in SMOKE_LEVELS.items():
        for pin, level in levels.items():
            name = f"{sample}_{pin}"
            if name not in measured:
                errors.append(f"{name} not measured")
                continue
            value = measured[name]
            if (level and value < 0.9 * VDD) or (not level and value > 0.1 * VDD):
                errors.append(f"{name} = {value:.3f} V, expected logic {level}")
    assert not errors, "\n".join(errors) + "\n" + result.stdout[-2000:]
