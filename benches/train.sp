* Train of three full-scale biphasic pulses on one sample, whole circuit with the sequencer
.include whole_circuit.inc

* PINS
* ENABLE edges sit 37 ns off the 100 ns clock grid. The pulses start 250 us
* apart, so each anodic ENABLE ends 50 us before the next cathodic one.
Vrst rst_source 0 PWL(0 0 2u 0 2.005u {vddl})
Vcode code_source 0 {vddl}
Vcode_even code_even_source 0 {vddl}
Vprogram_a program_a_source 0 {vddl}
Vprogram_b program_b_source 0 0
Vsample sample_source 0 PWL(0 0 3.03u 0 3.035u {vddl} 4.03u {vddl} 4.035u 0)
Vphase phase_source 0 PWL(0 0 165u 0 165.005u {vddl} 305u {vddl} 305.005u 0
+ 415u 0 415.005u {vddl} 555u {vddl} 555.005u 0 665u 0 665.005u {vddl})
Venable enable_source 0 PWL(0 0
+ 60.037u 0 60.042u {vddl} 150.037u {vddl} 150.042u 0
+ 170.037u 0 170.042u {vddl} 260.037u {vddl} 260.042u 0
+ 310.037u 0 310.042u {vddl} 400.037u {vddl} 400.042u 0
+ 420.037u 0 420.042u {vddl} 510.037u {vddl} 510.042u 0
+ 560.037u 0 560.042u {vddl} 650.037u {vddl} 650.042u 0
+ 670.037u 0 670.042u {vddl} 760.037u {vddl} 760.042u 0)

* STEERING EDGES
* Each steering edge is stepped at 0.2 ns for 20 ns from its clock edge, so
* that the skew between the contact and return switches is resolved. The
* sources sit on the clock edges that the ENABLE edges above lead to, 5.4 us
* after the clock that first sees each ENABLE edge, and must move with them.
Vstep_cat1_on step_cat1_on 0 PULSE(0 1 65.45u 0.2n 0.2n 0 0.4n 50)
Vstep_cat1_off step_cat1_off 0 PULSE(0 1 155.45u 0.2n 0.2n 0 0.4n 50)
Vstep_an1_on step_an1_on 0 PULSE(0 1 175.45u 0.2n 0.2n 0 0.4n 50)
Vstep_an1_off step_an1_off 0 PULSE(0 1 265.45u 0.2n 0.2n 0 0.4n 50)
Vstep_cat2_on step_cat2_on 0 PULSE(0 1 315.45u 0.2n 0.2n 0 0.4n 50)
Vstep_cat2_off step_cat2_off 0 PULSE(0 1 405.45u 0.2n 0.2n 0 0.4n 50)
Vstep_an2_on step_an2_on 0 PULSE(0 1 425.45u 0.2n 0.2n 0 0.4n 50)
Vstep_an2_off step_an2_off 0 PULSE(0 1 515.45u 0.2n 0.2n 0 0.4n 50)
Vstep_cat3_on step_cat3_on 0 PULSE(0 1 565.45u 0.2n 0.2n 0 0.4n 50)
Vstep_cat3_off step_cat3_off 0 PULSE(0 1 655.45u 0.2n 0.2n 0 0.4n 50)
Vstep_an3_on step_an3_on 0 PULSE(0 1 675.45u 0.2n 0.2n 0 0.4n 50)
Vstep_an3_off step_an3_off 0 PULSE(0 1 765.45u 0.2n 0.2n 0 0.4n 50)

* XSPICE lowers trtol to 1 whenever A devices are present. Every A device
* here backs up with a rejected step, so the analog default of 7 is restored.
.option xtrtol=7 method=gear klu
.control
set num_threads=1
save i(vsense) i(vdd)
tran 20n 786u 0 200n

* PHASE MEANS
meas tran i_cat1 avg i(vsense) from=67u to=154u
meas tran i_an1 avg i(vsense) from=177u to=264u
meas tran i_cat2 avg i(vsense) from=317u to=404u
meas tran i_an2 avg i(vsense) from=427u to=514u
meas tran i_cat3 avg i(vsense) from=567u to=654u
meas tran i_an3 avg i(vsense) from=677u to=764u

* PHASE ENDS
meas tran iend_cat1 find i(vsense) at=155.25u
meas tran iend_an1 find i(vsense) at=265.25u
meas tran iend_cat2 find i(vsense) at=405.25u
meas tran iend_an2 find i(vsense) at=515.25u
meas tran iend_cat3 find i(vsense) at=655.25u
meas tran iend_an3 find i(vsense) at=765.25u

* PHASE CHARGES
* Each window opens in the dump before the steer and closes 0.5 us after the
* contact opens, once the contact current has settled. The short tail keeps
* the window out of the time between pulses, where the holds are refreshed.
meas tran q_cat1 integ i(vsense) from=63u to=155.75u
meas tran q_an1 integ i(vsense) from=173u to=265.75u
meas tran q_cat2 integ i(vsense) from=313u to=405.75u
meas tran q_an2 integ i(vsense) from=423u to=515.75u
meas tran q_cat3 integ i(vsense) from=563u to=655.75u
meas tran q_an3 integ i(vsense) from=673u to=765.75u

* SUPPLY
* The window runs from the first ENABLE rise to 20 us after the last phase.
let contact_magnitude = abs(i(vsense))
meas tran supply_mean avg i(vdd) from=60.037u to=785.45u
meas tran contact_mean avg contact_magnitude from=60.037u to=785.45u

* FIGURES
let full_scale = 1.5m
compose phase_end values iend_cat1 iend_an1 iend_cat2 iend_an2 iend_cat3 iend_an3
let end_error = 100*abs(abs(phase_end)-full_scale)/full_scale
compose later_mean values i_cat2 i_an2 i_cat3 i_an3
compose first_mean values i_cat1 i_an1 i_cat1 i_an1
let drift = 100*(abs(later_mean)-abs(first_mean))/abs(first_mean)
compose cathodic_charge values q_cat1 q_cat2 q_cat3
compose anodic_charge values q_an1 q_an2 q_an3
let imbalance = 100*(abs(cathodic_charge)-abs(anodic_charge))/abs(cathodic_charge)
let overhead = 1e6*(-supply_mean - contact_mean)
let index = 0
while index < 6
  let value = end_error[index]
  echo "train_end_pct = $&value"
  let index = index + 1
end
let index = 0
while index < 4
  let value = drift[index]
  echo "train_drift_pct = $&value"
  let index = index + 1
end
let index = 0
while index < 3
  let value = imbalance[index]
  echo "train_imbalance_pct = $&value"
  let index = index + 1
end
echo "train_idd_ua = $&overhead"
.endc
.end
