v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=clock sim_pinnumber=1}
C {ipin.sym} -300 -320 0 0 {name=p2 lab=vref sim_pinnumber=2}
C {ipin.sym} -300 -280 0 0 {name=p3 lab=sense sim_pinnumber=3}
C {opin.sym} -300 -240 0 0 {name=p4 lab=decision sim_pinnumber=4}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=VIN sim_pinnumber=5}
C {iopin.sym} -300 -160 0 0 {name=p6 lab=VSS sim_pinnumber=6}
T {PORTS} -320 -420 0 0 0.5 0.5 {}
T {CLOCK INVERTER} -60 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mclockp
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=VIN}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=VIN}
N 20 30 20 50 {lab=clockb}
C {lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=clockb}
N -20 0 -40 0 {lab=clock}
C {lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=clock}
N 20 0 120 0 {lab=VIN}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mclockn
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 170 20 150 {lab=clockb}
C {lab_pin.sym} 20 150 0 1 {name=l5 sig_type=std_logic lab=clockb}
N 20 230 20 250 {lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -20 200 -40 200 {lab=clock}
C {lab_pin.sym} -40 200 0 0 {name=l7 sig_type=std_logic lab=clock}
N 20 200 120 200 {lab=VSS}
C {lab_pin.sym} 120 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {FIRST STAGE} 340 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mresetdp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 -30 420 -50 {lab=VIN}
C {lab_pin.sym} 420 -50 0 1 {name=l9 sig_type=std_logic lab=VIN}
N 420 30 420 50 {lab=dp}
C {lab_pin.sym} 420 50 0 1 {name=l10 sig_type=std_logic lab=dp}
N 380 0 360 0 {lab=clock}
C {lab_pin.sym} 360 0 0 0 {name=l11 sig_type=std_logic lab=clock}
N 420 0 520 0 {lab=VIN}
C {lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=Mresetdn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 -30 720 -50 {lab=VIN}
C {lab_pin.sym} 720 -50 0 1 {name=l13 sig_type=std_logic lab=VIN}
N 720 30 720 50 {lab=dn}
C {lab_pin.sym} 720 50 0 1 {name=l14 sig_type=std_logic lab=dn}
N 680 0 660 0 {lab=clock}
C {lab_pin.sym} 660 0 0 0 {name=l15 sig_type=std_logic lab=clock}
N 720 0 820 0 {lab=VIN}
C {lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Mreference
l=0.2u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 170 420 150 {lab=dp}
C {lab_pin.sym} 420 150 0 1 {name=l17 sig_type=std_logic lab=dp}
N 420 230 420 250 {lab=tail}
C {lab_pin.sym} 420 250 0 1 {name=l18 sig_type=std_logic lab=tail}
N 380 200 360 200 {lab=vref}
C {lab_pin.sym} 360 200 0 0 {name=l19 sig_type=std_logic lab=vref}
N 420 200 520 200 {lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=Msense
l=0.2u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 170 720 150 {lab=dn}
C {lab_pin.sym} 720 150 0 1 {name=l21 sig_type=std_logic lab=dn}
N 720 230 720 250 {lab=tail}
C {lab_pin.sym} 720 250 0 1 {name=l22 sig_type=std_logic lab=tail}
N 680 200 660 200 {lab=sense}
C {lab_pin.sym} 660 200 0 0 {name=l23 sig_type=std_logic lab=sense}
N 720 200 820 200 {lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 400 0 0 {name=Mtail
l=0.2u
w=6.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 570 370 570 350 {lab=tail}
C {lab_pin.sym} 570 350 0 1 {name=l25 sig_type=std_logic lab=tail}
N 570 430 570 450 {lab=st1}
C {lab_pin.sym} 570 450 0 1 {name=l26 sig_type=std_logic lab=st1}
N 530 400 510 400 {lab=clock}
C {lab_pin.sym} 510 400 0 0 {name=l27 sig_type=std_logic lab=clock}
N 570 400 670 400 {lab=VSS}
C {lab_pin.sym} 670 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 600 0 0 {name=Mstop1
l=0.13u
w=3u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 570 570 570 550 {lab=st1}
C {lab_pin.sym} 570 550 0 1 {name=l29 sig_type=std_logic lab=st1}
N 570 630 570 650 {lab=st2}
C {lab_pin.sym} 570 650 0 1 {name=l30 sig_type=std_logic lab=st2}
N 530 600 510 600 {lab=ob1}
C {lab_pin.sym} 510 600 0 0 {name=l31 sig_type=std_logic lab=ob1}
N 570 600 670 600 {lab=VSS}
C {lab_pin.sym} 670 600 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 800 0 0 {name=Mstop2
l=0.13u
w=3u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 570 770 570 750 {lab=st2}
C {lab_pin.sym} 570 750 0 1 {name=l33 sig_type=std_logic lab=st2}
N 570 830 570 850 {lab=VSS}
C {lab_pin.sym} 570 850 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 530 800 510 800 {lab=ob2}
C {lab_pin.sym} 510 800 0 0 {name=l35 sig_type=std_logic lab=ob2}
N 570 800 670 800 {lab=VSS}
C {lab_pin.sym} 670 800 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {SECOND STAGE} 1040 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=Mtail2a
l=0.13u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1270 -30 1270 -50 {lab=VIN}
C {lab_pin.sym} 1270 -50 0 1 {name=l37 sig_type=std_logic lab=VIN}
N 1270 30 1270 50 {lab=tail2}
C {lab_pin.sym} 1270 50 0 1 {name=l38 sig_type=std_logic lab=tail2}
N 1230 0 1210 0 {lab=clockb}
C {lab_pin.sym} 1210 0 0 0 {name=l39 sig_type=std_logic lab=clockb}
N 1270 0 1370 0 {lab=VIN}
C {lab_pin.sym} 1370 0 0 1 {name=l40 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 0 0 0 {name=Mtail2b
l=0.13u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1570 -30 1570 -50 {lab=VIN}
C {lab_pin.sym} 1570 -50 0 1 {name=l937 sig_type=std_logic lab=VIN}
N 1570 30 1570 50 {lab=tail2}
C {lab_pin.sym} 1570 50 0 1 {name=l938 sig_type=std_logic lab=tail2}
N 1530 0 1510 0 {lab=clockb}
C {lab_pin.sym} 1510 0 0 0 {name=l939 sig_type=std_logic lab=clockb}
N 1570 0 1670 0 {lab=VIN}
C {lab_pin.sym} 1670 0 0 1 {name=l940 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=Mlatchp1
l=0.16u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1120 170 1120 150 {lab=tail2}
C {lab_pin.sym} 1120 150 0 1 {name=l41 sig_type=std_logic lab=tail2}
N 1120 230 1120 250 {lab=o1}
C {lab_pin.sym} 1120 250 0 1 {name=l42 sig_type=std_logic lab=o1}
N 1080 200 1060 200 {lab=o2}
C {lab_pin.sym} 1060 200 0 0 {name=l43 sig_type=std_logic lab=o2}
N 1120 200 1220 200 {lab=VIN}
C {lab_pin.sym} 1220 200 0 1 {name=l44 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=Mlatchp2
l=0.16u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 170 1420 150 {lab=tail2}
C {lab_pin.sym} 1420 150 0 1 {name=l45 sig_type=std_logic lab=tail2}
N 1420 230 1420 250 {lab=o2}
C {lab_pin.sym} 1420 250 0 1 {name=l46 sig_type=std_logic lab=o2}
N 1380 200 1360 200 {lab=o1}
C {lab_pin.sym} 1360 200 0 0 {name=l47 sig_type=std_logic lab=o1}
N 1420 200 1520 200 {lab=VIN}
C {lab_pin.sym} 1520 200 0 1 {name=l48 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=Mlatchn1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 370 1120 350 {lab=o1}
C {lab_pin.sym} 1120 350 0 1 {name=l49 sig_type=std_logic lab=o1}
N 1120 430 1120 450 {lab=VSS}
C {lab_pin.sym} 1120 450 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 1080 400 1060 400 {lab=o2}
C {lab_pin.sym} 1060 400 0 0 {name=l51 sig_type=std_logic lab=o2}
N 1120 400 1220 400 {lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=Mlatchn2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 370 1420 350 {lab=o2}
C {lab_pin.sym} 1420 350 0 1 {name=l53 sig_type=std_logic lab=o2}
N 1420 430 1420 450 {lab=VSS}
C {lab_pin.sym} 1420 450 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 1380 400 1360 400 {lab=o1}
C {lab_pin.sym} 1360 400 0 0 {name=l55 sig_type=std_logic lab=o1}
N 1420 400 1520 400 {lab=VSS}
C {lab_pin.sym} 1520 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=Minput1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 570 1120 550 {lab=o1}
C {lab_pin.sym} 1120 550 0 1 {name=l57 sig_type=std_logic lab=o1}
N 1120 630 1120 650 {lab=VSS}
C {lab_pin.sym} 1120 650 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 1080 600 1060 600 {lab=dp}
C {lab_pin.sym} 1060 600 0 0 {name=l59 sig_type=std_logic lab=dp}
N 1120 600 1220 600 {lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=Minput2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 570 1420 550 {lab=o2}
C {lab_pin.sym} 1420 550 0 1 {name=l61 sig_type=std_logic lab=o2}
N 1420 630 1420 650 {lab=VSS}
C {lab_pin.sym} 1420 650 0 1 {name=l62 sig_type=std_logic lab=VSS}
N 1380 600 1360 600 {lab=dn}
C {lab_pin.sym} 1360 600 0 0 {name=l63 sig_type=std_logic lab=dn}
N 1420 600 1520 600 {lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {BUFFERS} 1740 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Mbuffer1p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 -30 1820 -50 {lab=VIN}
C {lab_pin.sym} 1820 -50 0 1 {name=l65 sig_type=std_logic lab=VIN}
N 1820 30 1820 50 {lab=ob1}
C {lab_pin.sym} 1820 50 0 1 {name=l66 sig_type=std_logic lab=ob1}
N 1780 0 1760 0 {lab=o1}
C {lab_pin.sym} 1760 0 0 0 {name=l67 sig_type=std_logic lab=o1}
N 1820 0 1920 0 {lab=VIN}
C {lab_pin.sym} 1920 0 0 1 {name=l68 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=Mbuffer1n
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 170 1820 150 {lab=ob1}
C {lab_pin.sym} 1820 150 0 1 {name=l69 sig_type=std_logic lab=ob1}
N 1820 230 1820 250 {lab=VSS}
C {lab_pin.sym} 1820 250 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 1780 200 1760 200 {lab=o1}
C {lab_pin.sym} 1760 200 0 0 {name=l71 sig_type=std_logic lab=o1}
N 1820 200 1920 200 {lab=VSS}
C {lab_pin.sym} 1920 200 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=Mbuffer2p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 370 1820 350 {lab=VIN}
C {lab_pin.sym} 1820 350 0 1 {name=l81 sig_type=std_logic lab=VIN}
N 1820 430 1820 450 {lab=ob2}
C {lab_pin.sym} 1820 450 0 1 {name=l82 sig_type=std_logic lab=ob2}
N 1780 400 1760 400 {lab=o2}
C {lab_pin.sym} 1760 400 0 0 {name=l83 sig_type=std_logic lab=o2}
N 1820 400 1920 400 {lab=VIN}
C {lab_pin.sym} 1920 400 0 1 {name=l84 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=Mbuffer2n
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 570 1820 550 {lab=ob2}
C {lab_pin.sym} 1820 550 0 1 {name=l85 sig_type=std_logic lab=ob2}
N 1820 630 1820 650 {lab=VSS}
C {lab_pin.sym} 1820 650 0 1 {name=l86 sig_type=std_logic lab=VSS}
N 1780 600 1760 600 {lab=o2}
C {lab_pin.sym} 1760 600 0 0 {name=l87 sig_type=std_logic lab=o2}
N 1820 600 1920 600 {lab=VSS}
C {lab_pin.sym} 1920 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {SR LATCH} 2440 -160 0 0 0.5 0.5 {}
T {set by ob1, cleared through clear, held by two small inverters} 2440 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=Mset
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2520 -30 2520 -50 {lab=VIN}
C {lab_pin.sym} 2520 -50 0 1 {name=l129 sig_type=std_logic lab=VIN}
N 2520 30 2520 50 {lab=decision}
C {lab_pin.sym} 2520 50 0 1 {name=l130 sig_type=std_logic lab=decision}
N 2480 0 2460 0 {lab=ob1}
C {lab_pin.sym} 2460 0 0 0 {name=l131 sig_type=std_logic lab=ob1}
N 2520 0 2620 0 {lab=VIN}
C {lab_pin.sym} 2620 0 0 1 {name=l132 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=Mclear
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2520 170 2520 150 {lab=decision}
C {lab_pin.sym} 2520 150 0 1 {name=l133 sig_type=std_logic lab=decision}
N 2520 230 2520 250 {lab=VSS}
C {lab_pin.sym} 2520 250 0 1 {name=l134 sig_type=std_logic lab=VSS}
N 2480 200 2460 200 {lab=clear}
C {lab_pin.sym} 2460 200 0 0 {name=l135 sig_type=std_logic lab=clear}
N 2520 200 2620 200 {lab=VSS}
C {lab_pin.sym} 2620 200 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=Mclearp
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2820 -30 2820 -50 {lab=VIN}
C {lab_pin.sym} 2820 -50 0 1 {name=l137 sig_type=std_logic lab=VIN}
N 2820 30 2820 50 {lab=clear}
C {lab_pin.sym} 2820 50 0 1 {name=l138 sig_type=std_logic lab=clear}
N 2780 0 2760 0 {lab=ob2}
C {lab_pin.sym} 2760 0 0 0 {name=l139 sig_type=std_logic lab=ob2}
N 2820 0 2920 0 {lab=VIN}
C {lab_pin.sym} 2920 0 0 1 {name=l140 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=Mclearn
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2820 170 2820 150 {lab=clear}
C {lab_pin.sym} 2820 150 0 1 {name=l141 sig_type=std_logic lab=clear}
N 2820 230 2820 250 {lab=VSS}
C {lab_pin.sym} 2820 250 0 1 {name=l142 sig_type=std_logic lab=VSS}
N 2780 200 2760 200 {lab=ob2}
C {lab_pin.sym} 2760 200 0 0 {name=l143 sig_type=std_logic lab=ob2}
N 2820 200 2920 200 {lab=VSS}
C {lab_pin.sym} 2920 200 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=Mholdp1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3120 -30 3120 -50 {lab=VIN}
C {lab_pin.sym} 3120 -50 0 1 {name=l145 sig_type=std_logic lab=VIN}
N 3120 30 3120 50 {lab=decision}
C {lab_pin.sym} 3120 50 0 1 {name=l146 sig_type=std_logic lab=decision}
N 3080 0 3060 0 {lab=decisionb}
C {lab_pin.sym} 3060 0 0 0 {name=l147 sig_type=std_logic lab=decisionb}
N 3120 0 3220 0 {lab=VIN}
C {lab_pin.sym} 3220 0 0 1 {name=l148 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 200 0 0 {name=Mholdn1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3120 170 3120 150 {lab=decision}
C {lab_pin.sym} 3120 150 0 1 {name=l149 sig_type=std_logic lab=decision}
N 3120 230 3120 250 {lab=VSS}
C {lab_pin.sym} 3120 250 0 1 {name=l150 sig_type=std_logic lab=VSS}
N 3080 200 3060 200 {lab=decisionb}
C {lab_pin.sym} 3060 200 0 0 {name=l151 sig_type=std_logic lab=decisionb}
N 3120 200 3220 200 {lab=VSS}
C {lab_pin.sym} 3220 200 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=Mholdp2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3420 -30 3420 -50 {lab=VIN}
C {lab_pin.sym} 3420 -50 0 1 {name=l153 sig_type=std_logic lab=VIN}
N 3420 30 3420 50 {lab=decisionb}
C {lab_pin.sym} 3420 50 0 1 {name=l154 sig_type=std_logic lab=decisionb}
N 3380 0 3360 0 {lab=decision}
C {lab_pin.sym} 3360 0 0 0 {name=l155 sig_type=std_logic lab=decision}
N 3420 0 3520 0 {lab=VIN}
C {lab_pin.sym} 3520 0 0 1 {name=l156 sig_type=std_logic lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 200 0 0 {name=Mholdn2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3420 170 3420 150 {lab=decisionb}
C {lab_pin.sym} 3420 150 0 1 {name=l157 sig_type=std_logic lab=decisionb}
N 3420 230 3420 250 {lab=VSS}
C {lab_pin.sym} 3420 250 0 1 {name=l158 sig_type=std_logic lab=VSS}
N 3380 200 3360 200 {lab=decision}
C {lab_pin.sym} 3360 200 0 0 {name=l159 sig_type=std_logic lab=decision}
N 3420 200 3520 200 {lab=VSS}
C {lab_pin.sym} 3520 200 0 1 {name=l160 sig_type=std_logic lab=VSS}
