* Electrode voltage after a full-scale pulse and its discharge, and the charge through the unselected contacts
.include matrix_pulse.inc

.include pulse_controls.inc

* Gear, because trapezoidal integration rings on the switched electrode.
.option method=gear

.control
set num_threads=1
save v(e_double) v(e_ret) i(v.xothers.xe1.vsense) i(v.xothers.xe2.vsense) i(v.xothers.xe3.vsense)
+ i(v.xothers.xe4.vsense) i(v.xothers.xe5.vsense) i(v.xothers.xe6.vsense) i(v.xothers.xe7.vsense)

* CATHODIC FIRST, 20 US
tran 10n 706u 0 200n
meas tran held find v(e_double) at=706u
meas tran tissue find v(e_ret) at=706u
let value = 1000*abs(held - tissue)
echo "discharge_mv = $&value"
meas tran charge integ i(v.xothers.xe1.vsense) from=0 to=706u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe2.vsense) from=0 to=706u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe3.vsense) from=0 to=706u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe4.vsense) from=0 to=706u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe5.vsense) from=0 to=706u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe6.vsense) from=0 to=706u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe7.vsense) from=0 to=706u
let value = 1e12*charge
echo "crosstalk_pc = $&value"

* ANODIC FIRST, 20 US
alterparam cf=0
alterparam gap=20u
reset
tran 10n 706u 0 200n
meas tran held find v(e_double) at=706u
meas tran tissue find v(e_ret) at=706u
let value = 1000*abs(held - tissue)
echo "discharge_mv = $&value"
meas tran charge integ i(v.xothers.xe1.vsense) from=0 to=706u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe2.vsense) from=0 to=706u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe3.vsense) from=0 to=706u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe4.vsense) from=0 to=706u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe5.vsense) from=0 to=706u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe6.vsense) from=0 to=706u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe7.vsense) from=0 to=706u
let value = 1e12*charge
echo "crosstalk_pc = $&value"

* CATHODIC FIRST, 6 US
alterparam cf=1
alterparam gap=6u
reset
tran 10n 692u 0 200n
meas tran held find v(e_double) at=692u
meas tran tissue find v(e_ret) at=692u
let value = 1000*abs(held - tissue)
echo "discharge_mv = $&value"
meas tran charge integ i(v.xothers.xe1.vsense) from=0 to=692u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe2.vsense) from=0 to=692u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe3.vsense) from=0 to=692u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe4.vsense) from=0 to=692u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe5.vsense) from=0 to=692u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe6.vsense) from=0 to=692u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe7.vsense) from=0 to=692u
let value = 1e12*charge
echo "crosstalk_pc = $&value"

* ANODIC FIRST, 6 US
alterparam cf=0
alterparam gap=6u
reset
tran 10n 692u 0 200n
meas tran held find v(e_double) at=692u
meas tran tissue find v(e_ret) at=692u
let value = 1000*abs(held - tissue)
echo "discharge_mv = $&value"
meas tran charge integ i(v.xothers.xe1.vsense) from=0 to=692u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe2.vsense) from=0 to=692u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe3.vsense) from=0 to=692u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe4.vsense) from=0 to=692u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe5.vsense) from=0 to=692u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe6.vsense) from=0 to=692u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
meas tran charge integ i(v.xothers.xe7.vsense) from=0 to=692u
let value = 1e12*charge
echo "crosstalk_pc = $&value"
.endc

.end
