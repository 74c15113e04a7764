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
# Capacitor of each output place: column, row, and the side of its bottom-plate tab
CORNERS = {1: (0, 0, -1), 3: (0, 1, 1), 5: (1, 0, -1), 7: (1, 1, 1)}
COMMON_MODE = ("RHN", "RHP")  # left half, right half
LINK_METALS = {"A": "Metal4", "B": "Metal4", "C": "Metal2", "D": "Metal2"}  # long links on the lighter metal

PITCH = 6.5  # row pitch: a capacitor column fits between two output wires
HALF = 4 * PITCH  # the shift from the left half to the right half
TRACK = 0.6  # output wire width (Metal2)
PAD = 1.0  # via stacks on the resistor pads
LINK = 0.4  # series link width
BUS = 0.5  # input bus width (Metal3)
INPUT_LEVEL = 12.6  # bottom of the TN and TP buses
COMMON_LEVEL = 15.1  # bottom of the common-mode bus
CAP_Y = 18.0  # bottom of the lower capacitors' MIM
CAP_PITCH = 12.0  # capacitor rows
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

    # Input buses on Metal3: TN (left half) and TP (right half) on the lower
    # level, the common mode above them across both halves
    taps = {}

    def tap(net, x):
        level = COMMON_LEVEL if net == "CM" else INPUT_LEVEL
        taps.setdefault((level, net), []).append(x)
        return level

    # Capacitors: the one whose bottom plate is the output of each odd place
    capacitors = {d[1][1]: name for name, d in devices.items() if d[0] == "cmim"}
    cap_w = max(kit.um(devices[name][2]["w"]) for name in capacitors.values())
    top_edge = CAP_Y + CAP_PITCH + cap_w + 3.0
    outputs, inputs = [], []
    for place, (column, cap_row, side) in CORNERS.items():
        net = nets[place]
        device = devices[capacitors[net]]
        x0 = centre(2 + 4 * column) - kit.um(device[2]["w"]) / 2
        instance = kit.place_device(layout, top, device, x0, CAP_Y + cap_row * CAP_PITCH)
        plate = kit.boxes(layout, instance, "Metal5")[0]
        roof = kit.boxes(layout, instance, "TopMetal1")[0]
        # Output wire from the segment's top pad to the top edge
        x, pad = centre(place), pads[place][1]
        stack("Metal1", "Metal2", x - PAD / 2, pad.bottom, x + PAD / 2, pad.bottom + PAD)
        rect("Metal2", x - TRACK / 2, pad.bottom, x + TRACK / 2, top_edge)
        outputs.append((net, x))
        # Bottom plate tab onto the wire, at the capacitor's mid-height
        y_mid = plate.center().y
        stack("Metal2", "Metal5", x - PAD / 2, y_mid - PAD / 2, x + PAD / 2, y_mid + PAD / 2)
        edge = plate.left if side < 0 else plate.right
        rect("Metal5", x, y_mid - PAD / 2, edge - side * 0.5, y_mid + PAD / 2)
        # Top plate to its bus on TopMetal1
        source = device[1][0]
        if cap_row == 0:
            # straight down, away from the output wire
            xt = roof.right - 1.0 - TM1
            y_bus = tap(source, xt + TM1 / 2) + BUS / 2
            rect("TopMetal1", xt, y_bus - TM1 / 2, xt + TM1, roof.bottom + 0.3)
        else:
            # out of the lower right corner, down to the bus and up to the top edge
            xt = roof.right + 3.0
            y_bus = tap(source, xt + TM1 / 2) + BUS / 2
            rect("TopMetal1", roof.right - 0.3, roof.bottom, xt + TM1, roof.bottom + TM1)
            rect("TopMetal1", xt, y_bus - TM1 / 2, xt + TM1, top_edge)
            inputs.append((source, xt + TM1 / 2))
        stack("Metal3", "TopMetal1", xt, y_bus - TM1 / 2, xt + TM1, y_bus + TM1 / 2)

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

    # The buses; the common mode spans both input buses, so it couples alike to each
    span = [min(min(xs) for xs in taps.values()) - 0.5, max(max(xs) for xs in taps.values()) + 0.5]
    for (level, net), xs in taps.items():
        x1, x2 = (span if net == "CM" else (min(xs) - 0.5, max(xs) + 0.5))
        rect("Metal3", x1, level, x2, level + BUS)

    # Ports: TP and TN on TopMetal1, the outputs on Metal2, all at the top edge
    for net, x in inputs:
        kit.label(layout, top, "TopMetal1", net, x, top_edge - 1.0,
                  (x - TM1 / 2, top_edge - TM1, x + TM1 / 2, top_edge))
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
