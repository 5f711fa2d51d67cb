#!/usr/bin/env python3
"""Wire resistance of the tank's RF current paths in the extracted core"""

import os
import sys
from collections import deque
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

from tank_caps import NetlistError, joined_lines, net_of, spice_value

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
MIM_MODELS = {"cap_cmim", "cap_rfcmim"}
PAIR_LENGTH = 0.13e-6
PINS = ("DP", "DN", "GP", "GN")


class Device:
    def __init__(self, name, model, nodes, params):
        self.name = name
        self.model = model
        self.nodes = nodes
        self.params = params

    @property
    def nets(self):
        return [net_of(node) for node in self.nodes]


class Netlist:
    def __init__(self, wires, devices):
        self.wires = wires
        self.devices = devices

    def mos(self):
        return [device for device in self.devices if device.model in MOS_MODELS]

    def mims(self):
        return [device for device in self.devices if device.model in MIM_MODELS]


def read_netlist(text):
    """Wire resistors and devices of a flat netlist, every name in upper case."""
    wires, devices = [], []
    for line in joined_lines(text.upper()):
        kind = line[0]
        if kind == "." or kind == "C":
            continue
        fields = line.split()
        positional = [field for field in fields[1:] if "=" not in field]
        if kind == "R":
            if len(positional) < 3:
                raise NetlistError(f"resistor line unreadable: {line}")
            ohms = spice_value(positional[2], "resistance")
            if ohms < 0:
                raise NetlistError(f"negative resistance: {line}")
            # Leave out ties to the global ground, because they only hold floating nodes and are no wire
            # of the core.
            if "0" not in positional[:2]:
                wires.append((positional[0], positional[1], ohms))
        elif kind == "X":
            if len(positional) < 3:
                raise NetlistError(f"device line unreadable: {line}")
            params = {}
            for field in fields[1:]:
                if "=" in field:
                    key, _, value = field.partition("=")
                    params[key] = value
            model = positional[-1].lower()
            if model in MOS_MODELS and len(positional) != 5:
                raise NetlistError(f"MOS line without drain, gate, source and bulk: {line}")
            devices.append(Device(fields[0], model, positional[:-1], params))
        else:
            raise NetlistError(f"unexpected element: {line}")
    return Netlist(wires, devices)


def check_wired(netlist):
    """Refuse a netlist whose tank pins carry no wire resistance, as a capacitance-only extraction gives."""
    wired = {net_of(node) for a, b, _ in netlist.wires for node in (a, b)}
    for pin in PINS:
        if pin not in wired:
            raise NetlistError(f"no wire resistance on {pin}: extract with parasitics = \"rc\"")


def effective_resistance(wires, first, second):
    """Resistance of the wire network between two node groups, each group joined into one node."""
    first, second = set(first), set(second)
    if not first or not second:
        raise NetlistError("a terminal group is empty")
    if first & second:
        return 0.0

    # join the groups and every zero-ohm wire
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(a, b):
        parent[root(a)] = root(b)

    for node in first:
        join(node, "\0first")
    for node in second:
        join(node, "\0second")
    for a, b, ohms in wires:
        if ohms == 0:
            join(a, b)
    if root("\0first") == root("\0second"):
        return 0.0

    # list the wires between merged nodes
    neighbours = {}
    edges = []
    for a, b, ohms in wires:
        if ohms == 0:
            continue
        a, b = root(a), root(b)
        if a == b:
            continue
        edges.append((a, b, 1.0 / ohms))
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)

    # find what the first group reaches
    start, end = root("\0first"), root("\0second")
    reached = {start}
    queue = deque([start])
    while queue:
        node = queue.popleft()
        for other in neighbours.get(node, ()):
            if other not in reached:
                reached.add(other)
                queue.append(other)
    if end not in reached:
        raise NetlistError("no wire joins the two terminal groups")

    # drive 1 A from the first group into the grounded second
    index = {node: number for number, node in enumerate(sorted(reached - {end}))}
    rows, columns, values = [], [], []
    for a, b, conductance in edges:
        if a not in reached:
            continue
        for node, other in ((a, b), (b, a)):
            if node == end:
                continue
            rows.append(index[node])
            columns.append(index[node])
            values.append(conductance)
            if other != end:
                rows.append(index[node])
                columns.append(index[other])
                values.append(-conductance)
    size = len(index)
    matrix = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsc()
    current = np.zeros(size)
    current[index[start]] = 1.0
    voltage = np.atleast_1d(spsolve(matrix, current))
    if not np.all(np.isfinite(voltage)):
        raise NetlistError("the wire network could not be solved")
    return float(voltage[index[start]])


def channel_nodes(devices, net=None):
    """Source and drain nodes of MOS devices, optionally only those on one net."""
    nodes = set()
    for device in devices:
        for node in (device.nodes[0], device.nodes[2]):
            if net is None or net_of(node) == net:
                nodes.add(node)
    return nodes


def gated_by(netlist, gate, channel=None):
    """MOS devices whose gate is on a net, optionally with both channel ends on another."""
    found = []
    for device in netlist.mos():
        nets = device.nets
        if nets[1] != gate:
            continue
        if channel is not None and (nets[0] != channel or nets[2] != channel):
            continue
        found.append(device)
    return found


