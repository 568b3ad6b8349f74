from cellgen.frame import edge_bands
from cellgen.draw import Cell, nm

SITES = 1


def build(template):
    cell = Cell(template, "tap_dw", SITES, "unithd")
    frame, implants, nwell = template["frame"], template["implants"], template["nwell"]
    enclosure = cell.rule("implant_enclosure")
    x0 = nm(frame["tap_edge"])
    x1 = x0 + nm(frame["tap_width"])
    li_half = nm(template["rails"]["li1_width"]) // 2

    cell.boundary()
    cell.rails()

    # N-WELL TO VPWR
    overhang = nm(nwell["overhang"])
    well_low, well_high = map(nm, nwell["single_band"])
    cell.rect("nwell", -overhang, well_low, cell.width + overhang, well_high)
    implant_low, implant_high = map(nm, implants["ntap_band"])
    tap_low = max(implant_low + enclosure, well_low + cell.rule("pdiff_well_enclosure"))
    tap_high = implant_high - enclosure
    cell.rect("nsdm", 0, implant_low, cell.width, implant_high)
    contacts = cell.tap(x0, tap_low, x1, tap_high, "VPWR")
    vpwr = nm(template["rails"]["single"]["VPWR"][0])
    cell.rect("li1", x0, contacts[0][1] - cell.rule("li1_contact_end"), x1, vpwr, "VPWR")

    # SUBSTRATE TO VGND
    implant_low, implant_high = map(nm, implants["ptap_band"])
    cell.rect("psdm", 0, implant_low, cell.width, implant_high)
    contacts = cell.tap(x0, implant_low + enclosure, x1, implant_high - enclosure, "VGND")
    cell.rect("li1", x0, li_half, x1, contacts[-1][3] + cell.rule("li1_contact_end"), "VGND")

    # NSDM ABOUT VGND
    edge_bands(cell, template)

    # HVTP BAND
    hvtp_low, hvtp_high = map(nm, implants["hvtp_band"])
    cell.rect("hvtp", 0, hvtp_low, cell.width, hvtp_high)
    return cell
