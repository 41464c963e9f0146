v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=clock dir=in sim_pinnumber=1}
B 5 -102.5 -2.5 -97.5 2.5 {name=vref dir=in sim_pinnumber=2}
B 5 -102.5 37.5 -97.5 42.5 {name=sense dir=in sim_pinnumber=3}
B 5 97.5 -2.5 102.5 2.5 {name=decision dir=out sim_pinnumber=4}
B 5 -2.5 -82.5 2.5 -77.5 {name=VIN dir=inout sim_pinnumber=5}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=6}
T {clock} -75 -47 0 0 0.2 0.2 {}
T {vref} -75 -7 0 0 0.2 0.2 {}
T {sense} -75 33 0 0 0.2 0.2 {}
T {decision} 75 -7 0 1 0.2 0.2 {}
T {VIN} 5 -57 0 0 0.2 0.2 {}
T {VSS} 5 43 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -80 0 0 0.25 0.25 {}
