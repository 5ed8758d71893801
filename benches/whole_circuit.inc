* felstim with the sequencer's gates and the electrode model, for the whole-circuit benches
* A bench that includes this defines the pin sources rst_source, code_source,
* sample_source, phase_source and enable_source.
.include ../spice/felstim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include sequencer.inc
.include contacts.inc

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
Vref vref_source 0 0.32
Rref vref_source vref 10
Ibias vdd ibias 10u

* PINS
* Program A is E0 to the case and program B is E3 to E4, each selected by
* its mask source. C3 and C1 follow code_source and C4, C2 and C0 follow
* code_even_source, so code 31 becomes 10 with code_even low. No other
* driver is on the lead.
Xd_rst rst_source rst_n pin_drive
Xd_code code_source code pin_drive
Xd_code_even code_even_source code_even pin_drive
Xd_program_a program_a_source program_a pin_drive
Xd_program_b program_b_source program_b pin_drive
Xd_sample sample_source sample pin_drive
Xd_phase phase_source phase pin_drive
Xd_enable enable_source enable pin_drive

* SEQUENCER
Xctrl rst_n supply_ok code_even code code_even code code_even sample phase enable
+ 0 0 0 0 program_b 0 0 program_a program_a 0 0 0 program_b 0 0 0 0 0 comp_snk comp_src
+ b4 b3 b2 b1 b0 trk trkb phi1 phi2 pre_n en_snk en_src sa sc srh srl da dc dis
+ ston7 ston6 ston5 ston4 ston3 ston2 ston1 ston0
+ reton8 reton7 reton6 reton5 reton4 reton3 reton2 reton1 reton0 ready busy_out error compliance
+ vddl sequencer

* DRIVER AND ELECTRODE
Xdut vdd 0 vddl vref ibias e_stim e1 e2 e3 e4 e5 e6 e7 e_ret b0 b1 b2 b3 b4 trk trkb
+ phi1 phi2 pre_n en_snk en_src sa sc srh srl da dc dis
+ ston0 ston1 ston2 ston3 ston4 ston5 ston6 ston7
+ reton0 reton1 reton2 reton3 reton4 reton5 reton6 reton7 reton8 supply_ok comp_snk comp_src felstim
Xothers e1 e2 e3 e4 e5 e6 e7 e_ret other_contacts
Vsense e_stim e_access 0
Raccess e_access e_double 1k
Rfaradaic e_double e_ret 10k
Cdouble e_double e_ret 100n
