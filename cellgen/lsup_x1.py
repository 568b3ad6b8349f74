from cellgen import frame
from cellgen.draw import Cell, Router, device, nm
from cellgen.schematic import device_widths

SITES = 16


def build(template):
    widths = {name: nm(value) for name, value in device_widths("lsup_x1").items()}
    cell = Cell(template, "lsup_x1", SITES, "unithddbl")
    rule = cell.rule
    route = Router(cell, template)
    li1_x = lambda i: nm(template.li1_x(i))
    met1_y = lambda j: nm(template.met1_y(j))
    half_pin = nm(template["pins"]["width"]) // 2
    pin_end = nm(template["pins"]["end_offset"])
    implant = rule("implant_enclosure")
    lvt = rule("lvtn_gate_enclosure")
    contact = rule("contact")
    half_gate = nm(template["devices"]["length"]) // 2

    cell.boundary()
    cell.rails(frame.vpwr_li1_spans(cell, template))
    frame.draw(cell, template)

    # EDGE NSDM
    # Both VGND edges carry nsdm across the width between the corner p-taps and
    # 0.19 um past the edge, as the kit's cells do. Any neighbour's nsdm above
    # or below then merges with it instead of leaving a gap under nsd.1. The
    # bands stop one nsdm space from the corners of the frame's nsdm.
    tap_implant = nm(template["frame"]["tap_edge"] + template["frame"]["tap_width"]) + implant
    frame_nsdm_low = nm(template["implants"]["ntap_band"][0])
    nsdm_space = rule("implant_space")
    overhang = nm(template["implants"]["ptap_band"][0])
    cell.rect("nsdm", tap_implant, -overhang, cell.width - tap_implant,
              frame_nsdm_low - nsdm_space)
    cell.rect("nsdm", tap_implant, cell.height - frame_nsdm_low + nsdm_space,
              cell.width - tap_implant, cell.height + overhang)

    # VDDL ISLAND
    island_low, island_high = map(nm, template["frame"]["island_band"])
    source, drain = li1_x(4), li1_x(5)
    gate = (source + drain) // 2
    enclosure = rule("diff_contact_enclosure")
    island_x0 = source - contact // 2 - enclosure - rule("pdiff_well_enclosure")
    island_x1 = drain + contact // 2 + enclosure + rule("pdiff_well_enclosure")
    cell.rect("nwell", island_x0, island_low, island_x1, island_high)
    pfet_low = island_low + rule("pdiff_well_enclosure")
    pfet = device(cell, [source, drain], [gate], pfet_low, widths["XMP0"], ["VDDL", "ab"])
    cell.rect("psdm", pfet[0] - implant, pfet[1] - implant, pfet[2] + implant, pfet[3] + implant)
    frame.vddl_tap(cell, template, source, pfet[3])
    bar_y = nm(template.vddl_y)
    bar_half = nm(template["vddl"]["width"]) // 2
    route.li(source, pfet[1] + contact // 2, source, bar_y, "VDDL")
    route.vddl_via(source, bar_y)
    cell.pin("VDDL", "met2", 0, bar_y - bar_half, cell.width, bar_y + bar_half)

    # INPUT NFETS
    # XMN1 and XMN0 share the VGND column and both take A. The diffusion steps
    # down from XMN1's width to XMN0's at that column, so XMN0's gate keeps a
    # poly-to-diffusion space from the wider part.
    nfet_high = island_low - rule("ndiff_well_space")
    n1_x = li1_x(3)
    gate_a1 = (n1_x + source) // 2
    xmn1 = device(cell, [n1_x, source], [gate_a1], nfet_high - widths["XMN1"], widths["XMN1"],
                  ["n1", "VGND"])
    gate_a0 = xmn1[2] + rule("poly_diff_space") + half_gate
    ab_x = gate_a0 + half_gate + rule("contact_gate_space") + contact // 2
    device(cell, [source, ab_x], [gate_a0], nfet_high - widths["XMN0"], widths["XMN0"],
           [None, "ab"])
    strap_low = nfet_high + rule("poly_diff_space")
    strap_high = strap_low + 2 * half_gate
    a_x = li1_x(1)
    cell.rect("poly", gate_a1 - half_gate, nfet_high, gate_a1 + half_gate, strap_high)
    cell.rect("poly", gate_a0 - half_gate, nfet_high, gate_a0 + half_gate, strap_high)
    cell.rect("poly", gate - half_gate, strap_low, gate + half_gate, pfet[3] + rule("poly_endcap"))
    cell.rect("poly", a_x, strap_low, gate_a0 + half_gate, strap_high)
    route.poly_pad(a_x, (strap_low + strap_high) // 2, "A")
    cell.pin("A", "li1", a_x - half_pin, met1_y(1) - pin_end, a_x + half_pin,
             met1_y(5) + pin_end, "INPUT")
    route.li(source, 0, source, 1000, "VGND")
    # The ab contact on XMN2's gate clears both the diffusion and the li1 of
    # its top contacts.
    column_top = nfet_high - rule("diff_contact_end") + rule("li1_contact_end")
    ab_y = max(nfet_high + rule("poly_contact_diff_space"),
               column_top + rule("li1_space") + rule("li1_contact_end")) + contact // 2
    route.li(ab_x, 1000, ab_x, ab_y, "ab")
    route.li(drain, ab_y, drain, pfet[3] - 60, "ab")
    n1_y = 1000
    route.mcon_at(n1_x, n1_y, "n1")
    route.li(n1_x, n1_y, n1_x, xmn1[1] + widths["XMN1"] // 2, "n1")

    # XMN2
    xmn2 = device(cell, [3095, 3555], [3325], nfet_high - widths["XMN2"], widths["XMN2"],
                  ["VGND", "n2"])
    cell.rect("poly", 3250, nfet_high, 3400, ab_y)
    route.poly_pad(3215, ab_y, "ab")
    route.li(drain, ab_y, 3215, ab_y, "ab")
    route.li(3095, 0, 3095, 400, "VGND")
    route.li(3555, 1000, 3555, met1_y(4), "n2")
    route.mcon_at(3555, met1_y(4), "n2")
    cell.rect("nsdm", 810, -overhang, xmn2[2] + implant, nfet_high + implant)
    cell.rect("lvtn", 1305, xmn2[1] - lvt, xmn2[2] + lvt, nfet_high + lvt)

    # VDDL-OFF DIODE
    xmn6 = device(cell, [1890, 3200], [2545], 935, widths["XMN6"], ["src", "VPWR"],
                  length=1000, vertical=True)
    route.poly_pad(660, 2745, "VPWR", li_along="x")
    cell.rect("poly", 525, 2580, 1000, 2910)
    cell.rect("nsdm", xmn6[0] - implant, nfet_high + implant, xmn6[2] + implant,
              xmn6[3] + implant)
    cell.rect("li1", 475, 2635, 1310, 2830, "VPWR")
    cell.rect("li1", 980, 2635, 1310, 3285, "VPWR")
    route.li(1145, 1890, 1145, met1_y(5), "src")
    route.mcon_at(1145, met1_y(5), "src")

    # VPWR WELL
    well_x0 = island_x1 + nm(template["nwell"]["spacing"])
    well_low, well_high = map(nm, template["nwell"]["double_band"])
    cell.rect("nwell", well_x0, well_low, cell.width, well_high)

    # VDDL DETECTOR PFET
    # The 2 um gate runs vertically, so the well steps down under it.
    xmp7 = device(cell, [1520, 3830], [2675], 4285, widths["XMP7"], ["src", "det"],
                  length=2000, vertical=True)
    cell.rect("nwell", well_x0, xmp7[1] - rule("pdiff_well_enclosure"), well_x0 + 900, well_low)
    cell.rect("psdm", xmp7[0] - implant, xmp7[1] - implant, 4975, xmp7[3] + implant)
    route.poly_pad(3965, 3345, "VDDL")
    cell.rect("poly", 3830, 3180, 4200, 3510)
    route.li(3965, 3345, 3965, bar_y, "VDDL")
    route.vddl_via(3965, bar_y)
    route.li(4495, 1520, 4495, met1_y(5), "src")
    route.mcon_at(4495, met1_y(5), "src")
    route.m1(1145, met1_y(5), 4495, met1_y(5), "src")

    # VDDL DETECTOR NFET
    xmn7 = device(cell, [3800, 4260, 4720], [4030, 4490], 3175, widths["XMN7"] // 2,
                  ["VGND", "det", "VGND"], vertical=True)
    cell.rect("poly", 3795, 3180, 3945, 4565)
    cell.rect("nsdm", xmn7[0] - implant, xmn7[1] - implant, xmn7[2] + implant, xmn7[3] + implant)
    cell.rect("lvtn", xmn7[0] - lvt, xmn7[1] - lvt, xmn7[2] + lvt, xmn7[3] + lvt)
    route.li(3425, 3800, 3000, 3800, "VGND")
    route.li(3000, 3800, 3000, 4720, "VGND")
    route.li(3000, 4720, 3425, 4720, "VGND")
    route.li(3425, 4720, 3425, cell.height, "VGND")
    route.li(3425, 4260, 4495, 4260, "det")

    # MIRROR ROW
    r2 = device(cell, [5100, 5710, 6170, 6630], [5405, 5940, 6400], 1800, 420,
                ["n1", "VPWR", "n3", "n2"], length=[300, 150, 150])
    cell.rect("psdm", 4850, r2[1] - implant, r2[2] + implant, r2[3] + implant)
    cell.rect("poly", 5255, 1575, 6015, 1725)
    route.poly_pad(5640, 1480, "n3", li_along="x")
    route.li(5640, 1480, 6170, 1480, "n3")
    route.li(6170, 1480, 6170, 2010, "n3")
    cell.rect("poly", 6325, 1000, 6475, 1700)
    route.poly_pad(6350, 1000, "n1")
    route.mcon_at(6350, n1_y, "n1")
    route.li(5100, n1_y, 5100, 2010, "n1")
    route.mcon_at(5100, n1_y, "n1")
    route.m1(n1_x, n1_y, 6350, n1_y, "n1")
    route.li(6630, met1_y(4), 6630, 2735, "n2")
    route.mcon_at(6630, met1_y(4), "n2")
    route.m1(3555, met1_y(4), 6630, met1_y(4), "n2")
    route.mcon_at(5710, 2010, "VPWR", along="y")
    route.m1(5710, 2010, 5710, 2600, "VPWR")

    # OUTPUT STAGE
    # The output pfets and nfets share their gates as in a standard cell. The
    # det and n2 gates are contacted below the pfets, the ob gate above them.
    # The stage sits 40 nm left of the mirror row's grid, so that the nfets'
    # nsdm clears the corner of the frame's nsdm by its spacing.
    shift = -40
    gates = {"ob": 5440 + shift, "det": 5920 + shift, "n2": 6425 + shift}
    x_pfet, vpwr_x, ob_x = 5210 + shift, 6150 + shift, 6655 + shift
    x_nfet, vgnd_x = 5680 + shift, 6170 + shift
    ob_pad = 4840
    r1 = device(cell, [x_pfet, x_nfet, vpwr_x], [gates["ob"], gates["det"]], 3055, 840,
                ["X", None, "VPWR"])
    r1b = device(cell, [vpwr_x, ob_x], [gates["n2"]], 3055, 420, [None, "ob"])
    cell.rect("psdm", r1[0] - implant, r1[1] - implant, r1b[2] + implant, r1[3] + implant)
    route.mcon_at(vpwr_x, 3305, "VPWR", along="y")
    route.m1(vpwr_x, 2720, vpwr_x, 3305, "VPWR")
    # The nfets stay low enough that their lvtn keeps its spacing from the lvtn
    # of inv_lv_x1 or lsup_x1 stacked above, which comes within 0.085 um of
    # that cell's edge.
    b1 = device(cell, [x_pfet, x_nfet, vgnd_x, ob_x], list(gates.values()), 4545, 420,
                ["VGND", "X", "VGND", "ob"])
    cell.rect("nsdm", b1[0] - implant, b1[1] - implant, b1[2] + implant, cell.height + overhang)
    cell.rect("lvtn", gates["ob"] - half_gate - lvt, b1[1] - lvt, gates["n2"] + half_gate + lvt,
              b1[3] + lvt)
    for net, x in gates.items():
        cell.rect("poly", x - half_gate, 2700 if net != "ob" else 2925, x + half_gate, b1[1])
    route.poly_pad(gates["det"], 2735, "det", li_along="x")
    route.poly_pad(gates["n2"], 2735, "n2", li_along="x")
    cell.rect("npc", gates["det"] - 185, 2550, gates["n2"] + 185, 2920)
    route.li(4495, 2735, gates["det"], 2735, "det")
    route.li(4495, 2735, 4495, 4260, "det")
    route.li(gates["n2"], 2735, 6630, 2735, "n2")
    cell.rect("poly", ob_pad - 135, 4225, gates["ob"] + half_gate, 4375)
    route.poly_pad(ob_pad, 4300, "ob")
    route.mcon_at(ob_pad, 4300, "ob")
    route.mcon_at(ob_x, 4300, "ob")
    route.m1(ob_pad, 4300, ob_x, 4300, "ob")
    route.li(ob_x, 3265, ob_x, 4755, "ob")
    for x in (x_pfet, vgnd_x):
        route.li(x, 4755, x, cell.height, "VGND")
    route.li(x_pfet, 3265, x_pfet, 3980, "X")
    route.li(x_pfet, 3980, x_nfet, 3980, "X")
    route.li(x_nfet, 3980, x_nfet, 4755, "X")
    x_pin = li1_x(12)
    cell.pin("X", "li1", x_pin - half_pin, met1_y(12) - pin_end, x_pin + half_pin,
             met1_y(14) + pin_end, "OUTPUT")
    return cell
