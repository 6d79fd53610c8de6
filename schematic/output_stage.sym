v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 0 -60 0 -80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 -80 -30 -100 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=BP dir=in}
L 4 -80 -10 -100 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=BN dir=in}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=RP dir=in}
L 4 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=RN dir=in}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
T {BP} -75 -36 0 0 0.2 0.2 {}
T {BN} -75 -16 0 0 0.2 0.2 {}
T {RP} -75 4 0 0 0.2 0.2 {}
T {RN} -75 24 0 0 0.2 0.2 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
T {@symname} 0 -36 0 0 0.3 0.3 {hcenter=true}
T {@name} 8 65 0 0 0.25 0.25 {}
