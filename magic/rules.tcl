# Values from the SG13G2 Layout Rules, named after the rules they come from.
# Lengths in micrometres, areas in square micrometres.

namespace eval shiprim {
    variable rule
    array set rule {
        grid    0.005

        Act_a   0.15
        Act_b   0.21
        Act_c   0.23

        Gat_a   0.13
        Gat_b   0.18
        Gat_c   0.18
        Gat_d   0.07

        Cnt_a   0.16
        Cnt_b   0.18
        Cnt_c   0.07
        Cnt_d   0.07
        Cnt_e   0.14
        Cnt_f   0.11

        M1_a    0.16
        M1_b    0.18
        M1_c    0.0
        M1_c1   0.05
        M1_d    0.09

        V1_a    0.19
        V1_b    0.22
        V1_c    0.01
        V1_c1   0.05

        Mn_a    0.20
        Mn_b    0.21
        Mn_d    0.144

        Vn_a    0.19
        Vn_b    0.22
        Vn_c    0.005
        Vn_c1   0.05

        NW_c    0.31
        NW_d    0.31
        NW_e    0.24
        NW_f    0.24

        pSD_j   0.30
        LU_a    20.0
        LU_b    20.0
    }

    # Magic grows a via region into cuts with this border on every side.
    variable via_border 0.005
}
