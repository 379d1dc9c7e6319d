# ----------------------------------------------------------------------------
# template.py    row template of the scarpad_hv site
# ----------------------------------------------------------------------------

from scarpad.geometry import CellLayout, Rect, centred


class RowTemplate:
    """Heights of the row template, in nanometres from the VSS rail centre."""

    def __init__(self, rules):
        self.rules = rules
        r = rules
        self.site = r["site_width"]
        self.height = r["cell_height"]
        self.track = r["track_pitch"]
        self.rail_half = r["rail_width"] // 2
        self.bar_half = r["bar_half_height"]
        self.ptap_psd_half = r["ptap_psd_half_height"]

        self.nmos_bottom = r["nmos_bottom"]
        self.nmos_top = self.nmos_bottom + r["nmos_width"]
        self.nwell_bottom = self.nmos_top + r["nwell_space_nmos"]
        self.pmos_bottom = self.nwell_bottom + r["nwell_enclosure_pmos"]
        self.pmos_top = self.pmos_bottom + r["pmos_width"]
        self.ntap_bottom = self.height - self.bar_half
        self.ntap_top = self.height + self.bar_half
        self.psd_top = self.ntap_bottom - r["psd_space_ntap"]
        self.nwell_top = self.ntap_top + r["nwell_enclosure_ntap"]
        self.tgo_bottom = -self.bar_half - r["tgo_extension_activ"]
        self.tgo_top = self.ntap_top + r["tgo_extension_activ"]

        self.contact = r["contact_size"]
        self.contact_space = r["contact_space"]
        self.activ_enclosure = r["contact_activ_enclosure"]
        self.poly_enclosure = r["contact_poly_enclosure"]
        self.metal_endcap = r["metal1_contact_endcap"]
        self.metal_space = r["metal1_space"]

    # wells, implants and oxide

    def new_cell(self, name, sites):
        width = sites * self.site
        cell = CellLayout(name, width, self.height)
        full = lambda y0, y1: Rect(0, y0, width, y1)
        cell.add("NWell.drawing", full(self.nwell_bottom, self.nwell_top))
        cell.add("pSD.drawing", full(-self.ptap_psd_half, self.ptap_psd_half))
        cell.add("pSD.drawing", full(self.nwell_bottom, self.psd_top))
        cell.add("ThickGateOx.drawing", full(self.tgo_bottom, self.tgo_top))
        cell.add_pin("VSS", "INOUT", full(-self.rail_half, self.rail_half), use="GROUND")
        cell.add_pin("VDD", "INOUT", full(self.height - self.rail_half, self.height + self.rail_half), use="POWER")
        return cell

    # tie bars

    def bars(self, cell, ptap_from=0, ntap_from=0):
        """Both tie bars, each from x = *_from to the right edge, with
        contacts only on the site grid so that rows sharing a rail agree."""
        width = cell.width
        cell.add("Activ.drawing", Rect(ptap_from, -self.bar_half, width, self.bar_half))
        cell.add("Activ.drawing", Rect(ntap_from, self.ntap_bottom, width, self.ntap_top))
        for start, y in ((ptap_from, 0), (ntap_from, self.height)):
            for x in self.grid_contacts(start, width):
                cell.add("Cont.drawing", centred(x, y, self.contact, self.contact))

    def grid_contacts(self, x0, x1):
        half = self.contact // 2
        centres = []
        x = self.site // 2
        while x + half + self.activ_enclosure <= x1:
            if x - half - self.activ_enclosure >= x0:
                centres.append(x)
            x += self.site
        return centres

    # contact columns

    def contact_column(self, bottom, top):
        """Centres of the most contacts that fit in Activ from bottom to top."""
        pitch = self.contact + self.contact_space
        room = top - bottom - 2 * self.activ_enclosure
        count = (room + self.contact_space) // pitch
        span = count * self.contact + (count - 1) * self.contact_space
        first = (bottom + top - span) // 2 + self.contact // 2
        return [first + k * pitch for k in range(count)]
