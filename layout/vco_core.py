"""Layout of the VCO core"""
import math
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

STRIP = 0.26  # Metal1 and Metal2 over a source or drain strip
LOW_GAP = 0.3  # Activ to the low bus
HIGH_GAP = 0.8  # Activ to the high bus
GAP = 1.4  # Activ to Activ in a row
REACH = GAP / 2 + 0.2  # gate strap into the gap, to its riser
CUT = {"Cont": (0.16, 0.18), "Via1": (0.19, 0.22), "Via2": (0.19, 0.22)}
WELL = (31, 0)  # NWell, which kit.py does not name
BUS = 2.0  # TP and TN buses of the pair rows (Metal3)
TRUNK = 10.0  # TP and TN trunks (TopMetal1 and TopMetal2)
CF_GAP = 6.0  # between the fixed capacitors, for their cross links
SWITCH_GAP = 2.0  # between the halves of a bank switch, for the gate riser
MIM_AREA = 5000.0  # largest MIM square drawn, under the 5625 um2 of MIM.g
SHIELD = (0.8, 0.4)  # VSS shield beside each FSK stair: space and width on Metal5
ARM_CLEAR = 0.6  # a shield's end to a crossing Metal5 arm
GATE_PAD = 2.4  # varactor gate strap widened upward for the Metal1 to Metal5 stack
STRAP = {"vss": 20.0, "space": 6.0}  # VSS strap width on TopMetal2, and its space to VDD and the trunks


class Block:
    """A device with its strips, gate strap and buses, drawn in its own cell."""

    def __init__(self, cell, terms):
        self.cell = cell
        self.terms = terms


class Placed:
    """A block placed in the top cell; its terminals in top-cell um."""

    def __init__(self, block, trans):
        self.block = block
        self.trans = trans

    def __getitem__(self, name):
        return self.block.terms[name].transformed(self.trans)


