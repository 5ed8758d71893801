* felstim analog top
.include dac_r2r.spice
.include sh_sink.spice
.include sh_flying.spice
.include driver_core.spice
.include contact_matrix.spice
.include level_shift.spice
.include supply_guard.spice
.include bias.spice
.include compliance_sink.spice
.include compliance_source.spice

.subckt felstim VDD VSS VDDL VREF IBIAS E0 E1 E2 E3 E4 E5 E6 E7 CASE B0 B1 B2 B3 B4 TRK TRKB
+ PHI1 PHI2 PRE_N EN_SNK EN_SRC SA SC SRH SRL DA DC DIS
+ ST0 ST1 ST2 ST3 ST4 ST5 ST6 ST7 RT0 RT1 RT2 RT3 RT4 RT5 RT6 RT7 RT8 SUPPLY_OK COMP_SNK COMP_SRC

* REFERENCE AND HOLDS
* The DAC ground and both hold references sit on the core's Kelvin taps at
* the sense resistor ends, and the output current returns to the rails
* through VSSP and VDDP alone.
Xdac VREF VDAC B0 B1 B2 B3 B4 VDDL VSSS dac_r2r
Xhold_sink VDAC VHN TRK TRKB VDDL VSSS sh_sink
Xhold_source VDAC VHP PHI1_H PHI1B_H PHI2_H PHI2B_H PRE_H PREB_H VDDS VSSS VDD VSS sh_flying

* CORE AND CONTACTS
Xbias IBIAS IBN IBP IDN IDP VDD VSS bias
Xcore VHN VHP SNK SRC EN_SNK_H EN_SNKB_H EN_SRC_H EN_SRCB_H IBN IBP VDD VSS VDD VSS VDDS VSSS
+ SNSN SNSN SNSP SNSP GN GP driver_core
* The detectors sit beside the core on its gate ports.
Xdetect_sink GN IDN COMP_SNK VDD VDDL VSS compliance_sink
Xdetect_source GP IDP COMP_SRC VDD VDDL VSS compliance_source
Xmatrix SRC SNK E0 E1 E2 E3 E4 E5 E6 E7 CASE SA_H SAB_H SC_H SCB_H SRH_H SRHB_H SRL_H SRLB_H
+ DA_H DAB_H DC_H DCB_H DIS_H DISB_H
+ ST0_H ST1_H ST2_H ST3_H ST4_H ST5_H ST6_H ST7_H STB0_H STB1_H STB2_H STB3_H STB4_H STB5_H STB6_H STB7_H
+ RTB0_H RTB1_H RTB2_H RTB3_H RTB4_H RTB5_H RTB6_H RTB7_H RTB8_H VDD VSS contact_matrix

* 5 V CONTROLS
* PRE_N enters the shifter so that its forced state (OUT low) asserts PRE.
* SUPPLY_OK holds the sequencer in reset with the shifters.
Xguard VDDL VDD VSS GRST GRSTB SUPPLY_OK supply_guard
Xshift_phi1 PHI1 GRST PHI1_H PHI1B_H VDDL VDD VSS level_shift
Xshift_phi2 PHI2 GRST PHI2_H PHI2B_H VDDL VDD VSS level_shift
Xshift_pre PRE_N GRST PREB_H PRE_H VDDL VDD VSS level_shift
Xshift_en_snk EN_SNK GRST EN_SNK_H EN_SNKB_H VDDL VDD VSS level_shift
Xshift_en_src EN_SRC GRST EN_SRC_H EN_SRCB_H VDDL VDD VSS level_shift
Xshift_sa SA GRST SA_H SAB_H VDDL VDD VSS level_shift
Xshift_sc SC GRST SC_H SCB_H VDDL VDD VSS level_shift
Xshift_srh SRH GRST SRH_H SRHB_H VDDL VDD VSS level_shift
Xshift_srl SRL GRST SRL_H SRLB_H VDDL VDD VSS level_shift
Xshift_da DA GRST DA_H DAB_H VDDL VDD VSS level_shift
Xshift_dc DC GRST DC_H DCB_H VDDL VDD VSS level_shift
Xshift_dis DIS GRST DIS_H DISB_H VDDL VDD VSS level_shift

* masks
Xshift_st0 ST0 GRST ST0_H STB0_H VDDL VDD VSS level_shift
Xshift_st1 ST1 GRST ST1_H STB1_H VDDL VDD VSS level_shift
Xshift_st2 ST2 GRST ST2_H STB2_H VDDL VDD VSS level_shift
Xshift_st3 ST3 GRST ST3_H STB3_H VDDL VDD VSS level_shift
Xshift_st4 ST4 GRST ST4_H STB4_H VDDL VDD VSS level_shift
Xshift_st5 ST5 GRST ST5_H STB5_H VDDL VDD VSS level_shift
Xshift_st6 ST6 GRST ST6_H STB6_H VDDL VDD VSS level_shift
Xshift_st7 ST7 GRST ST7_H STB7_H VDDL VDD VSS level_shift
Xshift_rt0 RT0 GRST RT0_H RTB0_H VDDL VDD VSS level_shift
Xshift_rt1 RT1 GRST RT1_H RTB1_H VDDL VDD VSS level_shift
Xshift_rt2 RT2 GRST RT2_H RTB2_H VDDL VDD VSS level_shift
Xshift_rt3 RT3 GRST RT3_H RTB3_H VDDL VDD VSS level_shift
Xshift_rt4 RT4 GRST RT4_H RTB4_H VDDL VDD VSS level_shift
Xshift_rt5 RT5 GRST RT5_H RTB5_H VDDL VDD VSS level_shift
Xshift_rt6 RT6 GRST RT6_H RTB6_H VDDL VDD VSS level_shift
Xshift_rt7 RT7 GRST RT7_H RTB7_H VDDL VDD VSS level_shift
Xshift_rt8 RT8 GRST RT8_H RTB8_H VDDL VDD VSS level_shift

* WIRE LOADS
Cw_vdac VDAC VSS 40f
Cw_vhn VHN VSS 30f
Cw_vhp VHP VSS 30f
Cw_snk SNK VSS 60f
Cw_src SRC VSS 60f
Cw_e0 E0 VSS 200f
Cw_e1 E1 VSS 200f
Cw_e2 E2 VSS 200f
Cw_e3 E3 VSS 200f
Cw_e4 E4 VSS 200f
Cw_e5 E5 VSS 200f
Cw_e6 E6 VSS 200f
Cw_e7 E7 VSS 200f
Cw_case CASE VSS 200f
Cw_ok SUPPLY_OK VSS 20f
Cw_comp_snk COMP_SNK VSS 20f
Cw_comp_src COMP_SRC VSS 20f
Cw_gn GN VSS 20f
Cw_gp GP VSS 20f
.ends felstim
