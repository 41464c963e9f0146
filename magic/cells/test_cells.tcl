set test_cells {
    test_via_stack {
        primitive mos
        args {-type nmos -w 1.0 -l 0.13 -nf 2 -dummies 1 -gate G -source S -drain D}
        body VSS
        tap {psd metal3}
        lift metal3
        ports {D G S VSS}
    }
    test_mos {
        primitive mos
        args {-type nmos -w 1.0 -l 0.13 -nf 4 -dummies 1 -gate G -source S -drain D}
        body VSS
        tap {psd metal1}
        ports {D G S VSS}
    }
    test_common_centroid_pair {
        primitive common_centroid_pair
        args {-type nmos -w 2.0 -l 0.26 -units 2 -dummies 1 -gate_a INP -gate_b INN
              -drain_a OUTN -drain_b OUTP -source TAIL}
        body VSS
        tap {psd metal1}
        ports {INP INN OUTP OUTN TAIL VSS}
    }
    test_common_centroid_pair_large {
        primitive common_centroid_pair
        args {-type pmos -w 1.0 -l 0.13 -units 4 -dummies 1 -sense mirrored -gate_a INP -gate_b INN
              -drain_a OUTN -drain_b OUTP -source TAIL}
        body VIN
        tap {nsd metal1}
        ports {INP INN OUTP OUTN TAIL VIN}
    }
    test_cross_coupled_latch {
        primitive cross_coupled_latch
        args {-type pmos -w 1.0 -l 0.13 -nf 2 -dummies 1 -out_p OUTP -out_n OUTN -common COMMON}
        body VIN
        tap {nsd metal1}
        ports {OUTP OUTN COMMON VIN}
    }
    test_cross_coupled_latch_large {
        primitive cross_coupled_latch
        args {-type nmos -w 2.0 -l 0.13 -nf 4 -dummies 1 -out_p OUTP -out_n OUTN -common COMMON}
        body VSS
        tap {psd metal1}
        ports {OUTP OUTN COMMON VSS}
    }
    test_ptap_ring {
        primitive mos
        args {-type nmos -w 1.0 -l 0.13 -nf 2 -dummies 1 -gate G -source S -drain D}
        body VSS
        ring {ptap_ring -ring 0.4}
        ports {D G S VSS}
    }
    test_nwell_ring {
        primitive mos
        args {-type pmos -w 1.0 -l 0.13 -nf 2 -dummies 1 -gate G -source S -drain D}
        body VIN
        ring {nwell_ring -ring 0.4}
        ports {D G S VIN}
    }
}
