* VDD current less the contact current, whole circuit, each loop enabled in turn
.include whole_circuit.inc

* PINS
Vrst rst_source 0 PWL(0 0 2u 0 2.005u {vddl})
Vcode code_source 0 {vddl}
Vcode_even code_even_source 0 {vddl}
Vprogram_a program_a_source 0 {vddl}
Vprogram_b program_b_source 0 0
Vsample sample_source 0 PWL(0 0 3.03u 0 3.035u {vddl} 4.03u {vddl} 4.035u 0)
Vphase phase_source 0 PWL(0 0 90u 0 90.005u {vddl})
Venable enable_source 0 PWL(0 0
+ 60.037u 0 60.042u {vddl} 80.037u {vddl} 80.042u 0
+ 100.037u 0 100.042u {vddl} 120.037u {vddl} 120.042u 0)

* XSPICE lowers trtol to 1 whenever A devices are present. Every A device
* here backs up with a rejected step, so it is raised instead. The figure is a
* mean supply current, which the held voltages and the switching edges do not
* reach at this level, so the truncation error check is relaxed to 20 with a
* charge floor of 0.1 pC.
.option xtrtol=20 chgtol=1e-13 klu
.control
set num_threads=1
save i(vdd) i(vsense)
tran 20n 126u 0 200n
meas tran supply_sink avg i(vdd) from=70u to=84u
meas tran contact_sink avg i(vsense) from=70u to=84u
meas tran supply_source avg i(vdd) from=110u to=124u
meas tran contact_source avg i(vsense) from=110u to=124u
let quiescent_sink = 1e6*(abs(supply_sink) - abs(contact_sink))
let quiescent_source = 1e6*(abs(supply_source) - abs(contact_source))
echo "vdd_ua = $&quiescent_sink"
echo "vdd_ua = $&quiescent_source"
.endc
.end