def pair_devices(netlist, tap):
    """Pair devices draining on a tap: L = 0.13 um, one channel end on the tap and the other on CS."""
    found = []
    for device in netlist.mos():
        length = spice_value(device.params.get("L", "0"), "length")
        if abs(length - PAIR_LENGTH) > 1e-9:
            continue
        if sorted((device.nets[0], device.nets[2])) == sorted((tap, "CS")):
            found.append(device)
    return found


def mim_nodes(netlist, net, other=None):
    """Plates on a net of every MIM capacitor there, optionally only those with the other plate on another net."""
    nodes = set()
    for device in netlist.mims():
        plates = device.nodes[:2]
        nets = [net_of(plate) for plate in plates]
        for side in (0, 1):
            if nets[side] == net and (other is None or nets[1 - side] == other):
                nodes.add(plates[side])
    return nodes


def switch_nodes(netlist, net):
    """Channel ends on a net of the bank switch, whose channel runs from BA to BB."""
    switch = [device for device in netlist.mos() if sorted((device.nets[0], device.nets[2])) == ["BA", "BB"]]
    return channel_nodes(switch, net)


def path(netlist, name, first, second):
    try:
        return effective_resistance(netlist.wires, first, second)
    except NetlistError as error:
        raise NetlistError(f"{name}: {error}") from None


def paths(netlist):
    """Every path's resistance in ohms, by figure name."""
    check_wired(netlist)
    figures = {}

    # measure each varactor group, P channels against N
    for name, plus, minus, channel in (
        ("r_var1_ohm", "VGP1", "VGN1", None),
        ("r_var2_ohm", "VGP2", "VGN2", None),
        ("r_var_end_ohm", "GP", "GN", "VTUNE"),
    ):
        figures[name] = path(
            netlist,
            name,
            channel_nodes(gated_by(netlist, plus, channel)),
            channel_nodes(gated_by(netlist, minus, channel)),
        )

    # add both bank plates to the switch
    plate_a = path(netlist, "r_bank_ohm (BA)", mim_nodes(netlist, "BA", "DP"), switch_nodes(netlist, "BA"))
    plate_b = path(netlist, "r_bank_ohm (BB)", mim_nodes(netlist, "BB", "DN"), switch_nodes(netlist, "BB"))
    figures["r_bank_ohm"] = plate_a + plate_b

    # measure the pair's drains and gates from the pins
    on_dp, on_dn = pair_devices(netlist, "DP"), pair_devices(netlist, "DN")
    figures["r_dp_drain_ohm"] = path(netlist, "r_dp_drain_ohm", {"DP"}, channel_nodes(on_dp, "DP"))
    figures["r_dn_drain_ohm"] = path(netlist, "r_dn_drain_ohm", {"DN"}, channel_nodes(on_dn, "DN"))
    gates_gp = {device.nodes[1] for device in on_dn if device.nets[1] == "GP"}
    gates_gn = {device.nodes[1] for device in on_dp if device.nets[1] == "GN"}
    figures["r_gp_gate_ohm"] = path(netlist, "r_gp_gate_ohm", {"GP"}, gates_gp)
    figures["r_gn_gate_ohm"] = path(netlist, "r_gn_gate_ohm", {"GN"}, gates_gn)

    # measure the common source between the halves
    figures["r_cs_ohm"] = path(netlist, "r_cs_ohm", channel_nodes(on_dp, "CS"), channel_nodes(on_dn, "CS"))

    # measure each varactor half's gate feed, from its MIM plate or its gate-end pin
    for name, gate, tap in (
        ("r_feed_vgp1_ohm", "VGP1", "DP"),
        ("r_feed_vgn1_ohm", "VGN1", "DN"),
        ("r_feed_vgp2_ohm", "VGP2", "DP"),
        ("r_feed_vgn2_ohm", "VGN2", "DN"),
    ):
        gates = {device.nodes[1] for device in gated_by(netlist, gate)}
        figures[name] = path(netlist, name, mim_nodes(netlist, gate, tap), gates)
    for name, pin in (("r_feed_gp_end_ohm", "GP"), ("r_feed_gn_end_ohm", "GN")):
        gates = {device.nodes[1] for device in gated_by(netlist, pin, "VTUNE")}
        figures[name] = path(netlist, name, {pin}, gates)

    # measure the MIM plates from the taps
    figures["r_dp_mim_ohm"] = path(netlist, "r_dp_mim_ohm", {"DP"}, mim_nodes(netlist, "DP"))
    figures["r_dn_mim_ohm"] = path(netlist, "r_dn_mim_ohm", {"DN"}, mim_nodes(netlist, "DN"))
    return figures


def report(text):
    netlist = read_netlist(text)
    print(f"{len(netlist.wires)} wire resistors, {len(netlist.devices)} devices", flush=True)
    return [f"{name} = {ohms:.4f}" for name, ohms in paths(netlist).items()]


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not netlist:
        sys.exit("error: no netlist given (SIGNOFF_NETLIST or an argument)")
    path_name = Path(netlist)
    if not path_name.is_file():
        sys.exit(f"error: netlist {path_name} is missing")
    print(f"reading {path_name}", flush=True)
    try:
        for line in report(path_name.read_text()):
            print(line, flush=True)
    except NetlistError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
