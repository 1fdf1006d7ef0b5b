"""Facts of the sky130 kit that the record, the netlist, the layout and the layout check share."""

KIT = "sky130A"

# devices
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
XHIGH_PO = "sky130_fd_pr__res_xhigh_po"

# sizes that the record may take; every length is also a gm/ID table length
LENGTHS_UM = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
XHIGH_PO_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
GRID_UM = 0.005
# MiM units are drawn square; the kit's generator takes 2 um to 30 um on a side
MIM_SIDE_UM = (2.0, 30.0)

# source and drain diffusion of a one-finger 5 V unit, contact included
SD_LENGTH_UM = 0.5

# the rest in integer nanometres

# unit transistor as the kit's generator draws it (nf=1, no guard ring, no gate via)
DIFF_END = 290
SD_CENTRE = 145
POLY_CONTACT = {"pfet": 320, "nfet": 275}
# the generator's source and drain li ends this far past the diffusion edge
SD_LI_OVER_DIFF = 20

# least spacing of each wiring layer (li.3, m1.2, m2.2, m3.2, m4.2)
SPACING = {"li": 170, "m1": 140, "m2": 140, "m3": 300, "m4": 300}
# least cut sizes (ct.1, via.1a, via2.1a, via3.1) and the metal around a cut
CUT_LEAST = {"mcon": 170, "via1": 260, "via2": 280, "via3": 320}
ENCLOSE = 60

# res_xhigh_po as the kit's generator draws it
RES_END_DELTA = 80
# poly.1a: xhrpoly body between the contacts
RES_BODY_LEAST = 350
RES_TO_CONTACT = 2130
RES_MARK_END = 2360
RES_MARK_SIDE = 200

# cap_mim_m3_1 as the kit's generator draws it
MIM_SURROUND = 200
MIM_END = 1200
MIM_SPACE = 1200
MIM_CONTACT_END = 1660

# GDS layers as (layer, datatype), and the layer of the port labels
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20), "poly": (66, 20),
    "poly_res": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "capm": (89, 44), "met4": (71, 20),
}
LABELS = (70, 5)
