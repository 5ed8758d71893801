* Both holds after one sample sequence at code 31, loaded by the idle core, and their droop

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

* DROOP OVER 800 US
* A second run of the same sample, on to 800 us after it, with the step limit
* of the droop bench. Its gmin of 1 fS alone droops the flying hold by
* 0.2 uV/ms at tt, so gmin is 0.1 fS here. At 1 aS the tt figures move by
* less than 0.03 uV/ms, but the sink hold at ss_cold rises by 10 uV over the
* run, where 0.1 fS gives 0.2 uV.
option gmin=1e-16
tran 10n 861.3u 0 5u
let before = time lt 61.3u
let start = mean(before) * length(before)
let last = length(time) - 1
let span = time[last] - time[start]
let droop_sink_mv_ms = (v(vhn)[last] - v(vhn)[start]) / span
let droop_source_mv_ms = ((v(vdd)[last] - v(vhp)[last]) - (v(vdd)[start] - v(vhp)[start])) / span
print droop_sink_mv_ms droop_source_mv_ms
.endc

.end
