* felstim analog top
.include dac_r2r.spice
.include sh_sink.spice
.include sh_flying.spice
.include driver_core.spice
.include hbridge.spice
.include level_shift.spice
.include supply_guard.spice
.include bias.spice

.subckt felstim VDD VSS VDDL VREF IBIAS E_STIM E_RET B0 B1 B2 B3 B4 TRK TRKB
+ PHI1 PHI2 PRE_N EN_SNK EN_SRC SA SC SRH SRL DA DC SUPPLY_OK

* REFERENCE AND HOLDS
* The Kelvin taps VSSS and VDDS are the sense resistor ends. In the schematic
* they are the rails themselves, and the drawn core adds its own strap.
Xdac VREF VDAC B0 B1 B2 B3 B4 VDDL VSS dac_r2r
Xhold_sink VDAC VHN TRK TRKB VDDL VSS sh_sink
Xhold_source VDAC VHP PHI1_H PHI1B_H PHI2_H PHI2B_H PRE_H PREB_H VDD VSS VDD VSS sh_flying

* CORE AND BRIDGE
Xbias IBIAS IBN IBP VDD VSS bias
Xcore VHN VHP SNK SRC EN_SNK_H EN_SNKB_H EN_SRC_H EN_SRCB_H IBN IBP VDD VSS VDD VSS
+ SNSN SNSN SNSP SNSP driver_core
Xbridge SRC SNK E_STIM E_RET SA_H SAB_H SC_H SCB_H SRH_H SRHB_H SRL_H SRLB_H
+ DA_H DAB_H DC_H DCB_H VDD VSS hbridge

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

* WIRE LOADS
Cw_vdac VDAC VSS 40f
Cw_vhn VHN VSS 30f
Cw_vhp VHP VSS 30f
Cw_snk SNK VSS 60f
Cw_src SRC VSS 60f
Cw_estim E_STIM VSS 200f
Cw_eret E_RET VSS 200f
Cw_ok SUPPLY_OK VSS 20f
.ends felstim
