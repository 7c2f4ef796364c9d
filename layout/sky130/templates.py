"""laygo2 templates for SKY130: MOS tiles, taps, guard-ring segments, MIM and poly resistor units.

Every template is drawn in nm from the rules in rules.py. A template is a laygo2
UserDefinedTemplate whose generate function returns a VirtualInstance, so a generator
places and routes it like any other laygo2 instance.
"""

import numpy as np
import laygo2.object.physical as physical
import laygo2.object.template as template

from artsize.devices import DIFFUSION_LENGTH, device_type
from layout import LayoutError

from . import rules as r

# Layers of each device we draw. Finger width and minimum length come from the device
# table that the gm/ID tables are made from, so a table is always at the drawn width.
LAYERS = {
    "nfet_01v8_lvt": {"implant": "nsdm", "markers": ["lvtn"], "well": None},
}
DEVICES = {
    name: {
        **layers,
        "finger_width": device_type(name).finger_width,
        "min_length": device_type(name).min_length,
    }
    for name, layers in LAYERS.items()
}

# contacted source or drain between two gates, which the netlists' ad, as, pd and ps follow
SOURCE_DRAIN = DIFFUSION_LENGTH


def gate_pitch(length):
    return length + SOURCE_DRAIN


def snap(value):
    return int(round(value / r.GRID)) * r.GRID


def cuts(start, stop, size, space, enclosure):
    """Centres of as many cuts as fit between start and stop, centred."""
    room = stop - start - 2 * enclosure
    count = (room + space) // (size + space)
    if count < 1:
        raise LayoutError(f"no room for a {size} nm cut between {start} and {stop}")
    span = count * size + (count - 1) * space
    first = snap(start + (stop - start - span) / 2 + size / 2)
    return [first + i * (size + space) for i in range(count)]


class Drawing:
    """Rectangles and pins of one template instance, in its own nm coordinates."""

    def __init__(self, bbox):
        self.bbox = np.array(bbox)
        self.rects = []
        self.pins = {}

    def rect(self, layer, x0, y0, x1, y1, purpose="drawing"):
        xy = np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]])
        self.rects.append(physical.Rect(xy=xy, layer=[layer, purpose]))
        return xy

    def pin(self, name, layer, x0, y0, x1, y1):
        xy = self.rect(layer, x0, y0, x1, y1)
        self.pins[name] = physical.Pin(xy=xy, layer=[layer, "drawing"], netname=name)

    def square(self, layer, x, y, size):
        h = size // 2
        self.rect(layer, x - h, y - h, x + h, y + h)


