v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {primitives/opamp_input_p.sym} 0 0 0 0 {name=X1}
C {primitives/opamp_no_such_cell.sym} 0 200 0 0 {name=X2}
