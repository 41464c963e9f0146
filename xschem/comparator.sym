v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 80 0 100 0 {}
L 4 0 -130 0 -110 {}
L 4 0 110 0 130 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=clock dir=in sim_pinnumber=1}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vref dir=in sim_pinnumber=2}
B 5 -102.5 -52.5 -97.5 -47.5 {name=sense dir=in sim_pinnumber=3}
B 5 -102.5 -32.5 -97.5 -27.5 {name=calibrate dir=in sim_pinnumber=11}
B 5 -102.5 -12.5 -97.5 -7.5 {name=trim0 dir=in sim_pinnumber=5}
B 5 -102.5 7.5 -97.5 12.5 {name=trim1 dir=in sim_pinnumber=6}
B 5 -102.5 27.5 -97.5 32.5 {name=trim2 dir=in sim_pinnumber=7}
B 5 -102.5 47.5 -97.5 52.5 {name=trim3 dir=in sim_pinnumber=8}
B 5 -102.5 67.5 -97.5 72.5 {name=trim4 dir=in sim_pinnumber=9}
B 5 -102.5 87.5 -97.5 92.5 {name=trim5 dir=in sim_pinnumber=10}
B 5 97.5 -2.5 102.5 2.5 {name=decision dir=out sim_pinnumber=4}
B 5 -2.5 -132.5 2.5 -127.5 {name=VIN dir=inout sim_pinnumber=12}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout sim_pinnumber=13}
T {clock} -75 -97 0 0 0.2 0.2 {}
T {vref} -75 -77 0 0 0.2 0.2 {}
T {sense} -75 -57 0 0 0.2 0.2 {}
T {calibrate} -75 -37 0 0 0.2 0.2 {}
T {trim0} -75 -17 0 0 0.2 0.2 {}
T {trim1} -75 3 0 0 0.2 0.2 {}
T {trim2} -75 23 0 0 0.2 0.2 {}
T {trim3} -75 43 0 0 0.2 0.2 {}
T {trim4} -75 63 0 0 0.2 0.2 {}
T {trim5} -75 83 0 0 0.2 0.2 {}
T {decision} 75 -7 0 1 0.2 0.2 {}
T {VIN} 5 -107 0 0 0.2 0.2 {}
T {VSS} 5 93 0 0 0.2 0.2 {}
T {@symname} 20 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -130 0 0 0.25 0.25 {}
