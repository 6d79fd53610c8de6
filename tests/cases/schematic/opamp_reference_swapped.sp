* opamp_reference.sp with INN and INP exchanged on Xinput_p, which the comparison must reject
* Reference connectivity of the amplifier, by sub-block. Every X line calls the
* primitive cell opamp_<entry> (build/cells/opamp_<entry>.spice, ports in the
* .subckt order given in brackets). Net names are the ones to use in the schematics.

* ---------------- bias: ports VDD VSS PT PC NC PTAIL RP RN BHD QB
* PTAT core
Xptat_npn        C8 VBQ VBQ E8 VSS VSS      opamp_ptat_npn        [C8 C1 B E8 E1 SUB]
Xptat_resistor   E8 VSS VSS                 opamp_ptat_resistor   [R1A R1B SUB]
Xptat_cascode    NG PB NG VBQ C8 VSS        opamp_ptat_cascode    [DA DB G SA SB B]
Xptat_mirror     PB NG VDD VDD              opamp_ptat_mirror     [DR DO S B]
* start-up
Xstartup_trickle  Y VSS VDD VDD             opamp_startup_trickle  [D G S B]
Xstartup_detector Y VBQ VSS VSS             opamp_startup_detector [D G S B]
Xstartup_injector PB Y VSS VSS              opamp_startup_injector [D G S B]
* NMOS PTAT reference
Xbias_n_feed     NB PB VDD VDD              opamp_bias_n_feed     [D G S B]
Xbias_n          NB NB VSS VSS              opamp_bias_n          [D G S B]
Xtail_reference  PTAIL NB VSS VSS           opamp_tail_reference  [D G S B]
Xtop_reference   PT NB VSS VSS              opamp_top_reference   [D G S B]
Xtop_bias        PT PT VDD VDD              opamp_top_bias        [D G S B]
* base-current helper supply and sink
Xhelper_limit    BHD PB VDD VDD             opamp_helper_limit    [D G S B]
Xhelper_sink     QB NB VSS VSS              opamp_helper_sink     [D G S B]
* NMOS cascode gate from a replica of the NMOS output device
Xncas_feed       NC PB VDD VDD              opamp_ncas_feed       [D G S B]
Xncas_shift      NC NC XN VSS               opamp_ncas_shift      [D G S B]
Xncas_replica    XN XN VSS VSS              opamp_ncas_replica    [D G S B]
* PMOS cascode gate (also the handover switch gate) from a replica of the PMOS output device
Xpcas_replica    XP XP VDD VDD              opamp_pcas_replica    [D G S B]
Xpcas_shift      PC PC XP VDD               opamp_pcas_shift      [D G S B]
Xpcas_sink       PC NB VSS VSS              opamp_pcas_sink       [D G S B]
* flat reference: Vbe over rppd plus a PTAT part
Xflat_follower   PF NG FV VSS               opamp_flat_follower   [D G S B]
Xflat_resistor   FV VSS VSS                 opamp_flat_resistor   [R1A R1B SUB]
Xflat_ptat       PF NB VSS VSS              opamp_flat_ptat       [D G S B]
Xflat_p          PF PF VDD VDD              opamp_flat_p          [D G S B]
Xflat_n_feed     NF PF VDD VDD              opamp_flat_n_feed     [D G S B]
Xflat_n          NF NF VSS VSS              opamp_flat_n          [D G S B]
* class-AB replica stack currents (RP is sunk, RN is sourced)
Xreplica_sink_ptat   RP NB VSS VSS          opamp_replica_sink_ptat   [D G S B]
Xreplica_sink_flat   RP NF VSS VSS          opamp_replica_sink_flat   [D G S B]
Xreplica_source_ptat RN PB VDD VDD          opamp_replica_source_ptat [D G S B]
Xreplica_source_flat RN PF VDD VDD          opamp_replica_source_flat [D G S B]

* ---------------- input_stage: ports VDD VSS INP INN PTAIL PC FL FR TA TB
Xinput_p   FL FR INP INN CS VDD             opamp_input_p    [DA DB GA GB S B]
Xinput_n   TA TB INN INP NS VSS             opamp_input_n    [DA DB GA GB S B]
Xtail      PTAIL CS VDD VDD                 opamp_tail       [DR DO S B]
Xcm_switch SW SW PC PC CS VDD               opamp_cm_switch  [DA DB GA GB S B]
Xtail_n    SW NS VSS VSS                    opamp_tail_n     [DR DO S B]

* ---------------- folded_cascode: ports VDD VSS PT PC NC FL FR TA TB BP BN BHD QB
Xtop_source       TA TB PT PT VDD VDD       opamp_top_source       [DA DB GA GB S B]
Xtop_cascode      ML BP PC TA TB VDD        opamp_top_cascode      [DA DB G SA SB B]
Xnmos_cascode     ML BN NC FL FR VSS        opamp_nmos_cascode     [DA DB G SA SB B]
Xnpn_mirror       FL FR QB EA EB VSS        opamp_npn_mirror       [CA CB B EA EB SUB]
Xnpn_degeneration EA VSS EB VSS VSS         opamp_npn_degeneration [R1A R1B R2A R2B SUB]
Xhelper           BHD ML QB VSS             opamp_helper           [D G S B]
Xclamp_a          VSS EA FL FL              opamp_fold_clamp       [D G S B]
Xclamp_b          VSS EB FR FR              opamp_fold_clamp       [D G S B]
Xhelper_cap       ML QB                     opamp_helper_cap       [TA BOT]

* ---------------- output_stage: ports VDD VSS BP BN RP RN OUT
Xclass_ab_p  RP BN R1 BP VDD                opamp_class_ab_p [DR DO SR SO B]
Xclass_ab_n  RN BP R3 BN VSS                opamp_class_ab_n [DR DO SR SO B]
Xoutput_p    R1 OUT BP VDD VDD              opamp_output_p   [DR DO GO S B]
Xoutput_n    R3 OUT BN VSS VSS              opamp_output_n   [DR DO GO S B]
Xmiller_cap  CP CN OUT                      opamp_miller_cap [TA TB BOT]
Xnulling_res CP BP CN BN VSS                opamp_nulling_res [R1A R1B R2A R2B SUB]

* ---------------- opamp: ports VDD VSS INP INN OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
* instances of the four blocks; TRIM0..TRIM5 connect to nothing inside until the trim DAC exists
