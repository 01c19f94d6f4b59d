"""Device rows, tap rings and routing channels"""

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

# Back-side straps, below the deepest active of the two devices; a Metal2 strap's centre
STRAP = (200, 400)
STRAP_OVER = 350

# Channel wires; a run of at least MIN_RUN keeps a wire over the least metal area
WIRE = 200
MIN_RUN = 800
VIA_HALF = 145
VIA_SPACED = PITCH
TRACK_GAP = 400
TRACK_PITCH = 520

# Bridges from the local channel to the shared one, in the gap between the two regions
BRIDGE_MARGIN = 800

# Shifts of the top row tried, in turn, when facing pins tie the channel in a cycle
SHIFT_STEP = PITCH // 2
SHIFT_TRIES = 12

# Track layer and the via from the stub layer down or up to it, by region
TRACK_LAYERS = {"local": ("Metal1", ("Metal1", "Metal2")), "main": ("Metal3", ("Metal2", "Metal3"))}


# Group markers for the guard-ring rule script
MARKER_LAYER = "TEXT"
MARKER_PREFIX = "group:"


class LayoutError(RuntimeError):
    pass


@dataclass
class Group:
    """Devices in one row, in order, inside one tap ring.

    straps are joined along the back on Metal1; straps_over on Metal2, over the ring-net ties.
    align names a device of a row placed before, under or over which the first device starts.
    A group of resistors holds nothing else and takes a ptap ring; see Cell.orient_resistors.
    """

    name: str
    devices: list
    ring: str = "ptap"
    straps: tuple = ()
    straps_over: tuple = ()
    align: str = ""

    @property
    def ring_net(self):
        return "vss" if self.ring == "ptap" else "vdd"

    @property
    def resistive(self):
        return any(devices.is_resistor(dev) for dev in self.devices)


@dataclass
class Pin:
    net: str
    x: int
    y: int
    side: int
    region: str = "main"
    absolute: bool = False


