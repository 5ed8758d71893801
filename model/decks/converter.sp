* Voltage-to-current converters with ideal held voltages: loop transfer, sense resistors,
* output impedance and current against contact voltage

.include loops.inc

* HELD VOLTAGES
.param held=0.31
Vheldn heldn 0 {held}
Rheldn heldn vhn 10k
xchn vhn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Vheldp heldp 0 {vdd-held}
Rheldp heldp vhp 10k
xchp vhp vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* SENSE RESISTORS
* Both loops off and their outputs open, so a forced full-scale current
* flows through the sense resistor alone.
Ibiasr vdd ibiasr 10u
xbiasr ibiasr ibnr ibpr vdd 0 vdd 0 bias
xcorer vhn vhp snkr srcr off offb off offb ibnr ibpr vdd 0 vdd 0
+ vdd 0 snsr snsr snspr snspr corer_gn corer_gp driver_core
Isinkr 0 snsr 1.5m
Isourcer snspr 0 1.5m

* CONTACT
* Mid-swing for the operating points, then down to 0 V and a ramp to VDD
* over 100 ms, slow enough to read as a DC sweep.
Vcontact contact 0 PWL(0 {vdd/2} 0.2m {vdd/2} 10.2m 0 10.4m 0 110.4m {vdd}) ac 1
Vsensen contact contactn 0
Vsensep contact contactp 0

.control
set num_threads=1

* LOOP TRANSFER AT FULL SCALE AND HALF SCALE
op
let held_sink_high_mv = v(vhn) * 1000
let held_source_high_mv = (v(vdd) - v(vhp)) * 1000
let sense_sink_high_mv = v(snsn) * 1000
let sense_source_high_mv = (v(vdd) - v(snsp)) * 1000
let forced_sink_mv = v(snsr) * 1000
let forced_source_mv = (v(vdd) - v(snspr)) * 1000
print held_sink_high_mv held_source_high_mv sense_sink_high_mv sense_source_high_mv
print forced_sink_mv forced_source_mv

ac dec 1 1 1
let zout_sink_mohm = 1e-6/mag(i(vsensen))
let zout_source_mohm = 1e-6/mag(i(vsensep))
print zout_sink_mohm zout_source_mohm

alterparam held = 0.16
reset
op
let held_sink_low_mv = v(vhn) * 1000
let held_source_low_mv = (v(vdd) - v(vhp)) * 1000
let sense_sink_low_mv = v(snsn) * 1000
let sense_source_low_mv = (v(vdd) - v(snsp)) * 1000
print held_sink_low_mv held_source_low_mv sense_sink_low_mv sense_source_low_mv

* CURRENT AGAINST CONTACT VOLTAGE, FULL SCALE
* The loop nodes are written too, so that the output devices are fitted
* without the contact switch, which the model takes from its own run.
alterparam held = 0.31
reset
save v(contact) i(vsensen) i(vsensep) v(snkn) v(srcp)
tran 1m 110.4m 0 1m
linearize v(contact) i(vsensen) i(vsensep) v(snkn) v(srcp)
wrdata converter_curve.txt v(contact) i(vsensen) i(vsensep) v(snkn) v(srcp)
.endc

.end
