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
    "V1.c1": 0.05,   # min Metal1 end enclosure of Via1
    "M2.a": 0.20,    # min Metal2 width
    "M2.b": 0.21,    # min Metal2 space
    "M2.c1": 0.05,   # min Metal2 end enclosure of Via1
    "NW.c": 0.31,    # min NWell enclosure of P+ Activ
    "NW.d": 0.31,    # min NWell space to N+ Activ
}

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
