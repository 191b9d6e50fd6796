# Design rules and routing tracks

# li1, in nm and named as in the kit's DRC deck
LI_WIDTH = 170                 # li.1
LI_SPACE = 170                 # li.3
LI_LICON_END = 80              # li.5, on two facing edges
LI_AREA = 56100                # li.6, in nm2

# met1 and its contact to li1
MET1_WIDTH = 140               # m1.1
MET1_SPACE = 140               # m1.2
MCON = 170                     # ct.1
MCON_SPACE = 190               # ct.2
MET1_MCON_END = 60             # m1.5, on two facing edges
MET1_MCON_SIDE = 30            # m1.4

# poly, licon and diffusion
LENGTH = 150                   # poly.1a, and the only gate length of the library
POLY_SPACE = 210               # poly.2
POLY_DIFF = 75                 # poly.4, field poly to diffusion
POLY_ENDCAP = 130              # poly.8
LICON = 170                    # licon.1
LICON_SPACE = 170              # licon.2
POLY_LICON_SIDE = 50           # licon.8
POLY_LICON_END = 80            # licon.8a
DIFF_LICON = 60                # licon.5c, on every side, which keeps diffusion rectangles simple
LICON_GATE = 55                # licon.11
POLY_LICON_NDIFF = 190         # licon.14
POLY_LICON_PDIFF = 235         # licon.14 with the psdm enclosure of the p diffusion added

# shapes that the rules give
LI_HALF = LI_WIDTH // 2
GRID = 5                      # x.1b, the manufacturing grid
LI_LENGTH = -(-LI_AREA // LI_WIDTH // GRID) * GRID  # of a lone li1 bar, on the grid
CONTACT_PADS = ((MCON // 2 + MET1_MCON_END, MCON // 2 + MET1_MCON_SIDE),   # L1M1_PR
                (MCON // 2 + MET1_MCON_SIDE, MCON // 2 + MET1_MCON_END))   # L1M1_PR_R
VIA_PADS = ((160, 130), (130, 160))                                        # M1M2_PR, M1M2_PR_R
PAD_HALF_X = LICON // 2 + POLY_LICON_SIDE
PAD_HALF_Y = LICON // 2 + POLY_LICON_END
SPACING = {"li1": LI_SPACE, "met1": MET1_SPACE, "mcon": MCON_SPACE, "poly": POLY_SPACE, "licon1": LICON_SPACE}

# template
SLOT_PITCH = 480               # contact columns; a gate column lies halfway between two
RAIL_HALF = 240                # met1 rails of 0.48 um

# routing tracks: rows 0.34 um apart with the centre line on a row, and the device columns
ROW_PITCH = 340
COLUMN_PITCH = SLOT_PITCH // 2

# met2 tracks of sky130hd, where a block's router reaches a pin
TRACK_OFFSET = 230
TRACK_PITCH = 460
STEP_TO_TRACK = COLUMN_PITCH // 2


def needs():
    """What each pitch must be at least, from the rules, with the shapes that fix it. Shapes of two
    nets on neighbouring tracks may clash; the router treats such neighbours as a conflict."""
    via_half_x, via_half_y = CONTACT_PADS[0]
    return {
        "ROW_PITCH": {
            "li1 wires on neighbouring rows": LI_WIDTH + LI_SPACE,
            "met1 wires on neighbouring rows": MET1_WIDTH + MET1_SPACE,
            "a contact's met1 beside a met1 wire on the next row": via_half_y + MET1_SPACE + MET1_WIDTH // 2,
        },
        "COLUMN_PITCH": {
            "li1 wires two columns apart": (LI_WIDTH + LI_SPACE + 1) // 2,
            "contacts two columns apart": (2 * via_half_x + MET1_SPACE + 1) // 2,
            "mcon two columns apart": (MCON + MCON_SPACE + 1) // 2,
        },
        "SLOT_PITCH": {
            "gate contacts in neighbouring gate columns": 2 * PAD_HALF_X + POLY_SPACE,
            "a diffusion contact between two gates": LICON + 2 * LICON_GATE + LENGTH,
            "li1 strips in neighbouring contact columns": LI_WIDTH + LI_SPACE,
        },
        "TRACK_PITCH": {
            "a via's met1 on neighbouring met2 tracks": max(2 * half_x for half_x, _ in VIA_PADS) + MET1_SPACE,
        },
    }


def shortfalls(pitches=None):
    """(pitch, value, needed, reason) for every pitch below what a rule needs."""
    values = {"ROW_PITCH": ROW_PITCH, "COLUMN_PITCH": COLUMN_PITCH, "SLOT_PITCH": SLOT_PITCH,
              "TRACK_PITCH": TRACK_PITCH}
    values.update(pitches or {})
    found = []
    for name, reasons in needs().items():
        if name not in values:
            raise KeyError(f"no value for {name}")
        for reason, needed in reasons.items():
            if values[name] < needed:
                found.append((name, values[name], needed, reason))
    return found


def check():
    short = shortfalls()
    if short:
        raise ValueError("; ".join(f"{name} {value} nm is under the {needed} nm of {reason}"
                                   for name, value, needed, reason in short))
