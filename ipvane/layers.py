"""SG13G2 layer numbers."""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
PR_BOUNDARY = (189, 4)

# Contact and its Activ enclosure (Cnt.a, Cnt.c)
CONT_SIZE_UM = 0.16
CONT_ACTIV_ENCLOSURE_UM = 0.07
