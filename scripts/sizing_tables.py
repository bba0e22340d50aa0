#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sizing_tables.py  npn13G2 fT, NFmin and gain against current density
# ---------------------------------------------------------------------------
"""Sweep one npn13G2 in ngspice and tabulate fT, NFmin and MAG at 5.2 GHz.

Tables go to build/tables/npn13G2_nx<N>_<corner>.csv and the typical-corner
curves to doc/plots/sizing_tables.png.
"""

import argparse
import csv
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 5.2e9
VCE = 0.8
EMITTER_AREA_UM2 = 0.07 * 0.90
Z0 = 50.0

CORNERS = {
    "typical":   {"hbt": "hbt_typ", "temp": 27},
    "slow_cold": {"hbt": "hbt_wcs", "temp": -40},
    "fast_hot":  {"hbt": "hbt_bcs", "temp": 85},
}

DECK = """\
npn13G2 sweep at Vce {vce} V
.lib cornerHBT.lib {hbt}
.temp {temp}

* bias tees
vbase  bias_b 0     dc 0.8
lbase  bias_b b     1
vport1 p1     0     dc 0 ac 1 portnum 1 z0 50
cport1 p1     b     1
vcoll  bias_c 0     dc {vce}
vsense bias_c sense dc 0
lcoll  sense  c     1
vport2 p2     0     dc 0 ac 1 portnum 2 z0 50
cport2 p2     c     1

xq c b 0 0 npn13G2 Nx={nx}

.control
set num_threads=1
set appendwrite
set wr_singlescale
foreach vbe {vbe_list}
  alter vbase dc = $vbe
  op
  let vbe_dc = v(b)
  let ic_dc = i(vsense)
  wrdata op.txt vbe_dc ic_dc
  sp lin 1 {frequency} {frequency} 1
  wrdata sp.txt nfmin rn sopt S_1_1 S_2_1 S_1_2 S_2_2
end
.endc
.end
"""


def run_sweep(nx, corner, vbe_values, ngspice="ngspice"):
    """Run one ngspice sweep in a temporary folder and return its raw rows."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

    with tempfile.TemporaryDirectory(prefix="sizing_") as folder:
        folder = Path(folder)
        shutil.copy(spiceinit, folder / ".spiceinit")
        deck = DECK.format(
            vce=VCE, nx=nx, frequency=FREQUENCY,
            vbe_list=" ".join(f"{value:.4f}" for value in vbe_values),
            **CORNERS[corner])
        (folder / "sweep.sp").write_text(deck)
        environment = dict(os.environ, PDK="ihp-sg13g2")
        result = subprocess.run([ngspice, "-b", "sweep.sp"], cwd=folder,
                                env=environment, capture_output=True,
                                text=True, timeout=600)
        if result.returncode != 0:
            sys.exit(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        operating = np.loadtxt(folder / "op.txt", ndmin=2)
        sparams = np.loadtxt(folder / "sp.txt", ndmin=2)

    if len(operating) != len(vbe_values) or len(sparams) != len(vbe_values):
        sys.exit("ngspice returned an incomplete sweep")
    return operating, sparams


def reduce(nx, operating, sparams):
    """Turn op and two-port rows into table rows."""
    rows = []
    for (vbe, _, ic), point in zip(operating, sparams):
        nfmin_db = point[1]
        rn = point[3]
        sopt = point[5] + 1j * point[6]
        s11, s21, s12, s22 = (point[7 + 2 * k] + 1j * point[8 + 2 * k] for k in range(4))

        h21 = -2 * s21 / ((1 - s11) * (1 + s22) + s12 * s21)
        delta = s11 * s22 - s12 * s21
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
        msg = abs(s21) / abs(s12)
        gain = msg * (k - np.sqrt(k * k - 1)) if k > 1 else msg
        zopt = Z0 * (1 + sopt) / (1 - sopt)

        rows.append({
            "nx": nx,
            "ic_ua": ic * 1e6,
            "ic_per_emitter_ua": ic * 1e6 / nx,
            "jc_ma_um2": ic * 1e3 / (nx * EMITTER_AREA_UM2),
            "vbe_v": vbe,
            "ft_ghz": abs(h21) * FREQUENCY / 1e9,
            "h21_db": 20 * np.log10(abs(h21)),
            "mag_db": 10 * np.log10(gain),
            "rollett_k": k,
            "nfmin_db": nfmin_db,
            "rn_ohm": rn,
            "ropt_ohm": zopt.real,
            "xopt_ohm": zopt.imag,
        })
    return rows


def write_table(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" for key, value in row.items()})


def plot(tables, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2), dpi=80)
    for nx, rows in tables.items():
        density = [row["ic_per_emitter_ua"] for row in rows]
        label = f"Nx={nx}"
        axes[0].semilogx(density, [row["ft_ghz"] for row in rows], label=label)
        axes[1].semilogx(density, [row["nfmin_db"] for row in rows], label=label)
        axes[2].semilogx(density, [row["mag_db"] for row in rows], label=label)

    for axis, title in zip(axes, ["fT (GHz)", "NFmin at 5.2 GHz (dB)", "MAG at 5.2 GHz (dB)"]):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("collector current per emitter (uA)", fontsize=8)
        axis.grid(True, which="both", alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[1].set_ylim(0, 2)
    axes[0].legend(fontsize=7)
    figure.text(0.5, 0.005,
                f"Made by scripts/sizing_tables.py, ngspice, typical corner, Vce {VCE} V, 27 C",
                ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--nx", type=int, nargs="+", default=[1, 2])
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typical")
    parser.add_argument("--out", type=Path, default=ROOT / "build/tables")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc/plots/sizing_tables.png")
    arguments = parser.parse_args()

    vbe_values = np.arange(0.70, 0.9801, 0.005)
    tables = {}
    for nx in arguments.nx:
        operating, sparams = run_sweep(nx, arguments.corner, vbe_values)
        rows = [row for row in reduce(nx, operating, sparams) if 5 <= row["ic_per_emitter_ua"] <= 3000]
        write_table(rows, arguments.out / f"npn13G2_nx{nx}_{arguments.corner}.csv")
        tables[nx] = rows
        best = min(rows, key=lambda row: row["nfmin_db"])
        peak = max(rows, key=lambda row: row["ft_ghz"])
        print(f"Nx={nx} {arguments.corner}: NFmin {best['nfmin_db']:.3f} dB at "
              f"{best['ic_per_emitter_ua']:.0f} uA per emitter, peak fT "
              f"{peak['ft_ghz']:.0f} GHz at {peak['ic_per_emitter_ua']:.0f} uA per emitter")

    if arguments.corner == "typical":
        plot(tables, arguments.plot)


if __name__ == "__main__":
    main()
