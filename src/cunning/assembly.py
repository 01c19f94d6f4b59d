"""Cells in two rows, joined across a channel"""

from dataclasses import dataclass, field

from . import devices, kit
from .layout import LayoutError

# Metal4 columns and Metal5 tracks, from the kit's rules for Metal2 to Metal5, in nm
WIRE = kit.um(kit.rule("Mn_a"))
SPACE = kit.um(kit.rule("Mn_b"))
VIA_HALF = kit.um(kit.rule("Vn_a")) // 2 + kit.um(kit.rule("Mn_c1"))
MIN_RUN = kit.snap(-(-round(kit.rule("Mn_d") * 1e6) // WIRE))
COLUMN_PITCH = VIA_HALF + WIRE // 2 + SPACE

# Two columns of one net from the two rows land on one Metal5 track, so their pads keep a space
PAD_PITCH = 2 * VIA_HALF + SPACE
TRACK_PITCH = WIRE + SPACE
TRACK_GAP = SPACE


# Keep cells apart by the NWell space between different nets, the widest rule that can face across the gap
CELL_GAP = kit.um(kit.rule("NW_b1"))

GRID = 5

# Shifts of the upper row tried in turn, until every port over a port below finds a column of its own
UPPER_SHIFTS = [step * COLUMN_PITCH // 2 // GRID * GRID for step in range(1, 25)]


@dataclass
class Instance:
    """A built cell placed in the assembly, with the assembly net of each of its ports."""

    name: str
    cell: object
    nets: dict
    mirror: bool = False
    row: int = 0
    origin: tuple = (0, 0)
    columns: dict = field(default_factory=dict)

    def x(self, local):
        """Assembly x of a cell x; a mirrored cell is flipped left to right about its origin."""
        return self.origin[0] - local if self.mirror else self.origin[0] + local

    def local_x(self, x):
        return self.origin[0] - x if self.mirror else x - self.origin[0]

    def y(self, local):
        """Assembly y of a cell y; a cell of the upper row is flipped upside down to face the channel."""
        return self.origin[1] - local if self.row else self.origin[1] + local


def floor_grid(value):
    return value // GRID * GRID


def free_column(low, high, taken, pitch, leftmost=True, net=None, pad_pitch=0):
    """The leftmost or rightmost x in low..high at least pitch from every taken x, or None.

    taken holds (x, net) pairs; a column of the same net keeps pad_pitch, where that is wider.
    """
    if low > high:
        return None

    def apart(other_net):
        return max(pitch, pad_pitch) if net is not None and other_net == net else pitch

    candidates = {low, high} | {x + apart(other) for x, other in taken} | {x - apart(other) for x, other in taken}
    fits = [x for x in candidates if low <= x <= high and all(abs(x - other_x) >= apart(other) for other_x, other in taken)]
    if not fits:
        return None
    return min(fits) if leftmost else max(fits)


def choose_columns(spans, start, owner="", pitch=COLUMN_PITCH, inset=VIA_HALF, blocked=(), nets=None):
    """An x for each port's vertical inside its track's span, pitch apart, right of start where one fits.

    Ports are served by the right end of their span, so a short span is not crowded out by a long one.
    A port with no room right of start takes the free column nearest to start. Columns keep the pitch
    from every x in blocked, too, and PAD_PITCH from a blocked column of their own net, where nets maps
    each port to its net and blocked holds (x, net) pairs.
    """
    preferred = kit.snap(start + WIRE // 2, GRID)
    taken = [item if isinstance(item, tuple) else (item, None) for item in blocked]
    columns = {}
    for port in sorted(spans, key=lambda port: (spans[port][1], spans[port][0], port)):
        left, right = spans[port]
        net = nets.get(port) if nets else None
        low, high = kit.snap(left + inset, GRID), floor_grid(right - inset)
        x = free_column(max(low, preferred), high, taken, pitch, net=net, pad_pitch=PAD_PITCH)
        if x is None:
            x = free_column(low, high, taken, pitch, leftmost=False, net=net, pad_pitch=PAD_PITCH)
        if x is None:
            raise LayoutError(f"{owner}: port {port} has no free Metal4 column in its span {left}..{right} nm")
        columns[port] = x
        taken.append((x, None))
    return columns


def pack_tracks(intervals, gap=TRACK_GAP):
    """Left-edge packing: fill tracks from the bottom with intervals that keep gap apart."""
    waiting = sorted(intervals, key=lambda net: (intervals[net][0], net))
    tracks = {}
    track = 0
    while waiting:
        reach = None
        for net in waiting:
            if reach is None or intervals[net][0] >= reach + gap:
                tracks[net] = track
                reach = intervals[net][1]
        waiting = [net for net in waiting if net not in tracks]
        track += 1
    return tracks, track


class Assembly:
    """Built cells in one row, bottoms aligned, wired by Metal4 verticals up to one Metal5 track per net.

    A vertical lands by via3 on its port's Metal3 track and by via4 on its net's Metal5 track,
    in the channel above the tallest cell.
    """

    def __init__(self, name, ports, instances):
        self.name = name
        self.ports = list(ports)
        self.instances = list(instances)
        self.tracks = {}
        self.track_count = 0
        self.check()

    def check(self):
        names = [instance.name for instance in self.instances]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise LayoutError(f"{self.name}: instance names used twice: {', '.join(twice)}")
        twice = sorted({port for port in self.ports if self.ports.count(port) > 1})
        if twice:
            raise LayoutError(f"{self.name}: ports named twice: {', '.join(twice)}")
        for instance in self.instances:
            missing = [port for port in instance.cell.ports if port not in instance.nets]
            if missing:
                raise LayoutError(f"{self.name}: instance {instance.name} leaves port {', '.join(missing)} "
                                  f"of {instance.cell.name} without a net")
            unknown = sorted(port for port in instance.nets if port not in instance.cell.ports)
            if unknown:
                raise LayoutError(f"{self.name}: instance {instance.name} maps {', '.join(unknown)}, "
                                  f"which {instance.cell.name} has no port of")
        reached = self.nets()
        lonely = [port for port in self.ports if port not in reached]
        if lonely:
            raise LayoutError(f"{self.name}: port {', '.join(lonely)} reaches no instance port")

    def nets(self):
        found = []
        for instance in self.instances:
            for port in instance.cell.ports:
                if instance.nets[port] not in found:
                    found.append(instance.nets[port])
        return found

    # Placement
    def place(self):
        """Lay each row out from the left; the upper row's height waits for the channel."""
        for row in (0, 1):
            x = self.upper_shift if row else 0
            for instance in (instance for instance in self.instances if instance.row == row):
                box = instance.cell.top_cell.bbox()
                instance.origin = (x + box.right if instance.mirror else x - box.left, -box.bottom)
                x += box.right - box.left + CELL_GAP
        self.cells_top = max(instance.cell.top_cell.bbox().top + instance.origin[1]
                             for instance in self.instances if instance.row == 0)

    def place_upper(self):
        """Put the upper row, flipped, one track pitch above the channel's last track."""
        bottom = self.channel_bottom + TRACK_PITCH * max(self.track_count - 1, 0) + TRACK_PITCH
        for instance in (instance for instance in self.instances if instance.row == 1):
            box = instance.cell.top_cell.bbox()
            instance.origin = (instance.origin[0], bottom + box.top)

    # Columns and tracks
    def choose(self):
        """Columns of the lower row first; the upper row keeps clear of them, since both reach the channel."""
        self.columns = []
        for instance in sorted(self.instances, key=lambda instance: instance.row):
            cell = instance.cell
            spans = cell.spans("main")
            missing = [port for port in cell.ports if port not in spans]
            if missing:
                raise LayoutError(f"{self.name}: port {', '.join(missing)} of {cell.name} has no Metal3 track")
            blocked = [(instance.local_x(x), net) for net, x, other, _ in self.columns if other.row != instance.row]
            local = choose_columns({port: spans[port] for port in cell.ports}, cell.main_start(),
                                   f"{self.name}: instance {instance.name}", blocked=blocked, nets=instance.nets)
            instance.columns = {port: instance.x(x) for port, x in local.items()}
            for port in cell.ports:
                self.columns.append((instance.nets[port], instance.columns[port], instance, port))

    def port_y(self, instance, port):
        return instance.y(instance.cell.track_y("main", port))

    def assign_tracks(self):
        self.intervals = {}
        for net in self.nets():
            xs = [x for name, x, _, _ in self.columns if name == net]
            left, right = min(xs) - VIA_HALF, max(xs) + VIA_HALF
            self.intervals[net] = (left, max(right, left + MIN_RUN))
        self.tracks, self.track_count = pack_tracks(self.intervals)
        self.channel_bottom = self.cells_top + TRACK_PITCH

    def track_y(self, net):
        return self.channel_bottom + TRACK_PITCH * self.tracks[net]

    def plan(self):
        shifts = UPPER_SHIFTS if any(instance.row for instance in self.instances) else [0]
        for attempt, shift in enumerate(shifts):
            self.upper_shift = shift
            self.place()
            try:
                self.choose()
                break
            except LayoutError:
                if attempt == len(shifts) - 1:
                    raise
        self.assign_tracks()
        self.place_upper()

    # Drawing
    def build(self, layout):
        import pya

        for instance in self.instances:
            if getattr(instance.cell, "top_cell", None) is None or instance.cell.layout is not layout:
                raise LayoutError(f"{self.name}: instance {instance.name} is not a cell built in this layout")
        self.layout = layout
        self.plan()
        self.top_cell = layout.create_cell(self.name)
        for instance in self.instances:
            # The mirror about the x axis flips upside down; a further turn by 180 degrees flips left to right
            flips = {(False, 0): (0, False), (True, 0): (2, True), (False, 1): (0, True), (True, 1): (2, False)}
            turn, mirror = flips[(instance.mirror, instance.row)]
            trans = pya.Trans(turn, mirror, *instance.origin)
            self.top_cell.insert(pya.CellInstArray(instance.cell.top_cell.cell_index(), trans))

        # Run from each port's track to its net's track in the channel
        half = WIRE // 2
        for net, x, instance, port in self.columns:
            y, y_track = self.port_y(instance, port), self.track_y(net)
            self.via("Metal3", "Metal4", x, y)
            self.box("Metal4", x - half, min(y, y_track) - half, x + half, max(y, y_track) + half)
            self.via("Metal4", "Metal5", x, y_track)

        # Run each net's track across its columns
        for net, (left, right) in self.intervals.items():
            y = self.track_y(net)
            self.box("Metal5", left, y - half, right, y + half)

        # Label the ports over their tracks
        index = layout.layer(*kit.layer("Metal5.text"))
        for port in self.ports:
            x = min(x for net, x, _, _ in self.columns if net == port)
            self.top_cell.shapes(index).insert(pya.Text(port, pya.Trans(x, self.track_y(port))))
        return self.top_cell

    def box(self, name, x1, y1, x2, y2):
        import pya

        index = self.layout.layer(*kit.layer(name))
        self.top_cell.shapes(index).insert(pya.Box(x1, y1, x2, y2))

    def via(self, bottom, top, x, y):
        """One cut of the kit's via stack, its long pads along the horizontal track.

        Turned the other way, the lower pad would stand out of a Metal3 track and leave a notch under the
        spacing rule beside the cell's own via pads on that track.
        """
        import pya

        params = {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}
        cell = self.layout.create_cell("via_stack", devices.LIBRARY, params)
        if cell is None:
            raise LayoutError("the kit's via_stack PCell could not be made; is KLAYOUT_PATH set?")
        self.top_cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(0, False, x, y)))

    # Views
    def subcircuit(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for instance in self.instances:
            nets = " ".join(instance.nets[port] for port in instance.cell.ports)
            lines.append(f"X{instance.name} {nets} {instance.cell.name}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def size(self):
        box = self.top_cell.bbox()
        return box.width() * kit.DBU, box.height() * kit.DBU

    def summary(self):
        width, height = self.size()
        return (f"{self.name}: {len(self.instances)} instances, {self.track_count} Metal5 tracks, "
                f"{width:.2f} x {height:.2f} um")
