* Trip points of the compliance detectors on slow gate ramps
.include ../spice/compliance_sink.spice
.include ../spice/compliance_source.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Ibias_sink ib_sink 0 5u
Ibias_source vdd ib_source 5u

* GATE RAMPS
* GN rises from 1 V to VDD and GP falls from VDD-1 V to VSS in 200 us, about
* 20 mV/us, so the trip delay of a few tens of ns adds under 1 mV. The 10 kohm
* stands for the amplifier output.
Vgn gn_source 0 PWL(0 1 10u 1 210u {vdd})
Rgn gn_source gn 10k
Vgp gp_source 0 PWL(0 {vdd-1} 10u {vdd-1} 210u 0)
Rgp gp_source gp 10k

* DETECTORS
xsink gn ib_sink flag_sink vdd vddl 0 compliance_sink
xsource gp ib_source flag_source vdd vddl 0 compliance_source
Cflag_sink flag_sink 0 10f
Cflag_source flag_source 0 10f

.control
set num_threads=1
save v(gn) v(gp) v(flag_sink) v(flag_source) v(vdd) v(vddl)
tran 10n 215u 0 50n
meas tran supply find v(vdd) at=1u
meas tran logic_supply find v(vddl) at=1u
let half = logic_supply/2
meas tran sink_time when v(flag_sink)=$&half rise=1 from=5u
meas tran source_time when v(flag_source)=$&half rise=1 from=5u
meas tran sink_gate find v(gn) at=sink_time
meas tran source_gate find v(gp) at=source_time
let trip_sink_v = sink_gate
let trip_source_v = supply - source_gate
echo "trip_sink_v = $&trip_sink_v"
echo "trip_source_v = $&trip_source_v"
.endc

.end
