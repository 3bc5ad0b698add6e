"""Layout of fro_core: the five stages interleaved in two mirrored halves around a field of
five shielded buses, one per ring node.

Each half holds an NMOS row, a PMOS row and a resistor row, cut into five half-stages of three
columns (forward, direct, forward). The lower half takes the upper half's stages in reverse, so
every stage and every device kind has its centroid at the array's centre. A node reaches its bus
once from each half, so its taps add up to the same length whichever track its bus takes.
"""

import json
import os
import pathlib
import subprocess
import sys

import gdstk

from layers import (CONT, EXTBLOCK, GATPOLY, METAL1, METAL1_LABEL, METAL1_PIN, METAL2,
                    METAL3, METAL3_LABEL, METAL3_PIN, METAL4, NWELL, PSD, SALBLOCK, VIA1, VIA2, VIA3)

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"


# array
STAGES = 5
COLUMNS = 3 * STAGES                 # forward, direct, forward in every half-stage
FINGERS = 2 * COLUMNS + 4            # a dummy pair at each end
PITCH = 0.51                         # finger pitch of the kit's nmos and pmos
NMOS_FINGER = 1.5
PMOS_FINGER = 1.0

# bus field, centred on y = 0: node k on track BUS_Y[k], vss shields outside
BUS_WIDTH = 0.3
SHIELD_WIDTH = 0.2
BUS_Y = [2.0, 1.0, 0.0, -1.0, -2.0]
SHIELD_Y = [3.0, -3.0]
EDGE = 3.3                           # each half starts this far from the centre

# rows of a half, as distance u from its edge of the field
U_FORWARD_BAR = 0.35                 # forward gates of a half-stage joined on Metal1
U_GATE = 0.9                         # NMOS gate contacts
U_NMOS = 1.3                         # NMOS active, 1.5 um
U_NMOS_DRAIN = 2.05
U_VSS = (3.15, 3.55)
U_PMOS = 4.35                        # PMOS active, 1.0 um
U_PMOS_DRAIN = 4.85
U_VDD = (5.8, 6.2)
U_RESISTOR = 6.85                    # rppd body
RESISTOR_LENGTH = 4.8
U_VDD_TOP = (U_RESISTOR + RESISTOR_LENGTH + 0.05, U_RESISTOR + RESISTOR_LENGTH + 0.8)
X_PTAP = -1.3                        # substrate tie beside the NMOS row's left end
X_NTAP = 18.5                        # well tie beside the PMOS row's right end

# A tap into the field runs on Metal2 or on Metal4 by the parity of its slot, the other way
# round in the lower half, so the two taps that share a column never run side by side, and
# every node has as many of each as the others.

# Stages by slot in the upper half; the lower half takes them in reverse, which puts every
# stage's centroid at the centre.
SLOT_STAGES = [0, 1, 2, 3, 4]
VIA = 0.19
CONT_SIZE = 0.16
X_LEFT = -2.2


def region_x(j):
    """Centre of source/drain region j of a multi-finger PCell."""
    return 0.15 + PITCH * j


def drain_x(column):
    return region_x(2 * column + 3)


def gate_x(finger):
    return 0.405 + PITCH * finger


