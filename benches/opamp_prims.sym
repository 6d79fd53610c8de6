v {xschem version=3.4.7 file_version=1.2
* the amplifier assembled from the primitives' extracted netlists, defined in build/schematic/opamp_prims.spice
}
G {}
K {type=primitive
format="@name @pinlist opamp_prims"
template="name=X2"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
L 4 0 -140 0 -160 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
L 4 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
L 4 -80 -100 -100 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=INP dir=in}
L 4 -80 -60 -100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INN dir=in}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=OUT dir=out}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM0 dir=inout}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM1 dir=inout}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIM2 dir=inout}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=TRIM3 dir=inout}
L 4 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=TRIM4 dir=inout}
L 4 -80 120 -100 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=TRIM5 dir=inout}
T {VDD} 0 -136 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 124 0 0 0.2 0.2 {hcenter=true}
T {INP} -75 -106 0 0 0.2 0.2 {}
T {INN} -75 -66 0 0 0.2 0.2 {}
T {OUT} 75 -86 0 1 0.2 0.2 {}
T {TRIM0} -75 14 0 0 0.2 0.2 {}
T {TRIM1} -75 34 0 0 0.2 0.2 {}
T {TRIM2} -75 54 0 0 0.2 0.2 {}
T {TRIM3} -75 74 0 0 0.2 0.2 {}
T {TRIM4} -75 94 0 0 0.2 0.2 {}
T {TRIM5} -75 114 0 0 0.2 0.2 {}
T {opamp_prims} 0 -116 0 0 0.3 0.3 {hcenter=true}
T {@name} 8 145 0 0 0.25 0.25 {}
