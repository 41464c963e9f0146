namespace eval shiprim {
    # Values from the SG13G2 Layout Rules, named after their rules, in
    # micrometres and square micrometres.
    variable rule
    array set rule {
        grid    0.005

        Act_a   0.15
        Act_b   0.21

        Gat_a   0.13
        Gat_c   0.18

        Cnt_a   0.16
        Cnt_b   0.18
        Cnt_c   0.07
        Cnt_d   0.07
        Cnt_f   0.11

        M1_a    0.16
        M1_b    0.18
        M1_c1   0.05
        M1_d    0.09

        V1_a    0.19
        V1_c    0.01
        V1_c1   0.05

        Mn_a    0.20
        M3_b    0.21
        Mn_d    0.144

        Vn_a    0.19
        Vn_c1   0.05

        NW_c    0.31
        NW_e    0.24

        pSD_j   0.30
    }

    # Magic cuts a via region into squares that keep this border to its edge.
    variable via_border 0.005
}