def _user_template(name, draw):
    def bbox_func(params):
        return draw(params).bbox

    def pins_func(params):
        return draw(params).pins

    def generate_func(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        drawing = draw(params)
        elements = {f"r{i}": rect for i, rect in enumerate(drawing.rects)}
        elements.update(drawing.pins)
        size = drawing.bbox[1] - drawing.bbox[0]
        return physical.VirtualInstance(
            name=name,
            xy=np.array([0, 0]),
            libname="artsize",
            cellname=template_name,
            native_elements=elements,
            shape=shape,
            pitch=pitch,
            transform=transform,
            unit_size=size,
            pins=drawing.pins,
            params=params,
        )

    template_name = name
    return template.UserDefinedTemplate(
        name=name, bbox_func=bbox_func, pins_func=pins_func, generate_func=generate_func
    )


def _contact_column(d, x, y0, y1, enclosure):
    """licon, li1, mcon and met1 over a strip of diffusion from y0 to y1 at x."""
    licons = cuts(y0, y1, r.LICON, r.LICON_SPACE, enclosure)
    for y in licons:
        d.square("licon1", x, y, r.LICON)
    li0, li1 = licons[0] - r.LICON // 2 - r.LI_LICON_END, licons[-1] + r.LICON // 2 + r.LI_LICON_END
    d.rect("li1", x - r.LI_WIDTH // 2, li0, x + r.LI_WIDTH // 2, li1)
    mcons = cuts(li0, li1, r.MCON, r.MCON_SPACE, 0)
    for y in mcons:
        d.square("mcon", x, y, r.MCON)
    half = r.MCON // 2 + r.MET1_MCON_SIDE
    return (x - half, mcons[0] - r.MCON // 2 - r.MET1_MCON_END,
            x + half, mcons[-1] + r.MCON // 2 + r.MET1_MCON_END)


# MOS tile
MOS_DIFF_Y0 = 300
MOS_GATE_GAP = 300
MOS_BAR = r.LICON + 2 * r.LICON_POLY_ENCLOSURE
MOS_TOP_MARGIN = 270


def mos_height(device):
    width = DEVICES[device]["finger_width"]
    return MOS_DIFF_Y0 + width + MOS_GATE_GAP + MOS_BAR + MOS_TOP_MARGIN


def draw_mos(params):
    """nf fingers side by side, sources and drains on met1 columns at x = k * pitch.

    The diffusion runs half a source/drain past the box on both sides, so tiles placed
    edge to edge share their end diffusion and contacts.
    """
    device = params["device_type"]
    spec = DEVICES[device]
    nf = int(params["nf"])
    length = int(params["l"])
    if length < spec["min_length"]:
        raise LayoutError(f"{device}: L = {length} nm is below {spec['min_length']} nm")
    width = spec["finger_width"]
    pitch = gate_pitch(length)
    height = mos_height(device)
    d = Drawing([[0, 0], [nf * pitch, height]])

    y0, y1 = MOS_DIFF_Y0, MOS_DIFF_Y0 + width
    x0, x1 = -SOURCE_DRAIN // 2, nf * pitch + SOURCE_DRAIN // 2
    d.rect("diff", x0, y0, x1, y1)
    e = r.IMPLANT_ENCLOSURE
    d.rect(spec["implant"], x0 - e, y0 - e, x1 + e, y1 + e)
    v = r.VT_GATE_ENCLOSURE
    for marker in spec["markers"]:
        d.rect(marker, x0 - v, y0 - v, x1 + v, y1 + v)
    if spec["well"]:
        w = r.NWELL_DIFF_ENCLOSURE
        d.rect(spec["well"], x0 - w, y0 - w, x1 + w, y1 + w)

    # gates and the poly bar that joins them
    bar0 = y1 + MOS_GATE_GAP
    bar1 = bar0 + MOS_BAR
    centres = [snap((i + 0.5) * pitch) for i in range(nf)]
    for c in centres:
        d.rect("poly", c - length // 2, y0 - r.POLY_ENDCAP - 20, c + length // 2, bar1)
    d.rect("poly", centres[0] - length // 2, bar0, centres[-1] + length // 2, bar1)
    yc = (bar0 + bar1) // 2
    for c in centres:
        d.square("licon1", c, yc, r.LICON)
        d.square("mcon", c, yc, r.MCON)
    n = r.LICON // 2 + r.NPC_LICON_ENCLOSURE
    d.rect("npc", centres[0] - n, yc - n, centres[-1] + n, yc + n)
    li = r.LICON // 2 + r.LI_LICON_END
    d.rect("li1", centres[0] - li, yc - r.LI_WIDTH // 2, centres[-1] + li, yc + r.LI_WIDTH // 2)
    half = max(r.MCON // 2 + r.MET1_MCON_END, 200)
    m = r.MCON // 2 + r.MET1_MCON_SIDE
    d.pin("G", "met1", centres[0] - half, yc - m, centres[-1] + half, yc + m)

    # source and drain columns
    for k in range(nf + 1):
        d.pin(f"SD{k}", "met1", *_contact_column(d, k * pitch, y0, y1, r.LICON_DIFF_ENCLOSURE))
    return d


mos = _user_template("mos", draw_mos)


# substrate tap and guard-ring segment
TAP_WIDTH = 410
TAP_LICON_END = 120


def draw_tap(params):
    """A straight p+ (or n+) tap strip with its contacts, met1 on top.

    length is the contacted span; extension adds bare tap and metal at both ends so
    that a ring's segments overlap at the corners without their cuts meeting.
    """
    length = int(params["length"])
    extension = int(params.get("extension", 0))
    implant = params.get("implant", "psdm")
    vertical = bool(params.get("vertical", False))
    h = TAP_WIDTH // 2
    d = Drawing([[-h, 0], [h, length]] if vertical else [[0, -h], [length, h]])

    def rect(layer, a0, b0, a1, b1, purpose="drawing"):
        # a runs along the strip, b across it
        if vertical:
            return d.rect(layer, b0, a0, b1, a1, purpose)
        return d.rect(layer, a0, b0, a1, b1, purpose)

    lo, hi = -extension, length + extension
    rect("tap", lo, -h, hi, h)
    e = r.IMPLANT_ENCLOSURE
    rect(implant, lo - e, -h - e, hi + e, h + e)
    licons = cuts(0, length, r.LICON, r.LICON_SPACE, TAP_LICON_END)
    for a in licons:
        rect("licon1", a - r.LICON // 2, -r.LICON // 2, a + r.LICON // 2, r.LICON // 2)
    rect("li1", lo, -r.LI_WIDTH // 2, hi, r.LI_WIDTH // 2)
    mcons = cuts(0, length, r.MCON, r.MCON_SPACE, r.MET1_MCON_END)
    for a in mcons:
        rect("mcon", a - r.MCON // 2, -r.MCON // 2, a + r.MCON // 2, r.MCON // 2)
    m = r.MCON // 2 + r.MET1_MCON_SIDE + 30
    xy = rect("met1", lo, -m, hi, m)
    d.pins["TAP"] = physical.Pin(xy=xy, layer=["met1", "drawing"], netname="TAP")
    return d


tap = _user_template("tap", draw_tap)


# MIM capacitor unit
def draw_mim(params):
    """One cap_mim_m3_1 plate of w x l: met3 bottom plate, met4 top plate through via3."""
    w, l = int(params["w"]), int(params["l"])
    if min(w, l) < r.CAPM_MIN:
        raise LayoutError(f"cap_mim_m3_1 unit {w} x {l} nm is below {r.CAPM_MIN} nm")
    e = r.CAPM_MET3_ENCLOSURE
    d = Drawing([[-e, -e], [w + e, l + e]])
    d.rect("capm", 0, 0, w, l)
    d.pin("BOTTOM", "met3", -e, -e, w + e, l + e)
    xs = cuts(0, w, r.VIA3, r.VIA3_SPACE, r.CAPM_VIA3_ENCLOSURE)
    ys = cuts(0, l, r.VIA3, r.VIA3_SPACE, r.CAPM_VIA3_ENCLOSURE)
    for x in xs:
        for y in ys:
            d.square("via3", x, y, r.VIA3)
    m = r.VIA3 // 2 + r.MET4_VIA3_ENCLOSURE
    d.pin("TOP", "met4", xs[0] - m, ys[0] - m, xs[-1] + m, ys[-1] + m)
    return d


mim = _user_template("mim", draw_mim)


# P+ poly precision resistor unit
RESISTOR_HEAD = r.RESISTOR_CONTACT_LENGTH + r.LICON_POLY_ENCLOSURE


def resistor_extent(params):
    """Outer box of the implants around a resistor unit, in its own coordinates."""
    w = r.RESISTOR_WIDTHS[params["width"]]
    l = int(params["l"])
    half = max(w // 2 + r.RESISTOR_IMPLANT_ENCLOSURE, r.RESISTOR_IMPLANT_WIDTH // 2)
    e = RESISTOR_HEAD + r.RESISTOR_IMPLANT_ENCLOSURE
    return -half, -e, half, l + e


def draw_resistor(params):
    """A vertical res_high_po (rpm) or res_xhigh_po (urpm) body of l with a slot contact at each end.

    l is the length under the poly.res marker, which is the model's L.
    """
    kind = params.get("kind", "rpm")
    w = r.RESISTOR_WIDTHS[params["width"]]
    l = int(params["l"])
    x0, y0, x1, y1 = resistor_extent(params)
    d = Drawing([[x0, y0], [x1, y1]])
    d.rect("poly", -w // 2, -RESISTOR_HEAD, w // 2, l + RESISTOR_HEAD)
    d.rect("poly", -w // 2, 0, w // 2, l, purpose="res")
    for layer in (kind, "psdm", "npc"):
        d.rect(layer, x0, y0, x1, y1)
    c = r.RESISTOR_CONTACT_WIDTH // 2
    for name, a0 in (("MINUS", -r.RESISTOR_CONTACT_LENGTH), ("PLUS", l)):
        a1 = a0 + r.RESISTOR_CONTACT_LENGTH
        d.rect("licon1", -c, a0, c, a1)
        li0, li1 = a0 - r.LI_LICON_END, a1 + r.LI_LICON_END
        d.rect("li1", -c, li0, c, li1)
        mcons = cuts(li0, li1, r.MCON, r.MCON_SPACE, r.MET1_MCON_END)
        for y in mcons:
            d.square("mcon", 0, y, r.MCON)
        m = r.MCON // 2 + r.MET1_MCON_SIDE
        d.pin(name, "met1", -m, mcons[0] - r.MCON // 2 - r.MET1_MCON_END,
              m, mcons[-1] + r.MCON // 2 + r.MET1_MCON_END)
    return d


resistor = _user_template("resistor", draw_resistor)


def via_stack(d, x, y, bottom, top):
    """Cuts and landing pads from metal `bottom` up to metal `top` at (x, y), added to design d."""
    stack = [
        ("met1", "via", "met2", r.VIA1, r.MET1_VIA1_ENCLOSURE, r.MET2_VIA1_ENCLOSURE),
        ("met2", "via2", "met3", r.VIA2, r.MET2_VIA2_ENCLOSURE, r.MET3_VIA2_ENCLOSURE),
        ("met3", "via3", "met4", r.VIA3, r.MET3_VIA3_ENCLOSURE, r.MET4_VIA3_ENCLOSURE),
    ]
    names = [s[0] for s in stack] + ["met4"]
    shapes = []
    for low, cut, high, size, e_low, e_high in stack[names.index(bottom):names.index(top)]:
        h = size // 2
        shapes.append(physical.Rect(xy=[[x - h, y - h], [x + h, y + h]], layer=[cut, "drawing"]))
        for layer, e in ((low, e_low), (high, e_high)):
            p = max(h + e, snap(r.MIN_AREA[layer] ** 0.5 / 2 + r.GRID))
            shapes.append(physical.Rect(xy=[[x - p, y - p], [x + p, y + p]], layer=[layer, "drawing"]))
    for shape in shapes:
        d.append(shape)
    return shapes
