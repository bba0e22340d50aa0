# ---------------------------------------------------------------------------
# devices.py  kit devices of a netlist and their worst voltages
# ---------------------------------------------------------------------------
import re

import numpy

from .waves import MeasurementError

LV_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
HBT = ("npn13g2",)
NODE_NAME = re.compile(r"[a-z0-9_]+")


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in a SPICE text."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = found.setdefault(words[1], (ports, []))
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise MeasurementError(f"instance line without a model: {line}")
            current[1].append((words[0], plain[:-1], plain[-1]))
    return found


def flatten(cells, top, instance, connections, kinds):
    """[(path, model, nodes)] of every device of the given models below one instance of top.

    connections maps top's ports to the nets they meet in the bench. A
    net becomes instance.net inside, as ngspice names it, and node 0
    stays global."""
    if top not in cells:
        raise MeasurementError(f"the netlist holds no subcircuit {top}")
    ports, body = cells[top]
    if len(ports) != len(connections):
        raise MeasurementError(f"{instance} gives {len(connections)} nets to {top}, which has {len(ports)} ports")
    outside = dict(zip(ports, connections))

    def net(name):
        if name in ("0", "gnd"):
            return "0"
        if name in outside:
            return outside[name]
        return f"{instance}.{name}"

    devices = []
    for name, nodes, model in body:
        mapped = [net(node) for node in nodes]
        if model in kinds:
            devices.append((f"{instance}.{name}", model, mapped))
        elif model in cells:
            devices.extend(flatten(cells, model, f"{instance}.{name}", mapped, kinds))
    return devices


def probes(devices):
    """The sorted node names that a set of devices needs, as ngspice vectors."""
    nodes = sorted({node for _, _, terminals in devices for node in terminals if node != "0"})
    for node in nodes:
        if not all(NODE_NAME.fullmatch(part) for part in node.split(".")):
            raise MeasurementError(f"node {node} can't be saved by name")
    return nodes


def voltage(columns, node):
    if node == "0":
        return 0.0
    key = f"v({node})"
    if key not in columns:
        raise MeasurementError(f"the run did not save {key}")
    return columns[key]


def worst_pair(columns, devices, window):
    """(volts, device) of the largest voltage across any two terminals of any device within window."""
    worst, where = -1.0, None
    for path, _, terminals in devices:
        for first in range(len(terminals)):
            for second in range(first + 1, len(terminals)):
                span = numpy.abs(voltage(columns, terminals[first]) - voltage(columns, terminals[second]))
                value = float(numpy.max(span[window]) if numpy.ndim(span) else span)
                if value > worst:
                    worst, where = value, path
    if where is None:
        raise MeasurementError("no device to measure")
    return worst, where


def worst_vce(columns, devices, window):
    """(volts, device) of the largest collector-emitter voltage of any HBT within window."""
    worst, where = -numpy.inf, None
    for path, _, terminals in devices:
        span = voltage(columns, terminals[0]) - voltage(columns, terminals[2])
        value = float(numpy.max(span[window]) if numpy.ndim(span) else span)
        if value > worst:
            worst, where = value, path
    if where is None:
        raise MeasurementError("no HBT to measure")
    return worst, where
