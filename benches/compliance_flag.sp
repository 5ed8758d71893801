* One full-scale phase from E0 to E1 at 4.5 V, beyond the compliance of two electrodes, with the compliance detectors
.include matrix_pulse.inc
.include pulse_controls.inc

* Gear, because trapezoidal integration rings on the switched electrode.
.option method=gear

.control
set num_threads=1
save i(vsense) v(flag_snk) v(flag_src) v(vddl)

* The first phase of each order starts on discharged electrodes and needs
* about 5.7 V. The flag counts from 2 us after the steer, as the sequencer
* takes it.
foreach order 1 0
  alterparam vdd=4.5
  alterparam cf=$order
  reset
  let supply = @vdd[dc]
  alter vretb1 dc = 0
  alter vretb8 dc = $&supply
  tran 10n 96.1u 0 200n
  meas tran programmed find i(vsense) at=16u
  let shortfall = abs(i(vsense)) - 0.98*abs(programmed)
  meas tran current_low when shortfall=0 fall=1 from=16u to=96u
  if $order = 1
    let flag = v(flag_snk) - 0.5*v(vddl)
  else
    let flag = v(flag_src) - 0.5*v(vddl)
  end
  meas tran flag_set when flag=0 rise=1 from=8u to=96u
  let value = 1e6*(current_low - flag_set)
  echo "flag_margin_us = $&value"
end
.endc

.end
