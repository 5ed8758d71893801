* Two programs taken in turn, E0 to the case at code 31 and E3 to E4 at code 10, whole circuit with the sequencer
.include whole_circuit.inc

* PINS
* Each pulse has a SAMPLE of its own program before it. CODE and the masks
* change 5 us before the SAMPLE, once the refresh after the last pulse is
* over. ENABLE edges sit 37 ns off the 100 ns clock grid.
Vrst rst_source 0 PWL(0 0 2u 0 2.005u {vddl})
Vcode code_source 0 {vddl}
Vcode_even code_even_source 0 PWL(0 {vddl} 285u {vddl} 285.005u 0 575u 0 575.005u {vddl})
Vprogram_a program_a_source 0 PWL(0 {vddl} 285u {vddl} 285.005u 0 575u 0 575.005u {vddl})
Vprogram_b program_b_source 0 PWL(0 0 285u 0 285.005u {vddl} 575u {vddl} 575.005u 0)
Vsample sample_source 0 PWL(0 0 3.03u 0 3.035u {vddl} 4.03u {vddl} 4.035u 0
+ 290.03u 0 290.035u {vddl} 291.03u {vddl} 291.035u 0
+ 580.03u 0 580.035u {vddl} 581.03u {vddl} 581.035u 0)
Vphase phase_source 0 PWL(0 0 165u 0 165.005u {vddl} 300u {vddl} 300.005u 0
+ 455u 0 455.005u {vddl} 590u {vddl} 590.005u 0 745u 0 745.005u {vddl})
Venable enable_source 0 PWL(0 0
+ 60.037u 0 60.042u {vddl} 150.037u {vddl} 150.042u 0
+ 170.037u 0 170.042u {vddl} 260.037u {vddl} 260.042u 0
+ 350.037u 0 350.042u {vddl} 440.037u {vddl} 440.042u 0
+ 460.037u 0 460.042u {vddl} 550.037u {vddl} 550.042u 0
+ 640.037u 0 640.042u {vddl} 730.037u {vddl} 730.042u 0
+ 750.037u 0 750.042u {vddl} 840.037u {vddl} 840.042u 0)

* STEERING EDGES
* Each steering edge is stepped at 0.2 ns for 20 ns from the clock edge
* 5.4 us after the clock that first sees its ENABLE edge, as in the train.
Vstep_a1_cat_on step_a1_cat_on 0 PULSE(0 1 65.45u 0.2n 0.2n 0 0.4n 50)
Vstep_a1_cat_off step_a1_cat_off 0 PULSE(0 1 155.45u 0.2n 0.2n 0 0.4n 50)
Vstep_a1_an_on step_a1_an_on 0 PULSE(0 1 175.45u 0.2n 0.2n 0 0.4n 50)
Vstep_a1_an_off step_a1_an_off 0 PULSE(0 1 265.45u 0.2n 0.2n 0 0.4n 50)
Vstep_b_cat_on step_b_cat_on 0 PULSE(0 1 355.45u 0.2n 0.2n 0 0.4n 50)
Vstep_b_cat_off step_b_cat_off 0 PULSE(0 1 445.45u 0.2n 0.2n 0 0.4n 50)
Vstep_b_an_on step_b_an_on 0 PULSE(0 1 465.45u 0.2n 0.2n 0 0.4n 50)
Vstep_b_an_off step_b_an_off 0 PULSE(0 1 555.45u 0.2n 0.2n 0 0.4n 50)
Vstep_a2_cat_on step_a2_cat_on 0 PULSE(0 1 645.45u 0.2n 0.2n 0 0.4n 50)
Vstep_a2_cat_off step_a2_cat_off 0 PULSE(0 1 735.45u 0.2n 0.2n 0 0.4n 50)
Vstep_a2_an_on step_a2_an_on 0 PULSE(0 1 755.45u 0.2n 0.2n 0 0.4n 50)
Vstep_a2_an_off step_a2_an_off 0 PULSE(0 1 845.45u 0.2n 0.2n 0 0.4n 50)

* XSPICE lowers trtol to 1 whenever A devices are present. Every A device
* here backs up with a rejected step, so the analog default of 7 is restored.
.option xtrtol=7 method=gear klu
.control
set num_threads=1
save i(vsense) i(v.xothers.xe3.vsense) v(error)
tran 20n 852u 0 200n

* PHASE ENDS
* Program A flows through E0, program B through E3.
meas tran a1_cat find i(vsense) at=155.25u
meas tran a1_an find i(vsense) at=265.25u
meas tran b_cat find i(v.xothers.xe3.vsense) at=445.25u
meas tran b_an find i(v.xothers.xe3.vsense) at=555.25u
meas tran a2_cat find i(vsense) at=735.25u
meas tran a2_an find i(vsense) at=845.25u
meas tran refused max v(error) from=0 to=852u

* FIGURES
let full_scale = 1.5m
let code_b = 10/31*full_scale
compose phase_end values a1_cat a1_an b_cat b_an a2_cat a2_an
compose programmed values full_scale full_scale code_b code_b full_scale full_scale
let end_error = 100*abs(abs(phase_end)-programmed)/programmed
let index = 0
while index < 6
  let value = end_error[index]
  echo "interleave_end_pct = $&value"
  let index = index + 1
end
echo "interleave_error_v = $&refused"
.endc
.end
