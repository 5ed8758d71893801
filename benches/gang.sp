* Full-scale pulse shared by E0, E1 and E2 in STIM, with the case in RET, core and contact matrix
.include matrix_pulse.inc
.include pulse_controls.inc

* Gear, because trapezoidal integration rings on the switched electrode.
.option method=gear

.control
set num_threads=1
save i(vsense) i(v.xothers.xe1.vsense) i(v.xothers.xe2.vsense)

* E1 AND E2 IN STIM
* The run stops before the returns are released, so DIS never closes.
let supply = @vdd[dc]
alter vstim1 dc = $&supply
alter vstimb1 dc = 0
alter vstim2 dc = $&supply
alter vstimb2 dc = 0
tran 10n 206.15u 0 200n

* TOTAL AT EACH PHASE END
let total = i(vsense) + i(v.xothers.xe1.vsense) + i(v.xothers.xe2.vsense)
let full_scale = 1.5m
foreach phase_end 95.8u 205.8u
  meas tran total_end find total at=$phase_end
  meas tran e0_end find i(vsense) at=$phase_end
  let value = 100*abs(abs(total_end) - full_scale)/full_scale
  echo "gang_total_pct = $&value"
  let value = 100*e0_end/total_end
  echo "gang_e0_share_pct = $&value"
end
.endc

.end
