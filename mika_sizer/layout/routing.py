# Tracks, spines and via stacks

import klayout.db as db


def up(value, step=10):
    return -(-int(value) // step) * step


class Router:
    """Horizontal Metal3 tracks joined by one vertical Metal4 spine for each net."""

    def __init__(self, shapes, rules):
        self.shapes = shapes
        self.via = rules["V1_a"]
        self.end = max(rules["V1_c1"], rules["Vn_c1"])
        self.wire = rules["Mn_a"]
        self.pitch = up(rules["Mn_a"] + rules["Mn_b"], 20)
        self.cut_pitch = self.via + rules["Vn_b"]
        self.m1_pad = (self.via + 2 * rules["V1_c"], self.via + 2 * rules["V1_c1"])
        self.m2_pad = (300, up(max(self.via + 2 * self.end, 1.05 * rules["Mn_d"] / 300), 20))
        self.reach = self.via // 2 + self.end
        self.min_length = up(rules["Mn_d"] / self.wire)
        self.tracks = []
        self.stacks = []

    def cut(self, layer, x, y):
        self.shapes.centred(layer, x, y, self.via, self.via)

    def strip_stack(self, net, x, y):
        """Metal1 strip up to a Metal3 track: Via1 and Via2 on one spot."""
        self.shapes.centred("Metal1", x, y, *self.m1_pad)
        self.cut("Via1", x, y)
        self.shapes.centred("Metal2", x, y, *self.m2_pad)
        self.cut("Via2", x, y)

    def gate_stub(self, x, bottom, top, width=400):
        """Metal2 from a Via1 at bottom to a Via2 at top."""
        self.cut("Via1", x, bottom)
        self.shapes.box("Metal2", x - width // 2, bottom - self.reach, x + width // 2, top + self.reach)
        self.cut("Via2", x, top)

    def track(self, net, y, xs):
        self.tracks.append({"net": net, "y": y, "xs": list(xs)})

    def ring_stack(self, net, x, y):
        """Metal1 of a tap ring up to Metal4, two cuts a level side by side, where the net's spine will end."""
        width, height = self.ring_pad()
        for layer in ("Metal2", "Metal3", "Metal4"):
            self.shapes.centred(layer, x, y, width, height)
        for layer in ("Via1", "Via2", "Via3"):
            for offset in (-self.cut_pitch // 2, self.cut_pitch - self.cut_pitch // 2):
                self.cut(layer, x + offset, y)
        self.stacks.append((net, x, y))

    def ring_pad(self):
        return up(self.cut_pitch + self.via + 2 * self.end), self.m2_pad[0]

    def nets(self):
        return sorted({track["net"] for track in self.tracks})

    def finish(self, spines):
        """Draw every track out to its net's spine, and the spines; returns {net: spine box}."""
        ends = {}
        for track in self.tracks:
            spine = spines[track["net"]]
            xs = track["xs"] + [spine]
            left, right = min(xs) - self.reach, max(xs) + self.reach
            if right - left < self.min_length:
                right = left + self.min_length
            y = track["y"]
            self.shapes.box("Metal3", left, y - self.wire // 2, right, y + self.wire // 2)
            self.cut("Via3", spine, y)
            ends.setdefault(track["net"], []).append(y)
        for net, x, y in self.stacks:
            ends.setdefault(net, []).append(y)
        boxes = {}
        for net, ys in ends.items():
            x = spines[net]
            bottom, top = min(ys) - self.reach, max(ys) + self.reach
            if top - bottom < self.min_length:
                top = bottom + self.min_length
            boxes[net] = db.Box(x - self.wire // 2, bottom, x + self.wire // 2, top)
            self.shapes.box("Metal4", *(boxes[net].left, bottom, boxes[net].right, top))
        return boxes

    def reach_spine(self, net, y):
        """Make the net's spine reach a cut at height y that is drawn elsewhere."""
        self.stacks.append((net, None, y))
