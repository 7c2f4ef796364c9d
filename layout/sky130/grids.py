"""Placement and routing grids for SKY130, in nm."""

import numpy as np
import laygo2.object.physical as physical
import laygo2.object.template as template
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from . import rules
from .templates import gate_pitch

TRACK = 600  # met2 track pitch; also the placement step in y
MET1_TRACK_WIDTH = 230
MET2_TRACK_WIDTH = 300
MET3_TRACK_WIDTH = 400


def _via_template(name, cut, size, low, low_enclosure, high, high_enclosure):
    half = size // 2

    def rects():
        shapes = {"cut": physical.Rect(xy=[[-half, -half], [half, half]], layer=[cut, "drawing"])}
        for layer, enclosure in ((low, low_enclosure), (high, high_enclosure)):
            pad = half + enclosure
            shapes[layer] = physical.Rect(xy=[[-pad, -pad], [pad, pad]], layer=[layer, "drawing"])
        return shapes

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        return physical.VirtualInstance(name=name, xy=np.array([0, 0]), libname="artsize", cellname=template_name,
                                        native_elements=rects(), shape=shape, pitch=pitch,
                                        transform=transform, unit_size=np.array([0, 0]), pins={})

    template_name = name
    return template.UserDefinedTemplate(name=name, bbox_func=lambda params: np.array([[0, 0], [0, 0]]),
                                        pins_func=lambda params: {}, generate_func=generate)


via1 = _via_template("via1", "via", rules.VIA1,
                     "met1", rules.MET1_VIA1_ENCLOSURE, "met2", rules.MET2_VIA1_ENCLOSURE)
via2 = _via_template("via2", "via2", rules.VIA2,
                     "met2", rules.MET2_VIA2_ENCLOSURE, "met3", rules.MET3_VIA2_ENCLOSURE)


def mos_placement(length):
    """x on the gate pitch of the length used, y on the met2 track pitch."""
    return PlacementGrid(name=f"mos_placement_{length}",
                         vgrid=OneDimGrid(name="x", scope=[0, gate_pitch(length)], elements=[0]),
                         hgrid=OneDimGrid(name="y", scope=[0, TRACK], elements=[0]))


def _routing(name, xpitch, vlayer, vwidth, hlayer, hwidth, via):
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name="x", scope=[0, xpitch], elements=[0]),
        hgrid=OneDimGrid(name="y", scope=[0, TRACK], elements=[0]),
        vwidth=CircularMapping([vwidth]),
        hwidth=CircularMapping([hwidth]),
        vextension=CircularMapping([vwidth // 2 + 100]),
        hextension=CircularMapping([hwidth // 2 + 100]),
        vlayer=CircularMapping([[vlayer, "drawing"]], dtype=object),
        hlayer=CircularMapping([[hlayer, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[vlayer, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[hlayer, "pin"]], dtype=object),
        viamap=CircularMappingArray(elements=np.array([[via]], dtype=object), dtype=object),
        primary_grid="horizontal",
        vextension0=CircularMapping([vwidth // 2 + 100]),
        hextension0=CircularMapping([hwidth // 2 + 100]),
    )


def met1_met2(length):
    """Vertical met1 on the source/drain columns, horizontal met2 tracks, via1 at crossings."""
    return _routing(f"met1_met2_{length}", gate_pitch(length), "met1", MET1_TRACK_WIDTH,
                    "met2", MET2_TRACK_WIDTH, via1)


def met3_met2(length):
    """Vertical met3 straps over the met2 tracks, via2 at crossings."""
    return _routing(f"met3_met2_{length}", gate_pitch(length), "met3", MET3_TRACK_WIDTH,
                    "met2", MET2_TRACK_WIDTH, via2)


def port(dsn, net, layer, xy):
    """A labelled pin along a wire's centre line, one track width wide."""
    widths = {"met1": MET1_TRACK_WIDTH, "met2": MET2_TRACK_WIDTH, "met3": MET3_TRACK_WIDTH, "met4": MET3_TRACK_WIDTH}
    (x0, y0), (x1, y1) = np.sort(np.asarray(xy), axis=0)
    half = widths[layer] // 2
    if x0 == x1:
        box = [[x0 - half, y0], [x1 + half, y1]]
    else:
        box = [[x0, y0 - half], [x1, y1 + half]]
    dsn.append(physical.Pin(xy=np.array(box), layer=[layer, "pin"], netname=net, name=f"port_{net}"))
