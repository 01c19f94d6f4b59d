"""Rows of devices in tap rings, joined by one routing channel"""

from dataclasses import dataclass

from . import devices, kit
from .devices import PITCH

# Ring frame, in nm
RING_WIDTH = 300
RING_FRONT = 900
RING_BACK_CLEAR = 700
RING_SIDE_CLEAR = 600
CONTACT = 160
CONTACT_PITCH = 400
GROUP_GAP = 1600
SELECT_OVER_TAP = 100
SELECT_OVER_ACTIVE = 300
WELL_OVER_RING = 400

# Back-side straps, below the deepest active of the two devices
STRAP = (200, 400)

# Channel wires; a run of at least MIN_RUN keeps a wire over the least metal area
WIRE = 200
MIN_RUN = 800
VIA_HALF = 145
VIA_SPACED = PITCH
TRACK_GAP = 400
TRACK_PITCH = 520


class LayoutError(RuntimeError):
    pass


@dataclass
class Group:
    """Devices in one row, in order, inside one tap ring."""

    name: str
    devices: list
    ring: str = "ptap"
    straps: tuple = ()

    @property
    def ring_net(self):
        return "vss" if self.ring == "ptap" else "vdd"


@dataclass
class Pin:
    net: str
    x: int
    y: int
    side: int


