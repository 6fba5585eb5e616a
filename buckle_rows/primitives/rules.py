# SG13G2 LOGIC RULES USED BY THE DRAWING CODE (um)
# Values from the kit's DRC deck defaults; no SRAM relaxation is used.

GRID = 0.005

ACTIV_WIDTH = 0.15          # Act.a
ACTIV_SPACE = 0.21          # Act.b
ACTIV_EXTENSION = 0.23      # Act.c, beyond a gate towards a narrower neighbour
ACTIV_AREA = 0.122          # Act.d

GATE_LENGTH = 0.13          # Gat.a
GATE_SPACE = 0.18           # Gat.b
GATE_TO_ACTIV = 0.07        # Gat.d
GATE_ENDCAP = 0.18          # Gat.c

CONT = 0.16                 # Cnt.a
CONT_SPACE = 0.18           # Cnt.b
CONT_IN_ACTIV = 0.07        # Cnt.c
CONT_IN_POLY = 0.07         # Cnt.d
POLY_CONT_TO_ACTIV = 0.14   # Cnt.e
CONT_TO_GATE = 0.11         # Cnt.f

METAL1_WIDTH = 0.16         # M1.a
METAL1_SPACE = 0.18         # M1.b
METAL1_WIDE_SPACE = 0.22    # M1.e, beside a line over 0.30 um wide
METAL1_ENDCAP = 0.05        # M1.c1, V1.c1
METAL1_AREA = 0.09          # M1.d

METAL2_WIDTH = 0.20         # M2.a
METAL2_SPACE = 0.21         # M2.b
METAL2_ENDCAP = 0.05        # M2.c1
METAL2_AREA = 0.144         # M2.d

METAL3_WIDTH = 0.20         # M3.a
METAL3_SPACE = 0.21         # M3.b
METALN_WIDTH = 0.20         # Mn.a, Metal2 to Metal5
METALN_SPACE = 0.21         # Mn.b

VIA1 = 0.19                 # V1.a
VIA2 = 0.19                 # V2.a, and Vn.a for Via3 and Via4
VIA1_SPACE = 0.22           # V1.b
VIA_ENDCAP = 0.05           # M1.c1 to M3.c1, V1.c1, V2.c1
METAL_AREA = 0.144          # Mn.d, Metal2 to Metal5
VIA1_IN_METAL = 0.01        # V1.c, M2.c rounded up

PSD_OVER_PACTIV_NWELL = 0.18   # pSD.c
PSD_OVER_PACTIV_PWELL = 0.03   # pSD.c1
PSD_TO_NACTIV = 0.18           # pSD.d
PSD_OVER_PGATE = 0.30          # pSD.i
PSD_TO_NGATE = 0.30            # pSD.j
PSD_AREA = 0.25                # pSD.k
PSD_WIDTH = 0.31               # pSD.a

NWELL_OVER_PACTIV = 0.31    # NW.c
NWELL_TO_NACTIV = 0.31      # NW.d
NWELL_OVER_NTIE = 0.24      # NW.e
NWELL_TO_PTIE = 0.24        # NW.f
NWELL_WIDTH = 0.62          # NW.a

TIE_TO_DEVICE_MAX = 20.0    # LU.a, LU.b
