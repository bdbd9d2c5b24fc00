# layers as the kit's layer map names them
layers = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

dbu = 0.001

# row rules, in um, measured from the kit's sg13g2_inv_1 and sg13g2_dfrbp_1
row = {
    "site": "CoreSite",
    "site_width": 0.48,
    "height": 3.78,
    "rail_width": 0.44,
    # pin access grid: vertical tracks every 0.48 um, horizontal every 0.42 um
    "track_x": 0.48,
    "track_y": 0.42,
    "pin_crossings": 2,
    # NWell spans y = 1.75 to 4.17 at the cell sides, 0.24 um past each side
    "nwell_bottom": 1.75,
    "nwell_top": 4.17,
    "nwell_overhang": 0.24,
    # pSD over the PMOS band and over the substrate tie under VSS
    "psd_bottom": 1.76,
    "psd_top": 3.60,
    "psd_tie_bottom": -0.18,
    "psd_tie_top": 0.18,
    "psd_overhang": 0.07,
    # tie diffusion under both rails
    "tie_half_height": 0.15,
    "tie_contact_pitch": 0.48,
    "tie_contact_offset": 0.16,
}

# SG13G2 design rules, named as in the kit's rule manual
drc = {
    "Act.a": 0.15,   # min Activ width
    "Act.b": 0.21,   # min Activ space
    "Gat.a": 0.13,   # min GatPoly width
    "Gat.b": 0.18,   # min GatPoly space
    "Gat.c": 0.18,   # min GatPoly extension over Activ
    "Gat.d": 0.07,   # min GatPoly space to Activ
    "Cnt.a": 0.16,   # Cont size
    "Cnt.b": 0.18,   # min Cont space
    "Cnt.c": 0.07,   # min Activ enclosure of Cont
    "Cnt.d": 0.07,   # min GatPoly enclosure of Cont
    "Cnt.e": 0.14,   # min Cont on GatPoly space to Activ
    "Cnt.f": 0.11,   # min Cont on Activ space to GatPoly
    "M1.a": 0.16,    # min Metal1 width
    "M1.b": 0.18,    # min Metal1 space
    "M1.c1": 0.05,   # min Metal1 end enclosure of Cont
    "M1.d": 0.09,    # min Metal1 area, um2
    "V1.a": 0.19,    # Via1 size
    "V1.c": 0.01,    # min Metal1 enclosure of Via1
    "V1.c1": 0.05,   # min Metal1 end enclosure of Via1
    "M2.a": 0.20,    # min Metal2 width
    "M2.b": 0.21,    # min Metal2 space
    "M2.c1": 0.05,   # min Metal2 end enclosure of Via1
    "pSD.d": 0.18,   # min pSD space to unrelated N+ Activ in PWell
    "NW.c": 0.31,    # min NWell enclosure of P+ Activ
    "NW.d": 0.31,    # min NWell space to N+ Activ
}

# kit cells bring NMOS Activ this close to their sides (sg13g2_decap_4)
row["neighbour_nmos"] = 0.12

# the NWell edge holds its height this far in from each side, so that a neighbour's NMOS keeps NW.d
row["nwell_side"] = drc["NW.d"]

# device band of the stick template
band = {
    # NMOS fingers grow up from this edge, PMOS fingers grow down from the other
    "nmos_bottom": 0.59,
    "pmos_top": 3.19,
    "nmos_max": 0.74,
    "pmos_max": 1.12,
    # the one level of poly contacts in the channel between the two bands
    "poly_contact_y": 1.68,
}

# device models of the kit
nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"
min_length = 0.13

# netlisted widths and lengths must lie in this range
size_range = (0.13, 20.0)

# guard rings of the storage cells: a p+ ring on VSS around the NMOS and an n+ ring on VDD around the PMOS
ring = {
    "width": 0.36,
    # Activ of the vertical segments starts this far in from each cell side: the n+ ring clears the row's pSD
    # strip at the side by pSD.d1, and the p+ ring's implant keeps pSD.b from that strip's corner
    "pmos_side": 0.27,
    "nmos_side": 0.49,
    # outer segments grow from the tie diffusion under each rail
    "vss_top": 0.21,
    "vdd_bottom": 3.57,
    # inner segments keep NW.f and NW.e from the NWell edge at y = 1.75
    "nmos_inner": (1.15, 1.51),
    "pmos_inner": (1.99, 2.35),
    # contacts of the inner segments, off centre so that the channel keeps one Metal1 track
    "nmos_contact_y": 1.28,
    "pmos_contact_y": 2.06,
    "contact_pitch": 0.48,
    # at most this gap between ring contacts, or the wider one where a single Metal1 wire crosses
    "contact_gap": 0.50,
    "crossing_gap": 0.75,
    # pSD.c1 and pSD.d1
    "psd_margin": 0.03,
    # least distance between the diffusions of two storage nodes of one cell
    "storage_spacing": 1.0,
}

# device band inside the rings: pSD.j and pSD.i keep the gates 0.30 from the ring implants, and the
# PMOS gates keep room below them for poly contacts
ring_band = {
    "nmos_bottom": 0.54,
    "pmos_top": 3.24,
    "nmos_max": 0.28,
    "pmos_max": 0.45,
    # Act.b from the ring's vertical segment
    "left": ring["nmos_side"] + ring["width"] + drc["Act.b"],
    # lower edges of the diffusion contacts: the NMOS ones sit low so that a Metal1 track runs above them,
    # the PMOS ones low so that a track runs above them below the rail
    "n_contact_y": 0.60,
    "p_contact_y": 2.86,
}

# levels inside the rings, in um: Metal1 tracks, via centres and the poly bridges that reach poly contacts
ring_levels = {
    "n_track": (0.94, 1.10),
    "channel_track": (1.67, 1.83),
    "p_low_track": (2.40, 2.56),
    "n_pad_via": 0.655,
    "p_pad_via": 2.935,
    "channel_via": 1.75,
    "p_low_via": 2.505,
    "n_bridge": 0.98,
    "p_bridge": 2.57,
    "n_contact": 0.55,
    "p_contact": 2.89,
}
