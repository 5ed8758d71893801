* core and contact matrix of the block pulse benches, with E0 in STIM and the case in RET
* A bench that includes this drives the loop enables, the switch controls and
* DIS as shifter outputs (en_snk, sa, dis and their complements), and the mask
* nodes stim0, stimb0 and retb0 of E0. E1 and E2 stay out of STIM, E1 out of
* RET and the case in RET, unless the bench alters their mask sources. The
* compliance detectors watch the core's gates.
.include ../spice/contact_matrix.spice
.include contacts.inc

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
Vhigh high 0 {vdd}
Ibias vdd ibias 10u
xbias ibias ibn ibp idn idp vdd 0 bias

* HELD VOLTAGES, CODE 31
* The hold capacitors charge through 100 Mohm, so they keep the charge that
* the loop enables put on them.
Vheldn heldn 0 0.31
Rheldn heldn vhn 100meg
xchn vhn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Vheldp heldp 0 {vdd-0.31}
Rheldp heldp vhp 100meg
xchp vhp vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* CORE, CONTACT MATRIX AND ELECTRODES
xcore vhn vhp snk src en_snk en_snkb en_src en_srcb ibn ibp vdd 0 vdd 0
+ vdd 0 snsn snsn snsp snsp core_gn core_gp driver_core
Vstim1 stim1 0 0
Vstimb1 stimb1 0 {vdd}
Vstim2 stim2 0 0
Vstimb2 stimb2 0 {vdd}
Vretb1 retb1 0 {vdd}
Vretb8 retb8 0 0
xmatrix src snk e_stim e1 e2 e3 e4 e5 e6 e7 e_ret sa sab sc scb srh srhb srl srlb
+ da dab dc dcb dis disb stim0 stim1 stim2 0 0 0 0 0 stimb0 stimb1 stimb2 high high high high high
+ retb0 retb1 high high high high high high retb8 vdd 0 contact_matrix
xdetect_sink core_gn idn flag_snk vdd vddl 0 compliance_sink
xdetect_source core_gp idp flag_src vdd vddl 0 compliance_source
Xothers e1 e2 e3 e4 e5 e6 e7 e_ret other_contacts
Cw_estim e_stim 0 200f
Cw_eret e_ret 0 200f
Vsense e_stim e_access 0
Raccess e_access e_double 1k
Rfaradaic e_double e_ret 10k
Cdouble e_double e_ret 100n
