"""Draws the ring VCO with its buffers into build/gds/noovar_vco.gds.

Run with the kit's Python ($PYTHON_EXE), which has the klayout module for the PCells; gdstk places and wires them.
Coordinates are in um.
"""

import os
import sys
from pathlib import Path

import gdstk

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
OUT = Path("build/gds")

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
TEXT = 25

STAGES = 15
PITCH = 4.4
# folded order: every ring wire spans two pitches, the return one too
ORDER = [0, 14, 1, 13, 2, 12, 3, 11, 4, 10, 5, 9, 6, 8, 7]

# rows: vss rail at 0, vdd rail at 3.78 (buffer row below), vss rail at 11.1 (devices above)
VDD_Y, VSS_TOP_Y = 3.78, 11.1
PMOS_Y, NMOS_Y = 4.5, 9.5
VBP_Y, INPUT_Y, ICTL_Y = 7.86, 8.52, 9.14
RESET_ROUTE_Y = 11.75
# ring tracks a micron apart, since coupling between ring nodes slows the ring most
TRACKS = [4.7, 5.7, 6.7]

# stage columns: starving devices at 0, switches at 1.9, reset device at 3.1, buffer at 2.08
SWITCH_X, RESET_X, BUFFER_X = 1.9, 3.1, 2.08
NODE_X = SWITCH_X + 0.66
INPUT_X = SWITCH_X - 0.2

# bias columns left of stage 0: pmos master and nmos mirror, nmos master, degeneration, reset inverter
MIRROR_X, MASTER_X, RESISTOR_X, INVERTER_X = -4.6, -2.7, -7.3, -1.7
RESISTOR_Y = 1.3

DEVICES = {
    "vco_pmos_3u": ("pmos", {"w": "3u", "l": "0.13u", "ng": 1}),
    "vco_pmos_1u": ("pmos", {"w": "1u", "l": "0.13u", "ng": 1}),
    "vco_nmos_1u": ("nmos", {"w": "1u", "l": "0.13u", "ng": 1}),
    "vco_nmos_0u5": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}),
    "vco_nmos_0u3": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": 1}),
    "vco_rppd_5u5": ("rppd", {"w": "0.5u", "l": "5.5u", "b": 0}),
}


def draw_pcells(folder):
    """Each kit PCell in a layout of its own, flattened into a cell named after its size."""
    tech = KIT / "libs.tech/klayout/python"
    sys.path[0:0] = [str(tech), str(tech / "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

    folder.mkdir(parents=True, exist_ok=True)
    for name, (pcell, params) in DEVICES.items():
        layout = pya.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"the kit has no PCell {pcell}")
        top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        top.flatten(True)
        layout.write(str(folder / f"{name}.gds"))


def read_cells(path, names):
    library = gdstk.read_gds(str(path))
    found = {cell.name: cell for cell in library.cells}
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"{path} lacks {', '.join(missing)}")
    cells = {}
    for name in names:
        cells[name] = found[name]
        for below in found[name].dependencies(True):
            cells[below.name] = below
    return cells


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def metal(self, level, x0, y0, x1, y1):
        self.box(METAL[level], x0, y0, x1, y1)

    def via(self, level, x, y):
        self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def contact(self, x, y):
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def up_to_metal3(self, x, y):
        """Via1 and Via2 stacked at (x, y), with a Metal2 landing pad."""
        self.via(1, x, y)
        self.metal(2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        self.via(2, x, y)

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (x, y)))

    def label(self, level, text, x, y):
        layer = METAL[level][0]
        self.cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=TEXT))

    def gate_contact(self, x, y):
        """A poly pad with one contact and its Metal1, centred at (x, y)."""
        self.box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.contact(x, y)
        self.metal(1, x - 0.15, y - 0.18, x + 0.15, y + 0.18)

    def gate_above(self, x, top, y):
        """Gate of a device at column x, whose poly ends at top, brought up to a contact at y."""
        self.box(POLY, x + 0.34, top - 0.1, x + 0.47, y)
        self.gate_contact(x + 0.405, y)

    def gate_below(self, x, bottom, y):
        self.box(POLY, x + 0.34, y, x + 0.47, bottom + 0.1)
        self.gate_contact(x + 0.405, y)


