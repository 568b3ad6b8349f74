import gdstk

from cellgen.draw import nm


def draw(cell, template):
    """Half taps at both side edges of a double-height cell.

    The VPWR well reaches past each edge so that the neighbours' wells in both
    rows merge with it, and p-taps sit in the four corners.
    """
    frame, implants, nwell = template["frame"], template["implants"], template["nwell"]
    enclosure = cell.rule("implant_enclosure")
    contact_end = cell.rule("li1_contact_end")
    li_half = nm(template["rails"]["li1_width"]) // 2
    tap_x0 = nm(frame["tap_edge"])
    tap_x1 = tap_x0 + nm(frame["tap_width"])
    implant_x1 = tap_x1 + enclosure
    well_x1 = nm(template.frame_well_edge)
    overhang = nm(nwell["overhang"])
    well_low, well_high = map(nm, nwell["double_band"])
    ntap_low, ntap_high = map(nm, frame["ntap_band"])
    nsdm_low = nm(implants["ntap_band"][0])
    ptap_low, ptap_high = map(nm, implants["ptap_band"])
    vgnd_low, vgnd_high = map(nm, template["rails"]["double"]["VGND"])

    for side in (0, 1):
        def box(layer, x0, y0, x1, y1, net=None):
            if side:
                x0, x1 = cell.mirror_x(x1), cell.mirror_x(x0)
            return cell.rect(layer, x0, y0, x1, y1, net)

        def tap(x0, y0, x1, y1, net):
            if side:
                x0, x1 = cell.mirror_x(x1), cell.mirror_x(x0)
            return cell.tap(x0, y0, x1, y1, net)

        # VPWR WELL AND N-TAP
        box("nwell", -overhang, well_low, well_x1, well_high)
        box("nsdm", 0, nsdm_low, implant_x1, cell.height - nsdm_low)
        tap(tap_x0, ntap_low, tap_x1, ntap_high, "VPWR")

        # CORNER P-TAPS
        for low, high, rail in ((ptap_low, ptap_high, vgnd_low),
                                (cell.height - ptap_high, cell.height - ptap_low, vgnd_high)):
            box("psdm", 0, low, implant_x1, high)
            contacts = tap(tap_x0, low + enclosure, tap_x1, high - enclosure, "VGND")
            if rail < low:
                box("li1", tap_x0, rail + li_half, tap_x1, contacts[-1][3] + contact_end, "VGND")
            else:
                box("li1", tap_x0, contacts[0][1] - contact_end, tap_x1, rail - li_half, "VGND")

    edge_bands(cell, template)


def island(cell, template, x0, x1, low, high):
    """The VDDL island's n-well, which must keep the frame margin on both sides."""
    margin = nm(template.island_margin)
    if x0 < margin or cell.width - x1 < margin:
        raise ValueError(f"{cell.name}: VDDL island inside the frame margin")
    cell.rect("nwell", x0, low, x1, high)


def vddl_tap(cell, template, x, pfet_top):
    """The island's n-tap to VDDL with its nsdm, centred on x, one diffusion space above the pfet."""
    implant = cell.rule("implant_enclosure")
    tap_band = template["frame"]["ntap_band"]
    tap_low = pfet_top + cell.rule("diff_space")
    tap_high = tap_low + nm(tap_band[1] - tap_band[0])
    tap_half = nm(template["frame"]["tap_width"]) // 2
    cell.tap(x - tap_half, tap_low, x + tap_half, tap_high, "VDDL")
    implant_half = max(tap_half + implant, (cell.rule("implant_width") + 1) // 2)
    cell.rect("nsdm", x - implant_half, tap_low - implant, x + implant_half, tap_high + implant)


def vpwr_li1_spans(cell, template):
    """The VPWR li1 rail covers the frame taps only, so that li1 can cross the middle."""
    end = nm(template["frame"]["tap_edge"] + template["frame"]["tap_width"]) \
        + cell.rule("li1_space")
    return {"VPWR": [(0, end), (cell.width - end, cell.width)]}


# VGND EDGES
def vgnd_edges(cell, template):
    return [nm(y) for y in template["rails"][cell.kind]["VGND"]]


def edge_bands(cell, template):
    """nsdm, or any band layer, across the whole width about each VGND edge."""
    for name, reach in template["edges"]["band"].items():
        for y in vgnd_edges(cell, template):
            cell.rect(name, 0, y - nm(reach), cell.width, y + nm(reach))


def check_edges(cell, template):
    """Every band covers its strip about each VGND edge, and every keep-out layer stays clear."""
    edges = template["edges"]
    for name, reach in edges["band"].items():
        shapes = [gdstk.rectangle(s.box[:2], s.box[2:]) for s in cell.shapes if s.layer == name]
        for y in vgnd_edges(cell, template):
            strip = gdstk.rectangle((0, y - nm(reach)), (cell.width, y + nm(reach)))
            if gdstk.boolean(strip, shapes, "not"):
                raise ValueError(f"{cell.name}: {name} does not cover the whole width within "
                                 f"{reach} um of the VGND edge at y = {y / 1000:.3f}")
    for name, keep in edges["keepout"].items():
        for shape in cell.shapes:
            if shape.layer != name:
                continue
            for y in vgnd_edges(cell, template):
                if shape.box[1] < y + nm(keep) and y - nm(keep) < shape.box[3]:
                    raise ValueError(f"{cell.name}: {name} at y = {shape.box[1] / 1000:.3f} to "
                                     f"{shape.box[3] / 1000:.3f} within {keep} um of the VGND "
                                     f"edge at y = {y / 1000:.3f}")
