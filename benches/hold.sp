* Flying hold error against the sink hold after one sample sequence at code 31
.include matrix_block.inc
.include contacts.inc

.include code31_sample.inc

* NEXT STAGE, BOTH LOOPS IDLE
* The holds see the amplifier inputs of the core with both loops disabled, as
* between pulses, and the core sees the contact matrix with every contact
* and return switch open and both loop nodes parked in their dumps.
Ibias vdd ibias 10u
Xbias ibias ibn ibp vdd 0 vdd 0 bias
Vhigh high 0 {vdd}
Roff 0 off 1k
Ron high offb 1k
Xcore vhn vhp snk src off offb off offb ibn ibp vdd 0 vdd 0
+ vdd 0 snsn snsn snsp snsp core_gn core_gp driver_core
Xmatrix src snk e_stim e1 e2 e3 e4 e5 e6 e7 e_ret
+ offb offb off off offb off offb off offb off offb off offb off vdd 0 matrix_block
Xothers e1 e2 e3 e4 e5 e6 e7 e_ret other_contacts
Raccess e_stim e_double 1k
Rfaradaic e_double e_ret 10k
Cdouble e_double e_ret 100n

* Gear with a tight charge tolerance: trapezoidal integration rings on the
* switched capacitors, and the default chgtol of 10 fC hides the injection.
.option method=gear chgtol=1e-17

.control
set num_threads=1
save v(vdd) v(vhp) v(vhn)
tran 2n 61.3u 0 100n
let last = length(time) - 1
let hold_error_mv = ((v(vdd)[last] - v(vhp)[last]) - v(vhn)[last]) * 1000
let vhn_mv = v(vhn)[last] * 1000
print hold_error_mv
print vhn_mv
.endc
.end