def stage_cell(devices, buffer):
    """One stage: starving pmos, switch pmos, switch nmos, starving nmos, reset nmos and the output buffer."""
    cell = gdstk.Cell("noovar_vco_stage")
    d = Drawing(cell)
    d.place(devices["vco_pmos_3u"], 0, PMOS_Y)
    d.place(devices["vco_pmos_1u"], SWITCH_X, PMOS_Y + 2.0)
    d.place(devices["vco_nmos_1u"], 0, NMOS_Y)
    d.place(devices["vco_nmos_0u5"], SWITCH_X, NMOS_Y)
    d.place(devices["vco_nmos_0u3"], RESET_X, NMOS_Y)
    d.place(buffer, BUFFER_X, 0)

    # starving pmos: source on the vdd rail, gate on vbp
    d.metal(1, 0.07, VDD_Y, 0.23, PMOS_Y)
    d.gate_above(0, PMOS_Y + 3.18, VBP_Y)
    d.via(1, 0.405, VBP_Y)

    # starving drains to the switches' sources
    d.metal(1, 0.58, PMOS_Y + 2.3, SWITCH_X + 0.23, PMOS_Y + 2.6)
    d.metal(1, 0.58, NMOS_Y + 0.05, SWITCH_X + 0.23, NMOS_Y + 0.35)

    # starving nmos: source on the top vss rail, gate on ictl
    d.metal(1, 0.07, NMOS_Y + 1.0, 0.23, VSS_TOP_Y)
    d.gate_below(0, NMOS_Y - 0.18, ICTL_Y)
    d.via(1, 0.405, ICTL_Y)

    # input: one poly line through both switch gates, contact to the left
    d.box(POLY, SWITCH_X + 0.34, PMOS_Y + 3.1, SWITCH_X + 0.47, NMOS_Y - 0.1)
    d.box(POLY, INPUT_X - 0.15, INPUT_Y - 0.15, SWITCH_X + 0.47, INPUT_Y + 0.15)
    d.contact(INPUT_X, INPUT_Y)
    d.metal(1, INPUT_X - 0.15, INPUT_Y - 0.18, INPUT_X + 0.15, INPUT_Y + 0.18)
    d.up_to_metal3(INPUT_X, INPUT_Y)

    # output node: both switch drains, the reset drain and the buffer input on one metal3 line
    pmos_drain_y, nmos_drain_y, buffer_input_y = PMOS_Y + 2.55, NMOS_Y + 0.27, 2.095
    d.metal(1, NODE_X - 0.15, PMOS_Y + 2.3, NODE_X + 0.15, PMOS_Y + 2.8)
    d.metal(1, NODE_X - 0.15, NMOS_Y + 0.05, NODE_X + 0.15, NMOS_Y + 0.49)
    d.metal(1, NODE_X + 0.08, NMOS_Y + 0.05, RESET_X + 0.23, NMOS_Y + 0.25)
    for y in (pmos_drain_y, nmos_drain_y, buffer_input_y):
        d.up_to_metal3(NODE_X, y)
    d.metal(3, NODE_X - 0.1, buffer_input_y - 0.25, NODE_X + 0.1, nmos_drain_y + 0.25)

    # reset device: source on the top rail, gate contact to the left of its poly
    d.metal(1, RESET_X + 0.58, NMOS_Y + 0.3, RESET_X + 0.74, VSS_TOP_Y)
    d.box(POLY, RESET_X + 0.34, NMOS_Y + 0.4, RESET_X + 0.47, NMOS_Y + 0.55)
    d.box(POLY, RESET_X + 0.05, NMOS_Y + 0.51, RESET_X + 0.47, NMOS_Y + 0.81)
    d.contact(RESET_X + 0.2, NMOS_Y + 0.66)
    d.metal(1, RESET_X + 0.05, NMOS_Y + 0.48, RESET_X + 0.35, NMOS_Y + 0.84)
    return cell


