# ------------------------------------------------------------------------------
# tech.py    Layers, grid and rule values of IHP SG13G2
# ------------------------------------------------------------------------------
# ------------------------------------------------------------------------------
# Grid and units
# ------------------------------------------------------------------------------

UNIT      = 1e-6          # GDS user unit, 1 um
PRECISION = 1e-9          # GDS database unit, 1 nm
GRID      = 0.005         # manufacturing grid, um


def snap(value):
    """A length in um, rounded to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

ACTIV      = (1, 0)
GATPOLY    = (5, 0)
CONT       = (6, 0)
NSD_BLOCK  = (7, 21)
METAL1     = (8, 0)
PSD        = (14, 0)
VIA1       = (19, 0)
METAL2     = (10, 0)
SALBLOCK   = (28, 0)
VIA2       = (29, 0)
METAL3     = (30, 0)
EMWIND     = (33, 0)
VIA3       = (49, 0)
METAL4     = (50, 0)
TEXT       = (63, 0)
VIA4       = (66, 0)
METAL5     = (67, 0)
EXTBLOCK   = (111, 0)
TOPVIA1    = (125, 0)
TOPMETAL1  = (126, 0)
POLYRES    = (128, 0)
TOPVIA2    = (133, 0)
TOPMETAL2  = (134, 0)

# port shapes and labels: the kit's LVS reads text on datatype 25,
# Magic reads datatype 2 as a port and 25 as a net name
PIN_DATATYPE  = 2
TEXT_DATATYPE = 25

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS   = [VIA1, VIA2, VIA3, VIA4]        # VIAS[i] joins METALS[i] and METALS[i + 1]

# ------------------------------------------------------------------------------
# Rule values of the kit's DRC rule table (um)
# ------------------------------------------------------------------------------

ACT_SPACE       = 0.21    # Act.b
CONT_SIZE       = 0.16    # Cnt.a
CONT_SPACE      = 0.18    # Cnt.b
CONT_ACT_ENC    = 0.07    # Cnt.c
M1_WIDE_SPACE   = 0.22    # M1.e, for lines wider than 0.3
VIA_SIZE        = 0.19    # V1.a, Vn.a
VIA_ENDCAP      = 0.05    # V1.c1, Vn.c1, and the metal endcaps over a via
MN_WIDE_SPACE   = 0.24    # Mn.e, for lines wider than 0.39
MN_AREA         = 0.144   # Mn.d
PSD_SPACE       = 0.31    # pSD.b
SAL_SPACE       = 0.42    # Sal.b
EXTB_SPACE      = 0.31    # EXTB.b
RHI_IMPLANT_ENC = 0.18    # Rhi.c, pSD and nSD beyond the rhigh body
RHI_BLOCK_ENC   = 0.20    # SalBlock and EXTBlock beyond the body, as the PCell draws them
LU_TIE_DISTANCE = 20.0    # LU.b, N+ Activ in PWell to the nearest substrate tie

# ------------------------------------------------------------------------------
# Kit devices as their PCells draw them
# ------------------------------------------------------------------------------

PCELL_LIBRARY = "SG13_dev"
NPN_PCELL     = "npn13G2"
NPN_OUTLINE   = (6.7, 7.11)                 # abutment outline of an Nx = 1 unit
NPN_FINGER    = 1.85                        # emitter pitch, and the outline's growth per finger
NPN_EMITTER   = (3.35, 3.33)                # first emitter centre from the outline's corner
RES_PCELL     = "rhigh"

# ------------------------------------------------------------------------------
# Own drawing values (um)
# ------------------------------------------------------------------------------

# wires: every M2 to M5 line is wider than 0.39 um, so spaced for wide metal
WIRE               = 0.40      # M2 to M5 track
WIRE_M1            = 0.30      # M1 stub, holds one via with its endcaps
PAD                = 0.40      # metal pad under and over a via
PIN                = 0.40      # port shape under a label
SPINE              = 0.60      # vertical trunk beside the array
SPINE_PITCH        = 1.40
TRACK_GAP          = 0.30      # between parallel tracks, above MN_WIDE_SPACE
TERMINAL_CLEARANCE = 0.25      # device terminal to the edge of its first track
OVERLAP            = 0.01      # so that touching shapes merge

# substrate ties: an Activ ring with one row of contacts
TIE_WIDTH          = 0.80      # Activ width of a tie ring
TIE_PSD_ENC        = 0.20      # pSD beyond the tie Activ
TIE_CONT_PITCH     = 0.50
GUARD_GAP          = 0.50      # array outline to guard-ring Activ

# channel under the guard ring and the spines beside it
CHANNEL_MARGIN     = 1.00      # tie ring pSD to the nearest bus or spine
BUS_PITCH          = 1.00

# resistor strings: a body gap of 1.0 um leaves the SalBlock and EXTBlock of
# neighbouring units 0.6 um apart (Sal.b 0.42, EXTB.b 0.31)
RES_GAP            = 1.00      # body to body
RES_TRACK_1        = 1.20      # end of the body to the first track
RES_TRACK_2        = 1.90      # and to the second
RES_ROW_GAP        = 0.50      # between the channels of two rows
RES_SIDE           = 1.00      # dummy body to the first side column
RES_COLUMN_PITCH   = 1.00
RES_RING_GAP       = 1.20      # outermost track or column to the tie ring
