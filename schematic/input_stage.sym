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
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=in}
L 4 -80 -10 -100 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INN dir=in}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=PTAIL dir=in}
L 4 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=PC dir=in}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=FL dir=out}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=FR dir=out}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=TA dir=out}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=TB dir=out}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
T {INP} -75 -36 0 0 0.2 0.2 {}
T {INN} -75 -16 0 0 0.2 0.2 {}
T {PTAIL} -75 4 0 0 0.2 0.2 {}
T {PC} -75 24 0 0 0.2 0.2 {}
T {FL} 75 -36 0 1 0.2 0.2 {}
T {FR} 75 -16 0 1 0.2 0.2 {}
T {TA} 75 4 0 1 0.2 0.2 {}
T {TB} 75 24 0 1 0.2 0.2 {}
T {@symname} 0 -36 0 0 0.3 0.3 {hcenter=true}
T {@name} 8 65 0 0 0.25 0.25 {}
