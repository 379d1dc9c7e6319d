# ----------------------------------------------------------------------------
# geometry.py    cell geometry in nanometres, written to GDS
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import gdstk

from scarpad import ScarpadError


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ScarpadError(f"empty rectangle {self}")

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    @property
    def um(self):
        return tuple(value / 1000 for value in (self.x0, self.y0, self.x1, self.y1))


def centred(x, y, width, height):
    return Rect(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


@dataclass
class Pin:
    name: str
    direction: str
    use: str = "SIGNAL"
    shapes: list = field(default_factory=list)
    layer: str = "Metal1"
    # shapes of the same port on further layers, which carry no label
    other_layers: dict = field(default_factory=dict)

    def layers(self):
        """(layer, shapes) of every layer of the port, the labelled one first."""
        return [(self.layer, self.shapes)] + list(self.other_layers.items())


@dataclass(frozen=True)
class GuardRing:
    position: str           # inner or outer
    tap: str                # ptap1 or ntap1
    rail: str


@dataclass(frozen=True)
class GuardedDevice:
    """A device in guard rings, with the box of its Activ."""
    name: str
    kind: str               # nmos or pmos
    activ: Rect
    rings: tuple

    def moved(self, dx, dy):
        return GuardedDevice(self.name, self.kind, self.activ.moved(dx, dy), self.rings)


@dataclass
class CellLayout:
    name: str
    width: int
    height: int
    shapes: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)
    guarded: list = field(default_factory=list)
    polygons: dict = field(default_factory=dict)

    def add(self, layer, rect):
        self.shapes.setdefault(layer, []).append(rect)
        return rect

    def add_polygon(self, layer, points):
        """A polygon of integer nanometre points, for shapes that are not
        rectangles (45-degree corners)."""
        points = [(int(x), int(y)) for x, y in points]
        if len(points) < 3:
            raise ScarpadError(f"{self.name}: polygon on {layer} has {len(points)} points")
        self.polygons.setdefault(layer, []).append(points)
        return points

    def add_pin(self, name, direction, rect, use="SIGNAL", layer="Metal1"):
        pin = self.pins.setdefault(name, Pin(name, direction, use, layer=layer))
        if pin.layer != layer:
            raise ScarpadError(f"{self.name}: pin {name} on {layer} and {pin.layer}")
        pin.shapes.append(rect)
        self.add(f"{layer}.drawing", rect)
        return rect

    def add_pin_layer(self, name, rect, layer):
        """A further layer of a pin that exists, joined to it inside the
        cell; its label stays on the pin's first layer."""
        if name not in self.pins:
            raise ScarpadError(f"{self.name}: pin {name} has no first layer")
        pin = self.pins[name]
        if layer == pin.layer:
            raise ScarpadError(f"{self.name}: pin {name} is on {layer} already")
        pin.other_layers.setdefault(layer, []).append(rect)
        self.add(f"{layer}.drawing", rect)
        return rect

    def merge(self, other, dx, dy):
        """Every shape and guarded device of another layout, moved by dx, dy."""
        for layer, rects in other.shapes.items():
            for rect in rects:
                self.add(layer, rect.moved(dx, dy))
        self.guarded.extend(device.moved(dx, dy) for device in other.guarded)

    def move(self, dx, dy):
        """Every shape, polygon, pin, obstruction and guarded device moved
        by dx, dy."""
        self.shapes = {layer: [rect.moved(dx, dy) for rect in rects] for layer, rects in self.shapes.items()}
        self.polygons = {layer: [[(x + dx, y + dy) for x, y in points] for points in polygons]
                         for layer, polygons in self.polygons.items()}
        for pin in self.pins.values():
            pin.shapes = [rect.moved(dx, dy) for rect in pin.shapes]
            pin.other_layers = {layer: [rect.moved(dx, dy) for rect in rects]
                                for layer, rects in pin.other_layers.items()}
        self.obstructions = [rect.moved(dx, dy) for rect in self.obstructions]
        self.guarded = [device.moved(dx, dy) for device in self.guarded]

    def add_wire(self, rect):
        """Metal1 of a net outside its pin, covered by an obstruction in LEF."""
        self.obstructions.append(rect)
        self.add("Metal1.drawing", rect)
        return rect

    def to_gdstk(self, layers):
        cell = gdstk.Cell(self.name)
        for layer_name, rects in sorted(self.shapes.items()):
            layer, datatype = layers[layer_name]
            for rect in rects:
                x0, y0, x1, y1 = rect.um
                cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        for layer_name, polygons in sorted(self.polygons.items()):
            layer, datatype = layers[layer_name]
            for points in polygons:
                cell.add(gdstk.Polygon([(x / 1000, y / 1000) for x, y in points], layer=layer, datatype=datatype))
        for pin in self.pins.values():
            for pin_layer_name, rects in pin.layers():
                pin_layer, pin_type = layers[f"{pin_layer_name}.pin"]
                for rect in rects:
                    x0, y0, x1, y1 = rect.um
                    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=pin_layer, datatype=pin_type))
            text_layer, text_type = layers[f"{pin.layer}.text"]
            x0, y0, x1, y1 = pin.shapes[0].um
            cell.add(gdstk.Label(pin.name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=text_layer, texttype=text_type))
        boundary_layer, boundary_type = layers["prBoundary.boundary"]
        cell.add(gdstk.rectangle((0, 0), (self.width / 1000, self.height / 1000),
                                 layer=boundary_layer, datatype=boundary_type))
        return cell

    def write_gds(self, path, layers):
        library = gdstk.Library("scarpad", unit=1e-6, precision=1e-9)
        library.add(self.to_gdstk(layers))
        library.write_gds(str(path))