def make_pcells():
    """Each device from the kit's PCells through KLayout, one at a time."""
    pcell_dir = OUT / "pcells"
    pcell_dir.mkdir(parents=True, exist_ok=True)
    devices = {
        "fro_nmos_row": ("nmos", {"w": f"{NMOS_FINGER * FINGERS:g}u", "l": "0.13u", "ng": str(FINGERS)}),
        "fro_pmos_row": ("pmos", {"w": f"{PMOS_FINGER * FINGERS:g}u", "l": "0.13u", "ng": str(FINGERS)}),
        "fro_rppd": ("rppd", {"w": "0.5u", "l": f"{RESISTOR_LENGTH:g}u"}),
        "fro_ptap": ("ptap1", {"w": "0.78u", "l": "0.78u"}),
        "fro_ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    }
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout")
    if not os.path.isdir(kit):
        sys.exit(f"no KLayout technology of the kit at {kit}; set PDK_ROOT")
    env = dict(os.environ, KLAYOUT_PATH=kit)
    cells = {}
    for name, (device, params) in devices.items():
        out = pcell_dir / f"{name}.gds"
        command = ["klayout", "-zz",
                   "-rd", f"device={device}", "-rd", f"params={json.dumps(params)}",
                   "-rd", f"name={name}", "-rd", f"out={out}",
                   "-r", str(ROOT / "layout" / "pcell.py")]
        result = subprocess.run(command, env=env, capture_output=True, text=True)
        if result.returncode != 0 or not out.exists():
            sys.exit(f"PCell {device} failed:\n{result.stdout}{result.stderr}")
        found = [cell for cell in gdstk.read_gds(str(out)).cells if cell.name == name]
        if not found:
            sys.exit(f"PCell {device}: no cell {name} in {out}")
        cells[name] = found[0]
    return cells


class Drawing:
    """Boxes in (x, y) for the whole core."""

    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA)
        self.square(METAL1, x, y, 0.29)
        self.square(METAL2, x, y, 0.29)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA)
        self.square(METAL2, x, y, 0.29)
        self.square(METAL3, x, y, 0.29)

    def via3(self, x, y):
        self.square(VIA3, x, y, VIA)
        self.square(METAL3, x, y, 0.29)
        self.square(METAL4, x, y, 0.29)

    def stack(self, x, y):
        """Metal2 up to Metal4, with pads large enough for the minimum areas."""
        self.square(METAL2, x, y, 0.38)
        self.square(VIA2, x, y, VIA)
        self.square(METAL3, x, y, 0.38)
        self.via3(x, y)

    def label(self, text, layer, pin, x0, y0, x1, y1):
        self.box(pin, x0, y0, x1, y1)
        self.cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=layer[1]))


class Half(Drawing):
    """Boxes in (x, u) for one half; u grows away from the bus field."""

    def __init__(self, cell, side):
        super().__init__(cell)
        self.side = side

    def y(self, u):
        return self.side * (EDGE + u)

    def ubox(self, layer, x0, u0, x1, u1):
        self.box(layer, x0, self.y(u0), x1, self.y(u1))

    def usquare(self, layer, x, u, size):
        self.square(layer, x, self.y(u), size)

    def place(self, cell, x, u0, u1, rotation=0):
        """A cell whose drawn extent along u is u0..u1, placed by its lower-left corner."""
        self.cell.add(gdstk.Reference(cell, (x, min(self.y(u0), self.y(u1))), rotation=rotation))

    def poly_contact(self, x, u):
        self.usquare(CONT, x, u, CONT_SIZE)
        self.usquare(GATPOLY, x, u, 0.30)
        self.usquare(METAL1, x, u, 0.30)

    def dummy_gates(self, region, u_active_end):
        """The two fingers beside region tied to that region, contact beyond the far edge."""
        x = region_x(region)
        for finger in (region - 1, region):
            self.ubox(GATPOLY, gate_x(finger) - 0.065, u_active_end + 0.17, gate_x(finger) + 0.065, u_active_end + 0.26)
        self.ubox(GATPOLY, gate_x(region - 1) - 0.065, u_active_end + 0.23, gate_x(region) + 0.065, u_active_end + 0.53)
        self.poly_contact(x, u_active_end + 0.38)

    def sources_to_rail(self, u_active_end, u_rail):
        """Every source of a row, and its dummy pairs whole, strapped to the rail beyond it."""
        for j in list(range(0, FINGERS + 1, 2)) + [1, FINGERS - 1]:
            self.ubox(METAL1, region_x(j) - 0.08, u_active_end - 0.1, region_x(j) + 0.08, u_rail + 0.05)
        for region in (1, FINGERS - 1):
            self.dummy_gates(region, u_active_end)
            self.ubox(METAL1, region_x(region) - 0.15, u_active_end + 0.38, region_x(region) + 0.15, u_rail + 0.05)


