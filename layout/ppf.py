"""Poly-phase filter layout"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

# The right half repeats the left half four places on, with IN, QN and TP in
# place of IP, QP and TN, so both sides of each differential pair are drawn
# alike and the common mode couples alike to TP and TN.
ORDER = "ABCDDCBA"  # places 1 to 8; places 0 and 9 are dummies
# Each filter resistor (nets: input, output) by its letter and its output's place.
# The links of A to D are long to short; around the ring IP QP IN QN the
# neighbours' links differ by 4 places at most.
LETTERS = {"A": "R0", "C": "R1", "D": "R2", "B": "R3"}
OUTPUT_PLACES = {"A": 1, "C": 3, "D": 5, "B": 7}
# Capacitor units, two a capacitor, by (column, row): the place of the output
# wire of their bottom plate. The two units of each capacitor lie diagonally
# opposite, so the four capacitors share the array's centre; the right column
# repeats the left one with IN, QN and TP in place of IP, QP and TN.
UNITS = {
    (0, 0): 1, (0, 1): 3, (0, 2): 7, (0, 3): 5,  # IP QP QN IN
    (1, 0): 5, (1, 1): 7, (1, 2): 3, (1, 3): 1,  # IN QN QP IP
}
COMMON_MODE = ("RHN", "RHP")  # left half, right half
LINK_METALS = {"A": "Metal4", "B": "Metal4", "C": "Metal2", "D": "Metal2"}  # long links on the lighter metal

PITCH = 6.5  # row pitch: a capacitor column fits between two output wires
HALF = 4 * PITCH  # the shift from the left half to the right half
TRACK = 0.6  # output wire width (Metal2)
PAD = 1.0  # via stacks on the resistor pads
LINK = 0.4  # series link width
BUS = 0.5  # input bus width (Metal3)
BUS_LEVELS = {"TN": 12.6, "TP": 14.2, "CM": 15.8}  # bottom of each Metal3 bus; a via stack fits between two
CAP_Y = 18.0  # bottom of the lowest row's MIM
CAP_PITCH = 10.8  # capacitor rows: a gap of 3 um between bottom plates holds two Metal4 tracks
FAR = 0.6  # width of the Metal4 tracks from the upper rows to the far output wires
STRIP_X = 7.2  # first TopMetal1 strip of a column, from the column's centre
STRIP_PITCH = 3.4  # TopMetal1 strips, clear of the input pads' Metal4 risers
RH_SEGMENTS = 4
RH_PITCH = 1.5
RH_X = 0.5  # first segment of RHN; RHP lies HALF further on
TM1 = 1.64  # TopMetal1 width of the capacitor top connections
RAIL = (-10.4, -9.2)  # VSS rail


def main(argv):
    if len(argv) != 3:
        print("usage: ppf.py cells/ppf.devices build/gds/ppf.gds", file=sys.stderr)
        return 2
    devices = kit.read_devices(argv[1])
    layout, top = kit.new_layout("ppf")

    def rect(name, x1, y1, x2, y2):
        return kit.rect(layout, top, name, x1, y1, x2, y2)

    def stack(bottom, upper, x1, y1, x2, y2):
        return kit.via_stack(layout, top, bottom, upper, x1, y1, x2, y2)

    # Filter resistor row, two series segments each, sizes from the table
    filters = [devices[LETTERS[letter]] for letter in "ABCD"]
    if len({(d[0], d[2]["w"], d[2]["l"], d[2].get("b")) for d in filters}) != 1:
        raise SystemExit("ppf.py: the four filter resistors must be equal for the common-centroid row")
    segment_l = kit.um(filters[0][2]["l"]) / ORDER.count("A")
    width = kit.um(filters[0][2]["w"])
    row = [None, *ORDER, None]
    pads = []  # (bottom pad, top pad) of each place
    for place, letter in enumerate(row):
        device = devices[LETTERS[letter or "A"]]  # dummies take the same size
        instance = kit.place_device(layout, top, device, place * PITCH, 0.0, l=kit.size(segment_l))
        pads.append(tuple(kit.boxes(layout, instance, "Metal1")))

    def centre(place):
        return place * PITCH + width / 2

    def pair(letter):
        return ORDER.index(letter) + 1, len(ORDER) - ORDER.index(letter)

    # Series links below the row: nested, innermost pair highest
    for depth, letter in enumerate("DCBA"):
        metal = LINK_METALS[letter]
        y_link = -2.0 - 2.0 * depth
        for place in pair(letter):
            x, pad = centre(place), pads[place][0]
            stack("Metal1", metal, x - PAD / 2, pad.top - PAD, x + PAD / 2, pad.top)
            rect(metal, x - LINK / 2, y_link, x + LINK / 2, pad.top - PAD / 2)
        first, second = pair(letter)
        rect(metal, centre(first) - LINK / 2, y_link, centre(second) + LINK / 2, y_link + LINK)

    # Dummies: both ends shorted to the VSS rail on their outer side
    for place, side in ((0, -1), (len(row) - 1, 1)):
        bottom, upper = pads[place]
        outer = bottom.left - 1.2 if side < 0 else bottom.right + 0.6
        inner = bottom.right - 0.5 if side < 0 else bottom.left + 0.5
        rect("Metal1", outer, RAIL[0], outer + 0.6, upper.top)
        for pad in (bottom, upper):
            rect("Metal1", min(outer, inner), pad.bottom, max(outer + 0.6, inner), pad.top)
    left_edge = pads[0][0].left - 1.2
    right_edge = pads[-1][0].right + 1.2

    # VSS rail over one substrate tie strip
    tie = kit.pcell(layout, "ptap1", {"w": kit.size(right_edge - left_edge - 2.0), "l": "0.78u"})
    kit.place(top, tie, left_edge + 1.0, RAIL[0] + 0.21)
    rect("Metal1", left_edge, RAIL[0], right_edge, RAIL[1])

    # Nets of the row's top pads
    nets = {}
    for letter, name in LETTERS.items():
        source, output = devices[name][1][:2]
        nets[OUTPUT_PLACES[letter]] = output
        nets[sum(pair(letter)) - OUTPUT_PLACES[letter]] = source

    # Input buses on Metal3, one level a net, each across the whole cell
    taps = {}

    def tap(net, x):
        taps.setdefault(net, []).append(x)
        return BUS_LEVELS[net]

    # Capacitor units: 2 columns of 4 rows at places 2 and 6, between the output wires
    units = {}
    for name, device in sorted(devices.items()):
        if device[0] == "cmim":
            units.setdefault(device[1][1], []).append(name)
    for place, net in nets.items():
        if place % 2 and len(units.get(net, ())) != 2:
            raise SystemExit(f"ppf.py: output {net} needs two capacitor units, the table gives {units.get(net)}")
    unit_w = {kit.um(devices[name][2]["w"]) for names in units.values() for name in names}
    if len(unit_w) != 1:
        raise SystemExit("ppf.py: the capacitor units must be equal for the common-centroid array")
    unit_w = unit_w.pop()
    top_edge = CAP_Y + 3 * CAP_PITCH + unit_w + 3.0
    outputs = []
    for place in (1, 3, 5, 7):
        # Output wire from the segment's top pad to the top edge
        x, pad = centre(place), pads[place][1]
        stack("Metal1", "Metal2", x - PAD / 2, pad.bottom, x + PAD / 2, pad.bottom + PAD)
        rect("Metal2", x - TRACK / 2, pad.bottom, x + TRACK / 2, top_edge)
        outputs.append((nets[place], x))
    # Far tracks: all four as long as the longest, the short ones running on past their wire
    far_length = max(abs(centre(place) - centre(2 + 4 * column)) - (unit_w / 2 - 1.0)
                     for (column, row), place in UNITS.items() if row >= 2)
    taken = {}
    for (column, row), place in UNITS.items():
        net = nets[place]
        device = devices[units[net][row // 2]]  # the first unit in the lower rows, the second in the upper
        xc = centre(2 + 4 * column)
        y0 = CAP_Y + row * CAP_PITCH
        instance = kit.place_device(layout, top, device, xc - unit_w / 2, y0)
        mim = kit.boxes(layout, instance, "MIM")[0]
        plate = kit.boxes(layout, instance, "Metal5")[0]
        roof = kit.boxes(layout, instance, "TopMetal1")[0]
        x = centre(place)
        side = 1 if x > xc else -1
        if row < 2:
            # Bottom plate: a Metal5 tab onto the neighbouring output wire, low on the plate
            y1 = mim.bottom + 0.5
            stack("Metal2", "Metal5", x - PAD / 2, y1, x + PAD / 2, y1 + PAD)
            edge = plate.left if side < 0 else plate.right
            rect("Metal5", x, y1, edge - side * 0.5, y1 + PAD)
        else:
            # Bottom plate: down into the gap below the row, then a Metal4 track to the far
            # wire; the left column takes the upper track of the gap, the right one the lower
            gap_top = plate.bottom
            gap_bottom = gap_top - (CAP_PITCH - (plate.height()))
            yc = gap_top - 0.8 if column == 0 else gap_bottom + 0.8
            xt = (mim.right - 1.0) if side > 0 else (mim.left + 1.0)
            rect("Metal5", xt - PAD / 2, yc - PAD / 2, xt + PAD / 2, gap_top + 0.5)
            stack("Metal4", "Metal5", xt - PAD / 2, yc - PAD / 2, xt + PAD / 2, yc + PAD / 2)
            stack("Metal2", "Metal4", x - PAD / 2, yc - PAD / 2, x + PAD / 2, yc + PAD / 2)
            end = xt + side * far_length
            for other in (1, 3, 5, 7):  # a track running on stops short of the next wire
                if other != place and abs(end - centre(other)) < 0.8:
                    end = centre(other) - side * 0.8
            end = max(end, x + PAD / 2) if side > 0 else min(end, x - PAD / 2)
            rect("Metal4", xt, yc - FAR / 2, end, yc + FAR / 2)
            taken[net] = abs(end - xt)
        # Top plate to its bus on TopMetal1
        source = device[1][0]
        if row == 0:
            # straight down, on the side away from the output wire
            xs = roof.right - 0.3 - TM1
            y_bus = tap(source, xs + TM1 / 2) + BUS / 2
            rect("TopMetal1", xs, y_bus - TM1 / 2, xs + TM1, roof.bottom + 0.3)
        else:
            # out of the top right corner to a strip of its own right of the column; the
            # strips of higher rows lie further out, so no strip crosses another row's exit
            xs = xc + STRIP_X + (row - 1) * STRIP_PITCH
            y_bus = tap(source, xs + TM1 / 2) + BUS / 2
            rect("TopMetal1", roof.right - 0.3, roof.top - TM1, xs + TM1, roof.top)
            rect("TopMetal1", xs, y_bus - TM1 / 2, xs + TM1, roof.top)
        stack("Metal3", "TopMetal1", xs, y_bus - TM1 / 2, xs + TM1, y_bus + TM1 / 2)
    print("ppf: far tracks " + ", ".join(f"{net} {length:.2f}" for net, length in sorted(taken.items())) + " um")

    # Input pads of the row: up on Metal4 to their bus
    for place in (2, 4, 6, 8):
        net, x, pad = nets[place], centre(place), pads[place][1]
        level = tap(net, x)
        stack("Metal1", "Metal4", x - PAD / 2, pad.bottom, x + PAD / 2, pad.bottom + PAD)
        rect("Metal4", x - PAD / 2, pad.bottom, x + PAD / 2, level + BUS + 0.1)
        stack("Metal3", "Metal4", x - PAD / 2, level - 0.25, x + PAD / 2, level + BUS + 0.25)

    # Common-mode resistors: series segments in a column, both ends at the
    # bottom, the common mode on the first (left) segment
    rh_y = CAP_Y - 0.5
    for half, name in enumerate(COMMON_MODE):
        device = devices[name]
        source, common = device[1][:2]
        rh_l = kit.um(device[2]["l"]) / RH_SEGMENTS
        ends = []
        for index in range(RH_SEGMENTS):
            x = RH_X + half * HALF + index * RH_PITCH
            instance = kit.place_device(layout, top, device, x, rh_y, l=kit.size(rh_l))
            ends.append(kit.boxes(layout, instance, "Metal1"))
        for index in range(RH_SEGMENTS - 1):
            which = 1 - index % 2  # top, bottom, top
            a, b = ends[index][which], ends[index + 1][which]
            rect("Metal1", a.left, a.bottom, b.right, a.top)
        for net, pad in ((common, ends[0][0]), (source, ends[-1][0])):
            x = pad.center().x
            level = tap(net, x)
            stack("Metal1", "Metal2", x - 0.5, pad.top - PAD, x + 0.5, pad.top)
            rect("Metal2", x - 0.5, level - 0.25, x + 0.5, pad.top)
            stack("Metal2", "Metal3", x - 0.5, level - 0.25, x + 0.5, level + BUS + 0.25)

    # The buses, each across all the taps; TN runs on to the left edge and TP to the
    # right edge, where their ports are
    left_edge_bus, right_edge_bus = left_edge + 0.2, right_edge - 0.2
    span = [min(min(xs) for xs in taps.values()) - 0.5, max(max(xs) for xs in taps.values()) + 0.5]
    for net, xs in taps.items():
        level = BUS_LEVELS[net]
        x1 = left_edge_bus if net == "TN" else span[0]
        x2 = right_edge_bus if net == "TP" else span[1]
        rect("Metal3", x1, level, x2, level + BUS)

    # Ports: TN and TP on Metal3 at the side edges, the outputs on Metal2 at the top edge
    for net, x in (("TN", left_edge_bus + 0.5), ("TP", right_edge_bus - 0.5)):
        level = BUS_LEVELS[net]
        kit.label(layout, top, "Metal3", net, x, level + BUS / 2,
                  (x - 0.5, level, x + 0.5, level + BUS))
    for net, x in outputs:
        kit.label(layout, top, "Metal2", net, x, top_edge - 0.5,
                  (x - TRACK / 2, top_edge - 1.0, x + TRACK / 2, top_edge))
    kit.label(layout, top, "Metal1", "VSS", left_edge + 0.5, sum(RAIL) / 2,
              (left_edge, RAIL[0], left_edge + 1.0, RAIL[1]))

    kit.write(layout, top, argv[2])
    box = top.dbbox()
    print(f"ppf: {box.width():.2f} x {box.height():.2f} um, written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
