v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
L 4 -60 -10 -80 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VDD dir=inout}
L 4 -60 10 -80 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=IREF dir=in}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=IOUT dir=out}
T {VDD} -55 -16 0 0 0.2 0.2 {}
T {IREF} -55 4 0 0 0.2 0.2 {}
T {IOUT} 55 -16 0 1 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 35 0 0 0.25 0.25 {hcenter=true}