class Sheet:
    """The top cell and the drawing steps that the floor plan uses."""

    def __init__(self, devices, ports):
        self.devices = devices
        self.ports = ports
        self.layout, self.top = kit.new_layout("vco_core")
        self.count = 0

    def rect(self, name, x1, y1, x2, y2, cell=None):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        if name == "NWell":
            box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
            (cell or self.top).shapes(self.layout.layer(*WELL)).insert(box)
            return box
        return kit.rect(self.layout, cell or self.top, name, x1, y1, x2, y2)

    def box(self, name, box, cell=None):
        return self.rect(name, box.left, box.bottom, box.right, box.top, cell)

    def stack(self, bottom, upper, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        return kit.via_stack(self.layout, self.top, bottom, upper, x1, y1, x2, y2)

    def cuts(self, name, x1, y1, x2, y2, cell=None):
        size, space = CUT[name]
        kit.cut_array(self.layout, cell or self.top, name, db.DBox(x1, y1, x2, y2), size, space)

    def place(self, block, x, y, mirror=False, flip=False):
        """Place a block; mirror turns x into -x, flip turns y into -y, both about the block's origin."""
        rotation = 180 if mirror else 0
        trans = db.DCplxTrans(1.0, rotation, mirror != flip, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(block.cell.cell_index(), trans))
        return Placed(block, trans)

    def pcell(self, name, params, x, y, rotation=0):
        return kit.place(self.top, kit.pcell(self.layout, name, params), snap(x), snap(y), rotation)

    def put(self, cell, x, y):
        return kit.place(self.top, cell, snap(x), snap(y))

    def device(self, device, x, y, rotation=0, sign=-1, **override):
        """Place a table device; on the right side (sign 1) as the mirror image of x, y."""
        cell = kit.device_cell(self.layout, device, **override)
        trans = db.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
        if sign > 0:
            trans = db.DCplxTrans(1.0, 180, True, 0.0, 0.0) * trans
        return self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def boxes(self, instance, name):
        return kit.boxes(self.layout, instance, name)

    def fingers(self, device, low="even", high="odd", reach=(0.0, 0.0), low_width=0.5,
                high_width=0.5, tie=False, gate_rows=1, **override):
        """A MOS device with its strips split into a Metal1 bus below and a Metal2 bus above.

        The gate strap lies above the Activ, under the Metal2 strips. A tied
        device has its gate on its first strip, as a dummy must. Extra rows of
        gate contacts lie above the strap, for the caller's Metal1 to cover.
        """
        self.count += 1
        cell = self.layout.create_cell(f"block{self.count}")
        instance = kit.place_device(self.layout, cell, device, 0.0, 0.0, **override)
        strips = kit.boxes(self.layout, instance, "Metal1")
        gates = kit.boxes(self.layout, instance, "GatPoly")
        activ = db.DBox()
        for part in kit.boxes(self.layout, instance, "Activ"):
            activ += part
        top = activ.top
        chosen = {"even": lambda i: i % 2 == 0, "odd": lambda i: i % 2 == 1,
                  "all": lambda i: True, "none": lambda i: False}
        lows = [i for i in range(len(strips)) if chosen[low](i)]
        highs = [i for i in range(len(strips)) if chosen[high](i)]
        low_bus = (-LOW_GAP - low_width, -LOW_GAP)
        high_bus = (top + HIGH_GAP, top + HIGH_GAP + high_width)
        xs = [strip.center().x for strip in strips]

        def draw(name, x1, y1, x2, y2):
            self.rect(name, x1, y1, x2, y2, cell)

        # Strips: down to the low bus, or through Via1 up to the high bus
        for index, strip in enumerate(strips):
            x, y1, y2 = xs[index], strip.bottom, strip.top
            if index in highs:
                middle = (y1 + y2) / 2
                reach_y = max((y2 - y1) / 2 - 0.06, 0.095)
                self.cuts("Via1", x - 0.095, middle - reach_y, x + 0.095, middle + reach_y, cell)
                y1, y2 = min(y1, middle - 0.145, y2 - 0.36), max(y2, middle + 0.145)
                draw("Metal2", x - STRIP / 2, y1, x + STRIP / 2, high_bus[1])
            if index in lows:
                y1 = low_bus[0]
            draw("Metal1", x - STRIP / 2, y1, x + STRIP / 2, y2)
        terms = {"activ": activ}
        if lows:
            terms["low"] = db.DBox(xs[lows[0]] - STRIP / 2, low_bus[0], xs[lows[-1]] + STRIP / 2, low_bus[1])
            self.box("Metal1", terms["low"], cell)
        if highs:
            terms["high"] = db.DBox(xs[highs[0]] - STRIP / 2, high_bus[0], xs[highs[-1]] + STRIP / 2, high_bus[1])
            self.box("Metal2", terms["high"], cell)

        # Gate strap: poly with one row of contacts, Metal1 over it
        x1, x2 = gates[0].left - 0.1, gates[-1].right + 0.1
        if x2 - x1 < 0.36:
            middle = (x1 + x2) / 2
            x1, x2 = middle - 0.18, middle + 0.18
        draw("GatPoly", x1, top + 0.1, x2, top + 0.6 + 0.34 * (gate_rows - 1))
        for row in range(gate_rows):
            step = 0.34 * row
            self.cuts("Cont", x1 + 0.07, top + 0.27 + step, x2 - 0.07, top + 0.43 + step, cell)
        if tie:
            x = xs[0]
            draw("Metal1", x - STRIP / 2, strips[0].top - 0.05, x + STRIP / 2, top + 0.48)
            x1 = min(x1, x - STRIP / 2)
        terms["gate"] = db.DBox(x1 - reach[0], top + 0.22, x2 + reach[1], top + 0.48)
        self.box("Metal1", terms["gate"], cell)
        return Block(cell, terms)

    def riser(self, gate, left, y2):
        """Via1 at one end of a gate strap and a Metal2 riser from it to y2."""
        x = gate.left if left else gate.right - 0.4
        self.cuts("Via1", x, gate.bottom, x + 0.4, gate.top)
        box = db.DBox(x, min(gate.bottom, y2), x + 0.4, max(gate.top, y2))
        self.box("Metal2", box)
        return box

    def via2(self, box):
        """Metal2 and Metal3 over a box with Via2 between them."""
        return kit.via_stack(self.layout, self.top, "Metal2", "Metal3", box.left, box.bottom, box.right, box.top)


class FloorPlan:
    """Every device of the table at its place, and the wiring between them."""

    def __init__(self, sheet):
        self.sheet = sheet
        self.devices = sheet.devices
        self.placed = set()
        self.drops = []  # (net, x1, x2, y, layer): a vertical wire from y to the net's track
        self.columns_m4 = []  # x ranges of the Metal4 verticals that reach the tracks
        self.varactors = {}

    def device(self, name):
        self.placed.add(name)
        return self.devices[name]

    def drop(self, net, x1, x2, y, layer="Metal2"):
        self.drops.append((net, min(x1, x2), max(x1, x2), y, layer))
        if layer == "Metal4":
            self.columns_m4.append((min(x1, x2), max(x1, x2)))

    def rect(self, name, x1, y1, x2, y2):
        return self.sheet.rect(name, x1, y1, x2, y2)

    def stack(self, bottom, upper, x1, y1, x2, y2):
        return self.sheet.stack(bottom, upper, x1, y1, x2, y2)

    def tap(self, kind, x1, y1, x2, y2):
        """A substrate (ptap1) or n-well (ntap1) tie filling a box."""
        self.sheet.pcell(kind, {"w": kit.size(x2 - x1), "l": kit.size(y2 - y1)}, x1, y1)

    def ring(self, kind, box, width=0.78):
        """Four tie strips around a box, Activ apart at the corners, Metal1 joined."""
        self.tap(kind, box.left, box.bottom, box.right, box.bottom + width)
        self.tap(kind, box.left, box.top - width, box.right, box.top)
        for x in (box.left, box.right - width):
            self.tap(kind, x, box.bottom + width + 0.4, x + width, box.top - width - 0.4)
            self.rect("Metal1", x + 0.09, box.bottom + 0.09, x + width - 0.09, box.top - 0.09)

    def draw(self):
        self.core()
        y = self.tail()
        self.top_y = self.tank_caps(y)
        self.coupling_bottom = self.coupling_column(self.top_y)
        self.switch_rows(self.coupling_bottom)
        self.spines()
        self.bar_top = self.resistor_band()
        self.outboard_resistors()
        self.outboard_lines()
        self.tracks()
        self.bias_row()
        self.cap_strip()
        self.bottom_y = self.column_bottom + 3.2
        self.trunks()
        self.supply_straps()
        self.ports()
        unplaced = sorted(set(self.devices) - self.placed)
        if unplaced:
            raise SystemExit(f"vco_core.py: no place for {' '.join(unplaced)}")

    def span(self, sign, near, far, y1, y2, name):
        """A rectangle between distances near and far from the axis on one side."""
        return self.rect(name, sign * near, y1, sign * far, y2)

    # Cross-coupled pairs, tail and fixed capacitors
    def pair_row(self, first, second, y, flip):
        """Units A B B A with two dummy fingers at each end, centred on the axis."""
        a, b = self.device(first), self.device(second)
        if (a[2]["w"], a[2]["l"], a[2]["ng"]) != (b[2]["w"], b[2]["l"], b[2]["ng"]):
            raise SystemExit(f"vco_core.py: {first} and {second} must be equal for the common-centroid row")
        width, fingers = size_of(a, "w"), int(a[2]["ng"])
        if fingers % 2:
            raise SystemExit(f"vco_core.py: {first} needs an even finger count to split in two units")
        finger = width / fingers
        sheet = self.sheet
        unit = sheet.fingers(a, reach=(REACH, 0.0), low_width=0.6, high_width=0.6,
                             w=kit.size(width / 2), ng=str(fingers // 2))
        dummy = sheet.fingers(a, low="all", high="none", tie=True, low_width=0.6,
                              w=kit.size(2 * finger), ng="2")
        order = [(dummy, False, None), (unit, False, a), (unit, False, b),
                 (unit, True, b), (unit, True, a), (dummy, True, None)]
        total = sum(block.terms["activ"].width() for block, _, _ in order) + GAP * (len(order) - 1)
        x = -total / 2
        placed = []
        for block, mirror, device in order:
            span = block.terms["activ"].width()
            placed.append((sheet.place(block, x + span if mirror else x, y, mirror, flip), device))
            x += span + GAP
        return placed, total, unit.terms["activ"].height()

    def core(self):
        sheet = self.sheet
        nmos, total_n, height_n = self.pair_row("MN1", "MN2", 0.0, False)
        high_n = height_n + HIGH_GAP + 0.6
        buses = {"TP": (high_n + 0.4, high_n + 0.4 + BUS)}
        buses["TN"] = (buses["TP"][1] + 0.6, buses["TP"][1] + 0.6 + BUS)

        # PMOS row upside down, its gate side 0.4 um above the buses
        height_p_activ = size_of(self.device("MP1"), "w") / int(self.device("MP1")[2]["ng"])
        base_p = buses["TN"][1] + 0.4 + HIGH_GAP + 0.6 + height_p_activ
        pmos, total_p, _ = self.pair_row("MP1", "MP2", base_p, True)
        self.x_core = total_p / 2 + 6.0
        self.rows = {"nmos": nmos, "pmos": pmos, "buses": buses, "base_p": base_p}

        # Substrate ring around the NMOS row, its bottom side under the VSS bus
        left_n, right_n = -total_n / 2, total_n / 2
        ring = (-1.4, high_n + 0.5, left_n - 1.5, right_n + 1.5)
        bottom, top, x1, x2 = ring
        self.ring("ptap1", db.DBox(x1, bottom, x2, top + 0.78))
        self.rect("Metal1", left_n, -0.9, right_n, -0.3)
        self.ring_n = db.DBox(x1, bottom, x2, top + 0.78)
        self.rows["nmos_low"] = db.DBox(left_n, bottom + 0.09, right_n, -0.3)

        # PMOS row: n-well on VT, a tie along the source side
        left_p, right_p = -total_p / 2, total_p / 2
        self.rect("Metal1", left_p, base_p + 0.3, right_p, base_p + 0.9)
        self.rows["pmos_low"] = db.DBox(left_p, base_p + 0.3, right_p, base_p + 1.5)
        self.tap("ntap1", left_p, base_p + 0.6, right_p, base_p + 1.6)
        self.well_p = db.DBox(left_p - 1.0, base_p - height_p_activ - 0.9, right_p + 1.0, base_p + 1.84)
        self.sheet.box("NWell", self.well_p)

        # Buses to both trunks; TP on the left, TN on the right
        edge = self.x_core + TRUNK
        self.rect("Metal3", -edge + 1.0, buses["TP"][0], total_p / 2 + 0.5, buses["TP"][1])
        self.rect("Metal3", -total_p / 2 - 0.5, buses["TN"][0], edge - 1.0, buses["TN"][1])

        # Drains and gates onto the buses: NMOS from below on Metal2, PMOS
        # from above on Metal4, so that the two rows' plates never meet
        for place, device in nmos:
            if device is None:
                continue
            drain, gate = buses[device[1][0]], buses[device[1][1]]
            high = place["high"]
            sheet.box("Metal2", db.DBox(high.left, high.bottom, high.right, drain[1]))
            sheet.via2(db.DBox(high.left + 0.3, drain[0], high.right - 0.3, drain[1]))
            strap = place["gate"]
            riser = sheet.riser(strap, strap.left < place["activ"].left, gate[1])
            sheet.via2(db.DBox(riser.left, gate[0], riser.right, gate[1]))
        for place, device in pmos:
            if device is None:
                continue
            drain, gate = buses[device[1][0]], buses[device[1][1]]
            high = place["high"]
            self.stack("Metal2", "Metal4", high.left, high.bottom, high.right, high.top)
            self.rect("Metal4", high.left, drain[0], high.right, high.top)
            self.stack("Metal3", "Metal4", high.left + 0.3, drain[0], high.right - 0.3, drain[1])
            strap = place["gate"]
            riser = sheet.riser(strap, strap.left < place["activ"].left, strap.bottom - 0.7)
            self.stack("Metal2", "Metal4", riser.left, riser.bottom, riser.right, riser.top)
            self.rect("Metal4", riser.left, gate[0], riser.right, riser.top)
            self.stack("Metal3", "Metal4", riser.left, gate[0], riser.right, gate[1])

    def tail(self):
        """Tail in its own n-well on VDD above the PMOS row, ringed by n-well ties.

        The sources take the low bus over the lower tie; the drains leave on
        Metal2 at the top and come down the left side onto VT.
        """
        sheet, base_p = self.sheet, self.rows["base_p"]
        device = self.device("MT")
        self.tail_device = device
        block = sheet.fingers(device, reach=(0.0, REACH), low_width=0.6, high_width=0.6)
        width = block.terms["activ"].width()
        tail = sheet.place(block, -width / 2, base_p + 7.0)
        activ, high = tail["activ"], tail["high"]

        # Ties on VDD all round; the lower one keeps 3.2 um of n-buried layer from the VT tie
        ring = db.DBox(activ.left - REACH - 1.6, base_p + 5.5, activ.right + REACH + 1.6, high.top + 1.6)
        self.ring("ntap1", ring, width=1.0)
        sheet.box("NWell", ring.enlarged(0.3, 0.3))

        # Drains out over the left tie and down onto VT
        x1, x2 = ring.left - 4.0, ring.left - 1.0
        self.rect("Metal2", x1, high.bottom, high.left + 0.5, high.top)
        self.rect("Metal2", x1, base_p + 0.63, x2, high.top)
        self.tail_box = tail
        self.tail_ring = ring
        self.tail_drain = db.DBox(x1, base_p + 0.63, x2, high.top)
        return ring.top + 0.3

    def tank_caps(self, y):
        """Tail capacitor CT, then the fixed capacitors CF1 and CF2 side by side above it."""
        sheet = self.sheet
        ct = self.device("CT")
        side = size_of(ct, "w")
        y_ct = y + 3.0
        cap = sheet.device(ct, -side / 2, y_ct)
        roof = sheet.boxes(cap, "TopMetal1")[0]
        plate = sheet.boxes(cap, "Metal5")[0]

        # CT top plate to VT: on up the tail's drain wire
        drain = self.tail_drain
        self.rect("Metal2", drain.left, drain.top, drain.right, y_ct + 4.0)
        self.stack("Metal2", "TopMetal1", drain.left, y_ct + 2.0, drain.right, y_ct + 4.0)
        self.rect("TopMetal1", drain.left, y_ct + 2.0, roof.left + 2.0, y_ct + 4.0)

        # CT bottom plate to VSS: Metal5 down both sides onto the NMOS ring
        ring = self.ring_n
        outside = max(self.tail_ring.right, ring.right) + 5.5
        for sign in (-1, 1):
            x1, x2 = sorted((sign * outside, sign * (outside + 2.0)))
            y1 = ring.center().y - 1.0
            self.rect("Metal5", x1, y1, x2, plate.top - 4.0)
            self.rect("Metal5", sign * (plate.right - 1.0), plate.top - 6.0, x1 if sign < 0 else x2, plate.top - 4.0)
            self.span(sign, ring.right - 0.78, outside + 1.0, y1, y1 + 2.0, "Metal5")
            self.stack("Metal1", "Metal5", sign * ring.right, y1, sign * (ring.right - 0.78), y1 + 2.0)

        # Fixed capacitors: CF1 left, CF2 right, each bottom plate linked to the other's top plate
        y_cf = plate.top + 3.6
        caps = {}
        for name, sign in (("CF1", -1), ("CF2", 1)):
            device = self.device(name)
            width = size_of(device, "w")
            x = CF_GAP / 2 if sign > 0 else -CF_GAP / 2 - width
            cap = sheet.device(device, x, y_cf)
            caps[name] = (sheet.boxes(cap, "TopMetal1")[0], sheet.boxes(cap, "Metal5")[0], device)
        height = min(size_of(caps[n][2], "l") for n in caps)
        middle = y_cf + height / 2
        for name, sign, level in (("CF1", -1, 1), ("CF2", 1, -1)):
            other_roof = caps["CF2" if name == "CF1" else "CF1"][0]
            y1, y2 = sorted((middle + level * 1.0, middle + level * 7.0))
            own_roof = caps[name][0]
            near = own_roof.right + 1.7 if sign < 0 else own_roof.left - 1.7  # TopMetal1 space to its own roof
            far = -sign * (CF_GAP / 2 - 1.3)  # Metal5 space to the other plate
            self.rect("Metal5", sign * CF_GAP / 2, y1, far, y2)
            self.stack("Metal5", "TopMetal1", near, y1, far, y2)
            edge = other_roof.left + 1.0 if sign < 0 else other_roof.right - 1.0
            self.rect("TopMetal1", near, y1, edge, y2)
        self.cf = caps
        return y_cf + height + 0.6

    def trunks(self):
        """TP and TN on TopMetal1 and TopMetal2 beside the core, up to the coil edge."""
        buses = self.rows["buses"]
        inner, outer = self.x_core, self.x_core + TRUNK
        bottom, top = self.bottom_y, self.top_y + 2.0
        for net, sign in (("TP", -1), ("TN", 1)):
            x1, x2 = sorted((sign * inner, sign * outer))
            self.stack("TopMetal1", "TopMetal2", x1, bottom, x2, top)
            bus = buses[net]
            self.stack("Metal3", "TopMetal1", x1 + 1.0, bus[0], x2 - 1.0, bus[1])
            roof = self.cf["CF1" if sign < 0 else "CF2"][0]
            self.rect("TopMetal1", sign * inner, roof.bottom + 1.0, roof.left + 1.0 if sign < 0 else roof.right - 1.0,
                      roof.top - 1.0)
            kit.label(self.sheet.layout, self.sheet.top, "TopMetal2", net, (x1 + x2) / 2, top - 1.0,
                      (x1, top - 2.0, x2, top))

    # Coupling capacitors and their varactors, outboard of the trunks
    def coupling_column(self, top):
        """Each coupling capacitor with its varactor and gate resistor, both sides alike."""
        sheet = self.sheet
        groups = [("CC{}A", "MV{}A", "RV{}A"), ("CC{}B", "MV{}B", "RV{}B")]
        groups += [(f"CC{bit}{{}}", f"MV{bit}{{}}", f"RV{bit}{{}}") for bit in (2, 1, 0)]
        self.inner = self.x_core + TRUNK + 3.0  # column edge nearest the trunk
        column = max(size_of(self.device(group[0].format("P")), "w") for group in groups)
        self.outer = self.inner + column
        near_v = self.outer + 0.6 + 3.0  # varactor Activ edge nearest the column

        # Lane of the varactors; a resistor longer than it takes two segments
        lane = max(self.varactor_width(self.device(var.format("P"))) for _, var, _ in groups)
        for _, _, res in groups:
            length = size_of(self.device(res.format("P")), "l")
            if length + 1.0 > lane:
                lane = max(lane, length / 2 + 1.0)
        self.lines_x = near_v + lane + 2.0
        biases = [self.device(group[2].format("P"))[1][1] for group in reversed(groups)]
        self.line_names = list(dict.fromkeys(biases)) + ["VCTRL", "VSS"]
        self.line_taps = {}
        y = top
        for cap, var, res in groups:
            y = self.coupling_group(cap, var, res, y, near_v, lane)
        return y

    def varactor_width(self, device):
        fingers = int(device[2]["ng"])
        return fingers * (size_of(device, "l") + 0.38) + 0.3

    def line_x(self, net):
        """Distance from the axis to the middle of an outboard line."""
        return self.lines_x + 1.6 * self.line_names.index(net) + 0.4

    def to_line(self, sign, net, y1, y2, layer):
        """Note where a wire at y1..y2 on Metal1 or Metal3 meets its outboard line."""
        self.line_taps.setdefault(net, []).append((sign, y1, y2, layer))

    def coupling_group(self, cap_name, var_name, res_name, top, near_v, lane):
        sheet = self.sheet
        for sign, side in ((-1, "P"), (1, "N")):
            cap = self.device(cap_name.format(side))
            var = self.device(var_name.format(side))
            res = self.device(res_name.format(side))
            width, height = size_of(cap, "w"), size_of(cap, "l")

            # Capacitor, flush with the outboard edge of the column
            x = -self.outer if sign < 0 else self.outer - width
            instance = sheet.device(cap, x, top - height)
            roof = sheet.boxes(instance, "TopMetal1")[0]
            plate = sheet.boxes(instance, "Metal5")[0]
            tab = min(roof.height(), 25.0)
            middle = roof.center().y
            self.span(sign, self.outer - 1.27, self.x_core + 1.0, middle - tab / 2, middle + tab / 2, "TopMetal1")

            # Varactor at the capacitor's foot, gate strap towards the column
            block = self.varactor_block(var)
            activ_width = block.terms["activ"].width()
            y0 = plate.bottom + 2.6
            placed = sheet.place(block, sign * (near_v + activ_width), y0, mirror=sign > 0)
            gate, low, activ = placed["gate"], placed["low"], placed["activ"]
            self.span(sign, near_v - 0.3, near_v + activ_width, low.bottom, low.top, "Metal1")
            self.span(sign, self.line_x("VCTRL") - 0.4, near_v + activ_width, low.bottom, low.top, "Metal1")
            self.to_line(sign, "VCTRL", low.bottom, low.top, "Metal1")

            # Substrate tie below, joined to the VSS line
            x1, x2 = sorted((sign * near_v, sign * (near_v + activ_width)))
            self.tap("ptap1", x1, y0 - 2.0, x2, y0 - 1.22)
            self.span(sign, near_v + activ_width - 0.5, self.line_x("VSS") + 0.4, y0 - 1.91, y0 - 1.31, "Metal1")
            self.to_line(sign, "VSS", y0 - 1.91, y0 - 1.31, "Metal1")

            # Gate to the capacitor's bottom plate: a Metal1 to Metal5 stack along the
            # whole gate strap, under a Metal5 plate from the capacitor over the varactor
            pad = (near_v - 1.6, near_v - 0.4)
            pad_top = gate.top + GATE_PAD
            self.span(sign, pad[0], near_v + 0.5, gate.bottom, gate.top, "Metal1")
            self.span(sign, pad[0], pad[1], gate.bottom - 0.3, gate.top + 0.3, "Metal1")
            far = max(abs(gate.left), abs(gate.right))
            x1, x2 = sorted((sign * pad[0], sign * far))
            self.stack("Metal1", "Metal5", x1, gate.bottom, x2, pad_top)
            self.span(sign, self.outer - 1.0, far, activ.bottom, pad_top, "Metal5")

            # Name the gate net, which the phase-noise bench probes
            kit.label(sheet.layout, sheet.top, "Metal1", var[1][1], sign * (pad[0] + pad[1]) / 2,
                      (gate.bottom + gate.top) / 2)

            # Gate resistor above the varactor, in one or two straight segments
            length = size_of(res, "l")
            segments = 1 if length + 1.0 <= lane else 2
            piece = length / segments
            ends = []
            for index in range(segments):
                y_body = gate.top + GATE_PAD + 1.2 + 1.6 * index
                instance = sheet.device(res, -(near_v + 0.43), y_body, rotation=90, sign=sign, l=kit.size(piece))
                pads = sorted(sheet.boxes(instance, "Metal1"), key=lambda box: abs(box.center().x))
                ends.append(pads)  # inner pad first
            bias = res[1][1]
            if segments == 1:
                inner, outer = ends[0]
                self.rect("Metal1", inner.left, gate.bottom, inner.right, inner.top)
                line_pad = outer
            else:
                (inner1, outer1), (inner2, outer2) = ends
                far = max(abs(outer1.left), abs(outer1.right))
                self.span(sign, near_v + activ_width - 0.3, far, gate.bottom, gate.top, "Metal1")
                self.rect("Metal1", outer1.left, gate.bottom, outer1.right, outer1.top)
                self.rect("Metal1", inner1.left, inner1.bottom, inner1.right, inner2.top)
                line_pad = outer2
            x1, x2 = line_pad.left, line_pad.right
            self.stack("Metal1", "Metal3", x1, line_pad.bottom - 0.05, x2, line_pad.top + 0.05)
            self.span(sign, abs(line_pad.center().x), self.line_x(bias) + 0.4, line_pad.bottom - 0.05,
                      line_pad.top + 0.05, "Metal3")
            self.to_line(sign, bias, line_pad.bottom - 0.05, line_pad.top + 0.05, "Metal3")
        return top - height - 3.2

    def varactor_block(self, device):
        key = (device[2]["w"], device[2]["l"], device[2]["ng"])
        if key not in self.varactors:
            self.varactors[key] = self.sheet.fingers(device, low="all", high="none", low_width=0.6, gate_rows=3)
        return self.varactors[key]

    # Bank and FSK switches below the NMOS row, their capacitors in the columns
    def switch_rows(self, top):
        """One row per bank or FSK bit: switch, pull-downs and pull-ups, both sides alike."""
        bits = [(f"CB{bit}{{}}", f"MS{bit}", f"MD{bit}{{}}", f"MU{bit}{{}}") for bit in (2, 1, 0)]
        bits += [(f"CK{bit}{{}}", f"MK{bit}", f"MKD{bit}{{}}", f"MKU{bit}{{}}") for bit in (1, 0)]
        sheet = self.sheet

        # Switch blocks: two mirrored halves, or one device for a single finger
        switches = []
        for cap, switch, down, up in bits:
            device = self.device(switch)
            fingers = int(device[2]["ng"])
            if fingers == 1:
                block = sheet.fingers(device, reach=(REACH, 0.0), low_width=1.0, high_width=1.0)
            else:
                if fingers % 2:
                    raise SystemExit(f"vco_core.py: {switch} needs one or an even number of fingers")
                block = sheet.fingers(device, reach=(0.0, SWITCH_GAP / 2 + 0.5), low_width=1.0, high_width=1.0,
                                      w=kit.size(size_of(device, "w") / 2), ng=str(fingers // 2))
            switches.append((block, fingers))
        half = max(block.terms["activ"].width() / (1 if fingers > 1 else 2) for block, fingers in switches)
        feed = SWITCH_GAP / 2 + half + 2.5  # middle of each side's feed
        pulls = {}
        for _, _, down, up in bits:
            for name in (down, up):
                device = self.device(name.format("P"))
                self.device(name.format("N"))
                pulls[name] = sheet.fingers(device, reach=(REACH, 0.0), low_width=0.5, high_width=0.5)
        pull_width = max(block.terms["activ"].width() for block in pulls.values())
        down_at = feed + 1.8  # pull-down Activ, inner edge
        well_at = down_at + pull_width + 1.8
        up_at = well_at + 0.6
        tie_at = up_at + pull_width + 1.8

        pull_columns = {"next": tie_at}
        cursor_column, cursor_row = top, self.ring_n.bottom - 1.0
        rows = []
        for index, ((cap, switch, down, up), (block, fingers)) in enumerate(zip(bits, switches)):
            wf = block.terms["activ"].height()
            y0 = cursor_row - wf - 6.8
            lines = {"N": (y0 + wf + 2.2, y0 + wf + 4.2), "P": (y0 + wf + 4.8, y0 + wf + 6.8)}
            rail = (y0 - 3.6, y0 - 2.82)
            control = (y0 - 2.4, y0 - 1.8)
            activ = block.terms["activ"]
            if fingers == 1:
                left = sheet.place(block, -activ.width() / 2, y0)
                right = None
            else:
                left = sheet.place(block, -SWITCH_GAP / 2 - activ.width(), y0)
                right = sheet.place(block, SWITCH_GAP / 2 + activ.width(), y0, mirror=True)

            # Low buses out to the feeds, high buses up onto the cross lines
            for sign, place in ((-1, left), (1, right)):
                if place is None:
                    continue
                low = place["low"]
                self.span(sign, abs(low.center().x) - low.width() / 2, feed + 1.0, low.bottom, low.top, "Metal1")
            high = left["high"]
            if high.width() < 0.6:
                high = db.DBox(high.left, high.bottom, high.left + 0.6, high.top)
            self.rect("Metal2", high.left, high.bottom, high.right, lines["N"][1])
            sheet.via2(db.DBox(high.left, lines["N"][0], high.right, lines["N"][1]))
            self.rect("Metal3", high.left, lines["N"][0], feed + 1.0, lines["N"][1])
            if right is not None:
                high = right["high"]
                self.rect("Metal2", high.left, high.bottom, high.right, lines["P"][1])
                sheet.via2(db.DBox(high.left, lines["P"][0], high.right, lines["P"][1]))
                self.rect("Metal3", -feed - 1.0, lines["P"][0], high.right, lines["P"][1])

            # Feeds: Metal3 from the low bus up to the capacitor arm. A bank feed is
            # stacked to Metal5 along its length and its low bus to Metal3, for the
            # bank's Q. An FSK feed keeps one small stack, for its few fF.
            bank = cap.startswith("CB")
            for sign, place in ((-1, left), (1, right)):
                x1, x2 = sorted((sign * (feed - 1.0), sign * (feed + 1.0)))
                self.stack("Metal1", "Metal3", x1, y0 - 1.3, x2, y0 - 0.3)
                self.rect("Metal3", x1, y0 - 1.3, x2, lines["P"][1])
                if not bank:
                    self.stack("Metal3", "Metal5", x1, lines["P"][0], x2, lines["P"][1])
                    continue
                self.stack("Metal3", "Metal5", x1, y0 + 0.3, x2, lines["P"][1])
                if place is not None:
                    low = place["low"]
                    inner = abs(low.center().x) - low.width() / 2
                    x1, x2 = sorted((sign * inner, sign * (feed - 1.4)))
                    self.stack("Metal1", "Metal3", x1, low.bottom, x2, low.top)

            # Gate: one strap across both halves, down to the control line
            strap = left["gate"]
            if right is None:
                sheet.riser(strap, True, control[0])
            else:
                sheet.riser(db.DBox(-0.2, strap.bottom, 0.2, strap.top), True, control[0])
            self.rect("Metal2", -(tie_at - 0.2), control[0], tie_at - 0.2, control[1])

            # Pull-downs and park devices on both sides: drains to the feed, a gate on
            # the switch's gate net to the control line, every other gate and source
            # out on Metal3 to a Metal4 column that drops to its track
            y_pull = y0 + 1.0
            gate_net = self.device(switch)[1][1]
            for sign, side in ((-1, "P"), (1, "N")):
                for name, inner in ((down, down_at), (up, up_at)):
                    block_pull = pulls[name]
                    _, gate_of, source_of, _ = self.device(name.format(side))[1]
                    span = block_pull.terms["activ"].width()
                    place = sheet.place(block_pull, sign * (inner + span), y_pull, mirror=sign > 0)
                    high, low, gate = place["high"], place["low"], place["gate"]
                    outer = abs(high.center().x) + high.width() / 2
                    self.span(sign, outer, feed - 1.0, high.bottom, high.top, "Metal2")
                    strap_end = gate.left if sign < 0 else gate.right
                    edge = abs(strap_end)
                    x1, x2 = sorted((sign * (edge - 0.4), sign * edge))
                    self.sheet.cuts("Via1", x1, gate.bottom, x2, gate.top)
                    if gate_of == gate_net:
                        self.span(sign, edge - 0.4, edge, control[0], gate.top, "Metal2")
                    else:
                        x1, x2 = sorted((sign * (edge - 0.6), sign * edge))
                        self.rect("Metal2", x1, gate.bottom, x2, gate.top)
                        self.sheet.cuts("Via2", x1 + 0.1, gate.bottom, x2 - 0.1, gate.top)
                        self.to_column(sign, gate_of, edge - 0.6, gate.bottom - 0.07, gate.top + 0.07, pull_columns)
                    x = abs(low.center().x)
                    if name == down:
                        # The pull-down's source leaves below the row, clear of the park device
                        self.span(sign, x - 0.13, x + 0.13, y0 - 1.3, low.top, "Metal1")
                        self.to_column(sign, source_of, x - 0.6, y0 - 1.3, y0 - 0.7, pull_columns, "Metal1")
                    else:
                        self.to_column(sign, source_of, x - 0.3, low.bottom, low.top, pull_columns, "Metal1")
                x1, x2 = sorted((sign * (feed - 1.0), sign * (feed + 1.0)))
                self.sheet.cuts("Via2", x1, high.bottom, x2, high.top)

            # Substrate rail under the row, on VSS
            self.tap("ptap1", -(tie_at - 0.6), rail[0], tie_at - 0.6, rail[1])

            # Capacitors below in the columns; top plates to the trunks, bottom plates
            # across under the trunk and up a Metal5 stair beside it to the feeds. The
            # stairs stay out from under the trunk, which would couple them to TP and
            # TN, and the upper rows take the outer stairs, so no stair crosses another.
            height = size_of(self.device(cap.format("P")), "l")
            middle = cursor_column - 0.6 - height / 2
            wire = min(3.0, max(0.6, size_of(self.device(cap.format("P")), "w") / 14))
            stair = (self.x_core - 2.0 - 3.4 * index - wire, self.x_core - 2.0 - 3.4 * index)
            for sign, side in ((-1, "P"), (1, "N")):
                device = self.device(cap.format(side))
                width = size_of(device, "w")
                x = -self.inner - width if sign < 0 else self.inner
                instance = sheet.device(device, x, middle - height / 2)
                roof = sheet.boxes(instance, "TopMetal1")[0]
                tab = max(min(roof.height(), 25.0), 1.64)
                far = max(abs(roof.left), abs(roof.right))
                start = far if tab > roof.height() else self.inner + 1.27
                self.span(sign, start, self.x_core + 1.0, middle - tab / 2, middle + tab / 2, "TopMetal1")
                self.span(sign, self.inner - 0.6, stair[0], middle - wire / 2, middle + wire / 2, "Metal5")
                self.span(sign, stair[0], stair[1], middle - wire / 2, lines["P"][1], "Metal5")
                arm = lines["N"][0] if cap.startswith("CB") else lines["P"][0]
                self.span(sign, stair[1], feed - 1.0, arm, lines["P"][1], "Metal5")

            # The FSK nodes take a step of a few fF: a VSS shield on each side of their
            # stairs keeps the neighbouring bank and FSK nodes, which swing with the
            # tank when off, from coupling into them. The outer shield starts above
            # the arm to the capacitor, the inner one stops below the arm to the feed.
            if cap.startswith("CK"):
                space, width = SHIELD
                outer = (stair[1] + space, stair[1] + space + width,
                         middle + wire / 2 + ARM_CLEAR, lines["P"][1])
                inner = (stair[0] - space - width, stair[0] - space,
                         middle - wire / 2, lines["P"][0] - ARM_CLEAR)
                for sign in (-1, 1):
                    for near, far, y1, y2 in (outer, inner):
                        self.span(sign, near, far, y1, y2, "Metal5")
                        x1, x2 = sorted((sign * near, sign * far))
                        self.stack("Metal4", "Metal5", x1, y1, x2, y1 + 0.6)
                        self.drop("VSS", x1, x2, y1, "Metal4")

            # Control line down to its track, rail onto the VSS spine
            x = 1.5 + 1.2 * index
            self.stack("Metal2", "Metal4", x, control[0], x + 0.6, control[1])
            self.drop(self.device(switch)[1][1], x, x + 0.6, control[1], "Metal4")
            self.stack("Metal1", "Metal4", -0.3, rail[0] + 0.09, 0.3, rail[1] - 0.09)
            rows.append((y0, rail))
            cursor_column = middle - height / 2 - 0.6 - 3.2
            cursor_row = rail[0] - 1.0

        self.rows_bottom = rows[-1][1][0] - 1.0
        self.column_bottom = cursor_column

    def to_column(self, sign, net, near, y1, y2, columns, bottom="Metal3"):
        """A Metal3 wire from near the axis out to the net's Metal4 column, which drops to its track."""
        if net not in columns:
            columns[net] = columns["next"]
            columns["next"] += 1.2
        x = columns[net]
        x1, x2 = sorted((sign * near, sign * (near + 0.6)))
        if bottom != "Metal3":
            self.stack(bottom, "Metal3", x1, y1, x2, y2)
        self.span(sign, near, x + 0.6, y1, y2, "Metal3")
        x1, x2 = sorted((sign * x, sign * (x + 0.6)))
        self.stack("Metal3", "Metal4", x1, y1, x2, y2)
        self.drop(net, x1, x2, y1, "Metal4")

    # Supplies and the tail gate down to the tracks
    def spines(self):
        """VSS down the axis from the NMOS ring, TAILG down the right side of the core."""
        ring = self.ring_n
        self.stack("Metal1", "Metal4", -0.3, ring.bottom + 0.09, 0.3, ring.bottom + 0.69)
        self.drop("VSS", -0.5, 0.5, ring.bottom + 0.69, "Metal4")
        spine = (self.x_core - 1.3, self.x_core - 0.3)
        strap = self.tail_box["gate"]
        riser = self.sheet.riser(strap, False, strap.top + 2.6)
        self.stack("Metal2", "Metal4", riser.left, riser.top - 0.6, riser.right, riser.top)
        self.rect("Metal4", riser.left, riser.top - 0.6, spine[1], riser.top)
        self.drop(self.tail_device[1][1], spine[0], spine[1], riser.top, "Metal4")

    # The devices left over: MOS in one row, resistors outboard, capacitors along the bottom
    def leftover(self, kinds):
        return [name for name, device in self.devices.items() if name not in self.placed and device[0] in kinds]

    def bias_row(self):
        """Every other MOS device upside down in a row below the tracks, each terminal rising to its track.

        The row lies below the tracks because it is wider than the room
        between the outboard resistors. Where a rising wire would meet a
        resistor's or a line's Metal2 on its way, it rises on Metal4.
        """
        sheet = self.sheet
        names = self.leftover(("pmos",)) + self.leftover(("nmos",))
        blocks = []
        for name in names:
            device = self.device(name)
            body = device[1][3]
            if body != ("VDD" if device[0] == "pmos" else "VSS"):
                raise SystemExit(f"vco_core.py: {name} has its body on {body}, which the bias row has no well for")
            block = sheet.fingers(device, reach=(REACH + 0.3, 0.0), low_width=0.5, high_width=0.5)
            blocks.append((name, device, block))
        height = max(block.terms["activ"].height() for _, _, block in blocks)
        self.row_m4 = []
        tie = min(self.bar_bottom, self.column_bottom) - 2.0
        base = tie - 2.8
        widths = [block.terms["activ"].width() + 2.6 for _, _, block in blocks]
        count_p = sum(1 for _, device, _ in blocks if device[0] == "pmos")
        total = sum(widths) + 4.0
        x = -total / 2
        segments = {}
        for index, (name, device, block) in enumerate(blocks):
            if index == count_p:
                x += 4.0
            place = sheet.place(block, x + 1.0, base, flip=True)
            activ, strap, low, high = place["activ"], place["gate"], place["low"], place["high"]
            segments.setdefault(device[0], []).append(activ)
            drain, gate, source = device[1][0], device[1][1], device[1][2]
            riser = sheet.riser(strap, True, strap.top)
            self.rise(gate, riser.left, riser.right, strap.bottom)
            middle = low.center().x
            self.rect("Metal1", middle - 0.2, low.bottom, middle + 0.2, low.top)
            sheet.cuts("Via1", middle - 0.2, low.bottom, middle + 0.2, low.top)
            self.rise(source, middle - 0.2, middle + 0.2, low.bottom)
            self.rect("Metal2", high.left, high.bottom, activ.right + 1.0, high.top)
            self.rise(drain, activ.right + 0.6, activ.right + 1.0, high.bottom)
            x += widths[index]

        # Wells and ties above each segment, each tie rising to its supply
        for kind, tie_kind, net in (("pmos", "ntap1", "VDD"), ("nmos", "ptap1", "VSS")):
            if kind not in segments:
                continue
            left = min(box.left for box in segments[kind]) - 2.6
            right = max(box.right for box in segments[kind]) + 1.4
            self.tap(tie_kind, left, tie - 1.0, right, tie)
            sheet.cuts("Via1", left + 0.21, tie - 0.9, left + 0.79, tie - 0.1)
            self.rise(net, left + 0.21, left + 0.79, tie - 0.9)
            if kind == "pmos":
                sheet.rect("NWell", left - 0.6, base - height - 0.6, right + 0.4, tie + 0.24)
        self.bias_bottom = base - height - 2.0

    def rise(self, net, x1, x2, y):
        """A wire from y up to the net's track, on Metal2 or, below another net's Metal2, on Metal4.

        A wire that drops to a track from above only blocks the rising wires
        that reach beyond that track.
        """
        t1, t2 = self.track[net]
        clear = 0.6
        taken = {"Metal2": [], "Metal4": [(a, b, -math.inf) for a, b in self.columns_m4]}
        for other, a, b, _, layer in self.drops:
            taken.setdefault(layer, []).append((a, b, self.track[other][0]))
        for layer in ("Metal2", "Metal4"):
            if all(x2 + clear <= a or x1 - clear >= b or t2 + clear <= floor for a, b, floor in taken[layer]):
                break
        else:
            raise SystemExit(f"vco_core.py: no free layer for {net} to rise at x = {x1:.2f}")
        if layer == "Metal2":
            self.rect("Metal2", x1, y, x2, t2)
            self.sheet.via2(db.DBox(x1, t1, x2, t2))
            return
        self.rect("Metal2", x1, y, x2, y + 0.6)
        self.stack("Metal2", "Metal4", x1, y, x2, y + 0.6)
        self.rect("Metal4", x1, y, x2, t2)
        self.stack("Metal3", "Metal4", x1, t1, x2, t2)
        self.row_m4.append((x1, x2, t2))

    def resistor_lanes(self, longest):
        """Side, distance from the axis and segment lengths of each outboard resistor, and the outermost lane end."""
        cursor = {-1: self.outer + 0.6 + 3.0, 1: self.outer + 0.6 + 3.0}
        lanes = []
        for name in self.leftover(("rppd", "rhigh")):
            length = size_of(self.devices[name], "l")
            segments = max(1, math.ceil(length / longest))
            piece = int(length / segments / 0.01) * 0.01
            pieces = [piece] * (segments - 1) + [length - piece * (segments - 1)]
            sign = min(cursor, key=lambda side: cursor[side])
            lanes.append((name, sign, cursor[sign], pieces))
            cursor[sign] += 2.0 * segments + 1.0
        return lanes, max(cursor.values())

    def resistor_band(self):
        """Top of the tracks: the band below the switch rows is made tall enough for the resistors' lanes to stop short of the lines."""
        top = self.coupling_bottom - 2.0
        longest = top - (self.rows_bottom - 3.0) - 4.0
        while self.resistor_lanes(longest)[1] > self.lines_x:
            longest += 1.0
        return top - longest - 4.0

    def outboard_resistors(self):
        """Every other resistor in straight segments below the varactors, bottom ends dropping to the tracks."""
        sheet = self.sheet
        top = self.coupling_bottom - 2.0
        lanes, _ = self.resistor_lanes(top - self.bar_top - 4.0)
        for name, sign, start, pieces in lanes:
            device = self.device(name)
            kind, nets, params = device
            segments = len(pieces)
            ends = []
            for index in range(segments):
                x = sign * (start + 2.0 * index)
                if kind == "rhigh":
                    cell = kit.pcell(sheet.layout, "rhigh", {"w": params["w"], "l": kit.size(pieces[index]),
                                                               "b": params.get("b", "0")})
                    instance = sheet.put(cell, x, self.bar_top + 2.0)
                else:
                    instance = sheet.device(device, x, self.bar_top + 2.0, l=kit.size(pieces[index]))
                ends.append(sorted(sheet.boxes(instance, "Metal1"), key=lambda box: box.bottom))
            for index in range(segments - 1):
                which = 1 if index % 2 == 0 else 0
                a, b = ends[index][which], ends[index + 1][which]
                self.rect("Metal1", min(a.left, b.left), a.bottom, max(a.right, b.right), a.top)
            first = ends[0][0]
            last = ends[-1][0] if segments % 2 == 0 else ends[-1][1]
            for net, pad in ((nets[0], first), (nets[1], last)):
                box = db.DBox(pad.left, pad.bottom - 0.2, pad.right, pad.top)
                sheet.box("Metal1", box)
                self.stack("Metal1", "Metal2", box.left, box.bottom, box.right, box.top)
                if pad is last and segments % 2:
                    x = box.right + 0.5
                    self.rect("Metal2", box.left, box.bottom, x + 0.4, box.top)
                    self.drop(net, x, x + 0.4, box.top)
                else:
                    self.drop(net, box.left, box.right, box.top)

    def outboard_lines(self):
        """Each outboard line on Metal2 from its highest tap down to its track."""
        for net in self.line_names:
            for sign in (-1, 1):
                taps = [(y1, y2, layer) for side, y1, y2, layer in self.line_taps.get(net, []) if side == sign]
                if not taps:
                    continue
                middle = self.line_x(net)
                x1, x2 = sorted((sign * (middle - 0.4), sign * (middle + 0.4)))
                for y1, y2, layer in taps:
                    if layer == "Metal1":
                        self.stack("Metal1", "Metal2", x1, y1, x2, y2)
                    else:
                        self.sheet.via2(db.DBox(x1, y1, x2, y2))
                self.drop(net, x1, x2, max(y2 for _, y2, _ in taps))

    def tracks(self):
        """Horizontal Metal3 tracks, one for each net that drops to them; the capacitor nets last and wide."""
        capacitors = {self.devices[name][1][i] for name in self.leftover(("cmim",)) for i in (0, 1)}
        row = {net for name in self.leftover(("pmos", "nmos")) for net in self.devices[name][1]}
        wide = {"VSS", "VDD"} | capacitors
        nets = sorted(({drop[0] for drop in self.drops} | set(self.port_nets()) | capacitors | row) - {"TP", "TN"},
                      key=lambda net: (net in wide, net))
        self.track = {}
        y = self.bar_top
        for net in nets:
            width = 2.0 if net in wide else 1.0
            self.track[net] = (y - width, y)
            y -= width + 0.6
        self.bar_bottom = y
        edge = self.line_x(self.line_names[-1]) + 1.0
        self.track_edge = edge
        for net, (y1, y2) in self.track.items():
            self.rect("Metal3", -edge, y1, edge, y2)
        for net, x1, x2, y, layer in self.drops:
            t1, t2 = self.track[net]
            if y > t2:
                self.rect(layer, x1, t1, x2, y)
            else:
                self.rect(layer, x1, y, x2, t2)
            if layer == "Metal2":
                self.sheet.via2(db.DBox(x1, t1, x2, t2))
            else:
                self.stack("Metal3", layer, x1, t1, x2, t2)

    def cap_strip(self):
        """Every other capacitor below the tracks, split into squares the MIM area rule allows.

        The bottom plates share one Metal5 rail and the top plates of each
        capacitor one TopMetal1 collector; each rises to its track where no
        column, trunk or Metal4 vertical is in the way.
        """
        sheet = self.sheet
        pieces = []
        for name in self.leftover(("cmim",)):
            device = self.device(name)
            width, length = size_of(device, "w"), size_of(device, "l")
            split = 1
            while width * length / split ** 2 > MIM_AREA:
                split += 1
            side = int(width / split / 0.01) * 0.01, int(length / split / 0.01) * 0.01
            pieces += [(device, *side)] * (split * split)
        if not pieces:
            return
        top = self.bias_bottom - 6.0
        total = sum(w + 1.2 for _, w, _ in pieces) + 3.0 * (len(pieces) - 1)
        x = -total / 2 + 0.6
        collectors, plates = {}, []
        for device, width, length in pieces:
            instance = sheet.device(device, x, top - 0.6 - length, w=kit.size(width), l=kit.size(length))
            roof = sheet.boxes(instance, "TopMetal1")[0]
            plate = sheet.boxes(instance, "Metal5")[0]
            plates.append(plate)
            middle = roof.center().x
            self.rect("TopMetal1", middle - 1.0, roof.top - 1.0, middle + 1.0, top + 4.0)
            span = collectors.setdefault((device[1][0], device[1][1]), [middle - 1.0, middle + 1.0, roof.left, roof.right])
            span[0], span[1] = min(span[0], middle - 1.0), max(span[1], middle + 1.0)
            span[2], span[3] = min(span[2], roof.left), max(span[3], roof.right)
            x += width + 1.2 + 3.0
        self.strip_bottom = min(plate.bottom for plate in plates)

        # Bottom plates: one Metal5 rail, up to the VSS track
        left, right = min(p.left for p in plates), max(p.right for p in plates)
        self.rect("Metal5", left, top - 0.6, right, top + 1.4)
        nets = {bottom for _, bottom in collectors}
        for net in nets:
            riser = self.clear_column(left, right, net)
            self.riser_to_track(net, riser, top + 1.4, "Metal5")

        # Top plates: a collector for each capacitor, up to its track
        for (net, _), (x1, x2, left, right) in collectors.items():
            riser = self.clear_column(left, right, net)
            self.rect("TopMetal1", min(x1, riser - 1.0), top + 2.4, max(x2, riser + 1.0), top + 4.4)
            self.riser_to_track(net, riser, top + 4.4, "TopMetal1")

    def clear_column(self, low, high, net):
        """The middle of a 2 um riser to net's track within low..high that passes no column, trunk or Metal4 vertical."""
        windows = [(-self.x_core + 1.0, self.x_core - 1.0)]
        for sign in (-1, 1):
            windows.append(tuple(sorted((sign * (self.outer + 1.6), sign * (self.line_x(self.line_names[0]) - 1.2)))))
        used = self.columns_m4 + [(x1, x2) for _, x1, x2, _, layer in self.drops if layer != "Metal2"]
        used += [(x1, x2) for x1, x2, top in self.row_m4 if top > self.track[net][0] - 0.6]
        step = 0.5
        x = (low + high) / 2
        for offset in range(int((high - low) / step) + 1):
            for candidate in (x - offset * step / 2, x + offset * step / 2):
                inside = any(a + 1.0 <= candidate <= b - 1.0 for a, b in windows)
                within = low + 1.0 <= candidate <= high - 1.0
                if inside and within and all(candidate + 1.6 < a or candidate - 1.6 > b for a, b in used):
                    self.columns_m4.append((candidate - 1.0, candidate + 1.0))
                    return candidate
        raise SystemExit("vco_core.py: no clear column for a capacitor riser")

    def riser_to_track(self, net, x, y, layer):
        t1, t2 = self.track[net]
        self.rect(layer, x - 1.0, y, x + 1.0, t2)
        self.stack("Metal3", layer, x - 1.0, t1, x + 1.0, t2)

    # Supply straps on the upper metals
    def supply_straps(self):
        """VDD and VSS from pins at the bottom edge to the tail's and the NMOS pair's source rows.

        Each source row's bus takes a Metal1 to Metal5 stack along its whole
        length, under a Metal5 and TopMetal1 plate over the row, so that no
        cut array carries more than a few uA. TopMetal2 then runs to the
        bottom edge: VSS down the axis, VDD down both sides of it, clear of
        the trunks by the 5 um that wide TopMetal2 needs.
        """
        sheet = self.sheet
        bottom = sheet.top.dbbox().bottom
        self.strap_pins = {}

        # Define the TopMetal2 straps, mirror images about the axis
        vss_half = STRAP["vss"] / 2
        vdd_inner = vss_half + STRAP["space"]
        vdd_outer = self.x_core - STRAP["space"] - 0.5

        # Stack the NMOS source bus up to a plate over the row
        low = self.rows["nmos_low"]
        plate_top = self.rows["buses"]["TP"][0] - 1.6
        self.stack("Metal1", "Metal5", low.left, low.bottom, low.right, low.top)
        self.stack("Metal5", "TopMetal1", low.left, low.bottom, low.right, plate_top)
        self.rect("TopMetal2", -vss_half, bottom, vss_half, plate_top)
        self.top_via_islands(db.DBox(-vss_half, low.bottom, vss_half, plate_top))

        # Stack the tail's source bus up to a plate over the tail
        tail = self.tail_box
        band = db.DBox(tail["low"].left, self.tail_ring.bottom + 0.1, tail["low"].right, tail["low"].top)
        plate_top = tail["high"].bottom - 0.6
        self.stack("Metal1", "Metal5", band.left, band.bottom, band.right, band.top)
        self.stack("Metal5", "TopMetal1", band.left, band.bottom, band.right, plate_top)
        self.rect("TopMetal2", band.left, band.bottom, band.right, plate_top)
        self.top_via_islands(db.DBox(band.left, band.bottom, band.right, plate_top))
        for sign in (-1, 1):
            self.span(sign, vdd_inner, vdd_outer, bottom, plate_top, "TopMetal2")

        self.vt_plate()

        # Join the Metal3 tracks of the other devices to the straps
        self.track_to_strap("VSS", -vss_half + 1.0, vss_half - 1.0)
        for sign in (-1, 1):
            x1, x2 = sorted((sign * (vdd_inner + 1.0), sign * (vdd_outer - 1.0)))
            self.track_to_strap("VDD", x1, x2)

        # Label the pins at the bottom edge
        pins = {"VSS": (-vss_half, vss_half), "VDD": (-vdd_outer, -vdd_inner)}
        for net, (x1, x2) in pins.items():
            self.strap_pins[net] = (x1, x2)
            kit.label(sheet.layout, sheet.top, "TopMetal2", net, (x1 + x2) / 2, bottom + 1.0,
                      (x1, bottom, x2, bottom + 2.0))

    def vt_plate(self):
        """VT on Metal3 and Metal4 over the tail, down both sides onto the PMOS pair's source bus."""
        sheet, base_p = self.sheet, self.rows["base_p"]
        tail = self.tail_box
        activ, high = tail["activ"], tail["high"]
        outer = self.rows["pmos_low"].right
        inner = self.tail_ring.right + 0.4
        floor = self.tail_ring.bottom + 1.2 + 0.6

        # Drop Via2 columns along the tail's drain strips
        layout = sheet.layout
        strips = db.Region(tail.block.cell.begin_shapes_rec(kit.layer(layout, "Metal2")))
        strips.transform(tail.trans.to_itrans(layout.dbu))
        window = db.DBox(activ.left, floor, activ.right, high.bottom - 0.1)
        for polygon in (strips & db.Region(window.to_itype(layout.dbu))).merged().each():
            box = polygon.bbox().to_dtype(layout.dbu)
            if box.width() < 0.5:
                sheet.cuts("Via2", box.left + 0.035, box.bottom + 0.06, box.right - 0.035, box.top - 0.06)
        self.stack("Metal3", "Metal4", -outer, floor, outer, high.top)

        # Stack the PMOS pair's source bus, widen it up to the tail's ring and join it on both sides
        low = self.rows["pmos_low"]
        ceiling = self.tail_ring.bottom - 0.6
        self.stack("Metal1", "Metal3", low.left, low.bottom, low.right, low.top)
        self.stack("Metal2", "Metal4", low.left, low.top + 0.4, low.right, ceiling)
        for name in ("Metal2", "Metal3"):
            self.rect(name, low.left, low.bottom, low.right, ceiling)
        for sign in (-1, 1):
            x1, x2 = sorted((sign * inner, sign * outer))
            for name in ("Metal3", "Metal4"):
                self.rect(name, x1, low.top + 0.4, x2, floor + 1.0)

    def top_via_islands(self, box):
        """TopVia2 between a TopMetal1 plate and TopMetal2 as single cuts 4 um apart.

        Magic merges a TopVia2 array into one contact and counts it as one or
        two cuts, so a plate joined by an array extracts at about 0.55 ohm.
        Cuts that stand apart extract each at its own 1.1 ohm, in parallel.
        """
        side, pitch = 1.9, 4.0
        columns = int((box.width() - side) // pitch) + 1
        rows = int((box.height() - side) // pitch) + 1
        x0 = box.left + (box.width() - side - (columns - 1) * pitch) / 2
        y0 = box.bottom + (box.height() - side - (rows - 1) * pitch) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.stack("TopMetal1", "TopMetal2", x, y, x + side, y + side)

    def track_to_strap(self, net, low, high):
        """Metal3 to TopMetal2 stacks from a track wherever Metal4 to TopMetal1 leave room."""
        t1, t2 = self.track[net]
        layout, top = self.sheet.layout, self.sheet.top
        window = db.DBox(low, t1, high, t2)
        taken = db.Region()
        for name in ("Metal4", "Metal5", "TopMetal1"):
            index = kit.layer(layout, name)
            taken += db.Region(top.begin_shapes_rec_touching(index, window.enlarged(2.0, 2.0).to_itype(layout.dbu)))
        near = taken.sized(int(round(1.7 / layout.dbu))) & db.Region(window.to_itype(layout.dbu))
        bars = db.Region()
        for polygon in near.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            bars.insert(db.DBox(box.left, t1, box.right, t2).to_itype(layout.dbu))
        free = (db.Region(window.to_itype(layout.dbu)) - bars).merged()
        stacks = 0
        for polygon in free.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            if box.width() >= 2.0 and abs(box.height() - (t2 - t1)) < 1e-6:
                self.stack("Metal3", "TopMetal2", box.left, t1, box.right, t2)
                stacks += 1
        if not stacks:
            raise SystemExit(f"vco_core.py: no room to join the {net} track to its strap")

    def port_nets(self):
        return self.sheet.ports

    def ports(self):
        """Port labels at the left end of the tracks; TP and TN are labelled with the trunks."""
        for net in self.port_nets():
            if net in ("TP", "TN") or net in self.strap_pins:
                continue
            y1, y2 = self.track[net]
            x = -self.track_edge
            kit.label(self.sheet.layout, self.sheet.top, "Metal3", net, x + 0.5, (y1 + y2) / 2,
                      (x, y1, x + 1.0, y2))


def snap(value):
    """A coordinate on the 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def size_of(device, key):
    return kit.um(device[2][key])


def main(argv):
    if len(argv) != 3:
        print("usage: vco_core.py cells/vco_core.devices build/gds/vco_core.gds", file=sys.stderr)
        return 2
    sheet = Sheet(kit.read_devices(argv[1]), kit.read_ports(argv[1]))
    FloorPlan(sheet).draw()
    kit.write(sheet.layout, sheet.top, argv[2])
    box = sheet.top.dbbox()
    print(f"vco_core: {box.width():.2f} x {box.height():.2f} um, written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
