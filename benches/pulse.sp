* Full-scale biphasic pulse, whole circuit with the sequencer, both phase orders
.include whole_circuit.inc

* PINS
* ENABLE edges sit 37 ns and 61 ns off the 100 ns clock grid.
Vrst rst_source 0 PWL(0 0 2u 0 2.005u {vddl})
Vcode code_source 0 {vddl}
Vcode_even code_even_source 0 {vddl}
Vprogram_a program_a_source 0 {vddl}
Vprogram_b program_b_source 0 0
Vsample sample_source 0 PWL(0 0 3.03u 0 3.035u {vddl} 4.03u {vddl} 4.035u 0)
Vphase phase_source 0 PWL(0 0 165u 0 165.005u {vddl} 400u {vddl} 400.005u 0)
Venable enable_source 0 PWL(0 0
+ 60.037u 0 60.042u {vddl} 150.037u {vddl} 150.042u 0
+ 170.037u 0 170.042u {vddl} 260.037u {vddl} 260.042u 0
+ 300.061u 0 300.066u {vddl} 390.061u {vddl} 390.066u 0
+ 410.061u 0 410.066u {vddl} 500.061u {vddl} 500.066u 0)

* STEERING EDGES
* Each steering edge is stepped at 0.2 ns for 20 ns from its clock edge. The
* truncation error check alone steps over the sub-ns skew between the contact
* and return switches, so the spike at the contact and the held steps that
* follow it came out of the step size instead of the circuit. The grid sits on
* the clock edges that the ENABLE edges above lead to, and must move with them.
Vstep_cat1_on step_cat1_on 0 PULSE(0 1 65.45u 0.2n 0.2n 0 0.4n 50)
Vstep_cat1_off step_cat1_off 0 PULSE(0 1 155.45u 0.2n 0.2n 0 0.4n 50)
Vstep_an1_on step_an1_on 0 PULSE(0 1 175.45u 0.2n 0.2n 0 0.4n 50)
Vstep_an1_off step_an1_off 0 PULSE(0 1 265.45u 0.2n 0.2n 0 0.4n 50)
Vstep_an2_on step_an2_on 0 PULSE(0 1 305.55u 0.2n 0.2n 0 0.4n 50)
Vstep_an2_off step_an2_off 0 PULSE(0 1 395.55u 0.2n 0.2n 0 0.4n 50)
Vstep_cat2_on step_cat2_on 0 PULSE(0 1 415.55u 0.2n 0.2n 0 0.4n 50)
Vstep_cat2_off step_cat2_off 0 PULSE(0 1 505.55u 0.2n 0.2n 0 0.4n 50)

* XSPICE lowers trtol to 1 whenever A devices are present. Every A device
* here backs up with a rejected step, so the analog default of 7 is restored.
* KLU factors this matrix in half the time of Sparse.
.option xtrtol=7 method=gear klu
.control
set num_threads=1
save v(e_stim) v(e_ret) v(xdut.snk) v(xdut.src) v(vdd) v(vddl) i(vsense) v(phi1) v(sa) v(sc)
+ v(trk) v(phi2) v(en_snk) v(en_src) v(dc) v(da) v(srh) v(srl) v(dis) v(ready) v(busy_out) v(compliance)
tran 20n 510u 0 200n

