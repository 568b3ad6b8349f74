import math

from cellgen import frame
from cellgen.draw import Cell, nm
from cellgen.schematic import device_widths

SITES = 10

# TRACKS USED
A_TRACK = 3
SOURCE_TRACKS = (4, 6)
DRAIN_TRACK = 5
PIN_SPAN = (1, 5)          # met1 tracks that pin A reaches
Y_SPAN = (1, 6)


def max_finger(template):
    """Widest nfet finger below the island.

    The gate's end cap keeps half a poly space off the VGND edge, the diffusion
    half a diffusion space, and the lvtn around it the template's keep-out, so
    that the row below may hold anything that the kit's cells hold.
    """
    drawing = template["drawing"]
    top = template["frame"]["island_band"][0] - drawing["ndiff_well_space"]
    bottom = max(drawing["diff_space"] / 2, drawing["poly_space"] / 2 + drawing["poly_endcap"],
                 template["edges"]["keepout"]["lvtn"] + drawing["lvtn_gate_enclosure"])
    return template.snap(top - template.snap(bottom))


def build(template):
    widths = device_widths("inv_lv_x1")
    finger = nm(widths["XMN0"])
    if nm(widths["XMN1"]) != finger:
        raise ValueError("inv_lv_x1: the two nfet fingers must have the same width")
    widest = max_finger(template)
    if finger > nm(widest):
        raise ValueError(f"inv_lv_x1: nfet finger {widths['XMN0']} um is wider than the "
                         f"{widest} um that the cell holds")
    pfet_width = nm(widths["XMP0"])

    cell = Cell(template, "inv_lv_x1", SITES, "unithddbl")
    rule = cell.rule
    li1_x = lambda i: nm(template.li1_x(i))
    met1_y = lambda j: nm(template.met1_y(j))
    half_pin = nm(template["pins"]["width"]) // 2
    pin_end = nm(template["pins"]["end_offset"])
    gate_half = nm(template["devices"]["length"]) // 2
    contact_end = rule("li1_contact_end")
    li_half = nm(template["rails"]["li1_width"]) // 2

    cell.boundary()
    cell.rails(frame.vpwr_li1_spans(cell, template))
    frame.draw(cell, template)

    source_left, source_right = map(li1_x, SOURCE_TRACKS)
    drain = li1_x(DRAIN_TRACK)
    gate_left = (source_left + drain) // 2
    gate_right = (drain + source_right) // 2

    # VDDL ISLAND
    island_low, island_high = map(nm, template["frame"]["island_band"])
    pfet_low = island_low + rule("pdiff_well_enclosure")
    contact, enclosure = rule("contact"), rule("diff_contact_enclosure")
    island_x0 = source_left - contact // 2 - enclosure - rule("pdiff_well_enclosure")
    island_x1 = drain + contact // 2 + enclosure + rule("pdiff_well_enclosure")
    frame.island(cell, template, island_x0, island_x1, island_low, island_high)

    # PFET
    # The Y contacts stay inside pin Y, which ends at its top track.
    pfet = cell.mos([source_left, drain], [gate_left], pfet_low, pfet_width, ["VDDL", None])
    y_low, y_high = met1_y(Y_SPAN[0]) - pin_end, met1_y(Y_SPAN[1]) + pin_end
    cell.contact_column("licon", drain, pfet[1] + rule("diff_contact_end"),
                        min(pfet[3] - rule("diff_contact_end"), y_high - contact_end), "Y")
    implant = rule("implant_enclosure")
    cell.rect("psdm", pfet[0] - implant, pfet[1] - implant, pfet[2] + implant, pfet[3] + implant)

    # VDDL TAP AND BAR
    frame.vddl_tap(cell, template, source_left, pfet[3])
    bar_y = nm(template.vddl_y)
    bar_half = nm(template["vddl"]["width"]) // 2
    mcon_half = rule("mcon") // 2
    via_half = rule("via") // 2
    cell.rect("li1", source_left - li_half, pfet[1], source_left + li_half, bar_y + mcon_half,
              "VDDL")
    cell.rect("mcon", source_left - mcon_half, bar_y - mcon_half,
              source_left + mcon_half, bar_y + mcon_half, "VDDL")
    pad_x = via_half + rule("met1_via_enclosure")
    grid = nm(template.grid)
    half_height = math.ceil(template.area("met1") * 1e6 / (4 * pad_x) / grid) * grid
    pad_y = max(via_half + rule("met1_via_end"), half_height)
    cell.rect("met1", source_left - pad_x, bar_y - pad_y, source_left + pad_x, bar_y + pad_y,
              "VDDL")
    cell.rect("via", source_left - via_half, bar_y - via_half,
              source_left + via_half, bar_y + via_half, "VDDL")
    cell.pin("VDDL", "met2", 0, bar_y - bar_half, cell.width, bar_y + bar_half)

    # NFET FINGERS
    nfet_high = island_low - rule("ndiff_well_space")
    nfet_low = nfet_high - finger
    nfet = cell.mos([source_left, drain, source_right], [gate_left, gate_right],
                    nfet_low, finger, ["VGND", None, "VGND"])
    cell.contact_column("licon", drain, max(nfet_low + rule("diff_contact_end"),
                                            y_low + contact_end),
                        nfet_high - rule("diff_contact_end"), "Y")
    # nsdm runs past the VGND edge as in the kit's cells, so that it merges with
    # the nsdm of the row below instead of leaving a gap under nsd.2.
    below = -nm(template["implants"]["ptap_band"][0])
    cell.rect("nsdm", nfet[0] - implant, below, nfet[2] + implant, nfet[3] + implant)
    lvt = rule("lvtn_gate_enclosure")
    cell.rect("lvtn", nfet[0] - lvt, nfet[1] - lvt, nfet[2] + lvt, nfet[3] + lvt)
    rail = nm(template["rails"]["double"]["VGND"][0])
    source_top = nfet_high - rule("diff_contact_end") + contact_end
    for x in (source_left, source_right):
        cell.rect("li1", x - li_half, rail + li_half, x + li_half, source_top, "VGND")

    # GATE STRAP AND INPUT CONTACT
    strap_low = nfet_high + rule("poly_diff_space")
    strap_high = strap_low + 2 * gate_half
    cell.rect("poly", gate_left - gate_half, nfet_low, gate_left + gate_half,
              pfet[3] + rule("poly_endcap"))
    cell.rect("poly", gate_right - gate_half, nfet_low, gate_right + gate_half, strap_high)
    a_x = li1_x(A_TRACK)
    pad_half_x = contact // 2 + rule("poly_contact_enclosure")
    centre = (strap_low + strap_high) // 2
    pad_half_y = contact // 2 + rule("poly_contact_end")
    cell.rect("poly", a_x - pad_half_x, strap_low, gate_right + gate_half, strap_high)
    cell.rect("poly", a_x - pad_half_x, centre - pad_half_y, a_x + pad_half_x, centre + pad_half_y)
    cell.rect("licon", a_x - contact // 2, centre - contact // 2, a_x + contact // 2,
              centre + contact // 2, "A")
    npc = contact // 2 + rule("npc_enclosure")
    cell.rect("npc", a_x - npc, centre - npc, a_x + npc, centre + npc)

    # SIGNAL PINS
    cell.pin("A", "li1", a_x - half_pin, met1_y(PIN_SPAN[0]) - pin_end,
             a_x + half_pin, met1_y(PIN_SPAN[1]) + pin_end, "INPUT")
    cell.pin("Y", "li1", drain - half_pin, y_low, drain + half_pin, y_high, "OUTPUT")
    return cell
