# Device rows and their wiring channels

from collections import defaultdict

import klayout.db as db

from devices import M2, M3, M4, VIA2, VIA3, box, terminal_nets

GAP = 2.0
CLOSE_GAP = 0.75


def gap(left, right):
    """Space between two devices in a row: wide enough for any well, unless neither
    has an n-well and both have the same gate oxide."""
    if left is None:
        return 0.0
    kinds = (left.kind, right.kind)
    if any(kind.startswith(("pfet", "cap")) for kind in kinds):
        return GAP
    if ("01v8" in kinds[0]) != ("01v8" in kinds[1]):
        return GAP
    return CLOSE_GAP
TRACK_PITCH = 0.7
SPINE_PITCH = 0.8
LABEL = {M3: (70, 5), M4: (71, 5)}


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


class Floorplan:
    """Rows of devices. Every pin leaves on a vertical metal2 stub into the channel
    above its row (up) or below it (down), where each net has one metal3 track.
    Nets with tracks in more than one channel are joined by a vertical metal4 spine."""

    def __init__(self, layout, top, cells, ports, width, signals, quiet=()):
        self.signals = signals
        self.quiet = set(quiet)
        self.layout = layout
        self.top = top
        self.cells = cells
        self.ports = ports
        self.width = width
        self.rows = []

    # Rows

    def add_rows(self, rows):
        for devices in rows:
            split = []
            current, x = [], 0.0
            for device in devices:
                cell = self.cells[device.variant]
                x += gap(current[-1] if current else None, device)
                if current and x + cell.bbox.width() > self.width:
                    split.append(current)
                    current, x = [], 0.0
                current.append(device)
                x += cell.bbox.width()
            if current:
                split.append(current)

            # Run every other row backwards, so that a chain turns at the row ends
            for index, members in enumerate(split):
                if index % 2:
                    members = members[::-1]
                self.rows.append(self.orient(members))

    def orient(self, members):
        """Place a row from the left, each device mirrored or not so that more of its
        signal nets leave on the side where the row already has them."""
        placed = []
        sides = defaultdict(lambda: {True: 0, False: 0})
        x = 0.0
        previous = None
        for device in members:
            x += gap(previous, device)
            previous = device
            cell = self.cells[device.variant]
            flip, chosen = self.choose(device, sides)
            self.count(device, flip, chosen, sides, 1)
            placed.append([device, snap(x - cell.bbox.left), flip, chosen])
            x += cell.bbox.width()

        # Revisit each device once the whole row is known, since a later chain may have
        # settled a net on the other side
        for _ in range(2):
            for entry in placed:
                device, _, flip, chosen = entry
                self.count(device, flip, chosen, sides, -1)
                entry[2], entry[3] = self.choose(device, sides)
                self.count(device, entry[2], entry[3], sides, 1)
        return [tuple(entry) for entry in placed]

    def count(self, device, flip, chosen, sides, step):
        nets = terminal_nets(device)
        for pin in chosen:
            sides[nets[pin.terminal]][pin.up != flip] += step

    def choose(self, device, sides):
        # A source or drain pin may leave from the other end of its stripe
        cell = self.cells[device.variant]
        nets = terminal_nets(device)
        choices = [False] if device.kind.startswith("cap") else [False, True]
        options = []
        for flip in choices:
            score, chosen = 0, []
            for pin in cell.pins:
                net = nets[pin.terminal]
                other = cell.alternates.get(pin.terminal)
                if net in self.signals and not sides[net][pin.up != flip] and other is not None \
                        and sides[net][other.up != flip]:
                    pin = other
                score += net in self.signals and sides[net][pin.up != flip] > 0
                chosen.append(pin)
            options.append((score, -len(options), flip, chosen))
        _, _, flip, chosen = max(options, key=lambda option: option[:2])
        return flip, chosen

    def build(self):
        pins = self.collect_pins()
        tracks = self.choose_tracks(pins)
        spines = self.place_spines(tracks)
        lanes = self.pack_tracks(tracks, spines)
        heights = self.place_rows(lanes)
        self.draw(pins, tracks, spines, lanes, heights)
        return self

    def collect_pins(self):
        # Channel 2r lies below row r and channel 2r + 1 above it
        pins = defaultdict(lambda: defaultdict(list))
        self.lift = {}
        for index, row in enumerate(self.rows):
            top = max(self.cells[d.variant].bbox.top for d, _, _, _ in row)
            for device, x, flip, chosen in row:
                cell = self.cells[device.variant]
                nets = terminal_nets(device)

                # Raise a short device to the top of its row when that shortens the stubs of its
                # quiet nets, or for a device without them, of its other signals
                room = snap(top - cell.bbox.top)
                quiet = [pin.up != flip for pin in chosen if nets[pin.terminal] in self.quiet]
                others = [pin.up != flip for pin in chosen if nets[pin.terminal] in self.signals]
                ups = quiet if quiet else others
                lift = room if 2 * sum(ups) > len(ups) else 0.0
                self.lift[device.name] = lift
                for pin in chosen:
                    up = pin.up != flip
                    y = lift + (cell.bbox.bottom + cell.bbox.top - pin.y if flip else pin.y)
                    channel = 2 * index + (1 if up else 0)
                    pins[channel][nets[pin.terminal]].append((snap(x + pin.x), y, device))
        return pins

    def choose_tracks(self, pins):
        count = defaultdict(int)
        channels = defaultdict(set)
        for channel, nets in pins.items():
            for net, members in nets.items():
                count[net] += len(members)
                channels[net].add(channel)
        tracks = {}
        for channel, nets in pins.items():
            for net, members in nets.items():
                if count[net] > 1 or net in self.ports:
                    tracks[channel, net] = [x for x, _, _ in members]
        self.net_channels = channels
        return tracks

    def place_spines(self, tracks):
        spread = defaultdict(list)
        for (channel, net), xs in tracks.items():
            spread[net].append((channel, xs))
        used = defaultdict(list)
        spines = {}
        # Quiet nets choose their slots first, next to their pins
        for net in sorted(spread, key=lambda n: (n not in self.quiet, -len(spread[n]))):
            if len(spread[net]) < 2:
                continue
            low = min(channel for channel, _ in spread[net])
            high = max(channel for channel, _ in spread[net])
            xs = sorted(x for _, members in spread[net] for x in members)
            wanted = round(xs[len(xs) // 2] / SPINE_PITCH)
            for step in range(4000):
                slot = wanted + (step + 1) // 2 * (1 if step % 2 else -1)
                if all(high < a or low > b for a, b in used[slot]):
                    break
            else:
                raise RuntimeError(f"no spine slot for {net}")
            used[slot].append((low, high))
            spines[net] = (snap(slot * SPINE_PITCH), low, high)
        return spines

    def pack_tracks(self, tracks, spines):
        # Left-edge packing of each channel's track spans
        lanes = {}
        spans = defaultdict(list)
        for (channel, net), xs in tracks.items():
            points = list(xs) + ([spines[net][0]] if net in spines else [])
            left, right = min(points) - 0.3, max(points) + 0.3
            if right - left < 1.2:
                right = left + 1.2
            spans[channel].append((left, right, net))
        self.spans = {}
        self.lane_count = {}
        for channel, items in spans.items():
            # Quiet nets take the lanes next to the row first, so their stubs are short, and
            # no other track runs beside them
            occupied = []
            beside = []
            for left, right, net in sorted(items, key=lambda item: (item[2] not in self.quiet, item[0])):
                quiet = net in self.quiet

                def free(lane):
                    if lane >= len(occupied):
                        return True
                    clear = occupied[lane] + ([] if quiet else beside[lane])
                    return all(right + 0.4 < start or end + 0.4 < left for start, end in clear)

                lane = 0
                while not free(lane):
                    lane += 1
                while len(occupied) <= lane + 1:
                    occupied.append([])
                    beside.append([])
                occupied[lane].append((left, right))
                if quiet:
                    beside[lane + 1].append((left, right))
                    if lane:
                        beside[lane - 1].append((left, right))
                lanes[channel, net] = lane
                self.spans[channel, net] = (left, right)
            self.lane_count[channel] = 1 + max(lanes[channel, net] for _, _, net in items)
        return lanes

    def place_rows(self, lanes):
        counts = self.lane_count
        y = 0.0
        footprint_top = None
        self.channel_base = {}
        self.row_base = []
        for index, row in enumerate(self.rows):
            bottom = min(self.cells[d.variant].bbox.bottom for d, _, _, _ in row)
            height = max(self.cells[d.variant].bbox.top for d, _, _, _ in row) - bottom
            below = counts.get(2 * index, 0)
            if footprint_top is not None:
                y = max(y, footprint_top + GAP - below * TRACK_PITCH - 0.6)
            y = snap(y)
            self.channel_base[2 * index] = y
            y = snap(y + below * TRACK_PITCH + 0.6)
            self.row_base.append(snap(y - bottom))
            footprint_top = y + height
            y = snap(footprint_top + 0.6)
            self.channel_base[2 * index + 1] = y
            y += counts.get(2 * index + 1, 0) * TRACK_PITCH + 0.3
        return y

    def track_y(self, channel, lane):
        # Lane 0 lies next to the row: at the bottom of a channel above it, at the top below it
        if channel % 2 == 0:
            lane = self.lane_count[channel] - 1 - lane
        return snap(self.channel_base[channel] + 0.35 + lane * TRACK_PITCH)

    # Drawing

    def shape(self, layer, shape):
        self.top.shapes(self.layout.layer(*layer)).insert(shape)

    def draw(self, pins, tracks, spines, lanes, height):
        for index, row in enumerate(self.rows):
            for device, x, flip, _ in row:
                cell = self.cells[device.variant]
                base = self.row_base[index] + self.lift[device.name]
                if flip:
                    place = db.DTrans(db.DTrans.M0, x, base + cell.bbox.bottom + cell.bbox.top)
                else:
                    place = db.DTrans(x, base)
                self.top.insert(db.DCellInstArray(cell.cell.cell_index(), place))

        track_at = {}
        for (channel, net), lane in lanes.items():
            y = self.track_y(channel, lane)
            track_at[channel, net] = y
            left, right = self.spans[channel, net]
            self.shape(M3, box(left, y - 0.2, right, y + 0.2))

        # Stubs from the pins to their tracks
        for channel, nets in pins.items():
            row = channel // 2
            for net, members in nets.items():
                if (channel, net) not in track_at:
                    continue
                y = track_at[channel, net]
                for x, pin_y, _ in members:
                    start = self.row_base[row] + pin_y
                    self.shape(M2, box(x - 0.1, start, x + 0.1, y))
                    self.shape(M2, box(x - 0.14, y - 0.185, x + 0.14, y + 0.185))
                    self.shape(VIA2, box(x - 0.1, y - 0.1, x + 0.1, y + 0.1))

        # Spines between the channels of a net
        for net, (x, low, high) in spines.items():
            ys = [y for (channel, name), y in track_at.items() if name == net]
            self.shape(M4, box(x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2))
            for y in ys:
                self.shape(VIA3, box(x - 0.1, y - 0.1, x + 0.1, y + 0.1))

        # Port labels on the lowest track of each port
        for port in self.ports:
            found = sorted((y, channel) for (channel, net), y in track_at.items() if net == port)
            if not found:
                raise RuntimeError(f"port {port} has no track")
            y, channel = found[0]
            left, _ = self.spans[channel, port]
            text = db.DText(port, db.DTrans(left + 0.3, y))
            self.top.shapes(self.layout.layer(*LABEL[M3])).insert(text)
