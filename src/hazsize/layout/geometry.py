"""Rectangles, placed devices, pins and guard-ringed blocks, in integer nanometres on the kit's 5 nm grid."""

from dataclasses import dataclass, field

from hazsize.kit import CUT_LEAST, ENCLOSE


class LayoutError(RuntimeError):
    pass

@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.net)

@dataclass(frozen=True)
class Device:
    name: str
    gencell: str
    x: int
    y: int
    params: tuple

    def moved(self, dx, dy):
        return Device(self.name, self.gencell, self.x + dx, self.y + dy, self.params)

@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str
    rect: Rect

@dataclass
class Block:
    """Rectangles and devices of one guard-ringed group, with the wire ends it offers its neighbours."""

    name: str
    rects: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    ends: dict = field(default_factory=dict)
    trunks: dict = field(default_factory=dict)
    ring: dict = field(default_factory=dict)
    extent: tuple = (0, 0, 0, 0)

    def add(self, layer, x0, y0, x1, y1, net=""):
        rect = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(rect)
        return rect

    def end(self, net, side, rect):
        self.ends.setdefault((net, side), []).append(rect)

    def moved(self, dx, dy):
        group = Block(self.name)
        group.rects = [rect.moved(dx, dy) for rect in self.rects]
        group.devices = [device.moved(dx, dy) for device in self.devices]
        group.ends = {key: [rect.moved(dx, dy) for rect in rects] for key, rects in self.ends.items()}
        group.trunks = {key: [rect.moved(dx, dy) for rect in rects] for key, rects in self.trunks.items()}
        group.ring = {key: rect.moved(dx, dy) for key, rect in self.ring.items()}
        x0, y0, x1, y1 = self.extent
        group.extent = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        return group

    def placed(self, left=None, right=None, top=None, bottom=None):
        x0, y0, x1, y1 = self.extent
        dx = (left - x0) if left is not None else (right - x1) if right is not None else 0
        dy = (top - y1) if top is not None else (bottom - y0) if bottom is not None else 0
        return self.moved(dx, dy)

def nm(microns):
    return round(microns * 1000)

def um_text(value):
    return f"{value / 1000:.3f}"

def half(value):
    """Half a length, rounded down to the 5 nm grid."""
    return value // 10 * 5

def drawn_half(value):
    """Half a width as the kit's generator draws it, rounded up to the 5 nm grid. A unit 8.995 um wide has its
    diffusion edge 4.5 um from the centre, and a gate contact placed with half() would sit 5 nm low."""
    return -(-value // 10) * 5

def cut(layer, lower, upper, net=""):
    """The via between two overlapping wires, set in from their overlap on every side."""
    x0, y0 = max(lower.x0, upper.x0) + ENCLOSE, max(lower.y0, upper.y0) + ENCLOSE
    x1, y1 = min(lower.x1, upper.x1) - ENCLOSE, min(lower.y1, upper.y1) - ENCLOSE
    least = CUT_LEAST[layer]
    if x1 - x0 < least or y1 - y0 < least:
        raise LayoutError(f"no room for {layer} on {net or 'a wire'} at ({um_text(x0)}, {um_text(y0)}) um")
    return Rect(layer, x0, y0, x1, y1, net)

def reach_to(rect, x0, x1):
    """rect stretched sideways to cover x0 to x1."""
    return Rect(rect.layer, min(rect.x0, x0), rect.y0, max(rect.x1, x1), rect.y1, rect.net)
