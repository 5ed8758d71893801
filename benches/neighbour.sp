* Charge through the contacts of this driver while a neighbouring driver on the same case runs a full-scale phase
.include ../spice/contact_matrix.spice
.include contacts.inc

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
Vhigh high 0 {vdd}
Ibias vdd ibias 10u
xbias ibias ibn ibp vdd 0 vdd 0 bias

* HELD VOLTAGES, CODE 31
Vheldn heldn 0 0.31
Rheldn heldn vhn 100meg
xchn vhn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Vheldp heldp 0 {vdd-0.31}
Rheldp heldp vhp 100meg
xchp vhp vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* THIS DRIVER, DISCHARGING E0 AND THE CASE
* Both loops are off and every switch control is released. The neighbour's
* BUSY_OUT reaches BUSY_IN at 5 us, which drops DIS at once, and DIS comes
* back when BUSY_IN falls at 100.1 us. The masks show the discharge set.
.param edge=10n
Vdis dis_source 0 PWL(0 {vdd} 5u {vdd} {5u+edge} 0 100.1u 0 {100.1u+edge} {vdd})
Vdisb disb_source 0 PWL(0 0 5u 0 {5u+edge} {vdd} 100.1u {vdd} {100.1u+edge} 0)
Rdis dis_source dis 1k
Rdisb disb_source disb 1k
Roff 0 off 1k
Roffb high offb 1k
xcore vhn vhp snk src off offb off offb ibn ibp vdd 0 vdd 0
+ vdd 0 snsn snsn snsp snsp core_gn core_gp driver_core
xmatrix src snk e0 e1 e2 e3 e4 e5 e6 e7 case off offb off offb off offb off offb
+ off offb off offb dis disb 0 0 0 0 0 0 0 0 high high high high high high high high
+ 0 high high high high high high high 0 vdd 0 contact_matrix
Xe0 e0 case electrode
Xothers e1 e2 e3 e4 e5 e6 e7 case other_contacts
Cw_e0 e0 0 200f
Cw_case case 0 200f

* NEIGHBOUR
* Its return closes the case to VDD through 36 ohm at 10 us, and its own
* contact on the same tissue sinks 1.5 mA until 100 us.
Vret ret_control 0 PWL(0 0 10u 0 {10u+edge} 5 100u 5 {100u+edge} 0)
Sret vdd case ret_control 0 neighbour_return
.model neighbour_return sw vt=2.5 vh=0.1 ron=36 roff=1e12
Xneighbour neighbour case electrode
Isink neighbour 0 PWL(0 0 10u 0 {10u+edge} 1.5m 100u 1.5m {100u+edge} 0)

* Gear, because trapezoidal integration rings on the switched electrode.
.option method=gear

.control
set num_threads=1
save i(v.xe0.vsense) i(v.xothers.xe1.vsense) i(v.xothers.xe2.vsense) i(v.xothers.xe3.vsense)
+ i(v.xothers.xe4.vsense) i(v.xothers.xe5.vsense) i(v.xothers.xe6.vsense) i(v.xothers.xe7.vsense)
+ v(case) v(neighbour)
tran 10n 100.2u 0 200n

* charge through each contact of this driver while BUSY_IN is high
meas tran charge integ i(v.xe0.vsense) from=5u to=100.2u
let value = 1e12*charge
echo "neighbour_pc = $&value"
meas tran charge integ i(v.xothers.xe1.vsense) from=5u to=100.2u
let value = 1e12*charge
echo "neighbour_pc = $&value"
meas tran charge integ i(v.xothers.xe2.vsense) from=5u to=100.2u
let value = 1e12*charge
echo "neighbour_pc = $&value"
meas tran charge integ i(v.xothers.xe3.vsense) from=5u to=100.2u
let value = 1e12*charge
echo "neighbour_pc = $&value"
meas tran charge integ i(v.xothers.xe4.vsense) from=5u to=100.2u
let value = 1e12*charge
echo "neighbour_pc = $&value"
meas tran charge integ i(v.xothers.xe5.vsense) from=5u to=100.2u
let value = 1e12*charge
echo "neighbour_pc = $&value"
meas tran charge integ i(v.xothers.xe6.vsense) from=5u to=100.2u
let value = 1e12*charge
echo "neighbour_pc = $&value"
meas tran charge integ i(v.xothers.xe7.vsense) from=5u to=100.2u
let value = 1e12*charge
echo "neighbour_pc = $&value"
meas tran case_high max v(case) from=10u to=100u
.endc

.end