* ORDER 1, cathodic then anodic
meas tran i_cat1 avg i(vsense) from=67u to=154u
meas tran i_an1 avg i(vsense) from=177u to=264u
meas tran q_cat1 integ i(vsense) from=63u to=157u
meas tran q_an1 integ i(vsense) from=173u to=265.7u
meas tran iend_cat1 find i(vsense) at=154.8u
meas tran iend_an1 find i(vsense) at=264.8u
* ORDER 2, anodic then cathodic
meas tran i_an2 avg i(vsense) from=307u to=394u
meas tran i_cat2 avg i(vsense) from=417u to=504u
meas tran q_an2 integ i(vsense) from=303u to=397u
meas tran q_cat2 integ i(vsense) from=413u to=505.8u
meas tran iend_an2 find i(vsense) at=394.8u
meas tran iend_cat2 find i(vsense) at=504.8u
* CONTACTS
meas tran stim_low1 min v(e_stim) from=0 to=290u
meas tran ret_low1 min v(e_ret) from=0 to=290u
meas tran stim_high1 max v(e_stim) from=0 to=290u
meas tran ret_high1 max v(e_ret) from=0 to=290u
meas tran imax1 max i(vsense) from=0 to=290u
meas tran imin1 min i(vsense) from=0 to=290u
meas tran stim_low2 min v(e_stim) from=290u to=510u
meas tran ret_low2 min v(e_ret) from=290u to=510u
meas tran stim_high2 max v(e_stim) from=290u to=510u
meas tran ret_high2 max v(e_ret) from=290u to=510u
meas tran imax2 max i(vsense) from=290u to=510u
meas tran imin2 min i(vsense) from=290u to=510u
* Every switch gate sits on a rail, so its worst gate-source voltage is the
* furthest that a contact or loop node gets from the opposite rail.
let node_high = max(max(v(e_stim), v(e_ret)), max(v(xdut.snk), v(xdut.src)))
let node_low = min(min(v(e_stim), v(e_ret)), min(v(xdut.snk), v(xdut.src)))
meas tran node_high1 max node_high from=0 to=290u
meas tran node_low1 min node_low from=0 to=290u
meas tran node_high2 max node_high from=290u to=510u
meas tran node_low2 min node_low from=290u to=510u

meas tran supply find v(vdd) at=1u

* SEQUENCE AT THE CONTACT
* Each phase is timed at half of full scale against its 90 us ENABLE.
meas tran cat1_on when i(vsense)=-0.75m fall=1 from=60u to=150u
meas tran cat1_off when i(vsense)=-0.75m rise=1 from=150u to=170u
meas tran an1_on when i(vsense)=0.75m rise=1 from=170u to=260u
meas tran an1_off when i(vsense)=0.75m fall=1 from=260u to=290u
meas tran an2_on when i(vsense)=0.75m rise=1 from=300u to=390u
meas tran an2_off when i(vsense)=0.75m fall=1 from=390u to=410u
meas tran cat2_on when i(vsense)=-0.75m fall=1 from=410u to=500u
meas tran cat2_off when i(vsense)=-0.75m rise=1 from=500u to=510u
compose width values cat1_off-cat1_on an1_off-an1_on an2_off-an2_on cat2_off-cat2_on
let width_error = (width - 90u)*1e9

* STEERING CHARGE
* The window is the 50 ns after the SA or SC pin edge. The ideal contact current
* is the phase mean, stepped at the half-scale crossing of the phase, so the
* switch delay stays with phase_width_error_ns. What is left is the charge of
* the dump overlap at a phase end and of the pull on the floating contact
* before the return swaps at a phase start.
meas tran logic_supply find v(vddl) at=1u
let sa_level = v(sa)/logic_supply
let sc_level = v(sc)/logic_supply
meas tran pin_cat1_on when sc_level=0.5 rise=1 from=60u to=150u
meas tran pin_cat1_off when sc_level=0.5 fall=1 from=150u to=170u
meas tran pin_an1_on when sa_level=0.5 rise=1 from=170u to=260u
meas tran pin_an1_off when sa_level=0.5 fall=1 from=260u to=290u
meas tran pin_an2_on when sa_level=0.5 rise=1 from=300u to=390u
meas tran pin_an2_off when sa_level=0.5 fall=1 from=390u to=410u
meas tran pin_cat2_on when sc_level=0.5 rise=1 from=410u to=500u
meas tran pin_cat2_off when sc_level=0.5 fall=1 from=500u to=510u
let window = 50n
compose pin_edges values pin_cat1_on pin_cat1_off pin_an1_on pin_an1_off pin_an2_on pin_an2_off pin_cat2_on pin_cat2_off
compose contact_edges values cat1_on cat1_off an1_on an1_off an2_on an2_off cat2_on cat2_off
compose edge_current values i_cat1 i_cat1 i_an1 i_an1 i_an2 i_an2 i_cat2 i_cat2
compose edge_start values 1 0 1 0 1 0 1 0
let edge_charge = vector(8)
let index = 0
while index < 8
  let window_start = pin_edges[index]
  let window_end = pin_edges[index] + window
  meas tran window_charge integ i(vsense) from=$&window_start to=$&window_end
  let ideal_on = edge_current[index]*(window_end - contact_edges[index])
  let ideal_off = edge_current[index]*(contact_edges[index] - window_start)
  let ideal = edge_start[index]*ideal_on + (1 - edge_start[index])*ideal_off
  let edge_charge[index] = 1e12*(window_charge - ideal)
  let index = index + 1