def draw_half(top, cells, side, stages):
    h = Half(top, side)

    # devices
    h.place(cells["fro_nmos_row"], 0, U_NMOS, U_NMOS + NMOS_FINGER)
    h.place(cells["fro_pmos_row"], 0, U_PMOS, U_PMOS + PMOS_FINGER)
    # one tie at an end of each row is enough: the rows are 18 um long
    h.place(cells["fro_ptap"], X_PTAP, U_NMOS + 0.36, U_NMOS + 1.14)
    h.place(cells["fro_ntap"], X_NTAP, U_PMOS, U_PMOS + 1.0)
    h.ubox(METAL1, X_PTAP + 0.14, U_NMOS + 0.5, X_PTAP + 0.64, U_VSS[1])
    h.ubox(METAL1, X_NTAP + 0.08, U_PMOS + 0.5, X_NTAP + 0.92, U_VDD[1])

    # rails
    h.ubox(METAL1, X_PTAP, U_VSS[0], 18.0, U_VSS[1])
    h.ubox(METAL1, X_LEFT, U_VDD[0], X_NTAP + 1.0, U_VDD[1])
    h.ubox(METAL1, X_LEFT, U_VDD_TOP[0], 18.7, U_VDD_TOP[1])
    h.ubox(METAL1, X_LEFT, U_VDD[0], X_LEFT + 0.4, U_VDD_TOP[1])
    h.ubox(NWELL, -0.31, U_PMOS - 0.31, X_NTAP + 1.24, U_PMOS + 1.31)

    # sources to their rails, dummy pairs shorted
    h.sources_to_rail(U_NMOS + NMOS_FINGER, U_VSS[0])
    h.sources_to_rail(U_PMOS + PMOS_FINGER, U_VDD[0])

    # PMOS gates: one bar on the field side to vtune
    first, last = 2, FINGERS - 3
    for finger in range(first, last + 1):
        h.ubox(GATPOLY, gate_x(finger) - 0.065, U_PMOS - 0.26, gate_x(finger) + 0.065, U_PMOS - 0.17)
    h.ubox(GATPOLY, gate_x(first) - 0.065, U_PMOS - 0.55, gate_x(last) + 0.065, U_PMOS - 0.25)
    for j in range(4, FINGERS - 3, 2):
        h.usquare(CONT, region_x(j), U_PMOS - 0.40, CONT_SIZE)
    h.ubox(METAL1, gate_x(first) - 0.065, U_PMOS - 0.545, X_NTAP + 1.65, U_PMOS - 0.255)
    h.via1(X_NTAP + 1.4, h.y(U_PMOS - 0.40))

    # resistors: near end to the node, far end to the upper vdd rail; dummies at both ends
    resistor_x = [drain_x(3 * k + 1) for k in range(STAGES)]
    dummy_x = [drain_x(-2), drain_x(COLUMNS + 1)]
    for x in resistor_x + dummy_x:
        h.place(cells["fro_rppd"], x - 0.25, U_RESISTOR, U_RESISTOR + RESISTOR_LENGTH)
    for x in dummy_x:
        h.ubox(METAL1, x - 0.23, U_VDD[1] - 0.05, x + 0.23, U_RESISTOR - 0.3)
    x0, x1 = dummy_x[0] - 0.45, dummy_x[1] + 0.45
    h.ubox(PSD, x0, U_RESISTOR - 0.61, x1, U_RESISTOR + RESISTOR_LENGTH + 0.61)
    h.ubox(SALBLOCK, x0, U_RESISTOR, x1, U_RESISTOR + RESISTOR_LENGTH)
    h.ubox(EXTBLOCK, x0, U_RESISTOR - 0.61, x1, U_RESISTOR + RESISTOR_LENGTH + 0.61)

    for slot, stage in enumerate(stages):
        left, middle, right = (3 * slot + i for i in range(3))

        # NMOS gate pairs, contacts on the field side
        for column in (left, middle, right):
            x = drain_x(column)
            for finger in (2 * column + 2, 2 * column + 3):
                h.ubox(GATPOLY, gate_x(finger) - 0.065, U_NMOS - 0.26, gate_x(finger) + 0.065, U_NMOS - 0.1)
            h.ubox(GATPOLY, gate_x(2 * column + 2) - 0.065, U_GATE - 0.15, gate_x(2 * column + 3) + 0.065, U_GATE + 0.15)
            h.poly_contact(x, U_GATE)

        # forward pair joined on Metal1 nearer the field
        for column in (left, right):
            h.ubox(METAL1, drain_x(column) - 0.15, U_FORWARD_BAR - 0.15, drain_x(column) + 0.15, U_GATE)
        h.ubox(METAL1, drain_x(left) - 0.15, U_FORWARD_BAR - 0.15, drain_x(right) + 0.15, U_FORWARD_BAR + 0.15)

        # drains of the half-stage joined on Metal2, NMOS and PMOS
        for u in (U_NMOS_DRAIN, U_PMOS_DRAIN):
            for column in (left, middle, right):
                h.via1(drain_x(column), h.y(u))
            h.ubox(METAL2, drain_x(left) - 0.4, u - 0.145, drain_x(right) + 0.4, u + 0.145)
        h.ubox(METAL2, drain_x(left) - 0.1, U_NMOS_DRAIN, drain_x(left) + 0.1, U_PMOS_DRAIN)

        # resistor near end down to the PMOS drains
        x = resistor_x[slot]
        h.via1(x, h.y(U_RESISTOR - 0.28))
        h.ubox(METAL2, x - 0.1, U_PMOS_DRAIN, x + 0.1, U_RESISTOR - 0.28)

        # taps into the field: drain, direct gate, forward gates
        direct_node = (stage - 1) % STAGES
        forward_node = (stage - 2) % STAGES
        h.via1(drain_x(middle), h.y(U_GATE))
        h.via1(drain_x(right), h.y(U_FORWARD_BAR))
        on_metal2 = (slot % 2 == 0) == (side > 0)
        for x, u_start, node in ((drain_x(left), U_NMOS_DRAIN, stage),
                                 (drain_x(middle), U_GATE, direct_node),
                                 (drain_x(right), U_FORWARD_BAR, forward_node)):
            if on_metal2:
                h.box(METAL2, x - 0.1, h.y(u_start), x + 0.1, BUS_Y[node])
                h.via2(x, BUS_Y[node])
            else:
                h.stack(x, h.y(u_start))
                h.box(METAL4, x - 0.1, h.y(u_start), x + 0.1, BUS_Y[node])
                h.via3(x, BUS_Y[node])