class Cell:
    """A cell of two rows of groups facing a channel: bottom pins up, top pins down.

    Groups in local_bottom and local_top sit at the left and have a channel of their own on Metal1,
    which no Metal3 track crosses. A net of that channel that is a port or also has pins in the
    shared channel is bridged to it once, right of the local groups.
    """

    def __init__(self, name, ports, bottom, top, local_bottom=(), local_top=(), supplies=("vdd", "vss")):
        self.name = name
        self.ports = list(ports)
        self.bottom = list(bottom)
        self.top = list(top)
        self.local_bottom = list(local_bottom)
        self.local_top = list(local_top)
        self.supplies = supplies
        self.tracks = {"local": {}, "main": {}}
        self.track_counts = {"local": 0, "main": 0}
        self.pins = []
        self.bridges = {}
        self.top_shift = 0
        self.check()

    @property
    def track_count(self):
        return max(self.track_counts.values())

    def groups(self):
        return self.local_bottom + self.local_top + self.bottom + self.top

    def devices(self):
        return [dev for group in self.groups() for dev in group.devices]

    def check(self):
        names = [dev.name for dev in self.devices()]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise LayoutError(f"device names used twice: {', '.join(twice)}")
        for dev in self.devices():
            if devices.is_resistor(dev):
                devices.check_resistor_size(dev.kind, dev.w, dev.l)
                continue
            devices.check_size(dev.kind, dev.w, dev.l, dev.ng)
        for group in self.groups():
            if group.resistive:
                self.check_resistors(group)
                continue
            kinds = {dev.kind for dev in group.devices}
            want = "nmos" if group.ring == "ptap" else "pmos"
            if kinds - {want}:
                raise LayoutError(f"group {group.name}: a {group.ring} ring holds only {want} devices")

    def check_resistors(self, group):
        """A resistor group holds only resistors, over the substrate that its ptap ring ties."""
        if not all(devices.is_resistor(dev) for dev in group.devices):
            raise LayoutError(f"group {group.name}: a resistor group holds only resistors")
        if group.ring != "ptap":
            raise LayoutError(f"group {group.name}: resistors sit on the substrate and take a ptap ring, not {group.ring}")
        if group.straps or group.straps_over:
            raise LayoutError(f"group {group.name}: a resistor group is joined by its own bars and takes no straps")
        for dev in group.devices:
            if dev.body != group.ring_net:
                raise LayoutError(f"group {group.name}: body {dev.body} of {dev.name} is not the ring net {group.ring_net}")

    # Placement
    def place_row(self, row, x, region, placed=()):
        for group in row:
            x += RING_WIDTH + RING_SIDE_CLEAR
            if group.align:
                found = [dev for dev in placed if dev.name == group.align]
                if not found:
                    raise LayoutError(f"group {group.name}: device {group.align} is not in a row placed before")
                x = max(x, found[0].x0)
            start = x
            for dev in group.devices:
                if devices.is_resistor(dev):
                    dev.x0 = x
                    x += dev.w_nm + devices.RES_GAP
                    continue
                columns, strips, width = devices.footprint(dev)
                dev.x0 = x
                dev.columns = {term: x + offset for term, offset in columns.items()}
                dev.strips = [(x + offset, term) for offset, term in strips]
                x += width
            last = group.devices[-1]
            if group.resistive:
                right = last.riser_x + devices.RES_WIRE // 2
                self.orient_resistors(group)
            else:
                right = last.columns["g"] + devices.GATE_PAD
            group.span = (start, right)
            group.region = region
            x = right + RING_SIDE_CLEAR + RING_WIDTH + GROUP_GAP
        return x - GROUP_GAP

    def orient_resistors(self, group):
        """Turn each segment to meet the one before at their common net, and bar equal ends together.

        The first segment puts a toward the channel. A later one that shares a net with the segment
        before it puts that net at the same end, the far end first; one that shares none puts a
        toward the channel. Neighbours whose near ends carry one net, or whose far ends carry one net
        at one depth, are joined by a Metal1 bar across the gap, so a series string needs no track
        for its inner nodes.
        """
        group.bars = []
        previous = None
        for index, dev in enumerate(group.devices):
            if previous is not None and previous.back in (dev.a, dev.b):
                dev.back = previous.back
                dev.front = dev.b if dev.a == dev.back else dev.a
            elif previous is not None and previous.front in (dev.a, dev.b):
                dev.front = previous.front
                dev.back = dev.b if dev.a == dev.front else dev.a
            else:
                dev.front, dev.back = dev.a, dev.b
            if previous is not None:
                if previous.front == dev.front:
                    group.bars.append((index - 1, "front"))
                if previous.back == dev.back and previous.depth == dev.depth:
                    group.bars.append((index - 1, "back"))
            previous = dev

    def place(self):
        local_end = 0
        for row in (self.local_bottom, self.local_top):
            if row:
                placed = [dev for group in self.local_bottom for dev in group.devices]
                local_end = max(local_end, self.place_row(row, 0, "local", placed))
        self.local_end = local_end
        self.bridge_count = 0
        if local_end:
            self.assign_bridges()
        main_start = self.main_start()
        for row, shift in ((self.bottom, 0), (self.top, self.top_shift)):
            self.place_row(row, main_start + shift, "main", [dev for group in self.bottom for dev in group.devices])

    def local_nets(self):
        return {net for group in self.local_bottom + self.local_top for dev in group.devices
                for net in dev.nets().values()} | {group.ring_net for group in self.local_bottom + self.local_top}

    def main_nets(self):
        return {net for group in self.bottom + self.top for dev in group.devices
                for net in dev.nets().values()} | {group.ring_net for group in self.bottom + self.top}

    def assign_bridges(self):
        """Place one bridge for each local net that is a port or reaches the main groups."""
        shared = sorted(net for net in self.local_nets() if net in self.ports or net in self.main_nets())
        x = self.local_end + BRIDGE_MARGIN
        self.bridges = {}
        for net in shared:
            self.bridges[net] = x
            x += VIA_SPACED
        self.bridge_count = len(shared)

    def main_start(self):
        if not self.local_end:
            return 0
        return self.local_end + 2 * BRIDGE_MARGIN + VIA_SPACED * max(self.bridge_count - 1, 0)

    # Pins and channel tracks
    def collect_pins(self):
        self.pins = []
        rows = ((1, self.local_bottom), (-1, self.local_top), (1, self.bottom), (-1, self.top))
        for side, row in rows:
            for group in row:
                strapped = set(group.straps) | set(group.straps_over)
                for dev in group.devices:
                    if devices.is_resistor(dev):
                        continue
                    for x, term in dev.strips:
                        net = dev.nets()[term]
                        if net == group.ring_net or net in strapped:
                            continue
                        self.pins.append(Pin(net, x, devices.PIN_U, side, group.region))
                    self.pins.append(Pin(dev.g, dev.columns["g"], devices.GATE_U, side, group.region))
                if group.resistive:
                    self.resistor_pins(group, side)
                u_edge = RING_FRONT + RING_WIDTH // 2
                for x in self.ring_sides(group):
                    self.pins.append(Pin(group.ring_net, x, u_edge, side, group.region))
                group.side = side

    def resistor_pins(self, group, side):
        """One pin for each run of barred ends whose net leaves the run; ring-net ends are tied instead.

        A run at the far end reaches the channel by a Metal1 riser in the gap beside one of its
        segments, right before left, that no bar or riser of another net takes.
        """
        devs = group.devices
        gaps = [devs[0].x0] + [dev.riser_x for dev in devs]
        taken = {}
        for index, end in group.bars:
            taken[index + 1] = getattr(devs[index], end)
        group.ties, group.risers = [], []
        for end in ("front", "back"):
            runs = []
            for index in range(len(devs)):
                if runs and (index - 1, end) in group.bars:
                    runs[-1].append(index)
                else:
                    runs.append([index])
            for run in runs:
                net = getattr(devs[run[0]], end)
                if net == group.ring_net:
                    group.ties += [(index, end) for index in run]
                    continue
                if not self.leaves(net, group, end, run):
                    continue
                if end == "front":
                    dev = devs[run[0]]
                    self.pins.append(Pin(net, dev.body_x + dev.w_nm // 2, devices.RES_PIN_U, side, group.region))
                    continue
                free = [(index, gap) for index in run for gap in (index + 1, index) if taken.get(gap, net) == net]
                if not free:
                    raise LayoutError(f"group {group.name}: no free gap beside {devs[run[0]].name} for the riser of {net}")
                index, gap = free[0]
                taken[gap] = net
                group.risers.append((index, gaps[gap]))
                self.pins.append(Pin(net, gaps[gap], devices.RES_PIN_U, side, group.region))

    def leaves(self, net, group, end, run):
        """Whether a net is a port or reaches any terminal outside one run of barred resistor ends."""
        if net in self.ports:
            return True
        for other in self.groups():
            for index, dev in enumerate(other.devices):
                if other is group and devices.is_resistor(dev):
                    ends = {"front": dev.front, "back": dev.back}
                    if any(value == net and (term != end or index not in run) for term, value in ends.items()):
                        return True
                elif net in dev.nets().values():
                    return True
        return False

    def ring_sides(self, group):
        left = group.span[0] - RING_SIDE_CLEAR - RING_WIDTH // 2
        right = group.span[1] + RING_SIDE_CLEAR + RING_WIDTH // 2
        return left, right

    def region_pins(self, region):
        return [pin for pin in self.pins if pin.region == region]

    def spans(self, region):
        """Extent of each net's wire along the channel, widened to the least metal run."""
        pins = self.region_pins(region)
        spans = {}
        for net in {pin.net for pin in pins}:
            xs = [pin.x for pin in pins if pin.net == net]
            if region == "local" and net in self.bridges:
                xs.append(self.bridges[net])
            left, right = min(xs) - VIA_HALF, max(xs) + VIA_HALF
            spans[net] = (left, max(right, left + MIN_RUN))
        return spans

    def assign_tracks(self, region="main"):
        """Constrained left-edge: fill tracks from the bottom, a net only above every net it must clear."""
        pins = self.region_pins(region)
        spans = self.spans(region)
        below = {net: set() for net in spans}
        for low in (pin for pin in pins if pin.side == 1 and not pin.absolute):
            for high in (pin for pin in pins if pin.side == -1 and not pin.absolute):
                if low.net != high.net and abs(low.x - high.x) < PITCH:
                    below[high.net].add(low.net)
        waiting = sorted(spans, key=lambda net: (spans[net][0], net))
        tracks = {}
        track = 0
        while waiting:
            reach = None
            placed = []
            for net in waiting:
                if not below[net] <= set(tracks):
                    continue
                if reach is not None and spans[net][0] < reach + TRACK_GAP:
                    continue
                tracks[net] = track
                placed.append(net)
                reach = spans[net][1]
            if not placed:
                raise LayoutError(f"{self.name}: channel constraints form a cycle among {', '.join(sorted(waiting))}")
            waiting = [net for net in waiting if net not in placed]
            track += 1
        self.tracks[region] = tracks
        self.track_counts[region] = track

    def route(self):
        """Assign the local tracks, add a shared-channel pin at each bridge, then assign the shared tracks."""
        self.assign_tracks("local")
        for net, x in self.bridges.items():
            self.pins.append(Pin(net, x, self.track_y("local", net), 0, "main", absolute=True))
        self.assign_tracks("main")

    # Drawing
    def build(self, layout):
        self.layout = layout
        self.top_cell = layout.create_cell(self.name)
        self.channel_bottom = RING_FRONT + RING_WIDTH

        # Shift the top row until no two facing pins tie the channel in a cycle
        for attempt in range(SHIFT_TRIES):
            self.top_shift = attempt * SHIFT_STEP
            self.bridges = {}
            self.place()
            self.collect_pins()
            try:
                self.route()
                break
            except LayoutError:
                if attempt == SHIFT_TRIES - 1:
                    raise
        self.edge_tops = {region: self.channel_bottom + TRACK_PITCH * (count + 1) + RING_FRONT + RING_WIDTH
                          for region, count in self.track_counts.items()}
        self.edge_top = self.edge_tops["main"]
        for group in self.groups():
            edge = 0 if group.side == 1 else self.edge_tops[group.region]
            if group.resistive:
                self.draw_resistors(group, edge)
                self.draw_ring(group, edge)
                continue
            for dev in group.devices:
                self.draw_device(dev, edge, group.side)
            self.draw_backside(group, edge)
            self.draw_ring(group, edge)
            self.draw_marker(group, edge)
        for region in ("local", "main"):
            self.draw_channel(region)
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
        params = {"w": f"{dev.w:g}u", "l": f"{dev.l:g}u", "ng": dev.ng}
        origin_y = edge - w if side == 1 else edge + w
        self.pcell(dev.kind, params, dev.x0, origin_y, mirror=side == -1)
        dev.edge, dev.side = edge, side

        # Gate bar across every finger, its contact and pad
        poly_left = dev.x0 + devices.POLY_START
        gate_x = dev.columns["g"]
        self.ubox("GatPoly", edge, side, poly_left, devices.GATE_BAR[0], gate_x + 150, devices.GATE_BAR[1])
        half = CONTACT // 2
        self.ubox("Cont", edge, side, gate_x - half, devices.GATE_U - half, gate_x + half, devices.GATE_U + half)
        pad = devices.GATE_PAD
        self.ubox("Metal1", edge, side, gate_x - pad, devices.GATE_U - pad, gate_x + pad, devices.GATE_U + pad)

        # Source and drain landings, large enough for the least Metal1 area
        for x, _ in dev.strips:
            self.ubox("Metal1", edge, side, x - 105, devices.PIN_U - 230, x + 105, devices.PIN_U + 220)

    def pad_u(self, dev, end):
        """Depths of a resistor's Metal1 pad at its near or far end."""
        near, far = devices.RES_PAD
        if end == "front":
            return near - devices.RES_HEAD, far - devices.RES_HEAD
        body_end = devices.RES_HEAD + dev.l_nm
        return -(body_end + far), -(body_end + near)

    def draw_resistors(self, group, edge):
        """Draw the segments, their bars, ring ties and risers, and set the ring's back."""
        side = group.side
        half = devices.RES_WIRE // 2
        inset = devices.RES_PAD_INSET
        ring_inner = max(dev.depth for dev in group.devices) + RING_BACK_CLEAR

        # Place the PCells with the body's near end a head's length inside the edge
        for dev in group.devices:
            params = {"w": f"{dev.w:g}u", "l": f"{dev.l:g}u", "b": 0}
            self.pcell(dev.kind, params, dev.body_x, self.y(edge, side, -(dev.l_nm + devices.RES_HEAD)), mirror=side == -1)
            dev.edge, dev.side = edge, side

        # Join barred ends across the gap
        for index, end in group.bars:
            left, right = group.devices[index], group.devices[index + 1]
            u1, u2 = self.pad_u(left, end)
            self.ubox("Metal1", edge, side, left.body_x + inset, u1, right.body_x + right.w_nm - inset, u2)

        # Tie ring-net ends straight to the ring
        for index, end in group.ties:
            dev = group.devices[index]
            x = dev.body_x + dev.w_nm // 2
            u1, u2 = self.pad_u(dev, end)
            if end == "front":
                self.ubox("Metal1", edge, side, x - half, u1, x + half, RING_FRONT + RING_WIDTH // 2)
            else:
                self.ubox("Metal1", edge, side, x - half, -(ring_inner + RING_WIDTH // 2), x + half, u2)

        # Bring far ends up the gap to the pin row
        for index, x in group.risers:
            dev = group.devices[index]
            u1, u2 = self.pad_u(dev, "back")
            pad_side = dev.body_x + dev.w_nm - inset if x > dev.body_x else dev.body_x + inset
            self.ubox("Metal1", edge, side, pad_side, u1, x, u2)
            self.ubox("Metal1", edge, side, x - half, u1, x + half, 0)
        group.ring_inner_back = ring_inner

    def draw_backside(self, group, edge):
        side = group.side
        deepest = max(dev.w_nm for dev in group.devices)
        ring_inner = deepest + RING_BACK_CLEAR
        half = 80

        # Tie ring-net strips to the ring
        for dev in group.devices:
            for x, term in dev.strips:
                if dev.nets()[term] == group.ring_net:
                    self.ubox("Metal1", edge, side, x - half, -dev.w_nm, x + half, -(ring_inner + RING_WIDTH // 2))

        # Strap strips of one net along the back, below every device that the strap passes
        for net in group.straps:
            ends = [(dev, x) for dev in group.devices for x, term in dev.strips if dev.nets()[term] == net]
            if len(ends) < 2:
                raise LayoutError(f"group {group.name}: strap {net} has fewer than two ends")
            xs = [x for _, x in ends]
            passed = [dev for dev in group.devices if dev.x0 < max(xs) and dev.x0 + devices.active_right(dev) > min(xs)]
            depth = max(dev.w_nm for dev in passed)
            for dev in passed:
                for x, term in dev.strips:
                    if min(xs) < x < max(xs) and dev.nets()[term] == group.ring_net:
                        raise LayoutError(f"group {group.name}: strap {net} crosses the tie of {dev.name}")
            for dev, x in ends:
                self.ubox("Metal1", edge, side, x - half, -dev.w_nm, x + half, -(depth + STRAP[0]))
            self.ubox("Metal1", edge, side, min(xs) - half, -(depth + STRAP[0]), max(xs) + half, -(depth + STRAP[1]))

        # Straps over the ties: each strip runs to a via at the strap's depth, joined in Metal2
        for net in group.straps_over:
            xs = [x for dev in group.devices for x, term in dev.strips if dev.nets()[term] == net]
            if len(xs) < 2:
                raise LayoutError(f"group {group.name}: strap {net} has fewer than two ends")
            u = -(deepest + STRAP_OVER)
            for dev in group.devices:
                for x, term in dev.strips:
                    if dev.nets()[term] == net:
                        self.ubox("Metal1", edge, side, x - half, -dev.w_nm, x + half, u - VIA_HALF)
                        self.via("Metal1", "Metal2", x, self.y(edge, side, u))
            self.ubox("Metal2", edge, side, min(xs) - WIRE // 2, u - WIRE // 2, max(xs) + WIRE // 2, u + WIRE // 2)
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

    def draw_marker(self, group, edge):
        """Name the group on the kit's TEXT layer, over its first device's channel.

        The guard-ring rule script finds the group by this text; DRC and LVS read no TEXT layer.
        """
        import pya

        first = group.devices[0]
        x = first.x0 + devices.POLY_START + first.l_nm // 2
        y = self.y(edge, group.side, -(first.w_nm // 2))
        index = self.layout.layer(*kit.layer(MARKER_LAYER))
        self.top_cell.shapes(index).insert(pya.Text(MARKER_PREFIX + group.name, pya.Trans(x, y)))

    def track_y(self, region, net):
        return self.channel_bottom + TRACK_PITCH * (self.tracks[region][net] + 1)

    def pin_y(self, pin):
        if pin.absolute:
            return pin.y
        edge = 0 if pin.side == 1 else self.edge_tops[pin.region]
        return self.y(edge, pin.side, pin.y)

    def draw_channel(self, region):
        track_layer, (lower, upper) = TRACK_LAYERS[region]
        half = WIRE // 2
        landed = {}
        for pin in sorted(self.region_pins(region), key=lambda pin: (pin.net, pin.x)):
            y_pin = self.pin_y(pin)
            y_track = self.track_y(region, pin.net)

            # A bridge arrives on the local track, in Metal1
            self.via("Metal1", "Metal2", pin.x, y_pin)

            # Land close stubs of one net on a single via, bridged in Metal2
            previous = landed.get(pin.net)
            if previous is not None and pin.x - previous < VIA_SPACED:
                self.box("Metal2", previous - half, y_track - VIA_HALF, pin.x + half, y_track + VIA_HALF)
            else:
                self.via(lower, upper, pin.x, y_track)
                landed[pin.net] = pin.x

            # Keep short stubs over the metal's least area
            low, high = sorted((y_pin, y_track))
            if high - low < MIN_RUN:
                if y_pin <= y_track:
                    high = low + MIN_RUN
                else:
                    low = high - MIN_RUN
            self.box("Metal2", pin.x - half, low, pin.x + half, high)
        for net, (left, right) in self.spans(region).items():
            y = self.track_y(region, net)
            self.box(track_layer, left, y - half, right, y + half)

    def draw_labels(self):
        import pya

        index = self.layout.layer(*kit.layer("Metal3.text"))
        for port in self.ports:
            if port not in self.tracks["main"]:
                raise LayoutError(f"{self.name}: port {port} has no wire in the shared channel")
            xs = [pin.x for pin in self.region_pins("main") if pin.net == port]
            self.top_cell.shapes(index).insert(pya.Text(port, pya.Trans(min(xs), self.track_y("main", port))))

    def bbox(self):
        box = self.top_cell.bbox()
        return box.width() * kit.DBU, box.height() * kit.DBU