end
* PHI1 pulses of the sample before the first ENABLE, and of the refresh
* between the two pulses
let phi1_high = v(phi1) gt 0.5*logic_supply
let points = length(phi1_high)
let phi1_rising = (phi1_high[1,points-1] - phi1_high[0,points-2]) gt 0.5
let rise_time = time[1,points-1]
let in_sample = rise_time lt 60u
let in_refresh = (rise_time gt 261u) * (rise_time lt 300u)
let phi1_pulses = mean(phi1_rising*in_sample)*(points-1)
let refresh_phi1_pulses = mean(phi1_rising*in_refresh)*(points-1)

* FIGURES
let full_scale = 1.5m
compose phase_mean values i_cat1 i_an1 i_an2 i_cat2
compose phase_end values iend_cat1 iend_an1 iend_an2 iend_cat2
let fs_error = 100*abs(abs(phase_mean)-full_scale)/full_scale
let end_error = 100*abs(phase_end-phase_mean)/abs(phase_mean)
compose charge_first values q_cat1 q_an2
compose charge_second values q_an1 q_cat2
let imbalance = 100*abs(abs(charge_first)-abs(charge_second))/abs(charge_first)
compose low1 values stim_low1 ret_low1
compose low2 values stim_low2 ret_low2
compose high1 values stim_high1 ret_high1
compose high2 values stim_high2 ret_high2
compose peak1 values imax1 imin1
compose peak2 values imax2 imin2
let contact_low = vector(2)
let contact_low[0] = vecmin(low1)
let contact_low[1] = vecmin(low2)
let high_margin = vector(2)
let high_margin[0] = supply - vecmax(high1)
let high_margin[1] = supply - vecmax(high2)
compose node_highs values node_high1 node_high2
compose node_lows values node_low1 node_low2
let switch_vgs = max(node_highs, supply - node_lows)
let peak = vector(2)
let peak[0] = 1000*vecmax(abs(peak1))
let peak[1] = 1000*vecmax(abs(peak2))
let index = 0
while index < 4
  let value = fs_error[index]
  echo "fs_error_pct = $&value"
  let value = end_error[index]
  echo "end_error_pct = $&value"
  let index = index + 1
end
echo "phi1_pulses = $&phi1_pulses"
echo "refresh_phi1_pulses = $&refresh_phi1_pulses"
let index = 0
while index < 8
  let value = edge_charge[index]
  echo "edge_charge_pc = $&value"
  let index = index + 1
end
let index = 0
while index < 4
  let value = width_error[index]
  echo "phase_width_error_ns = $&value"
  let index = index + 1
end
let index = 0
while index < 2
  let value = imbalance[index]
  echo "imbalance_pct = $&value"
  let value = contact_low[index]
  echo "contact_low_v = $&value"
  let value = high_margin[index]
  echo "contact_high_margin_v = $&value"
  let value = peak[index]
  echo "peak_ma = $&value"
  let value = switch_vgs[index]
  echo "switch_vgs_v = $&value"
  let index = index + 1
end

* COMPLIANCE
* The flag must never be latched in a pulse that keeps its current.
meas tran compliance_peak max v(compliance) from=0 to=510u
echo "compliance_v = $&compliance_peak"

* WAVEFORMS FOR THE DATASHEET
wrdata pulse_contact.txt i(vsense) v(e_stim) v(e_ret)
wrdata pulse_timing.txt v(vddl) i(vsense) v(trk) v(phi1) v(phi2) v(en_snk) v(en_src) v(dc) v(da) v(sc) v(sa)
+ v(srh) v(srl) v(dis) v(ready) v(busy_out) v(compliance)
.endc
.end
