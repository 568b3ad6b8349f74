from cellgen import frame
from cellgen.draw import Cell, Router, device, nm
from cellgen.schematic import device_widths

SITES = 11

# TRACKS USED
N1_TRACK = 2               # n1 from the gate contact below to XMP3's gate above
X_TRACK = 3
ISLAND_TRACKS = (4, 5, 6)  # pfet columns, VDDL in the middle
SLEEP_TRACK = 8
SLEEP_PIN_TRACK = 9
PIN_SPAN = (1, 4)          # met1 tracks that pins A, SLEEP and X reach



def build(template):
    widths = {name: nm(value) for name, value in device_widths("isolo_x1").items()}
    cell = Cell(template, "isolo_x1", SITES, "unithddbl")
    rule = cell.rule
    route = Router(cell, template)
    li1_x = lambda i: nm(template.li1_x(i))
    met1_y = lambda j: nm(template.met1_y(j))
    half_pin = nm(template["pins"]["width"]) // 2
    pin_low = met1_y(PIN_SPAN[0]) - nm(template["pins"]["end_offset"])
    pin_high = met1_y(PIN_SPAN[1]) + nm(template["pins"]["end_offset"])
    implant = rule("implant_enclosure")
    lvt = rule("lvtn_gate_enclosure")
    contact = rule("contact")
    half_gate = nm(template["devices"]["length"]) // 2
    pitch = nm(template["tracks"]["li1_x_pitch"])
    pfet_width = widths["XMP0"]
    finger = widths["XMN0"]
    if any(widths[name] != pfet_width for name in ("XMP1", "XMP2", "XMP3")) or \
            any(widths[name] != finger for name in ("XMN1", "XMN2", "XMN3", "XMN4")):
        raise ValueError("isolo_x1: the pfets and the nfets must each have one width")

    cell.boundary()
    cell.rails(frame.vpwr_li1_spans(cell, template))
    frame.draw(cell, template)

    # ROWS
    # The gate contacts between the nfets and the lower pfet row keep their
    # space to both diffusions, which lifts the lower row 75 nm off the
    # island's pdiff enclosure.
    island_low, island_high = map(nm, template["frame"]["island_band"])
    nfet_high = island_low - rule("ndiff_well_space")
    nfet_low = nfet_high - finger
    gap_y = nfet_high + rule("poly_contact_diff_space") + contact // 2
    lower_low = max(island_low + rule("pdiff_well_enclosure"),
                    gap_y + contact // 2 + rule("poly_contact_pdiff_space"))
    lower_high = lower_low + pfet_width
    tap_band = template["frame"]["ntap_band"]
    tap_high = lower_high + rule("diff_space") + nm(tap_band[1] - tap_band[0])
    upper_low = tap_high + rule("diff_space")
    upper_high = upper_low + pfet_width
    if upper_high > island_high - rule("pdiff_well_enclosure"):
        raise ValueError("isolo_x1: the upper pfet row leaves the VDDL island")

    left, vddl_x, right = map(li1_x, ISLAND_TRACKS)
    gate_left, gate_right = left + pitch // 2, right - pitch // 2
    lower_y = lower_low + pfet_width // 2
    upper_y = upper_low + pfet_width // 2

    # VDDL ISLAND
    enclosure = rule("diff_contact_enclosure")
    island_x0 = left - contact // 2 - enclosure - rule("pdiff_well_enclosure")
    island_x1 = right + contact // 2 + enclosure + rule("pdiff_well_enclosure")
    frame.island(cell, template, island_x0, island_x1, island_low, island_high)

    # PFET ROWS
    # The lower row shares its gates with XMN1 and XMN2 below. The upper row
    # takes its gates from contacts above the island.
    lower = device(cell, [left, vddl_x, right], [gate_left, gate_right], lower_low, pfet_width,
                   ["n1", "VDDL", "n1"])
    upper = device(cell, [left, vddl_x, right], [gate_left, gate_right], upper_low, pfet_width,
                   ["X", "VDDL", "sb"])
    for row in (lower, upper):
        cell.rect("psdm", row[0] - implant, row[1] - implant, row[2] + implant, row[3] + implant)

    # VDDL TAP AND BAR
    frame.vddl_tap(cell, template, vddl_x, lower_high)
    bar_y = nm(template.vddl_y)
    bar_half = nm(template["vddl"]["width"]) // 2
    route.li(vddl_x, lower_y, vddl_x, upper_y, "VDDL")
    route.vddl_via(vddl_x, bar_y)
    cell.pin("VDDL", "met2", 0, bar_y - bar_half, cell.width, bar_y + bar_half)

    # NFETS
    # One strip holds XMN4, XMN3, XMN1 and XMN2, with no contact on m between
    # XMN1 and XMN2. XMN0 stands apart on the right.
    vgnd_left, x_x, n1_x = li1_x(X_TRACK - 1), li1_x(X_TRACK), li1_x(N1_TRACK)
    columns = [vgnd_left, x_x, left, vddl_x, right]
    gates = [vgnd_left + pitch // 2, x_x + pitch // 2, gate_left, gate_right]
    strip = device(cell, columns, gates, nfet_low, finger, ["VGND", "X", "VGND", None, "n1"])
    sb_x = strip[2] + rule("diff_space") + contact // 2 + enclosure
    sleep_gate = sb_x + pitch // 2
    vgnd_right = sb_x + pitch
    inverter = device(cell, [sb_x, vgnd_right], [sleep_gate], nfet_low, finger, ["sb", "VGND"])
    # The lower edge carries nsdm between the corner p-taps and past the edge,
    # as lsup_x1 does, so that the nsdm of a cell stacked below merges with it
    # whatever the offset in sites.
    tap_implant = nm(template["frame"]["tap_edge"] + template["frame"]["tap_width"]) + implant
    below = -nm(template["implants"]["ptap_band"][0])
    frame_nsdm_low = nm(template["implants"]["ntap_band"][0])
    cell.rect("nsdm", tap_implant, below, cell.width - tap_implant,
              frame_nsdm_low - rule("implant_space"))
    cell.rect("nsdm", strip[0] - implant, below, inverter[2] + implant, nfet_high + implant)
    cell.rect("lvtn", strip[0] - lvt, nfet_low - lvt, inverter[2] + lvt, nfet_high + lvt)
    for x in (vgnd_left, left, vgnd_right):
        route.li(x, 0, x, nfet_low + contact, "VGND")

    # GATE CONTACTS BELOW THE ISLAND
    # XMN4 and XMN3 are strapped and contacted left of X. A is contacted on
    # its own gate and reaches its pin on the contactless m column.
    strap_low = nfet_high + rule("poly_diff_space")
    strap_high = strap_low + 2 * half_gate
    for gate in gates[:2]:
        cell.rect("poly", gate - half_gate, nfet_high, gate + half_gate, strap_high)
    for gate in gates[2:]:
        cell.rect("poly", gate - half_gate, nfet_high, gate + half_gate, lower_low)
    cell.rect("poly", n1_x, strap_low, gates[1] + half_gate, strap_high)
    route.poly_pad(n1_x, gap_y, "n1", li_along="x")
    route.poly_pad(gate_left, gap_y, "A", li_along="x")
    route.li(gate_left, gap_y, vddl_x, gap_y, "A")
    route.li(vddl_x, pin_low + half_pin, vddl_x, gap_y, "A")
    cell.pin("A", "li1", vddl_x - half_pin, pin_low, vddl_x + half_pin, pin_high, "INPUT")

    # N1
    # X separates the two halves of n1, so a met1 jumper joins them at the
    # lower pfet contacts.
    route.li(right, nfet_low + contact, right, lower_y, "n1")
    n1_top = upper_high + rule("poly_contact_pdiff_space") + contact // 2
    route.li(n1_x, gap_y, n1_x, n1_top, "n1")
    jumper = rule("mcon") + 2 * rule("met1_mcon_enclosure")
    for x in (n1_x, left, right):
        route.mcon_at(x, lower_y, "n1")
    route.m1(n1_x, lower_y, right, lower_y, "n1", width=jumper)

    # X
    route.li(x_x, nfet_low + contact, x_x, upper_y, "X")
    route.li(x_x, upper_y, left, upper_y, "X")
    cell.pin("X", "li1", x_x - half_pin, pin_low, x_x + half_pin, pin_high, "OUTPUT")

    # SB
    # The sb gate of XMN2 and XMP2 turns right above the lower row, to a
    # contact on the sb line.
    sb_strap_low = lower_high + rule("poly_diff_space")
    sb_strap_y = sb_strap_low + half_gate
    cell.rect("poly", gate_right - half_gate, sb_strap_low, sb_x, sb_strap_low + 2 * half_gate)
    route.poly_pad(sb_x, sb_strap_y, "sb")
    route.li(sb_x, nfet_low + contact, sb_x, upper_y, "sb")
    route.li(sb_x, upper_y, right, upper_y, "sb")

    # UPPER GATES
    # XMP3's gate is contacted straight above the row. XMP0's turns right to a
    # contact over the sb line, clear of the first pad by a poly space.
    cell.rect("poly", gate_left - half_gate, upper_high, gate_left + half_gate, n1_top)
    route.poly_pad(gate_left, n1_top, "n1", li_along="x")
    route.li(n1_x, n1_top, gate_left, n1_top, "n1")
    sleep_strap_low = upper_high + rule("poly_diff_space")
    sleep_top = sleep_strap_low + half_gate
    cell.rect("poly", gate_right - half_gate, upper_high, gate_right + half_gate,
              sleep_strap_low + 2 * half_gate)
    cell.rect("poly", gate_right - half_gate, sleep_strap_low, sb_x,
              sleep_strap_low + 2 * half_gate)
    route.poly_pad(sb_x, sleep_top, "SLEEP", li_along="x")

    # SLEEP
    # XMN0's contact sits one li1 space above its VGND column, and the pin
    # drops to the lower tracks beside the inverter.
    sleep_x, pin_x = li1_x(SLEEP_TRACK), li1_x(SLEEP_PIN_TRACK)
    column_top = nfet_high - rule("diff_contact_end") + rule("li1_contact_end")
    sleep_low = column_top + rule("li1_space")
    sleep_y = sleep_low + rule("li1_contact_end") + contact // 2
    cell.rect("poly", sleep_gate - half_gate, nfet_high, sleep_gate + half_gate, strap_high)
    cell.rect("poly", sleep_gate - half_gate, strap_low, sleep_x, strap_high)
    cell.rect("poly", sleep_x - half_gate, strap_low, sleep_x + half_gate, sleep_y)
    route.poly_pad(sleep_x, sleep_y, "SLEEP")
    route.li(sleep_x, sleep_low + half_pin, sleep_x, sleep_top, "SLEEP")
    route.li(sb_x, sleep_top, sleep_x, sleep_top, "SLEEP")
    route.li(sleep_x, sleep_low + half_pin, pin_x, sleep_low + half_pin, "SLEEP")
    route.li(pin_x, pin_low + half_pin, pin_x, sleep_low + half_pin, "SLEEP")
    cell.pin("SLEEP", "li1", pin_x - half_pin, pin_low, pin_x + half_pin, pin_high, "INPUT")
    return cell
