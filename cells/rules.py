"""SG13G2 rules for the generators."""

# Values in nm from the SG13G2 Open Source Layout Rules, section 5. The kit's
# DRC deck judges the drawn cells; these values only place shapes.

ACTIV_SPACE = 210            # Act.b
ACTIV_AREA = 122000          # Act.d, in nm2
GATPOLY_WIDTH = 130          # Gat.a
GATPOLY_SPACE = 180          # Gat.b
GATPOLY_ENDCAP = 180         # Gat.c
GATPOLY_SPACE_ACTIV = 70     # Gat.d
CONT_SIZE = 160              # Cnt.a
CONT_SPACE = 180             # Cnt.b
CONT_ACTIV_ENCLOSURE = 70    # Cnt.c
CONT_POLY_ENCLOSURE = 70     # Cnt.d
POLY_CONT_SPACE_ACTIV = 140  # Cnt.e
METAL1_WIDTH = 160           # M1.a
METAL1_SPACE = 180           # M1.b
METAL1_ENDCAP = 50           # M1.c1
METAL1_AREA = 90000          # M1.d, in nm2
METAL1_SPACE_WIDE = 220      # M1.e, beside a line over 0.3 um wide for over 1 um
NWELL_ENCLOSURE_PACTIV = 310  # NW.c
NWELL_SPACE_NACTIV = 310     # NW.d
NWELL_ENCLOSURE_TIE = 240    # NW.e
NWELL_SPACE_SUBSTRATE_TIE = 240  # NW.f
PSD_WIDTH = 310              # pSD.a
PSD_SPACE = 310              # pSD.b
PSD_ENCLOSURE_PWELL = 30     # pSD.c1
PSD_SPACE_NACTIV = 180       # pSD.d
PSD_SPACE_NWELL_TIE = 30     # pSD.d1
PSD_GATE = 300               # pSD.i and pSD.j

# Via1 landing on Metal1
VIA1_SIZE = 190              # V1.a
VIA1_ENCLOSURE = 10          # V1.c
VIA1_ENDCAP = 50             # V1.c1
