from begora.layout import RING_METAL_INSET, STRIP, VIA_SIZE, Canvas, KitError, bus, gate_bar, mos, strips
from begora.sizes import load_stage

RING = 0.78
RING_GAP = 3.0
CHANNEL = 4.0
BUS_MARGIN = 0.3
BUS_HEIGHT = 1.2
RES_PITCH = 2.0
RES_GAP = 6.0
TAP = 1.0
WELL_MARGIN = 1.5
TAP_GAP = 1.0
TAP_CLEAR = 2.2
WELL_EDGE = 0.5
OXIDE_MARGIN = 1.0
REACH_CLEAR = 0.3


def build(sizes):
    canvas = Canvas("xo_amp")
    finger_n = sizes.nmos_finger_um
    finger_p = sizes.pmos_finger_um
    for device, finger in (("nmos", finger_n), ("pmos", finger_p)):
        if finger < 2 * BUS_HEIGHT + 3 * BUS_MARGIN:
            raise KitError(f"{device} fingers of {finger} um leave no room for the two buses of the layout")

    x_dev = RING + RING_GAP + WELL_EDGE + TAP + TAP_GAP + OXIDE_MARGIN
    y_n = RING + RING_GAP
    y_p = y_n + finger_n + CHANNEL

    # transistors
    n_lefts, n_gates = mos(canvas, "nmosHV", x_dev, y_n, finger_n, sizes.nmos_fingers, sizes.length_um)
    p_lefts, p_gates = mos(canvas, "pmosHV", x_dev, y_p, finger_p, sizes.pmos_fingers, sizes.length_um)
    right = max(n_lefts[-1], p_lefts[-1]) + STRIP
    strips(canvas, n_lefts, y_n, finger_n)
    strips(canvas, p_lefts, y_p, finger_p)

    # thick oxide over both rows and the gate bars
    canvas.rect("ThickGateOx", x_dev - OXIDE_MARGIN, y_n - OXIDE_MARGIN, right + OXIDE_MARGIN,
                y_p + finger_p + OXIDE_MARGIN)

    # gates joined in the channel
    n_bar = gate_bar(canvas, n_gates, y_n + finger_n + 0.18, +1)
    p_bar = gate_bar(canvas, p_gates, y_p - 0.18, -1)
    gate_y0 = n_bar[0] + 0.05
    gate_y1 = p_bar[1] - 0.05
    canvas.rect("Metal1", x_dev, gate_y0, right, gate_y1)

    # source and drain buses
    bot = (y_n + BUS_MARGIN, y_n + BUS_MARGIN + BUS_HEIGHT)
    n_out = (y_n + finger_n - BUS_MARGIN - BUS_HEIGHT, y_n + finger_n - BUS_MARGIN)
    p_out = (y_p + BUS_MARGIN, y_p + BUS_MARGIN + BUS_HEIGHT)
    top = (y_p + finger_p - BUS_MARGIN - BUS_HEIGHT, y_p + finger_p - BUS_MARGIN)
    bus(canvas, n_lefts[0::2], *bot, x_dev, right)
    bus(canvas, n_lefts[1::2], *n_out, x_dev, right)
    bus(canvas, p_lefts[1::2], *p_out, x_dev, right)
    bus(canvas, p_lefts[0::2], *top, x_dev, right)
    canvas.rect("Metal2", x_dev, n_out[0], right, p_out[1])

    # feedback resistor chain, both ends at the bottom
    x_res = right + RES_GAP
    y_res = RING + RING_GAP
    length = sizes.feedback_length_um
    pads = []
    for segment in range(sizes.feedback_segments):
        x = x_res + segment * RES_PITCH
        canvas.pcell("rhigh", x, y_res, w=f"{sizes.feedback_width_um:.4f}u", l=f"{length:.4f}u", b=0)
        pads.append((x + 0.02, x + sizes.feedback_width_um - 0.02))
    pad_low = (y_res - 0.41, y_res - 0.15)
    pad_high = (y_res + length + 0.15, y_res + length + 0.41)
    for segment in range(sizes.feedback_segments - 1):
        rows = pad_high if segment % 2 == 0 else pad_low
        canvas.rect("Metal1", pads[segment][0], rows[0], pads[segment + 1][1], rows[1])

    # IN down to the first segment
    x_in = right + 1.5
    canvas.rect("Metal1", right, gate_y0, x_in + 0.5, gate_y1)
    canvas.rect("Metal1", x_in, pad_low[0], x_in + 0.5, gate_y1)
    canvas.rect("Metal1", x_in, pad_low[0], pads[0][1], pad_low[1])

    # OUT over the chain to the last segment
    last = pads[-1]
    out_y0 = n_out[0]
    canvas.rect("Metal2", right, out_y0, last[1] + 0.05, out_y0 + 1.0)
    canvas.rect("Metal2", last[0] - 0.05, pad_low[0], last[1] + 0.05, out_y0 + 1.0)
    centre = (last[0] + last[1]) / 2
    canvas.rect("Via1", centre - VIA_SIZE / 2, pad_low[0] + 0.035, centre + VIA_SIZE / 2, pad_low[0] + 0.035 + VIA_SIZE)

    # well ties above and beside the PMOS row, so that no P+ lies over 20 um from one (LU.a)
    tap_y = y_p + finger_p + WELL_MARGIN
    tap_left = x_dev - OXIDE_MARGIN - TAP_GAP - TAP
    tap_right = right + OXIDE_MARGIN + TAP_GAP
    canvas.pcell("ntap1", tap_left, tap_y, w=f"{tap_right + TAP - tap_left:.4f}u", l=f"{TAP:.4f}u")
    # The side strips stop short of the top strip, whose contacts would otherwise crowd theirs at the corner.
    # The gap also keeps the nBuLay that each tap PCell draws 1.5 um from the next (NBL.b).
    for x in (tap_left, tap_right):
        canvas.pcell("ntap1", x, y_p, w=f"{TAP:.4f}u", l=f"{tap_y - y_p - TAP_CLEAR:.4f}u")
        canvas.rect("Metal1", x + 0.08, y_p + 0.16, x + TAP - 0.08, tap_y + TAP - 0.16)
    canvas.rect("Metal1", tap_left + 0.08, tap_y + 0.16, tap_right + TAP - 0.08, tap_y + TAP - 0.16)
    canvas.rect("NWell", tap_left - WELL_EDGE, y_p - WELL_MARGIN, tap_right + TAP + WELL_EDGE, tap_y + TAP + WELL_EDGE)

    # substrate ring
    width = x_res + (sizes.feedback_segments - 1) * RES_PITCH + sizes.feedback_width_um + RING_GAP
    height = max(tap_y + TAP + WELL_EDGE, y_res + length + 0.61) + RING_GAP
    canvas.ring(width, height, RING)

    # ports
    canvas.pin("Metal1", "IN", x_dev, gate_y0, x_dev + 2.0, gate_y1)
    canvas.pin("Metal2", "OUT", x_dev, n_out[1], x_dev + 2.0, p_out[0])
    canvas.pin("Metal2", "TOP", x_dev, top[0], x_dev + 2.0, top[1])
    canvas.pin("Metal2", "BOT", x_dev, bot[0], x_dev + 2.0, bot[1])
    canvas.pin("Metal1", "NWELL", x_dev, tap_y + 0.16, x_dev + 2.0, tap_y + TAP - 0.16)
    inset = RING_METAL_INSET
    canvas.pin("Metal1", "VSS", inset, inset, RING - inset, RING - inset + 2.0)

    # Each box is clear of the stage's other metal on its layer. IN is the gate's metal right of the devices,
    # above the drain's M2, and OUT the drain's M2 down to the chain. NWELL_SIDE is the well strip right of
    # the PMOS, which joins the top one.
    canvas.reach = {
        "IN": ("Metal1", right + REACH_CLEAR, max(gate_y0, out_y0 + 1.0 + REACH_CLEAR), x_in + 0.5, gate_y1),
        "OUT": ("Metal2", last[0] - 0.05, pad_low[0], last[1] + 0.05, out_y0 + 1.0),
        "TOP": ("Metal2", x_dev, top[0], right, top[1]),
        "BOT": ("Metal2", x_dev, bot[0], right, bot[1]),
        "NWELL": ("Metal1", tap_left + 0.08, tap_y + 0.16, tap_right + TAP - 0.08, tap_y + TAP - 0.16),
        "NWELL_SIDE": ("Metal1", tap_right + 0.08, y_p + 0.16, tap_right + TAP - 0.08, tap_y + TAP - 0.16),
    }
    return canvas


def write(sizes_path, gds_path):
    return build(load_stage(sizes_path)).write(gds_path)
