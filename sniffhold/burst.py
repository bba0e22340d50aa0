# ---------------------------------------------------------------------------
# burst.py  largest abrupt burst that mode 4 runs through
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path


from . import devices
from .strong import EMF_0DBM, F_RF, ngspice
from .waves import MeasurementError, SUPPLIES, deck_inputs, logic_levels, read_table, run_folder, setting

LEVELS = [float(word) for word in os.environ.get("BURST_LEVELS_DBM", "-20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0").split()]
T_RESET = 110e-9
T_BURST = 420e-9                # blanking ends about 310 ns after reset
T_EDGE = 0.2e-9
BURST = 150e-9
TOP = "sniffhold_cosim"
ANALOG = "xdut.xana."
TOP_NETS = ["rfin", "rfout", "vcc", "vdd", "0", "ibias", "vref", "clk", "rst_n", "pd", "mode0", "mode1"]

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
DECK = """\
* burst {label}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/sniffhold_analog.spice"
.include "{root}/spice/sniffhold_cosim.spice"
.include "cosim.spice"

""" + SUPPLIES + """
* clock, reset, PD low
vclk   clks   0  pulse(0 {{vdd}} 5n 100p 100p 12.4n 25n)
rclk   clks   clk    100
vrst   rsts   0  pwl(0 0 {t_reset} 0 {t_reset_end} {{vdd}})
rrst   rsts   rst_n  100
rpd    pd     0      100

* abrupt burst in mode 4, after blanking
vgate  gate   0  pwl(0 0 {t_burst} 0 {t_burst_on} 1)
brf    emf    0  v = v(gate) * {emf} * sin(6.283185307 * {f_rf} * time)
rsrc   emf    rfin   50
rload  rfout  0      50

xdut   rfin rfout vcc vdd 0 ibias vref clk rst_n pd mode0 mode1  {top}
xnext0 next0 mode0 vdd 0  sg13g2_buf_1
xnext1 next1 mode1 vdd 0  sg13g2_buf_1

.option reltol=1e-3 warn=1 maxwarns=1000

.control
set num_threads=1
set xtrtol=7
tran 10p {t_stop} 0 1n
rusage all
set wr_singlescale
set wr_vecnames
wrdata {table} {columns}
.endc
.end
"""


def end_mode(time, mode0, mode1, vdd):
    """MODE at the end of the run, 1 to 4."""
    level0 = logic_levels(time, mode0, vdd / 2)[1][-1]
    level1 = logic_levels(time, mode1, vdd / 2)[1][-1]
    return int(level0 + 2 * level1 + 1)


def largest_passed(results):
    """The highest level of an unbroken run of passes from the lowest level up."""
    best = None
    for level, passed in sorted(results):
        if not passed:
            break
        best = level
    return best


def main():
    try:
        folder = run_folder()
        vdd = setting("SIGNOFF_VDD")
        header, netlist = deck_inputs()
        if not LEVELS:
            raise MeasurementError("no burst levels")
        root = Path.cwd()
        cosim = (root / "spice" / "gain_controller_cosim.spice").read_text().replace("$ROOT", str(root))
        (folder / "cosim.spice").write_text(cosim)

        text = "".join((Path(netlist).read_text(), (root / "spice/sniffhold_analog.spice").read_text(),
                        (root / "spice/sniffhold_cosim.spice").read_text(), cosim))
        cells = devices.subcircuits(text)
        # The controller's boundary buffers are driven by ideal XSPICE bridges
        # with 50 ps edges, so only the analog top's devices are judged.
        lv = devices.flatten(cells, TOP, "xdut", TOP_NETS, devices.LV_MOS)
        hbt = devices.flatten(cells, TOP, "xdut", TOP_NETS, devices.HBT)
        nodes = devices.probes(lv + hbt)
        lv = [device for device in lv if device[0].startswith(ANALOG)]
        columns = ["v(mode0)", "v(mode1)", *(f"v({node})" for node in nodes)]

        results, rows = [], []
        for level in sorted(LEVELS):
            label = f"burst_{'m' if level < 0 else 'p'}{abs(level):g}"
            deck = DECK.format(label=label, header=header, netlist=netlist, root=root, top=TOP,
                               t_reset=T_RESET, t_reset_end=T_RESET + 200e-12, t_burst=T_BURST,
                               t_burst_on=T_BURST + T_EDGE, emf=EMF_0DBM * 10 ** (level / 20), f_rf=F_RF,
                               t_stop=T_BURST + BURST, table=f"{label}.dat", columns=" ".join(columns))
            try:
                log = ngspice(folder, label, deck)
                table = read_table(folder / f"{label}.dat", columns)
            except MeasurementError as error:
                results.append((level, False))
                rows.append((level, f"stopped: {error}"))
                break
            window = table["time"] >= T_BURST
            lv_max, lv_where = devices.worst_pair(table, lv, window)
            vce_max, vce_where = devices.worst_vce(table, hbt, window)
            mode = end_mode(table["time"], table["v(mode0)"], table["v(mode1)"], vdd)
            warnings = log.count("has exceeded")
            results.append((level, True))
            rows.append((level, f"ran through, mode {mode} at the end, sg13_lv {lv_max:.3f} V ({lv_where}), "
                                f"npn13G2 Vce {vce_max:.3f} V ({vce_where}), {warnings} SOA warnings"))
            if level == largest_passed(results):
                figures = {"burst_dbm": level, "lv_max_v": lv_max, "vce_max_v": vce_max,
                           "soa_warnings": warnings, "end_mode": mode}
        best = largest_passed(results)
        if best is None:
            raise MeasurementError(f"no burst level ran through; {rows[0][1]}")
    except MeasurementError as error:
        print(f"burst: {error}", file=sys.stderr)
        return 1

    for level, text in rows:
        print(f"at {level:g} dBm: {text}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
