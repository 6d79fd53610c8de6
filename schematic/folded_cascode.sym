v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 0 -100 0 -120 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 4 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 -80 -80 -100 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=PT dir=in}
L 4 -80 -60 -100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=PC dir=in}
L 4 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=NC dir=in}
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=FL dir=in}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=FR dir=in}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=TA dir=in}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=TB dir=in}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=BP dir=out}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=BN dir=out}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=BHD dir=in}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=QB dir=in}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 84 0 0 0.2 0.2 {hcenter=true}
T {PT} -75 -86 0 0 0.2 0.2 {}
T {PC} -75 -66 0 0 0.2 0.2 {}
T {NC} -75 -46 0 0 0.2 0.2 {}
T {FL} -75 -26 0 0 0.2 0.2 {}
T {FR} -75 -6 0 0 0.2 0.2 {}
T {TA} -75 14 0 0 0.2 0.2 {}
T {TB} -75 34 0 0 0.2 0.2 {}
T {BHD} -75 54 0 0 0.2 0.2 {}
T {QB} -75 74 0 0 0.2 0.2 {}
T {BP} 75 -16 0 1 0.2 0.2 {}
T {BN} 75 4 0 1 0.2 0.2 {}
T {@symname} 0 -76 0 0 0.3 0.3 {hcenter=true}
T {@name} 8 105 0 0 0.25 0.25 {}
