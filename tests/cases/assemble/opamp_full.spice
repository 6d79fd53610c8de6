* a small amplifier netlist in the form of build/schematic/opamp_full.spice
.subckt opamp VDD VSS INP INN OUT
Xbias VDD VSS NB QB bias
Xinput_stage VDD VSS INP INN FL input_stage
Xfolded_cascode VDD VSS FL QB OUT folded_cascode
Xoutput_stage VDD VSS OUT output_stage
.ends

.subckt bias VDD VSS NB QB
Rbias NB VSS 10k
Xhelper_sink QB NB VSS VSS opamp_helper
.ends

.subckt input_stage VDD VSS INP INN FL
Rin INP FL 1k
.ends

.subckt folded_cascode VDD VSS FL QB OUT
Xhelper VDD ML QB VSS opamp_helper
Xhelper_cap ML QB opamp_helper_cap
Xnpn_mirror FL ML QB VSS opamp_npn_mirror
Rload ML VDD 100k
.ends

.subckt output_stage VDD VSS OUT
Rout OUT VSS 20k
.ends

* opamp_helper, written by the Ondril layout generator
.subckt opamp_helper D G S B
XA1 D G S B sg13_hv_nmos w=9.0u l=1.0u ng=1
.ends opamp_helper

* opamp_helper_cap, written by the Ondril layout generator
.subckt opamp_helper_cap TA BOT
XCA1 TA BOT cap_cmim w=10.0u l=10.0u
.ends opamp_helper_cap

* opamp_npn_mirror, written by the Ondril layout generator
.subckt opamp_npn_mirror CA B EA SUB
XQA1 CA B EA SUB npn13G2 Nx=1 selft=0
.ends opamp_npn_mirror
