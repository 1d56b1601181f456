# SG13G2 layout rules used by the generator, in um, each with the rule it comes from.
# The values are those of the kit's KLayout DRC deck. A value may be larger than
# the kit's with a comment saying why, never smaller.

RULES = {
    # NWELL
    "nwell_width": (0.62, "NW.a"),
    "nwell_space": (0.62, "NW.b"),
    "nwell_enclose_pactive": (0.31, "NW.c"),
    "nwell_space_nactive": (0.31, "NW.d"),
    "nwell_enclose_ntie": (0.24, "NW.e"),
    "nwell_space_ptie": (0.24, "NW.f"),

    # ACTIV
    "active_width": (0.15, "Act.a"),
    "active_space": (0.21, "Act.b"),
    "active_extension": (0.23, "Act.c"),
    "active_area": (0.122, "Act.d"),

    # GATPOLY
    "poly_width": (0.13, "Gat.a"),
    "poly_space": (0.18, "Gat.b"),
    "poly_endcap": (0.18, "Gat.c"),
    "poly_space_active": (0.07, "Gat.d"),
    "poly_area": (0.09, "Gat.e"),

    # PSD
    "psd_width": (0.31, "pSD.a"),
    "psd_space": (0.31, "pSD.b"),
    "psd_enclose_pactive_nwell": (0.18, "pSD.c"),
    "psd_enclose_pactive_pwell": (0.03, "pSD.c1"),
    "psd_space_nactive_pwell": (0.18, "pSD.d"),
    "psd_space_nactive_nwell": (0.03, "pSD.d1"),
    "psd_enclose_pgate": (0.30, "pSD.i"),
    "psd_space_ngate": (0.30, "pSD.j"),
    "psd_area": (0.25, "pSD.k"),

    # CONT
    "contact_size": (0.16, "Cnt.a"),
    "contact_space": (0.18, "Cnt.b"),
    "active_enclose_contact": (0.07, "Cnt.c"),
    "poly_enclose_contact": (0.07, "Cnt.d"),
    "poly_contact_space_active": (0.14, "Cnt.e"),
    "active_contact_space_poly": (0.11, "Cnt.f"),
    "psd_space_ncontact": (0.09, "Cnt.g1"),
    "psd_overlap_pcontact": (0.09, "Cnt.g2"),

    # METAL1
    "metal1_width": (0.16, "M1.a"),
    "metal1_space": (0.18, "M1.b"),
    "metal1_endcap_contact": (0.05, "M1.c1"),
    "metal1_area": (0.09, "M1.d"),
    "metal1_wide_space": (0.22, "M1.e"),

    # VIA1
    "via1_size": (0.19, "V1.a"),
    "via1_space": (0.22, "V1.b"),
    "metal1_enclose_via1": (0.01, "V1.c"),
    "metal1_enclose_via1_end": (0.05, "V1.c1"),

    # METAL2
    "metal2_width": (0.20, "Mn.a"),
    "metal2_space": (0.21, "Mn.b"),
    "metal2_enclose_via1": (0.005, "Mn.c"),
    "metal2_enclose_via1_end": (0.05, "V1.c1"),  # the deck table has no Metal2 endcap of Via1, so Metal2 ends take the Metal1 one
}

# Bounds that a drawn value must stay at or under.
CEILINGS = {
    "metal1_wide_width": (0.30, "M1.e_w"),  # M1.e spacing applies to lines wider than this
    "latchup_distance": (20.0, "LU.a"),
    "latchup_distance_nactive": (20.0, "LU.b"),
}


def rule(name):
    if name in RULES:
        return RULES[name][0]
    return CEILINGS[name][0]
