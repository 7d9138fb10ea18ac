"""The standard-cell template: one place for height, site, rails, taps, NWell and pSD.

Compatibility values (height, site, rail width) are read from the kit's LEF so
our cells abut sg13g2_stdcell; everything else is derived from the kit's rules
by ID. All lengths in um, cell-local (prBoundary from (0,0) to (width, height)).
"""
from __future__ import annotations

import functools
from dataclasses import dataclass

from . import kitlef
from .tech import rule


# um, widest single-finger NMOS: its Activ top stays NW_d below an NWell edge at 1.75 um,
# where the kit's cells start their NWell (measured from sg13g2_stdcell.gds), so our NMOS
# keeps NW_d to a kit neighbour's NWell when abutted.
WN_MAX = 0.96


@dataclass(frozen=True)
class Template:
    site_w: float          # CoreSite width, kit LEF SITE CoreSite
    height: float          # CoreSite height, kit LEF SITE CoreSite
    rail_w: float          # Metal1 rail width, kit inv_1 LEF VSS port
    m2_pitch: float        # vertical Metal2 track pitch, kit tech LEF
    m2_offset: float       # Metal2 track offset, kit tech LEF
    tap_half: float        # tap Activ half-height: Cont (Cnt_a) plus Activ enclosure (Cnt_c) each side
    psd_tap_enc: float     # pSD enclosure of the p-tap Activ, abutting n+ rule pSD_c1
    nmos_bottom: float     # NMOS Activ bottom: pSD edge + pSD space to NFET gate (pSD_j)
    pmos_top: float        # PMOS Activ top: pSD edge (pSD_d1 from the n-tap) less PFET gate enclosure (pSD_i)
    nwell_y: float         # NWell bottom edge: NMOS region below (NW_d), PMOS above (NW_c)
    nwell_ext: float       # NWell past the cell sides and above the n-tap, NW_e (tie enclosure)

    @property
    def psd_tap_top(self) -> float:
        return self.tap_half + self.psd_tap_enc

    @property
    def psd_p_top(self) -> float:
        # pSD over the PMOS stops pSD_d1 short of the n-tap Activ under VDD.
        return self.height - self.tap_half - rule("pSD_d1")

    @property
    def nmos_top_max(self) -> float:
        return self.nwell_y - rule("NW_d")

    @property
    def pmos_bottom_min(self) -> float:
        return self.nwell_y + rule("NW_c")

    def tracks(self, width: float) -> list[float]:
        """Metal2 track x positions strictly inside a cell of this width."""
        n = int(round(width / self.m2_pitch))
        return [round(self.m2_offset + k * self.m2_pitch, 3) for k in range(n + 1)
                if 0 < self.m2_offset + k * self.m2_pitch < width - 1e-6]


@functools.cache
def template() -> Template:
    site_w, height, _ = kitlef.site_size()
    m2 = kitlef.routing_layer("Metal2")
    pitch, offset = m2["pitch"], m2["offset"]
    tap_half = rule("Cnt_a") / 2 + rule("Cnt_c")
    psd_enc = rule("pSD_c1")
    nmos_bottom = tap_half + psd_enc + rule("pSD_j")
    pmos_top = height - tap_half - rule("pSD_d1") - rule("pSD_i")
    # Design choice: the NMOS row may grow to WN_MAX; the NWell edge sits NW_d above it.
    nwell_y = nmos_bottom + WN_MAX + rule("NW_d")
    vals = [site_w, height, kitlef.rail_width(), pitch, offset, tap_half, psd_enc,
            nmos_bottom, pmos_top, nwell_y, rule("NW_e")]
    return Template(*(round(v, 4) for v in vals))
