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
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=PT dir=out}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=PC dir=out}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=NC dir=out}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=PTAIL dir=out}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=RP dir=out}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=RN dir=out}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=BHD dir=out}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=QB dir=out}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 84 0 0 0.2 0.2 {hcenter=true}
T {PT} 75 -76 0 1 0.2 0.2 {}
T {PC} 75 -56 0 1 0.2 0.2 {}
T {NC} 75 -36 0 1 0.2 0.2 {}
T {PTAIL} 75 -16 0 1 0.2 0.2 {}
T {RP} 75 4 0 1 0.2 0.2 {}
T {RN} 75 24 0 1 0.2 0.2 {}
T {BHD} 75 44 0 1 0.2 0.2 {}
T {QB} 75 64 0 1 0.2 0.2 {}
T {@symname} 0 -76 0 0 0.3 0.3 {hcenter=true}
T {@name} 8 105 0 0 0.25 0.25 {}