class Cell:
    """A cell of two rows of groups facing one channel: bottom pins up, top pins down."""

    def __init__(self, name, ports, bottom, top, supplies=("vdd", "vss")):
        self.name = name
        self.ports = list(ports)
        self.bottom = list(bottom)
        self.top = list(top)
        self.supplies = supplies
        self.tracks = {}
        self.pins = []
        self.rings = {}
        self.check()

    def groups(self):
        return self.bottom + self.top

    def devices(self):
        return [dev for group in self.groups() for dev in group.devices]

    def check(self):
        names = [dev.name for dev in self.devices()]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise LayoutError(f"device names used twice: {', '.join(twice)}")
        for dev in self.devices():
            devices.check_size(dev.kind, dev.w, dev.l)
        for group in self.groups():
            kinds = {dev.kind for dev in group.devices}
            want = "nmos" if group.ring == "ptap" else "pmos"
            if kinds - {want}:
                raise LayoutError(f"group {group.name}: a {group.ring} ring holds only {want} devices")

    # Placement
    def place(self):
        for row in (self.bottom, self.top):
            x = 0
            for group in row:
                x += RING_WIDTH + RING_SIDE_CLEAR
                start = x
                for dev in group.devices:
                    columns, width = devices.footprint(dev)
                    dev.x0 = x
                    dev.columns = {term: x + offset for term, offset in columns.items()}
                    x += width
                last = group.devices[-1]
                right = last.columns["g"] + devices.GATE_PAD
                group.span = (start, right)
                x = right + RING_SIDE_CLEAR + RING_WIDTH + GROUP_GAP

    # Pins and channel tracks
    def collect_pins(self):
        self.pins = []
        for side, row in ((1, self.bottom), (-1, self.top)):
            for group in row:
                strapped = set(group.straps)
                for dev in group.devices:
                    for term, net in dev.nets().items():
                        if term != "g" and (net == group.ring_net or net in strapped):
                            continue
                        u = devices.GATE_U if term == "g" else devices.PIN_U
                        self.pins.append(Pin(net, dev.columns[term], u, side))
                ring_x = self.ring_sides(group)
                u_edge = RING_FRONT + RING_WIDTH // 2
                for x in ring_x:
                    self.pins.append(Pin(group.ring_net, x, u_edge, side))
                group.side = side

    def ring_sides(self, group):
        left = group.span[0] - RING_SIDE_CLEAR - RING_WIDTH // 2
        right = group.span[1] + RING_SIDE_CLEAR + RING_WIDTH // 2
        return left, right

    def spans(self):
        """Extent of each net's wire along the channel, widened to the least metal run."""
        spans = {}
        for net in {pin.net for pin in self.pins}:
            xs = [pin.x for pin in self.pins if pin.net == net]
            left, right = min(xs) - VIA_HALF, max(xs) + VIA_HALF
            spans[net] = (left, max(right, left + MIN_RUN))
        return spans

    def assign_tracks(self):
        """Constrained left-edge: fill tracks from the bottom, a net only above every net it must clear."""
        spans = self.spans()
        below = {net: set() for net in spans}
        for low in (pin for pin in self.pins if pin.side == 1):
            for high in (pin for pin in self.pins if pin.side == -1):
                if low.net != high.net and abs(low.x - high.x) < PITCH:
                    below[high.net].add(low.net)
        waiting = sorted(spans, key=lambda net: (spans[net][0], net))
        self.tracks = {}
        track = 0
        while waiting:
            reach = None
            placed = []
            for net in waiting:
                if not below[net] <= set(self.tracks):
                    continue
                if reach is not None and spans[net][0] < reach + TRACK_GAP:
                    continue
                self.tracks[net] = track
                placed.append(net)
                reach = spans[net][1]
            if not placed:
                raise LayoutError(f"{self.name}: channel constraints form a cycle among {', '.join(sorted(waiting))}")
            waiting = [net for net in waiting if net not in placed]
            track += 1
        self.track_count = track

    # Drawing
    def build(self, layout):
        import pya

        self.layout = layout
        self.top_cell = layout.create_cell(self.name)
        self.place()
        self.collect_pins()
        self.assign_tracks()
        self.channel_bottom = RING_FRONT + RING_WIDTH
        self.edge_top = self.channel_bottom + TRACK_PITCH * (self.track_count + 1) + RING_FRONT + RING_WIDTH
        for group in self.groups():
            edge = 0 if group.side == 1 else self.edge_top
            for dev in group.devices:
                self.draw_device(dev, edge, group.side)
            self.draw_backside(group, edge)
            self.draw_ring(group, edge)
        self.draw_channel()
        self.draw_labels()
        return self.top_cell

    def y(self, edge, side, u):
        return edge + side * u

    def box(self, name, x1, y1, x2, y2):
        import pya

        index = self.layout.layer(*kit.layer(name))
        self.top_cell.shapes(index).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def ubox(self, name, edge, side, x1, u1, x2, u2):
        self.box(name, x1, self.y(edge, side, u1), x2, self.y(edge, side, u2))

    def pcell(self, name, params, x, y, mirror=False):
        import pya

        cell = self.layout.create_cell(name, devices.LIBRARY, params)
        if cell is None:
            raise LayoutError(f"the kit's PCell {name} could not be made; is KLAYOUT_PATH set?")
        trans = pya.Trans(0, mirror, x, y)
        self.top_cell.insert(pya.CellInstArray(cell.cell_index(), trans))
        return cell

    def via(self, bottom, top, x, y, vertical=True):
        import pya

        params = {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}
        cell = self.layout.create_cell("via_stack", devices.LIBRARY, params)
        if cell is None:
            raise LayoutError("the kit's via_stack PCell could not be made")
        self.top_cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(1 if vertical else 0, False, x, y)))

    def draw_device(self, dev, edge, side):
        w = dev.w_nm
        params = {"w": f"{dev.w:g}u", "l": f"{dev.l:g}u", "ng": 1}
        origin_y = edge - w if side == 1 else edge + w
        self.pcell(dev.kind, params, dev.x0, origin_y, mirror=side == -1)
        dev.edge, dev.side = edge, side

        # Gate bar, contact and pad
        poly_left = dev.x0 + devices.POLY_START
        gate_x = dev.columns["g"]
        self.ubox("GatPoly", edge, side, poly_left, devices.GATE_BAR[0], gate_x + 150, devices.GATE_BAR[1])
        half = CONTACT // 2
        self.ubox("Cont", edge, side, gate_x - half, devices.GATE_U - half, gate_x + half, devices.GATE_U + half)
        pad = devices.GATE_PAD
        self.ubox("Metal1", edge, side, gate_x - pad, devices.GATE_U - pad, gate_x + pad, devices.GATE_U + pad)

        # Source and drain landings, large enough for the least Metal1 area
        for term in ("s", "d"):
            x = dev.columns[term]
            self.ubox("Metal1", edge, side, x - 105, devices.PIN_U - 230, x + 105, devices.PIN_U + 220)


    def draw_backside(self, group, edge):
        side = group.side
        deepest = max(dev.w_nm for dev in group.devices)
        ring_inner = deepest + RING_BACK_CLEAR
        half = 80

        # Tie ring-net strips to the ring
        for dev in group.devices:
            for term in ("s", "d"):
                if dev.nets()[term] == group.ring_net:
                    x = dev.columns[term]
                    self.ubox("Metal1", edge, side, x - half, -dev.w_nm, x + half, -(ring_inner + RING_WIDTH // 2))

        # Strap strips of one net along the back, below every device that the strap passes
        for net in group.straps:
            ends = [(dev, term) for dev in group.devices for term in ("s", "d") if dev.nets()[term] == net]
            if len(ends) < 2:
                raise LayoutError(f"group {group.name}: strap {net} has fewer than two ends")
            xs = [dev.columns[term] for dev, term in ends]
            passed = [dev for dev in group.devices if dev.x0 < max(xs) and dev.x0 + devices.active_right(dev) > min(xs)]
            depth = max(dev.w_nm for dev in passed)
            for dev in passed:
                for term in ("s", "d"):
                    if min(xs) < dev.columns[term] < max(xs) and dev.nets()[term] == group.ring_net:
                        raise LayoutError(f"group {group.name}: strap {net} crosses the tie of {dev.name}")
            for dev, term in ends:
                x = dev.columns[term]
                self.ubox("Metal1", edge, side, x - half, -dev.w_nm, x + half, -(depth + STRAP[0]))
            self.ubox("Metal1", edge, side, min(xs) - half, -(depth + STRAP[0]), max(xs) + half, -(depth + STRAP[1]))
        group.ring_inner_back = ring_inner

    def draw_ring(self, group, edge):
        side = group.side
        left = group.span[0] - RING_SIDE_CLEAR - RING_WIDTH
        right = group.span[1] + RING_SIDE_CLEAR + RING_WIDTH
        back = -(group.ring_inner_back + RING_WIDTH)
        front = RING_FRONT + RING_WIDTH
        sides = [
            (left, back, right, back + RING_WIDTH),
            (left, front - RING_WIDTH, right, front),
            (left, back, left + RING_WIDTH, front),
            (right - RING_WIDTH, back, right, front),
        ]
        for x1, u1, x2, u2 in sides:
            self.ubox("Activ", edge, side, x1, u1, x2, u2)
            self.ubox("Metal1", edge, side, x1, u1, x2, u2)
        if group.ring == "ptap":
            grow = SELECT_OVER_TAP
            self.ubox("pSD", edge, side, left - grow, back - grow, right + grow, back + RING_WIDTH + grow)
            self.ubox("pSD", edge, side, left - grow, front - RING_WIDTH - grow, right + grow, front + grow)
            self.ubox("pSD", edge, side, left - grow, back - grow, left + RING_WIDTH + grow, front + grow)
            self.ubox("pSD", edge, side, right - RING_WIDTH - grow, back - grow, right + grow, front + grow)
        else:
            grow = WELL_OVER_RING
            self.ubox("NWell", edge, side, left - grow, back - grow, right + grow, front + grow)

            # Merge the select of neighbouring devices, whose own gaps are under the select spacing
            first, last = group.devices[0], group.devices[-1]
            deepest = max(dev.w_nm for dev in group.devices)
            reach = SELECT_OVER_ACTIVE
            self.ubox("pSD", edge, side, first.x0 - reach, -deepest - reach, last.x0 + devices.active_right(last) + reach, reach)
        self.draw_ring_contacts(edge, side, left, back, right, front)
        group.ring_box = (left, self.y(edge, side, back), right, self.y(edge, side, front))

    def draw_ring_contacts(self, edge, side, left, back, right, front):
        half = CONTACT // 2
        middle = RING_WIDTH // 2
        first = RING_WIDTH + CONTACT_PITCH // 2
        x = left + first
        while x <= right - first:
            for u in (back + middle, front - middle):
                self.ubox("Cont", edge, side, x - half, u - half, x + half, u + half)
            x += CONTACT_PITCH
        u = back + first
        while u <= front - first:
            for x in (left + middle, right - middle):
                self.ubox("Cont", edge, side, x - half, u - half, x + half, u + half)
            u += CONTACT_PITCH

    def track_y(self, net):
        return self.channel_bottom + TRACK_PITCH * (self.tracks[net] + 1)

    def draw_channel(self):
        half = WIRE // 2
        landed = {}
        for pin in sorted(self.pins, key=lambda pin: (pin.net, pin.x)):
            edge = 0 if pin.side == 1 else self.edge_top
            y_pin = self.y(edge, pin.side, pin.y)
            y_track = self.track_y(pin.net)
            self.via("Metal1", "Metal2", pin.x, y_pin)

            # Land close stubs of one net on a single via, bridged in Metal2
            previous = landed.get(pin.net)
            if previous is not None and pin.x - previous < VIA_SPACED:
                self.box("Metal2", previous - half, y_track - VIA_HALF, pin.x + half, y_track + VIA_HALF)
            else:
                self.via("Metal2", "Metal3", pin.x, y_track)
                landed[pin.net] = pin.x

            # Keep short stubs over the metal's least area
            low, high = sorted((y_pin, y_track))
            if high - low < MIN_RUN:
                high = low + MIN_RUN if pin.side == 1 else high
                low = high - MIN_RUN if pin.side == -1 else low
            self.box("Metal2", pin.x - half, low, pin.x + half, high)
        for net, (left, right) in self.spans().items():
            y = self.track_y(net)
            self.box("Metal3", left, y - half, right, y + half)

    def draw_labels(self):
        import pya

        index = self.layout.layer(*kit.layer("Metal3.text"))
        for port in self.ports:
            if port not in self.tracks:
                raise LayoutError(f"{self.name}: port {port} has no wire in the channel")
            xs = [pin.x for pin in self.pins if pin.net == port]
            self.top_cell.shapes(index).insert(pya.Text(port, pya.Trans(min(xs), self.track_y(port))))

    def bbox(self):
        box = self.top_cell.bbox()
        return box.width() * kit.DBU, box.height() * kit.DBU
