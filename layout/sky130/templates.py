"""laygo2 templates for SKY130 MOS tiles, taps, MIM and poly resistor units, in nm."""

import numpy as np
import laygo2.object.physical as physical
import laygo2.object.template as template

from artsize.devices import DIFFUSION_LENGTH, device_type
from layout import LayoutError

from . import rules

LAYERS = {
    "nfet_01v8_lvt": {"implant": "nsdm", "markers": ["lvtn"], "well": None},
}
# We take finger width and minimum length from the device table that the gm/ID tables
# are made from, so a table is always at the drawn width.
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
    return int(round(value / rules.GRID)) * rules.GRID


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
        half = size // 2
        self.rect(layer, x - half, y - half, x + half, y + half)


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


def _contact_column(drawing, x, y0, y1, enclosure):
    """licon, li1, mcon and met1 over a strip of diffusion from y0 to y1 at x."""
    licons = cuts(y0, y1, rules.LICON, rules.LICON_SPACE, enclosure)
    for y in licons:
        drawing.square("licon1", x, y, rules.LICON)
    li_bottom = licons[0] - rules.LICON // 2 - rules.LI_LICON_END
    li_top = licons[-1] + rules.LICON // 2 + rules.LI_LICON_END
    drawing.rect("li1", x - rules.LI_WIDTH // 2, li_bottom, x + rules.LI_WIDTH // 2, li_top)
    mcons = cuts(li_bottom, li_top, rules.MCON, rules.MCON_SPACE, 0)
    for y in mcons:
        drawing.square("mcon", x, y, rules.MCON)
    half = rules.MCON // 2 + rules.MET1_MCON_SIDE
    return (x - half, mcons[0] - rules.MCON // 2 - rules.MET1_MCON_END,
            x + half, mcons[-1] + rules.MCON // 2 + rules.MET1_MCON_END)


# MOS tile
MOS_DIFF_Y0 = 300
MOS_GATE_GAP = 300
MOS_BAR = rules.LICON + 2 * rules.LICON_POLY_ENCLOSURE
MOS_TOP_MARGIN = 270


def mos_height(device):
    width = DEVICES[device]["finger_width"]
    return MOS_DIFF_Y0 + width + MOS_GATE_GAP + MOS_BAR + MOS_TOP_MARGIN


def draw_mos(params):
    """Fingers side by side, sources and drains on met1 columns at x = k * pitch.

    The diffusion runs half a source/drain past the box on both sides, so tiles placed
    edge to edge share their end diffusion and contacts.
    """
    device = params["device_type"]
    spec = DEVICES[device]
    fingers = int(params["nf"])
    length = int(params["l"])
    if length < spec["min_length"]:
        raise LayoutError(f"{device}: L = {length} nm is below {spec['min_length']} nm")
    width = spec["finger_width"]
    pitch = gate_pitch(length)
    height = mos_height(device)
    drawing = Drawing([[0, 0], [fingers * pitch, height]])

    # diffusion, implant, markers and well
    y0, y1 = MOS_DIFF_Y0, MOS_DIFF_Y0 + width
    x0, x1 = -SOURCE_DRAIN // 2, fingers * pitch + SOURCE_DRAIN // 2
    drawing.rect("diff", x0, y0, x1, y1)
    margin = rules.IMPLANT_ENCLOSURE
    drawing.rect(spec["implant"], x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    margin = rules.VT_GATE_ENCLOSURE
    for marker in spec["markers"]:
        drawing.rect(marker, x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    if spec["well"]:
        margin = rules.NWELL_DIFF_ENCLOSURE
        drawing.rect(spec["well"], x0 - margin, y0 - margin, x1 + margin, y1 + margin)

    # gates and the poly bar that joins them
    bar0 = y1 + MOS_GATE_GAP
    bar1 = bar0 + MOS_BAR
    centres = [snap((i + 0.5) * pitch) for i in range(fingers)]
    for centre in centres:
        drawing.rect("poly", centre - length // 2, y0 - rules.POLY_ENDCAP - 20, centre + length // 2, bar1)
    drawing.rect("poly", centres[0] - length // 2, bar0, centres[-1] + length // 2, bar1)
    bar_y = (bar0 + bar1) // 2
    for centre in centres:
        drawing.square("licon1", centre, bar_y, rules.LICON)
        drawing.square("mcon", centre, bar_y, rules.MCON)
    npc_half = rules.LICON // 2 + rules.NPC_LICON_ENCLOSURE
    drawing.rect("npc", centres[0] - npc_half, bar_y - npc_half, centres[-1] + npc_half, bar_y + npc_half)
    li_end = rules.LICON // 2 + rules.LI_LICON_END
    drawing.rect("li1", centres[0] - li_end, bar_y - rules.LI_WIDTH // 2,
                 centres[-1] + li_end, bar_y + rules.LI_WIDTH // 2)
    met1_end = max(rules.MCON // 2 + rules.MET1_MCON_END, 200)
    met1_half = rules.MCON // 2 + rules.MET1_MCON_SIDE
    drawing.pin("G", "met1", centres[0] - met1_end, bar_y - met1_half, centres[-1] + met1_end, bar_y + met1_half)

    # source and drain columns
    for k in range(fingers + 1):
        drawing.pin(f"SD{k}", "met1", *_contact_column(drawing, k * pitch, y0, y1, rules.LICON_DIFF_ENCLOSURE))
    return drawing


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
    half = TAP_WIDTH // 2
    drawing = Drawing([[-half, 0], [half, length]] if vertical else [[0, -half], [length, half]])

    def rect(layer, along0, across0, along1, across1, purpose="drawing"):
        if vertical:
            return drawing.rect(layer, across0, along0, across1, along1, purpose)
        return drawing.rect(layer, along0, across0, along1, across1, purpose)

    start, end = -extension, length + extension
    rect("tap", start, -half, end, half)
    margin = rules.IMPLANT_ENCLOSURE
    rect(implant, start - margin, -half - margin, end + margin, half + margin)
    licons = cuts(0, length, rules.LICON, rules.LICON_SPACE, TAP_LICON_END)
    for centre in licons:
        rect("licon1", centre - rules.LICON // 2, -rules.LICON // 2, centre + rules.LICON // 2, rules.LICON // 2)
    rect("li1", start, -rules.LI_WIDTH // 2, end, rules.LI_WIDTH // 2)
    mcons = cuts(0, length, rules.MCON, rules.MCON_SPACE, rules.MET1_MCON_END)
    for centre in mcons:
        rect("mcon", centre - rules.MCON // 2, -rules.MCON // 2, centre + rules.MCON // 2, rules.MCON // 2)
    met1_half = rules.MCON // 2 + rules.MET1_MCON_SIDE + 30
    xy = rect("met1", start, -met1_half, end, met1_half)
    drawing.pins["TAP"] = physical.Pin(xy=xy, layer=["met1", "drawing"], netname="TAP")
    return drawing


tap = _user_template("tap", draw_tap)


# MIM capacitor unit
def draw_mim(params):
    """One cap_mim_m3_1 plate of w x l: met3 bottom plate, met4 top plate through via3."""
    width, length = int(params["w"]), int(params["l"])
    if min(width, length) < rules.CAPM_MIN:
        raise LayoutError(f"cap_mim_m3_1 unit {width} x {length} nm is below {rules.CAPM_MIN} nm")
    enclosure = rules.CAPM_MET3_ENCLOSURE
    drawing = Drawing([[-enclosure, -enclosure], [width + enclosure, length + enclosure]])
    drawing.rect("capm", 0, 0, width, length)
    drawing.pin("BOTTOM", "met3", -enclosure, -enclosure, width + enclosure, length + enclosure)
    columns = cuts(0, width, rules.VIA3, rules.VIA3_SPACE, rules.CAPM_VIA3_ENCLOSURE)
    rows = cuts(0, length, rules.VIA3, rules.VIA3_SPACE, rules.CAPM_VIA3_ENCLOSURE)
    for x in columns:
        for y in rows:
            drawing.square("via3", x, y, rules.VIA3)
    met4_half = rules.VIA3 // 2 + rules.MET4_VIA3_ENCLOSURE
    drawing.pin("TOP", "met4", columns[0] - met4_half, rows[0] - met4_half,
                columns[-1] + met4_half, rows[-1] + met4_half)
    return drawing


mim = _user_template("mim", draw_mim)


# P+ poly precision resistor unit
RESISTOR_HEAD = rules.RESISTOR_CONTACT_LENGTH + rules.LICON_POLY_ENCLOSURE


def resistor_extent(params):
    """Outer box of the implants around a resistor unit, in its own coordinates."""
    width = rules.RESISTOR_WIDTHS[params["width"]]
    length = int(params["l"])
    half = max(width // 2 + rules.RESISTOR_IMPLANT_ENCLOSURE, rules.RESISTOR_IMPLANT_WIDTH // 2)
    reach = RESISTOR_HEAD + rules.RESISTOR_IMPLANT_ENCLOSURE
    return -half, -reach, half, length + reach


def draw_resistor(params):
    """A vertical res_high_po (rpm) or res_xhigh_po (urpm) body of l with a slot contact at each end.

    l is the length under the poly.res marker, which is the model's L.
    """
    kind = params.get("kind", "rpm")
    width = rules.RESISTOR_WIDTHS[params["width"]]
    length = int(params["l"])
    x0, y0, x1, y1 = resistor_extent(params)
    drawing = Drawing([[x0, y0], [x1, y1]])
    drawing.rect("poly", -width // 2, -RESISTOR_HEAD, width // 2, length + RESISTOR_HEAD)
    drawing.rect("poly", -width // 2, 0, width // 2, length, purpose="res")
    for layer in (kind, "psdm", "npc"):
        drawing.rect(layer, x0, y0, x1, y1)
    contact_half = rules.RESISTOR_CONTACT_WIDTH // 2
    for name, bottom in (("MINUS", -rules.RESISTOR_CONTACT_LENGTH), ("PLUS", length)):
        top = bottom + rules.RESISTOR_CONTACT_LENGTH
        drawing.rect("licon1", -contact_half, bottom, contact_half, top)
        li_bottom, li_top = bottom - rules.LI_LICON_END, top + rules.LI_LICON_END
        drawing.rect("li1", -contact_half, li_bottom, contact_half, li_top)
        mcons = cuts(li_bottom, li_top, rules.MCON, rules.MCON_SPACE, rules.MET1_MCON_END)
        for y in mcons:
            drawing.square("mcon", 0, y, rules.MCON)
        met1_half = rules.MCON // 2 + rules.MET1_MCON_SIDE
        drawing.pin(name, "met1", -met1_half, mcons[0] - rules.MCON // 2 - rules.MET1_MCON_END,
                    met1_half, mcons[-1] + rules.MCON // 2 + rules.MET1_MCON_END)
    return drawing


resistor = _user_template("resistor", draw_resistor)


def via_stack(design, x, y, bottom, top):
    """Cuts and landing pads from metal `bottom` up to metal `top` at (x, y), added to the design."""
    stack = [
        ("met1", "via", "met2", rules.VIA1, rules.MET1_VIA1_ENCLOSURE, rules.MET2_VIA1_ENCLOSURE),
        ("met2", "via2", "met3", rules.VIA2, rules.MET2_VIA2_ENCLOSURE, rules.MET3_VIA2_ENCLOSURE),
        ("met3", "via3", "met4", rules.VIA3, rules.MET3_VIA3_ENCLOSURE, rules.MET4_VIA3_ENCLOSURE),
    ]
    names = [level[0] for level in stack] + ["met4"]
    shapes = []
    for low, cut, high, size, low_enclosure, high_enclosure in stack[names.index(bottom):names.index(top)]:
        half = size // 2
        shapes.append(physical.Rect(xy=[[x - half, y - half], [x + half, y + half]], layer=[cut, "drawing"]))
        for layer, enclosure in ((low, low_enclosure), (high, high_enclosure)):
            pad = max(half + enclosure, snap(rules.MIN_AREA[layer] ** 0.5 / 2 + rules.GRID))
            shapes.append(physical.Rect(xy=[[x - pad, y - pad], [x + pad, y + pad]], layer=[layer, "drawing"]))
    for shape in shapes:
        design.append(shape)
    return shapes
