* Both holds after one sample sequence at code 31, loaded by the idle core

.include ../../benches/code31_sample.inc

* NEXT STAGE
* The amplifier inputs of the core with both loops disabled. The bridge is left
* out, since its open switches do not reach the held nodes and it is most of
* the run time.
Ibias vdd ibias 10u
Xbias ibias ibn ibp vdd 0 vdd 0 bias
Vhigh high 0 {vdd}
Roff 0 off 1k
Ron high offb 1k
Xcore vhn vhp snk src off offb off offb ibn ibp vdd 0 vdd 0
+ vdd 0 snsn snsn snsp snsp core_gn core_gp driver_core
Rsink snk 0 1g
Rsource src vdd 1g

.option method=gear klu

.control
set num_threads=1
save v(vdd) v(vhp) v(vhn)
tran 2n 61.3u 0 100n
let last = length(time) - 1
let held_sink_mv = v(vhn)[last] * 1000
let held_source_mv = (v(vdd)[last] - v(vhp)[last]) * 1000
print held_sink_mv held_source_mv
.endc

.end