def ring_wires(position):
    """Metal4 tracks for the ring nodes: [source x, target x, x0, x1, track], every wire two pitches long."""
    wires = []
    for stage in range(STAGES):
        source, target = position[stage], position[(stage + 1) % STAGES]
        x_source = source * PITCH + NODE_X
        x_target = target * PITCH + INPUT_X
        x0, x1 = sorted((x_source, x_target))
        # the two wires between neighbours get a stub outward, so their load equals the others'
        if abs(source - target) == 1:
            if min(source, target) == 0:
                x0 -= PITCH
            else:
                x1 += PITCH
        wires.append([x_source, x_target, x0 - 0.15, x1 + 0.15, None])
    ends = []
    for wire in sorted(wires, key=lambda wire: wire[2]):
        for track, end in enumerate(ends):
            if wire[2] > end + 0.3:
                break
        else:
            track = len(ends)
            ends.append(None)
        if track >= len(TRACKS):
            raise SystemExit("the ring wires need more tracks than are drawn")
        ends[track] = wire[3]
        wire[4] = track
    return wires


def main():
    draw_pcells(OUT / "pcells")
    devices = {}
    for name in DEVICES:
        devices.update(read_cells(OUT / "pcells" / f"{name}.gds", [name]))
    standard = read_cells(KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds", ["sg13g2_buf_1", "sg13g2_inv_1"])

    stage = stage_cell(devices, standard["sg13g2_buf_1"])
    top = gdstk.Cell("noovar_vco")
    d = Drawing(top)
    position = {stage_number: slot for slot, stage_number in enumerate(ORDER)}
    for stage_number in range(STAGES):
        x = position[stage_number] * PITCH
        d.place(stage, x, 0)
        d.label(1, f"p{stage_number}", x + BUFFER_X + 1.45, 2.5)
        if stage_number != 0:
            d.metal(1, x + RESET_X + 0.05, NMOS_Y + 0.84, x + RESET_X + 0.35, VSS_TOP_Y)

    left, right = RESISTOR_X - 0.5, STAGES * PITCH + 0.2
    well_left = MIRROR_X - 0.5

    # rails, with substrate and well ties under them
    for y in (0, VSS_TOP_Y):
        d.metal(1, left, y - 0.22, right, y + 0.22)
        d.box(ACTIV, left + 0.2, y - 0.15, right - 0.2, y + 0.15)
        d.box(PSD, left + 0.17, y - 0.18, right - 0.17, y + 0.18)
    d.metal(1, left, VDD_Y - 0.22, right, VDD_Y + 0.22)
    d.box(ACTIV, well_left + 0.3, VDD_Y - 0.15, right - 0.3, VDD_Y + 0.15)
    d.box(NWELL, well_left, 1.75, right, PMOS_Y + 3.35)
    cells = [(x * PITCH + BUFFER_X, 1.92) for x in range(STAGES)] + [(INVERTER_X, 1.44)]

    def free(x):
        return all(x < start - 0.4 or x > start + width + 0.4 for start, width in cells)

    x = left + 0.5
    while x < right - 0.5:
        if free(x):
            d.contact(x, 0)
            if x > well_left + 0.6:
                d.contact(x, VDD_Y)
        d.contact(x, VSS_TOP_Y)
        x += 0.6

    # vss rails joined at both ends on metal2
    for x in (left + 0.2, right - 0.2):
        d.metal(2, x - 0.15, -0.22, x + 0.15, VSS_TOP_Y + 0.22)
        d.via(1, x, 0)
        d.via(1, x, VSS_TOP_Y)

    # bias lines across the row
    d.metal(2, MIRROR_X, VBP_Y - 0.15, right - 0.6, VBP_Y + 0.15)
    d.metal(2, well_left, ICTL_Y - 0.15, right - 0.6, ICTL_Y + 0.15)

    # pmos master: diode on vbp
    d.place(devices["vco_pmos_3u"], MIRROR_X, PMOS_Y)
    d.metal(1, MIRROR_X + 0.07, VDD_Y, MIRROR_X + 0.23, PMOS_Y)
    d.gate_above(MIRROR_X, PMOS_Y + 3.18, VBP_Y)
    d.via(1, MIRROR_X + 0.405, VBP_Y)
    d.metal(1, MIRROR_X + 0.58, PMOS_Y + 3.0, MIRROR_X + 0.74, VBP_Y + 0.18)
    d.metal(1, MIRROR_X + 0.255, VBP_Y - 0.18, MIRROR_X + 0.74, VBP_Y + 0.18)

    # nmos mirror: ictl in, vbp out through metal3
    d.place(devices["vco_nmos_1u"], MIRROR_X, NMOS_Y)
    d.metal(1, MIRROR_X + 0.07, NMOS_Y + 1.0, MIRROR_X + 0.23, VSS_TOP_Y)
    d.gate_below(MIRROR_X, NMOS_Y - 0.18, ICTL_Y)
    d.via(1, MIRROR_X + 0.405, ICTL_Y)
    d.metal(1, MIRROR_X + 0.51, NMOS_Y + 0.05, MIRROR_X + 0.81, NMOS_Y + 0.49)
    d.up_to_metal3(MIRROR_X + 0.66, NMOS_Y + 0.27)
    d.via(2, MIRROR_X + 0.66, VBP_Y)
    d.metal(3, MIRROR_X + 0.51, VBP_Y - 0.15, MIRROR_X + 0.81, NMOS_Y + 0.52)

    # nmos master: diode on ictl, source to the degeneration resistor
    d.place(devices["vco_nmos_1u"], MASTER_X, NMOS_Y)
    d.gate_below(MASTER_X, NMOS_Y - 0.18, ICTL_Y)
    d.via(1, MASTER_X + 0.405, ICTL_Y)
    d.metal(1, MASTER_X + 0.255, ICTL_Y - 0.18, MASTER_X + 0.74, ICTL_Y + 0.18)
    d.metal(1, MASTER_X + 0.58, ICTL_Y, MASTER_X + 0.74, NMOS_Y + 0.1)
    d.metal(1, MASTER_X + 0.0, NMOS_Y + 0.65, MASTER_X + 0.3, NMOS_Y + 1.1)
    d.up_to_metal3(MASTER_X + 0.15, NMOS_Y + 0.95)

    # degeneration resistor: bottom to the vss rail, top up to metal3 and over to the master's source
    d.place(devices["vco_rppd_5u5"], RESISTOR_X, RESISTOR_Y)
    d.metal(1, RESISTOR_X + 0.02, 0, RESISTOR_X + 0.48, RESISTOR_Y - 0.13)
    top_contact = RESISTOR_Y + 5.5 + 0.28
    d.up_to_metal3(RESISTOR_X + 0.25, top_contact)
    d.metal(3, RESISTOR_X + 0.1, top_contact - 0.25, RESISTOR_X + 0.4, NMOS_Y + 1.1)
    d.metal(3, RESISTOR_X + 0.1, NMOS_Y + 0.8, MASTER_X + 0.3, NMOS_Y + 1.1)

    # reset inverter, its output over metal3 and metal2 to stage 0's reset gate
    d.place(standard["sg13g2_inv_1"], INVERTER_X, 0)
    reset_x, gate_x = INVERTER_X + 0.97, position[0] * PITCH + RESET_X + 0.2
    gate_y = NMOS_Y + 0.66
    d.up_to_metal3(reset_x, 2.5)
    d.metal(3, reset_x - 0.15, 2.25, reset_x + 0.15, RESET_ROUTE_Y + 0.15)
    d.via(2, reset_x, RESET_ROUTE_Y)
    d.metal(2, reset_x - 0.15, RESET_ROUTE_Y - 0.15, gate_x + 0.15, RESET_ROUTE_Y + 0.15)
    d.metal(2, gate_x - 0.15, gate_y - 0.18, gate_x + 0.15, RESET_ROUTE_Y + 0.15)
    d.via(1, gate_x, gate_y)

    # ring wires: metal3 from each input down to its track, metal4 along the track
    for source, target, x0, x1, track in ring_wires(position):
        y = TRACKS[track]
        d.metal(4, x0, y - 0.1, x1, y + 0.1)
        d.via(3, source, y)
        d.via(3, target, y)
        d.metal(3, target - 0.1, y - 0.15, target + 0.1, INPUT_Y + 0.25)

    # ports
    d.label(1, "vss", left + 0.6, 0)
    d.label(1, "vss", left + 0.6, VSS_TOP_Y)
    d.label(1, "vdd", left + 0.6, VDD_Y)
    d.label(2, "ictl", well_left + 0.2, ICTL_Y)
    d.label(1, "rst_n", INVERTER_X + 0.4675, 1.685)

    library = gdstk.Library("noovar_vco", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUT.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT / "noovar_vco.gds"))
    (x0, y0), (x1, y1) = top.bounding_box()
    width, height = x1 - x0, y1 - y0
    print(f"build/gds/noovar_vco.gds: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
