# ==============================================================================
# rules.tcl   kit rule values used by the blotile procedures
# ==============================================================================
#
# Names are those of the SG13G2 layout rules document. Values are in um, or
# um2 where the rule is an area.

namespace eval blotile {
    variable rules [dict create]

    # ------------------------------------------------------------------------
    # Grid
    # ------------------------------------------------------------------------
    dict set rules grid        0.005

    # ------------------------------------------------------------------------
    # NWell and Activ
    # ------------------------------------------------------------------------
    dict set rules NW.a        0.62
    dict set rules NW.b        0.62
    dict set rules NW.c        0.31
    dict set rules NW.d        0.31
    dict set rules NW.e        0.24
    dict set rules NW.f        0.24
    dict set rules nmosi.b     1.24
    dict set rules nmosi.c     0.39
    dict set rules Act.a       0.15
    dict set rules Act.b       0.21

    # ------------------------------------------------------------------------
    # GatPoly and pSD
    # ------------------------------------------------------------------------
    dict set rules Gat.a       0.13
    dict set rules Gat.b       0.18
    dict set rules Gat.c       0.18
    dict set rules Gat.d       0.07
    dict set rules pSD.c1      0.03
    dict set rules pSD.i       0.30
    dict set rules pSD.j       0.30

    # ------------------------------------------------------------------------
    # Cont
    # ------------------------------------------------------------------------
    dict set rules Cnt.a       0.16
    dict set rules Cnt.b       0.18
    dict set rules Cnt.c       0.07
    dict set rules Cnt.d       0.07
    dict set rules Cnt.e       0.14
    dict set rules Cnt.f       0.11

    # ------------------------------------------------------------------------
    # Metals and vias
    # ------------------------------------------------------------------------
    dict set rules M1.b        0.18
    dict set rules M1.c1       0.05
    dict set rules M1.d        0.09
    dict set rules M1.e        0.22
    dict set rules M2.b        0.21
    dict set rules M2.e        0.24
    dict set rules V1.a        0.19
    dict set rules V1.b        0.22
    dict set rules V1.c        0.01
    dict set rules V1.c1       0.05
    dict set rules M2.c        0.005
    dict set rules M2.c1       0.05
    dict set rules Mn.a        0.20
    dict set rules Mn.b        0.21
    dict set rules Mn.d        0.144
    dict set rules Mn.f        0.60
    dict set rules Vn.a        0.19
    dict set rules Vn.b        0.22
    dict set rules Vn.c        0.005
    dict set rules Vn.c1       0.05
    dict set rules TV1.a       0.42
    dict set rules TV1.b       0.42
    dict set rules TV1.c       0.10
    dict set rules TV1.d       0.42
    dict set rules TM1.a       1.64
    dict set rules TM1.b       1.64

    # ------------------------------------------------------------------------
    # MIM capacitor
    # ------------------------------------------------------------------------
    dict set rules MIM.a       1.14
    dict set rules MIM.b       0.60
    dict set rules MIM.c       0.60
    dict set rules MIM.d       0.36
    dict set rules MIM.e       0.60
    dict set rules MIM.f       1.3
    dict set rules MIM.g       5625

    # ------------------------------------------------------------------------
    # Rppd resistor and EXTBlock
    # ------------------------------------------------------------------------
    dict set rules Rppd.a      0.50
    dict set rules Rppd.b      0.18
    dict set rules Rppd.c      0.20
    dict set rules Rppd.e      0.50
    dict set rules EXTB.c      0.31
}
