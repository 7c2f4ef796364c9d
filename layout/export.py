"""Write a laygo2 design to GDS through klayout.db."""

from pathlib import Path

import numpy as np
import klayout.db as kdb
import laygo2.object.physical as physical

# We store each device instance's name in this GDS property, which the common-centroid check reads.
DEVICE_PROPERTY = 1
LABEL_PURPOSE = "label"
PIN_PURPOSE = "pin"


def load_layermap(path=Path(__file__).parent / "sky130" / "sky130.layermap"):
    layers = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 4:
            raise ValueError(f"{path}: cannot read layer map line '{line}'")
        layers[(fields[0], fields[1])] = (int(fields[2]), int(fields[3]))
    return layers


_TRANSFORMS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
               "MX": (0, True), "MY": (2, True)}


def _trans(transform, xy):
    if transform not in _TRANSFORMS:
        raise ValueError(f"transform {transform} is not supported by the GDS writer")
    rotation, mirror = _TRANSFORMS[transform]
    return kdb.Trans(rotation, mirror, int(xy[0]), int(xy[1]))


def _box(rect):
    xy = np.sort(np.asarray(rect.xy), axis=0)
    hextension, vextension = int(getattr(rect, "hextension", 0)), int(getattr(rect, "vextension", 0))
    return kdb.Box(int(xy[0][0]) - hextension, int(xy[0][1]) - vextension,
                   int(xy[1][0]) + hextension, int(xy[1][1]) + vextension)


# We write the database ourselves because laygo2's GDS writer needs gdspy and drops instance transforms.
class Writer:
    def __init__(self, layermap=None):
        self.layermap = layermap or load_layermap()
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cells = {}

    def layer(self, name, purpose):
        if (name, purpose) not in self.layermap:
            raise KeyError(f"layer {name} {purpose} is not in the layer map")
        return self.layout.layer(*self.layermap[(name, purpose)])

    def _shapes(self, cell, elements):
        for element in elements:
            if isinstance(element, physical.Pin):
                continue
            if isinstance(element, physical.Rect):
                cell.shapes(self.layer(*element.layer)).insert(_box(element))
            elif isinstance(element, physical.VirtualInstance):
                self._instance(cell, element)
            else:
                raise TypeError(f"the GDS writer cannot place a {type(element).__name__}")

    def _cell_for(self, vinst):
        elements = [element for element in vinst.native_elements.values() if not isinstance(element, physical.Pin)]
        key = (vinst.cellname, tuple(sorted((tuple(element.layer), _box(element).to_s())
                                            for element in elements if isinstance(element, physical.Rect))))
        if key not in self.cells:
            count = sum(1 for existing in self.cells if existing[0] == vinst.cellname)
            cell = self.layout.create_cell(f"{self.top_name}_{vinst.cellname}_{count}")
            self._shapes(cell, elements)
            self.cells[key] = cell
        return self.cells[key]

    def _instance(self, parent, vinst):
        child = self._cell_for(vinst)
        device = (vinst.params or {}).get("device")
        columns, rows = (1, 1) if vinst.shape is None else (int(vinst.shape[0]), int(vinst.shape[1]))
        pitch = (0, 0) if vinst.pitch is None else (int(vinst.pitch[0]), int(vinst.pitch[1]))
        for i in range(columns):
            for j in range(rows):
                xy = np.asarray(vinst.xy) + np.array([i * pitch[0], j * pitch[1]])
                inst = parent.insert(kdb.CellInstArray(child.cell_index(), _trans(vinst.transform, xy)))
                if device:
                    inst.set_property(DEVICE_PROPERTY, str(device))

    def port(self, cell, pin):
        layer, _ = pin.layer
        box = _box(pin)
        cell.shapes(self.layer(layer, "drawing")).insert(box)
        cell.shapes(self.layer(layer, PIN_PURPOSE)).insert(box)
        cell.shapes(self.layer(layer, LABEL_PURPOSE)).insert(kdb.Text(pin.netname, box.center().x, box.center().y))

    def write(self, design, path):
        self.top_name = design.name
        top = self.layout.create_cell(design.name)
        elements = [element for _, element in design.items()]
        self._shapes(top, elements)
        for element in elements:
            if isinstance(element, physical.Pin):
                self.port(top, element)
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return top


def write_gds(design, path):
    return Writer().write(design, path)
