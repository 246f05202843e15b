from dataclasses import dataclass

# magic internal units on sky130 (magscale 1 2)
UNIT_NM = 5


def um(value):
    return int(round(value * 1000 / UNIT_NM))


def to_um(units):
    return units * UNIT_NM / 1000


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted rectangle {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, amount):
        return Rect(self.x0 - amount, self.y0 - amount, self.x1 + amount, self.y1 + amount)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def touches(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1

    def microns(self):
        return [to_um(value) for value in (self.x0, self.y0, self.x1, self.y1)]


def centred(cx, cy, width, height):
    return Rect(cx - width // 2, cy - height // 2, cx - width // 2 + width, cy - height // 2 + height)


def bounding(rects):
    rects = list(rects)
    if not rects:
        raise ValueError("no rectangles to bound")
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box