def draw(cells):
    top = gdstk.Cell("fro_core")
    d = Drawing(top)
    draw_half(top, cells, +1, SLOT_STAGES)
    draw_half(top, cells, -1, SLOT_STAGES[::-1])

    # bus field
    bus_left, bus_right = drain_x(0) - 0.5, drain_x(COLUMNS - 1) + 0.5
    for y in BUS_Y:
        d.box(METAL3, bus_left, y - BUS_WIDTH / 2, bus_right, y + BUS_WIDTH / 2)
    for y in SHIELD_Y:
        d.box(METAL3, -1.0, y - SHIELD_WIDTH / 2, 18.3, y + SHIELD_WIDTH / 2)

    # the two halves' rails and vtune lines joined at the array's ends
    x_vss, x_vdd, x_vtune = -0.8, X_LEFT + 0.2, X_NTAP + 1.4
    y_vss = EDGE + sum(U_VSS) / 2
    y_vdd = EDGE + sum(U_VDD) / 2
    y_vtune = EDGE + U_PMOS - 0.40
    d.box(METAL2, x_vss - 0.1, -y_vss, x_vss + 0.1, y_vss)
    d.box(METAL2, x_vdd - 0.1, -y_vdd, x_vdd + 0.1, y_vdd)
    d.box(METAL2, x_vtune - 0.1, -y_vtune, x_vtune + 0.1, y_vtune)
    for sign in (1, -1):
        d.via1(x_vss, sign * y_vss)
        d.via1(x_vdd, sign * y_vdd)
    for y in SHIELD_Y:
        d.via2(x_vss, y)

    # ports
    for node, y in enumerate(BUS_Y):
        d.label(f"p{node}", METAL3_LABEL, METAL3_PIN, bus_left, y - BUS_WIDTH / 2, bus_left + 0.6, y + BUS_WIDTH / 2)
    d.label("vtune", METAL1_LABEL, METAL1_PIN, x_vtune - 0.8, y_vtune - 0.145, x_vtune - 0.2, y_vtune + 0.145)
    d.label("vdd", METAL1_LABEL, METAL1_PIN, X_LEFT, y_vdd - 0.15, X_LEFT + 0.6, y_vdd + 0.15)
    d.label("vss", METAL1_LABEL, METAL1_PIN, 0.0, y_vss - 0.15, 0.6, y_vss + 0.15)
    return top


def main():
    cells = make_pcells()
    top = draw(cells)
    library = gdstk.Library("fro_core", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUT.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT / "fro_core.gds"))
    print(f"wrote {OUT / 'fro_core.gds'}")


if __name__ == "__main__":
    main()
