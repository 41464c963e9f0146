source [file join [file dirname [file normalize [info script]]] layout.tcl]

# Each garbled call must fail with a message naming the procedure and the
# parameter, and leave the cell empty; refusal reports it if not.

# MISSING, UNKNOWN AND REPEATED

test parameter-missing-nf {mos without -nf} -body {
    refusal shiprim::mos -type nmos -w 1.0 -l 0.13
} -result {shiprim::mos: missing parameter -nf}

test parameter-missing-to {via_stack without -to} -body {
    refusal shiprim::via_stack -width 1.0 -height 1.0 -from psd
} -result {shiprim::via_stack: missing parameter -to}

test parameter-missing-ring-x {ptap_ring without -x} -body {
    refusal shiprim::ptap_ring -y 0 -width 1.0 -height 1.0
} -match glob -result {shiprim::ptap_ring: missing parameter -x*}

test parameter-unknown {mos with -fingers} -body {
    refusal shiprim::mos -type nmos -w 1.0 -l 0.13 -nf 2 -fingers 2
} -match glob -result {shiprim::mos: unknown parameter -fingers *}

test parameter-unknown-ring {nwell_ring with -clearance} -body {
    refusal shiprim::nwell_ring -x 0 -y 0 -width 1.0 -height 1.0 -clearance 0.6
} -match glob -result {shiprim::nwell_ring: unknown parameter -clearance *}

test parameter-given-twice {mos with -w twice} -body {
    refusal shiprim::mos -type nmos -w 1.0 -l 0.13 -nf 2 -w 2.0
} -result {shiprim::mos: parameter -w is given twice}

test parameter-without-value {mos ending in -nf with no value} -body {
    refusal shiprim::mos -type nmos -w 1.0 -l 0.13 -nf
} -match glob -result {shiprim::mos: *-nf*}

# NUMBERS

test parameter-not-a-number {-w abc} -body {
    refusal shiprim::mos -type nmos -w abc -l 0.13 -nf 1
} -result {shiprim::mos: parameter -w 'abc' is not a number}

test parameter-position-not-a-number {-x with a decimal comma} -body {
    refusal shiprim::via_stack -x 1,5 -width 1.0 -height 1.0 -from psd -to metal1
} -result {shiprim::via_stack: parameter -x '1,5' is not a number}

test parameter-infinite {-w Inf} -body {
    refusal shiprim::mos -type nmos -w Inf -l 0.13 -nf 1
} -match glob -result {shiprim::mos: parameter -w *}

test parameter-not-a-real-number {-l NaN} -body {
    refusal shiprim::mos -type nmos -w 1.0 -l NaN -nf 1
} -match glob -result {shiprim::mos: parameter -l *}

test parameter-negative {-w -1} -body {
    refusal shiprim::mos -type nmos -w -1 -l 0.13 -nf 1
} -result {shiprim::mos: parameter -w must be positive, got -1}

test parameter-negative-ring {-ring -0.4} -body {
    refusal shiprim::ptap_ring -x 0 -y 0 -width 1.0 -height 1.0 -ring -0.4
} -result {shiprim::ptap_ring: parameter -ring must be positive, got -0.4}

test parameter-zero {-l 0} -body {
    refusal shiprim::mos -type nmos -w 1.0 -l 0 -nf 1
} -result {shiprim::mos: parameter -l must be positive, got 0}

test parameter-zero-height {via_stack -height 0} -body {
    refusal shiprim::via_stack -width 1.0 -height 0 -from metal1 -to metal2
} -result {shiprim::via_stack: parameter -height must be positive, got 0}

# COUNTS

test parameter-nf-zero {-nf 0} -body {
    refusal shiprim::mos -type nmos -w 1.0 -l 0.13 -nf 0
} -result {shiprim::mos: parameter -nf must be at least 1, got 0}

test parameter-nf-fraction {-nf 2.5} -body {
    refusal shiprim::cross_coupled_latch -type nmos -w 1.0 -l 0.13 -nf 2.5
} -result {shiprim::cross_coupled_latch: parameter -nf '2.5' is not a whole number}

test parameter-dummies-negative {-dummies -1} -body {
    refusal shiprim::mos -type nmos -w 1.0 -l 0.13 -nf 1 -dummies -1
} -result {shiprim::mos: parameter -dummies must be at least 0, got -1}

test parameter-units-odd {-units 3} -body {
    refusal shiprim::common_centroid_pair -type nmos -w 1.0 -l 0.13 -units 3
} -result {shiprim::common_centroid_pair: parameter -units must be even, got 3}

test parameter-units-one {-units 1} -body {
    refusal shiprim::common_centroid_pair -type nmos -w 1.0 -l 0.13 -units 1
} -result {shiprim::common_centroid_pair: parameter -units must be at least 2, got 1}

# CHOICES

test parameter-bad-type {-type cmos} -body {
    refusal shiprim::mos -type cmos -w 1.0 -l 0.13 -nf 1
} -result {shiprim::mos: parameter -type 'cmos' is not one of nmos, pmos}

test parameter-bad-sense {-sense backward} -body {
    refusal shiprim::common_centroid_pair -type nmos -w 1.0 -l 0.13 -units 2 -sense backward
} -result {shiprim::common_centroid_pair: parameter -sense 'backward' is not one of forward, mirrored}

test parameter-bad-from {-from metal5} -body {
    refusal shiprim::via_stack -width 1.0 -height 1.0 -from metal5 -to metal5
} -match glob -result {shiprim::via_stack: parameter -from 'metal5' is not one of *}

test parameter-stack-upside-down {-from metal3 -to metal2} -body {
    refusal shiprim::via_stack -width 1.0 -height 1.0 -from metal3 -to metal2
} -result {shiprim::via_stack: parameter -to metal2 must lie above -from metal3}

# NET NAMES

test parameter-bad-net {-gate 2G} -body {
    refusal shiprim::mos -type nmos -w 1.0 -l 0.13 -nf 1 -gate 2G
} -result {shiprim::mos: parameter -gate '2G' is not a net name}

test parameter-net-with-space {via_stack -net {V SS}} -body {
    refusal shiprim::via_stack -width 1.0 -height 1.0 -from psd -to metal1 -net {V SS}
} -result {shiprim::via_stack: parameter -net 'V SS' is not a net name}

test parameter-ring-net-punctuation {ptap_ring -net VSS!} -body {
    refusal shiprim::ptap_ring -x 0 -y 0 -width 1.0 -height 1.0 -net VSS!
} -result {shiprim::ptap_ring: parameter -net 'VSS!' is not a net name}

test parameter-nets-repeated {mos with one net on gate and source} -body {
    refusal shiprim::mos -type nmos -w 1.0 -l 0.13 -nf 1 -gate A -source A -drain D
} -match glob -result {shiprim::mos: parameters -gate, -source and -drain *}

test parameter-pair-nets-repeated {common_centroid_pair with one net on both gates} -body {
    refusal shiprim::common_centroid_pair -type nmos -w 1.0 -l 0.13 -units 2 -gate_a X -gate_b X
} -match glob -result {shiprim::common_centroid_pair: *-gate_a*}

test parameter-latch-outputs-repeated {latch with one net on both outputs} -body {
    refusal shiprim::cross_coupled_latch -type nmos -w 1.0 -l 0.13 -nf 2 -out_p X -out_n X
} -match glob -result {shiprim::cross_coupled_latch: parameters -out_p, -out_n and -common *}

cleanupTests
