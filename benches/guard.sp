Level shifter delay into the contact matrix and supply guard threshold
.include ../spice/contact_matrix.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vhi hi 0 {vdd}
vlo lo 0 0
vhalf half 0 {vdd/2}
vhalfl halfl 0 {vddl/2}

* LEVEL SHIFTER INTO A MATRIX INPUT
vin in0 0 pwl(0 0 20n 0 25n {vddl})
rin in0 lsin 1k
rrst 0 lsrst 1k
xls lsin lsrst lsout lsoutb vddl vdd 0 level_shift
cwout lsout 0 20f
cwoutb lsoutb 0 20f
xload src_load snk_load e0_load e1_load e2_load e3_load e4_load e5_load e6_load
+ e7_load case_load lsout lsoutb lo hi lo hi lo hi lo hi lo hi lo hi lo lo lo lo lo lo lo
+ lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi vdd 0 contact_matrix

* SUPPLY GUARD ON A SLOW VDDL RAMP
* One shifter reset input and a capacitor for the other 28.
vramp vddlr 0 pwl(0 0 1m {vddl} 1.2m {vddl})
xguard vddlr vdd 0 grst grstb okl supply_guard
cokl okl 0 20f
rgin 0 gin 1k
xgls gin grst gout goutb vddlr vdd 0 level_shift
cgrst grst 0 300f

.control
set num_threads=1
tran 0.05n 40n 0 0.05n
let vh = v(half)[0]
let vhl = v(halfl)[0]
meas tran shift_delay_s trig v(lsin) val=$&vhl rise=1 targ v(lsout) val=$&vh rise=1
let shift_delay_ns = shift_delay_s * 1e9
echo "shift_delay_ns = $&shift_delay_ns"

* The matrix stays static over the slow ramp.
tran 0.5u 1.2m 0 1u
let vh = v(half)[0]
meas tran guard_threshold_v find v(vddlr) when v(grst)=$&vh fall=1
.endc

.end
