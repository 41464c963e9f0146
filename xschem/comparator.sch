v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=clock sim_pinnumber=1}
C {ipin.sym} -300 -560 0 0 {name=p2 lab=vref sim_pinnumber=2}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=sense sim_pinnumber=3}
C {opin.sym} -300 -480 0 0 {name=p4 lab=decision sim_pinnumber=4}
C {ipin.sym} -300 -440 0 0 {name=p5 lab=trim0 sim_pinnumber=5}
C {ipin.sym} -300 -400 0 0 {name=p6 lab=trim1 sim_pinnumber=6}
C {ipin.sym} -300 -360 0 0 {name=p7 lab=trim2 sim_pinnumber=7}
C {ipin.sym} -300 -320 0 0 {name=p8 lab=trim3 sim_pinnumber=8}
C {ipin.sym} -300 -280 0 0 {name=p9 lab=trim4 sim_pinnumber=9}
C {ipin.sym} -300 -240 0 0 {name=p10 lab=trim5 sim_pinnumber=10}
C {ipin.sym} -300 -200 0 0 {name=p11 lab=calibrate sim_pinnumber=11}
C {iopin.sym} -300 -160 0 0 {name=p12 lab=VIN sim_pinnumber=12}
C {iopin.sym} -300 -120 0 0 {name=p13 lab=VSS sim_pinnumber=13}
T {PORTS} -320 -660 0 0 0.5 0.5 {}
T {STRONGARM CORE} -60 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mtail
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=tail}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=tail}
N 20 30 20 50 {lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -20 0 -40 0 {lab=clock}
C {lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=clock}
N 20 0 120 0 {lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mreference
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 -30 420 -50 {lab=dp}
C {lab_pin.sym} 420 -50 0 1 {name=l5 sig_type=std_logic lab=dp}
N 420 30 420 50 {lab=tail}
C {lab_pin.sym} 420 50 0 1 {name=l6 sig_type=std_logic lab=tail}
N 380 0 360 0 {lab=gate_reference}
C {lab_pin.sym} 360 0 0 0 {name=l7 sig_type=std_logic lab=gate_reference}
N 420 0 520 0 {lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Msense
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 -30 820 -50 {lab=dn}
C {lab_pin.sym} 820 -50 0 1 {name=l9 sig_type=std_logic lab=dn}
N 820 30 820 50 {lab=tail}
C {lab_pin.sym} 820 50 0 1 {name=l10 sig_type=std_logic lab=tail}
N 780 0 760 0 {lab=gate_sense}
C {lab_pin.sym} 760 0 0 0 {name=l11 sig_type=std_logic lab=gate_sense}
N 820 0 920 0 {lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mlatchn1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 -30 1220 -50 {lab=o1}
C {lab_pin.sym} 1220 -50 0 1 {name=l13 sig_type=std_logic lab=o1}
N 1220 30 1220 50 {lab=dp}
C {lab_pin.sym} 1220 50 0 1 {name=l14 sig_type=std_logic lab=dp}
N 1180 0 1160 0 {lab=o2}
C {lab_pin.sym} 1160 0 0 0 {name=l15 sig_type=std_logic lab=o2}
N 1220 0 1320 0 {lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mlatchn2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 -30 1620 -50 {lab=o2}
C {lab_pin.sym} 1620 -50 0 1 {name=l17 sig_type=std_logic lab=o2}
N 1620 30 1620 50 {lab=dn}
C {lab_pin.sym} 1620 50 0 1 {name=l18 sig_type=std_logic lab=dn}
N 1580 0 1560 0 {lab=o1}
C {lab_pin.sym} 1560 0 0 0 {name=l19 sig_type=std_logic lab=o1}
N 1620 0 1720 0 {lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Mlatchp1
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2020 -30 2020 -50 {lab=VIN}
C {lab_pin.sym} 2020 -50 0 1 {name=l21 sig_type=std_logic lab=VIN}
N 2020 30 2020 50 {lab=o1}
C {lab_pin.sym} 2020 50 0 1 {name=l22 sig_type=std_logic lab=o1}
N 1980 0 1960 0 {lab=o2}
C {lab_pin.sym} 1960 0 0 0 {name=l23 sig_type=std_logic lab=o2}
N 2020 0 2120 0 {lab=VIN}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=Mlatchp2
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2420 -30 2420 -50 {lab=VIN}
C {lab_pin.sym} 2420 -50 0 1 {name=l25 sig_type=std_logic lab=VIN}
N 2420 30 2420 50 {lab=o2}
C {lab_pin.sym} 2420 50 0 1 {name=l26 sig_type=std_logic lab=o2}
N 2380 0 2360 0 {lab=o1}
C {lab_pin.sym} 2360 0 0 0 {name=l27 sig_type=std_logic lab=o1}
N 2420 0 2520 0 {lab=VIN}
C {lab_pin.sym} 2520 0 0 1 {name=l28 sig_type=std_logic lab=VIN}
T {RESETS} -60 540 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=Mreseto1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 670 20 650 {lab=VIN}
C {lab_pin.sym} 20 650 0 1 {name=l29 sig_type=std_logic lab=VIN}
N 20 730 20 750 {lab=o1}
C {lab_pin.sym} 20 750 0 1 {name=l30 sig_type=std_logic lab=o1}
N -20 700 -40 700 {lab=clock}
C {lab_pin.sym} -40 700 0 0 {name=l31 sig_type=std_logic lab=clock}
N 20 700 120 700 {lab=VIN}
C {lab_pin.sym} 120 700 0 1 {name=l32 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=Mreseto2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 670 420 650 {lab=VIN}
C {lab_pin.sym} 420 650 0 1 {name=l33 sig_type=std_logic lab=VIN}
N 420 730 420 750 {lab=o2}
C {lab_pin.sym} 420 750 0 1 {name=l34 sig_type=std_logic lab=o2}
N 380 700 360 700 {lab=clock}
C {lab_pin.sym} 360 700 0 0 {name=l35 sig_type=std_logic lab=clock}
N 420 700 520 700 {lab=VIN}
C {lab_pin.sym} 520 700 0 1 {name=l36 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=Mresetdp
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 670 820 650 {lab=VIN}
C {lab_pin.sym} 820 650 0 1 {name=l37 sig_type=std_logic lab=VIN}
N 820 730 820 750 {lab=dp}
C {lab_pin.sym} 820 750 0 1 {name=l38 sig_type=std_logic lab=dp}
N 780 700 760 700 {lab=clock}
C {lab_pin.sym} 760 700 0 0 {name=l39 sig_type=std_logic lab=clock}
N 820 700 920 700 {lab=VIN}
C {lab_pin.sym} 920 700 0 1 {name=l40 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=Mresetdn
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 670 1220 650 {lab=VIN}
C {lab_pin.sym} 1220 650 0 1 {name=l41 sig_type=std_logic lab=VIN}
N 1220 730 1220 750 {lab=dn}
C {lab_pin.sym} 1220 750 0 1 {name=l42 sig_type=std_logic lab=dn}
N 1180 700 1160 700 {lab=clock}
C {lab_pin.sym} 1160 700 0 0 {name=l43 sig_type=std_logic lab=clock}
N 1220 700 1320 700 {lab=VIN}
C {lab_pin.sym} 1320 700 0 1 {name=l44 sig_type=std_logic lab=VIN}
T {BUFFERS} -60 1240 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=Mbuffer1n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1370 20 1350 {lab=ob1}
C {lab_pin.sym} 20 1350 0 1 {name=l45 sig_type=std_logic lab=ob1}
N 20 1430 20 1450 {lab=VSS}
C {lab_pin.sym} 20 1450 0 1 {name=l46 sig_type=std_logic lab=VSS}
N -20 1400 -40 1400 {lab=o1}
C {lab_pin.sym} -40 1400 0 0 {name=l47 sig_type=std_logic lab=o1}
N 20 1400 120 1400 {lab=VSS}
C {lab_pin.sym} 120 1400 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=Mbuffer1p
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 1370 420 1350 {lab=VIN}
C {lab_pin.sym} 420 1350 0 1 {name=l49 sig_type=std_logic lab=VIN}
N 420 1430 420 1450 {lab=ob1}
C {lab_pin.sym} 420 1450 0 1 {name=l50 sig_type=std_logic lab=ob1}
N 380 1400 360 1400 {lab=o1}
C {lab_pin.sym} 360 1400 0 0 {name=l51 sig_type=std_logic lab=o1}
N 420 1400 520 1400 {lab=VIN}
C {lab_pin.sym} 520 1400 0 1 {name=l52 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=Mbuffer2n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 1370 820 1350 {lab=ob2}
C {lab_pin.sym} 820 1350 0 1 {name=l53 sig_type=std_logic lab=ob2}
N 820 1430 820 1450 {lab=VSS}
C {lab_pin.sym} 820 1450 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 780 1400 760 1400 {lab=o2}
C {lab_pin.sym} 760 1400 0 0 {name=l55 sig_type=std_logic lab=o2}
N 820 1400 920 1400 {lab=VSS}
C {lab_pin.sym} 920 1400 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=Mbuffer2p
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 1370 1220 1350 {lab=VIN}
C {lab_pin.sym} 1220 1350 0 1 {name=l57 sig_type=std_logic lab=VIN}
N 1220 1430 1220 1450 {lab=ob2}
C {lab_pin.sym} 1220 1450 0 1 {name=l58 sig_type=std_logic lab=ob2}
N 1180 1400 1160 1400 {lab=o2}
C {lab_pin.sym} 1160 1400 0 0 {name=l59 sig_type=std_logic lab=o2}
N 1220 1400 1320 1400 {lab=VIN}
C {lab_pin.sym} 1320 1400 0 1 {name=l60 sig_type=std_logic lab=VIN}
T {HELD DECISION} -60 1940 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=Mset
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 2070 20 2050 {lab=decisionb}
C {lab_pin.sym} 20 2050 0 1 {name=l61 sig_type=std_logic lab=decisionb}
N 20 2130 20 2150 {lab=VSS}
C {lab_pin.sym} 20 2150 0 1 {name=l62 sig_type=std_logic lab=VSS}
N -20 2100 -40 2100 {lab=ob1}
C {lab_pin.sym} -40 2100 0 0 {name=l63 sig_type=std_logic lab=ob1}
N 20 2100 120 2100 {lab=VSS}
C {lab_pin.sym} 120 2100 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=Mclear
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 2070 420 2050 {lab=decision}
C {lab_pin.sym} 420 2050 0 1 {name=l65 sig_type=std_logic lab=decision}
N 420 2130 420 2150 {lab=VSS}
C {lab_pin.sym} 420 2150 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 380 2100 360 2100 {lab=ob2}
C {lab_pin.sym} 360 2100 0 0 {name=l67 sig_type=std_logic lab=ob2}
N 420 2100 520 2100 {lab=VSS}
C {lab_pin.sym} 520 2100 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=Mholdp1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 2070 820 2050 {lab=VIN}
C {lab_pin.sym} 820 2050 0 1 {name=l69 sig_type=std_logic lab=VIN}
N 820 2130 820 2150 {lab=decision}
C {lab_pin.sym} 820 2150 0 1 {name=l70 sig_type=std_logic lab=decision}
N 780 2100 760 2100 {lab=decisionb}
C {lab_pin.sym} 760 2100 0 0 {name=l71 sig_type=std_logic lab=decisionb}
N 820 2100 920 2100 {lab=VIN}
C {lab_pin.sym} 920 2100 0 1 {name=l72 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=Mholdn1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 2070 1220 2050 {lab=decision}
C {lab_pin.sym} 1220 2050 0 1 {name=l73 sig_type=std_logic lab=decision}
N 1220 2130 1220 2150 {lab=VSS}
C {lab_pin.sym} 1220 2150 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 1180 2100 1160 2100 {lab=decisionb}
C {lab_pin.sym} 1160 2100 0 0 {name=l75 sig_type=std_logic lab=decisionb}
N 1220 2100 1320 2100 {lab=VSS}
C {lab_pin.sym} 1320 2100 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2100 0 0 {name=Mholdp2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 2070 1620 2050 {lab=VIN}
C {lab_pin.sym} 1620 2050 0 1 {name=l77 sig_type=std_logic lab=VIN}
N 1620 2130 1620 2150 {lab=decisionb}
C {lab_pin.sym} 1620 2150 0 1 {name=l78 sig_type=std_logic lab=decisionb}
N 1580 2100 1560 2100 {lab=decision}
C {lab_pin.sym} 1560 2100 0 0 {name=l79 sig_type=std_logic lab=decision}
N 1620 2100 1720 2100 {lab=VIN}
C {lab_pin.sym} 1720 2100 0 1 {name=l80 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=Mholdn2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2020 2070 2020 2050 {lab=decisionb}
C {lab_pin.sym} 2020 2050 0 1 {name=l81 sig_type=std_logic lab=decisionb}
N 2020 2130 2020 2150 {lab=VSS}
C {lab_pin.sym} 2020 2150 0 1 {name=l82 sig_type=std_logic lab=VSS}
N 1980 2100 1960 2100 {lab=decision}
C {lab_pin.sym} 1960 2100 0 0 {name=l83 sig_type=std_logic lab=decision}
N 2020 2100 2120 2100 {lab=VSS}
C {lab_pin.sym} 2120 2100 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {CALIBRATION SWITCHES} -60 2640 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=Msample
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 2770 20 2750 {lab=sense}
C {lab_pin.sym} 20 2750 0 1 {name=l85 sig_type=std_logic lab=sense}
N 20 2830 20 2850 {lab=gate_sense}
C {lab_pin.sym} 20 2850 0 1 {name=l86 sig_type=std_logic lab=gate_sense}
N -20 2800 -40 2800 {lab=calibrate}
C {lab_pin.sym} -40 2800 0 0 {name=l87 sig_type=std_logic lab=calibrate}
N 20 2800 120 2800 {lab=VIN}
C {lab_pin.sym} 120 2800 0 1 {name=l88 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2800 0 0 {name=Mcalibrate
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 2770 420 2750 {lab=vref}
C {lab_pin.sym} 420 2750 0 1 {name=l89 sig_type=std_logic lab=vref}
N 420 2830 420 2850 {lab=gate_sense}
C {lab_pin.sym} 420 2850 0 1 {name=l90 sig_type=std_logic lab=gate_sense}
N 380 2800 360 2800 {lab=calibrateb}
C {lab_pin.sym} 360 2800 0 0 {name=l91 sig_type=std_logic lab=calibrateb}
N 420 2800 520 2800 {lab=VIN}
C {lab_pin.sym} 520 2800 0 1 {name=l92 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2800 0 0 {name=Mpass
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 2770 820 2750 {lab=vref}
C {lab_pin.sym} 820 2750 0 1 {name=l93 sig_type=std_logic lab=vref}
N 820 2830 820 2850 {lab=gate_reference}
C {lab_pin.sym} 820 2850 0 1 {name=l94 sig_type=std_logic lab=gate_reference}
N 780 2800 760 2800 {lab=VSS}
C {lab_pin.sym} 760 2800 0 0 {name=l95 sig_type=std_logic lab=VSS}
N 820 2800 920 2800 {lab=VIN}
C {lab_pin.sym} 920 2800 0 1 {name=l96 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2800 0 0 {name=Mpassoff
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 2770 1220 2750 {lab=vref}
C {lab_pin.sym} 1220 2750 0 1 {name=l97 sig_type=std_logic lab=vref}
N 1220 2830 1220 2850 {lab=gate_reference}
C {lab_pin.sym} 1220 2850 0 1 {name=l98 sig_type=std_logic lab=gate_reference}
N 1180 2800 1160 2800 {lab=VIN}
C {lab_pin.sym} 1160 2800 0 0 {name=l99 sig_type=std_logic lab=VIN}
N 1220 2800 1320 2800 {lab=VIN}
C {lab_pin.sym} 1320 2800 0 1 {name=l100 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2800 0 0 {name=Mcalibraten
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 2770 1620 2750 {lab=calibrateb}
C {lab_pin.sym} 1620 2750 0 1 {name=l101 sig_type=std_logic lab=calibrateb}
N 1620 2830 1620 2850 {lab=VSS}
C {lab_pin.sym} 1620 2850 0 1 {name=l102 sig_type=std_logic lab=VSS}
N 1580 2800 1560 2800 {lab=calibrate}
C {lab_pin.sym} 1560 2800 0 0 {name=l103 sig_type=std_logic lab=calibrate}
N 1620 2800 1720 2800 {lab=VSS}
C {lab_pin.sym} 1720 2800 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2800 0 0 {name=Mcalibratep
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2020 2770 2020 2750 {lab=VIN}
C {lab_pin.sym} 2020 2750 0 1 {name=l105 sig_type=std_logic lab=VIN}
N 2020 2830 2020 2850 {lab=calibrateb}
C {lab_pin.sym} 2020 2850 0 1 {name=l106 sig_type=std_logic lab=calibrateb}
N 1980 2800 1960 2800 {lab=calibrate}
C {lab_pin.sym} 1960 2800 0 0 {name=l107 sig_type=std_logic lab=calibrate}
N 2020 2800 2120 2800 {lab=VIN}
C {lab_pin.sym} 2120 2800 0 1 {name=l108 sig_type=std_logic lab=VIN}
T {TRIM} -60 3340 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3500 0 0 {name=Mcapdp0
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 3470 20 3450 {lab=trimdp0}
C {lab_pin.sym} 20 3450 0 1 {name=l109 sig_type=std_logic lab=trimdp0}
N 20 3530 20 3550 {lab=trimdp0}
C {lab_pin.sym} 20 3550 0 1 {name=l110 sig_type=std_logic lab=trimdp0}
N -20 3500 -40 3500 {lab=dp}
C {lab_pin.sym} -40 3500 0 0 {name=l111 sig_type=std_logic lab=dp}
N 20 3500 120 3500 {lab=VSS}
C {lab_pin.sym} 120 3500 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3500 0 0 {name=Mswitchdp0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 3470 420 3450 {lab=trimdp0}
C {lab_pin.sym} 420 3450 0 1 {name=l113 sig_type=std_logic lab=trimdp0}
N 420 3530 420 3550 {lab=VSS}
C {lab_pin.sym} 420 3550 0 1 {name=l114 sig_type=std_logic lab=VSS}
N 380 3500 360 3500 {lab=trim0}
C {lab_pin.sym} 360 3500 0 0 {name=l115 sig_type=std_logic lab=trim0}
N 420 3500 520 3500 {lab=VSS}
C {lab_pin.sym} 520 3500 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3500 0 0 {name=Mcapdn0
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 3470 820 3450 {lab=trimdn0}
C {lab_pin.sym} 820 3450 0 1 {name=l117 sig_type=std_logic lab=trimdn0}
N 820 3530 820 3550 {lab=trimdn0}
C {lab_pin.sym} 820 3550 0 1 {name=l118 sig_type=std_logic lab=trimdn0}
N 780 3500 760 3500 {lab=dn}
C {lab_pin.sym} 760 3500 0 0 {name=l119 sig_type=std_logic lab=dn}
N 820 3500 920 3500 {lab=VSS}
C {lab_pin.sym} 920 3500 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3500 0 0 {name=Mswitchdn0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 3470 1220 3450 {lab=trimdn0}
C {lab_pin.sym} 1220 3450 0 1 {name=l121 sig_type=std_logic lab=trimdn0}
N 1220 3530 1220 3550 {lab=VSS}
C {lab_pin.sym} 1220 3550 0 1 {name=l122 sig_type=std_logic lab=VSS}
N 1180 3500 1160 3500 {lab=trimb0}
C {lab_pin.sym} 1160 3500 0 0 {name=l123 sig_type=std_logic lab=trimb0}
N 1220 3500 1320 3500 {lab=VSS}
C {lab_pin.sym} 1320 3500 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3500 0 0 {name=Minvertern0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 3470 1620 3450 {lab=trimb0}
C {lab_pin.sym} 1620 3450 0 1 {name=l125 sig_type=std_logic lab=trimb0}
N 1620 3530 1620 3550 {lab=VSS}
C {lab_pin.sym} 1620 3550 0 1 {name=l126 sig_type=std_logic lab=VSS}
N 1580 3500 1560 3500 {lab=trim0}
C {lab_pin.sym} 1560 3500 0 0 {name=l127 sig_type=std_logic lab=trim0}
N 1620 3500 1720 3500 {lab=VSS}
C {lab_pin.sym} 1720 3500 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3500 0 0 {name=Minverterp0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2020 3470 2020 3450 {lab=VIN}
C {lab_pin.sym} 2020 3450 0 1 {name=l129 sig_type=std_logic lab=VIN}
N 2020 3530 2020 3550 {lab=trimb0}
C {lab_pin.sym} 2020 3550 0 1 {name=l130 sig_type=std_logic lab=trimb0}
N 1980 3500 1960 3500 {lab=trim0}
C {lab_pin.sym} 1960 3500 0 0 {name=l131 sig_type=std_logic lab=trim0}
N 2020 3500 2120 3500 {lab=VIN}
C {lab_pin.sym} 2120 3500 0 1 {name=l132 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3500 0 0 {name=Mcapdp1
l=0.13u
w=0.48u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2420 3470 2420 3450 {lab=trimdp1}
C {lab_pin.sym} 2420 3450 0 1 {name=l133 sig_type=std_logic lab=trimdp1}
N 2420 3530 2420 3550 {lab=trimdp1}
C {lab_pin.sym} 2420 3550 0 1 {name=l134 sig_type=std_logic lab=trimdp1}
N 2380 3500 2360 3500 {lab=dp}
C {lab_pin.sym} 2360 3500 0 0 {name=l135 sig_type=std_logic lab=dp}
N 2420 3500 2520 3500 {lab=VSS}
C {lab_pin.sym} 2520 3500 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3500 0 0 {name=Mswitchdp1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2820 3470 2820 3450 {lab=trimdp1}
C {lab_pin.sym} 2820 3450 0 1 {name=l137 sig_type=std_logic lab=trimdp1}
N 2820 3530 2820 3550 {lab=VSS}
C {lab_pin.sym} 2820 3550 0 1 {name=l138 sig_type=std_logic lab=VSS}
N 2780 3500 2760 3500 {lab=trim1}
C {lab_pin.sym} 2760 3500 0 0 {name=l139 sig_type=std_logic lab=trim1}
N 2820 3500 2920 3500 {lab=VSS}
C {lab_pin.sym} 2920 3500 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=Mcapdn1
l=0.13u
w=0.48u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 3770 20 3750 {lab=trimdn1}
C {lab_pin.sym} 20 3750 0 1 {name=l141 sig_type=std_logic lab=trimdn1}
N 20 3830 20 3850 {lab=trimdn1}
C {lab_pin.sym} 20 3850 0 1 {name=l142 sig_type=std_logic lab=trimdn1}
N -20 3800 -40 3800 {lab=dn}
C {lab_pin.sym} -40 3800 0 0 {name=l143 sig_type=std_logic lab=dn}
N 20 3800 120 3800 {lab=VSS}
C {lab_pin.sym} 120 3800 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3800 0 0 {name=Mswitchdn1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 3770 420 3750 {lab=trimdn1}
C {lab_pin.sym} 420 3750 0 1 {name=l145 sig_type=std_logic lab=trimdn1}
N 420 3830 420 3850 {lab=VSS}
C {lab_pin.sym} 420 3850 0 1 {name=l146 sig_type=std_logic lab=VSS}
N 380 3800 360 3800 {lab=trimb1}
C {lab_pin.sym} 360 3800 0 0 {name=l147 sig_type=std_logic lab=trimb1}
N 420 3800 520 3800 {lab=VSS}
C {lab_pin.sym} 520 3800 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3800 0 0 {name=Minvertern1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 3770 820 3750 {lab=trimb1}
C {lab_pin.sym} 820 3750 0 1 {name=l149 sig_type=std_logic lab=trimb1}
N 820 3830 820 3850 {lab=VSS}
C {lab_pin.sym} 820 3850 0 1 {name=l150 sig_type=std_logic lab=VSS}
N 780 3800 760 3800 {lab=trim1}
C {lab_pin.sym} 760 3800 0 0 {name=l151 sig_type=std_logic lab=trim1}
N 820 3800 920 3800 {lab=VSS}
C {lab_pin.sym} 920 3800 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3800 0 0 {name=Minverterp1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 3770 1220 3750 {lab=VIN}
C {lab_pin.sym} 1220 3750 0 1 {name=l153 sig_type=std_logic lab=VIN}
N 1220 3830 1220 3850 {lab=trimb1}
C {lab_pin.sym} 1220 3850 0 1 {name=l154 sig_type=std_logic lab=trimb1}
N 1180 3800 1160 3800 {lab=trim1}
C {lab_pin.sym} 1160 3800 0 0 {name=l155 sig_type=std_logic lab=trim1}
N 1220 3800 1320 3800 {lab=VIN}
C {lab_pin.sym} 1320 3800 0 1 {name=l156 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3800 0 0 {name=Mcapdp2
l=0.13u
w=0.96u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 3770 1620 3750 {lab=trimdp2}
C {lab_pin.sym} 1620 3750 0 1 {name=l157 sig_type=std_logic lab=trimdp2}
N 1620 3830 1620 3850 {lab=trimdp2}
C {lab_pin.sym} 1620 3850 0 1 {name=l158 sig_type=std_logic lab=trimdp2}
N 1580 3800 1560 3800 {lab=dp}
C {lab_pin.sym} 1560 3800 0 0 {name=l159 sig_type=std_logic lab=dp}
N 1620 3800 1720 3800 {lab=VSS}
C {lab_pin.sym} 1720 3800 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3800 0 0 {name=Mswitchdp2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2020 3770 2020 3750 {lab=trimdp2}
C {lab_pin.sym} 2020 3750 0 1 {name=l161 sig_type=std_logic lab=trimdp2}
N 2020 3830 2020 3850 {lab=VSS}
C {lab_pin.sym} 2020 3850 0 1 {name=l162 sig_type=std_logic lab=VSS}
N 1980 3800 1960 3800 {lab=trim2}
C {lab_pin.sym} 1960 3800 0 0 {name=l163 sig_type=std_logic lab=trim2}
N 2020 3800 2120 3800 {lab=VSS}
C {lab_pin.sym} 2120 3800 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3800 0 0 {name=Mcapdn2
l=0.13u
w=0.96u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2420 3770 2420 3750 {lab=trimdn2}
C {lab_pin.sym} 2420 3750 0 1 {name=l165 sig_type=std_logic lab=trimdn2}
N 2420 3830 2420 3850 {lab=trimdn2}
C {lab_pin.sym} 2420 3850 0 1 {name=l166 sig_type=std_logic lab=trimdn2}
N 2380 3800 2360 3800 {lab=dn}
C {lab_pin.sym} 2360 3800 0 0 {name=l167 sig_type=std_logic lab=dn}
N 2420 3800 2520 3800 {lab=VSS}
C {lab_pin.sym} 2520 3800 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3800 0 0 {name=Mswitchdn2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2820 3770 2820 3750 {lab=trimdn2}
C {lab_pin.sym} 2820 3750 0 1 {name=l169 sig_type=std_logic lab=trimdn2}
N 2820 3830 2820 3850 {lab=VSS}
C {lab_pin.sym} 2820 3850 0 1 {name=l170 sig_type=std_logic lab=VSS}
N 2780 3800 2760 3800 {lab=trimb2}
C {lab_pin.sym} 2760 3800 0 0 {name=l171 sig_type=std_logic lab=trimb2}
N 2820 3800 2920 3800 {lab=VSS}
C {lab_pin.sym} 2920 3800 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4100 0 0 {name=Minvertern2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 4070 20 4050 {lab=trimb2}
C {lab_pin.sym} 20 4050 0 1 {name=l173 sig_type=std_logic lab=trimb2}
N 20 4130 20 4150 {lab=VSS}
C {lab_pin.sym} 20 4150 0 1 {name=l174 sig_type=std_logic lab=VSS}
N -20 4100 -40 4100 {lab=trim2}
C {lab_pin.sym} -40 4100 0 0 {name=l175 sig_type=std_logic lab=trim2}
N 20 4100 120 4100 {lab=VSS}
C {lab_pin.sym} 120 4100 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4100 0 0 {name=Minverterp2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 4070 420 4050 {lab=VIN}
C {lab_pin.sym} 420 4050 0 1 {name=l177 sig_type=std_logic lab=VIN}
N 420 4130 420 4150 {lab=trimb2}
C {lab_pin.sym} 420 4150 0 1 {name=l178 sig_type=std_logic lab=trimb2}
N 380 4100 360 4100 {lab=trim2}
C {lab_pin.sym} 360 4100 0 0 {name=l179 sig_type=std_logic lab=trim2}
N 420 4100 520 4100 {lab=VIN}
C {lab_pin.sym} 520 4100 0 1 {name=l180 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4100 0 0 {name=Mcapdp3
l=0.13u
w=1.92u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 4070 820 4050 {lab=trimdp3}
C {lab_pin.sym} 820 4050 0 1 {name=l181 sig_type=std_logic lab=trimdp3}
N 820 4130 820 4150 {lab=trimdp3}
C {lab_pin.sym} 820 4150 0 1 {name=l182 sig_type=std_logic lab=trimdp3}
N 780 4100 760 4100 {lab=dp}
C {lab_pin.sym} 760 4100 0 0 {name=l183 sig_type=std_logic lab=dp}
N 820 4100 920 4100 {lab=VSS}
C {lab_pin.sym} 920 4100 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4100 0 0 {name=Mswitchdp3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 4070 1220 4050 {lab=trimdp3}
C {lab_pin.sym} 1220 4050 0 1 {name=l185 sig_type=std_logic lab=trimdp3}
N 1220 4130 1220 4150 {lab=VSS}
C {lab_pin.sym} 1220 4150 0 1 {name=l186 sig_type=std_logic lab=VSS}
N 1180 4100 1160 4100 {lab=trim3}
C {lab_pin.sym} 1160 4100 0 0 {name=l187 sig_type=std_logic lab=trim3}
N 1220 4100 1320 4100 {lab=VSS}
C {lab_pin.sym} 1320 4100 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4100 0 0 {name=Mcapdn3
l=0.13u
w=1.92u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 4070 1620 4050 {lab=trimdn3}
C {lab_pin.sym} 1620 4050 0 1 {name=l189 sig_type=std_logic lab=trimdn3}
N 1620 4130 1620 4150 {lab=trimdn3}
C {lab_pin.sym} 1620 4150 0 1 {name=l190 sig_type=std_logic lab=trimdn3}
N 1580 4100 1560 4100 {lab=dn}
C {lab_pin.sym} 1560 4100 0 0 {name=l191 sig_type=std_logic lab=dn}
N 1620 4100 1720 4100 {lab=VSS}
C {lab_pin.sym} 1720 4100 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4100 0 0 {name=Mswitchdn3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2020 4070 2020 4050 {lab=trimdn3}
C {lab_pin.sym} 2020 4050 0 1 {name=l193 sig_type=std_logic lab=trimdn3}
N 2020 4130 2020 4150 {lab=VSS}
C {lab_pin.sym} 2020 4150 0 1 {name=l194 sig_type=std_logic lab=VSS}
N 1980 4100 1960 4100 {lab=trimb3}
C {lab_pin.sym} 1960 4100 0 0 {name=l195 sig_type=std_logic lab=trimb3}
N 2020 4100 2120 4100 {lab=VSS}
C {lab_pin.sym} 2120 4100 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 4100 0 0 {name=Minvertern3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2420 4070 2420 4050 {lab=trimb3}
C {lab_pin.sym} 2420 4050 0 1 {name=l197 sig_type=std_logic lab=trimb3}
N 2420 4130 2420 4150 {lab=VSS}
C {lab_pin.sym} 2420 4150 0 1 {name=l198 sig_type=std_logic lab=VSS}
N 2380 4100 2360 4100 {lab=trim3}
C {lab_pin.sym} 2360 4100 0 0 {name=l199 sig_type=std_logic lab=trim3}
N 2420 4100 2520 4100 {lab=VSS}
C {lab_pin.sym} 2520 4100 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 4100 0 0 {name=Minverterp3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2820 4070 2820 4050 {lab=VIN}
C {lab_pin.sym} 2820 4050 0 1 {name=l201 sig_type=std_logic lab=VIN}
N 2820 4130 2820 4150 {lab=trimb3}
C {lab_pin.sym} 2820 4150 0 1 {name=l202 sig_type=std_logic lab=trimb3}
N 2780 4100 2760 4100 {lab=trim3}
C {lab_pin.sym} 2760 4100 0 0 {name=l203 sig_type=std_logic lab=trim3}
N 2820 4100 2920 4100 {lab=VIN}
C {lab_pin.sym} 2920 4100 0 1 {name=l204 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4400 0 0 {name=Mcapdp4
l=0.13u
w=3.84u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 4370 20 4350 {lab=trimdp4}
C {lab_pin.sym} 20 4350 0 1 {name=l205 sig_type=std_logic lab=trimdp4}
N 20 4430 20 4450 {lab=trimdp4}
C {lab_pin.sym} 20 4450 0 1 {name=l206 sig_type=std_logic lab=trimdp4}
N -20 4400 -40 4400 {lab=dp}
C {lab_pin.sym} -40 4400 0 0 {name=l207 sig_type=std_logic lab=dp}
N 20 4400 120 4400 {lab=VSS}
C {lab_pin.sym} 120 4400 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4400 0 0 {name=Mswitchdp4
l=0.13u
w=2.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 4370 420 4350 {lab=trimdp4}
C {lab_pin.sym} 420 4350 0 1 {name=l209 sig_type=std_logic lab=trimdp4}
N 420 4430 420 4450 {lab=VSS}
C {lab_pin.sym} 420 4450 0 1 {name=l210 sig_type=std_logic lab=VSS}
N 380 4400 360 4400 {lab=trim4}
C {lab_pin.sym} 360 4400 0 0 {name=l211 sig_type=std_logic lab=trim4}
N 420 4400 520 4400 {lab=VSS}
C {lab_pin.sym} 520 4400 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4400 0 0 {name=Mcapdn4
l=0.13u
w=3.84u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 4370 820 4350 {lab=trimdn4}
C {lab_pin.sym} 820 4350 0 1 {name=l213 sig_type=std_logic lab=trimdn4}
N 820 4430 820 4450 {lab=trimdn4}
C {lab_pin.sym} 820 4450 0 1 {name=l214 sig_type=std_logic lab=trimdn4}
N 780 4400 760 4400 {lab=dn}
C {lab_pin.sym} 760 4400 0 0 {name=l215 sig_type=std_logic lab=dn}
N 820 4400 920 4400 {lab=VSS}
C {lab_pin.sym} 920 4400 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4400 0 0 {name=Mswitchdn4
l=0.13u
w=2.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 4370 1220 4350 {lab=trimdn4}
C {lab_pin.sym} 1220 4350 0 1 {name=l217 sig_type=std_logic lab=trimdn4}
N 1220 4430 1220 4450 {lab=VSS}
C {lab_pin.sym} 1220 4450 0 1 {name=l218 sig_type=std_logic lab=VSS}
N 1180 4400 1160 4400 {lab=trimb4}
C {lab_pin.sym} 1160 4400 0 0 {name=l219 sig_type=std_logic lab=trimb4}
N 1220 4400 1320 4400 {lab=VSS}
C {lab_pin.sym} 1320 4400 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4400 0 0 {name=Minvertern4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 4370 1620 4350 {lab=trimb4}
C {lab_pin.sym} 1620 4350 0 1 {name=l221 sig_type=std_logic lab=trimb4}
N 1620 4430 1620 4450 {lab=VSS}
C {lab_pin.sym} 1620 4450 0 1 {name=l222 sig_type=std_logic lab=VSS}
N 1580 4400 1560 4400 {lab=trim4}
C {lab_pin.sym} 1560 4400 0 0 {name=l223 sig_type=std_logic lab=trim4}
N 1620 4400 1720 4400 {lab=VSS}
C {lab_pin.sym} 1720 4400 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 4400 0 0 {name=Minverterp4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2020 4370 2020 4350 {lab=VIN}
C {lab_pin.sym} 2020 4350 0 1 {name=l225 sig_type=std_logic lab=VIN}
N 2020 4430 2020 4450 {lab=trimb4}
C {lab_pin.sym} 2020 4450 0 1 {name=l226 sig_type=std_logic lab=trimb4}
N 1980 4400 1960 4400 {lab=trim4}
C {lab_pin.sym} 1960 4400 0 0 {name=l227 sig_type=std_logic lab=trim4}
N 2020 4400 2120 4400 {lab=VIN}
C {lab_pin.sym} 2120 4400 0 1 {name=l228 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 4400 0 0 {name=Mcapdp5
l=0.13u
w=7.68u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2420 4370 2420 4350 {lab=trimdp5}
C {lab_pin.sym} 2420 4350 0 1 {name=l229 sig_type=std_logic lab=trimdp5}
N 2420 4430 2420 4450 {lab=trimdp5}
C {lab_pin.sym} 2420 4450 0 1 {name=l230 sig_type=std_logic lab=trimdp5}
N 2380 4400 2360 4400 {lab=dp}
C {lab_pin.sym} 2360 4400 0 0 {name=l231 sig_type=std_logic lab=dp}
N 2420 4400 2520 4400 {lab=VSS}
C {lab_pin.sym} 2520 4400 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 4400 0 0 {name=Mswitchdp5
l=0.13u
w=4.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2820 4370 2820 4350 {lab=trimdp5}
C {lab_pin.sym} 2820 4350 0 1 {name=l233 sig_type=std_logic lab=trimdp5}
N 2820 4430 2820 4450 {lab=VSS}
C {lab_pin.sym} 2820 4450 0 1 {name=l234 sig_type=std_logic lab=VSS}
N 2780 4400 2760 4400 {lab=trim5}
C {lab_pin.sym} 2760 4400 0 0 {name=l235 sig_type=std_logic lab=trim5}
N 2820 4400 2920 4400 {lab=VSS}
C {lab_pin.sym} 2920 4400 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4700 0 0 {name=Mcapdn5
l=0.13u
w=7.68u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 4670 20 4650 {lab=trimdn5}
C {lab_pin.sym} 20 4650 0 1 {name=l237 sig_type=std_logic lab=trimdn5}
N 20 4730 20 4750 {lab=trimdn5}
C {lab_pin.sym} 20 4750 0 1 {name=l238 sig_type=std_logic lab=trimdn5}
N -20 4700 -40 4700 {lab=dn}
C {lab_pin.sym} -40 4700 0 0 {name=l239 sig_type=std_logic lab=dn}
N 20 4700 120 4700 {lab=VSS}
C {lab_pin.sym} 120 4700 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4700 0 0 {name=Mswitchdn5
l=0.13u
w=4.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 4670 420 4650 {lab=trimdn5}
C {lab_pin.sym} 420 4650 0 1 {name=l241 sig_type=std_logic lab=trimdn5}
N 420 4730 420 4750 {lab=VSS}
C {lab_pin.sym} 420 4750 0 1 {name=l242 sig_type=std_logic lab=VSS}
N 380 4700 360 4700 {lab=trimb5}
C {lab_pin.sym} 360 4700 0 0 {name=l243 sig_type=std_logic lab=trimb5}
N 420 4700 520 4700 {lab=VSS}
C {lab_pin.sym} 520 4700 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4700 0 0 {name=Minvertern5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 4670 820 4650 {lab=trimb5}
C {lab_pin.sym} 820 4650 0 1 {name=l245 sig_type=std_logic lab=trimb5}
N 820 4730 820 4750 {lab=VSS}
C {lab_pin.sym} 820 4750 0 1 {name=l246 sig_type=std_logic lab=VSS}
N 780 4700 760 4700 {lab=trim5}
C {lab_pin.sym} 760 4700 0 0 {name=l247 sig_type=std_logic lab=trim5}
N 820 4700 920 4700 {lab=VSS}
C {lab_pin.sym} 920 4700 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4700 0 0 {name=Minverterp5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 4670 1220 4650 {lab=VIN}
C {lab_pin.sym} 1220 4650 0 1 {name=l249 sig_type=std_logic lab=VIN}
N 1220 4730 1220 4750 {lab=trimb5}
C {lab_pin.sym} 1220 4750 0 1 {name=l250 sig_type=std_logic lab=trimb5}
N 1180 4700 1160 4700 {lab=trim5}
C {lab_pin.sym} 1160 4700 0 0 {name=l251 sig_type=std_logic lab=trim5}
N 1220 4700 1320 4700 {lab=VIN}
C {lab_pin.sym} 1320 4700 0 1 {name=l252 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4700 0 0 {name=Mcapdpfixed
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 4670 1620 4650 {lab=trimdpfixed}
C {lab_pin.sym} 1620 4650 0 1 {name=l253 sig_type=std_logic lab=trimdpfixed}
N 1620 4730 1620 4750 {lab=trimdpfixed}
C {lab_pin.sym} 1620 4750 0 1 {name=l254 sig_type=std_logic lab=trimdpfixed}
N 1580 4700 1560 4700 {lab=dp}
C {lab_pin.sym} 1560 4700 0 0 {name=l255 sig_type=std_logic lab=dp}
N 1620 4700 1720 4700 {lab=VSS}
C {lab_pin.sym} 1720 4700 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4700 0 0 {name=Mswitchdpfixed
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2020 4670 2020 4650 {lab=trimdpfixed}
C {lab_pin.sym} 2020 4650 0 1 {name=l257 sig_type=std_logic lab=trimdpfixed}
N 2020 4730 2020 4750 {lab=VSS}
C {lab_pin.sym} 2020 4750 0 1 {name=l258 sig_type=std_logic lab=VSS}
N 1980 4700 1960 4700 {lab=VSS}
C {lab_pin.sym} 1960 4700 0 0 {name=l259 sig_type=std_logic lab=VSS}
N 2020 4700 2120 4700 {lab=VSS}
C {lab_pin.sym} 2120 4700 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 4700 0 0 {name=Mcapdnfixed
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2420 4670 2420 4650 {lab=trimdnfixed}
C {lab_pin.sym} 2420 4650 0 1 {name=l261 sig_type=std_logic lab=trimdnfixed}
N 2420 4730 2420 4750 {lab=trimdnfixed}
C {lab_pin.sym} 2420 4750 0 1 {name=l262 sig_type=std_logic lab=trimdnfixed}
N 2380 4700 2360 4700 {lab=dn}
C {lab_pin.sym} 2360 4700 0 0 {name=l263 sig_type=std_logic lab=dn}
N 2420 4700 2520 4700 {lab=VSS}
C {lab_pin.sym} 2520 4700 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 4700 0 0 {name=Mswitchdnfixed
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2820 4670 2820 4650 {lab=trimdnfixed}
C {lab_pin.sym} 2820 4650 0 1 {name=l265 sig_type=std_logic lab=trimdnfixed}
N 2820 4730 2820 4750 {lab=VSS}
C {lab_pin.sym} 2820 4750 0 1 {name=l266 sig_type=std_logic lab=VSS}
N 2780 4700 2760 4700 {lab=VIN}
C {lab_pin.sym} 2760 4700 0 0 {name=l267 sig_type=std_logic lab=VIN}
N 2820 4700 2920 4700 {lab=VSS}
C {lab_pin.sym} 2920 4700 0 1 {name=l268 sig_type=std_logic lab=VSS}
