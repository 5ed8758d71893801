Design failures
===============

Each note gives what failed, its cause and the fix.
The runs named are single-bench runs of `signoff sim signoff/felstim.toml BENCH --corner CORNER` on the schematic.

Sink output device bypassing its sense resistor
-----------------------------------------------

With the body of MN on VSS, the sink current at a contact voltage of 4.3 V rose by 0.9% against mid-swing (compliance bench, tt).
Impact ionisation at the high drain voltage sends a body current that leaves through VSS and never crosses RSN, so the loop cannot see it.
MN now sits in an isolated p-well tied to its source node, and MP's n-well is tied to its own source, so both body currents return through the sense resistors.

Sequencer in the analog runs
----------------------------

The pulse and iq benches ran `stim_ctrl` in Icarus through d_cosim.
They printed "time reversal ... in Icarus Shim VPI" at the first clock edge of the sample sequence (3.45 us) at tt and at ss_cold, and signoff voided those runs.
A later output delay of 10 ns in the d_cosim model moved the message to 265.5 us but did not remove it (pulse, tt, 4.5 V).

The cause is in the order of work inside ngspice.
The event simulator calls d_cosim as soon as the Newton iteration of a time step has finished, and the shim then advances Icarus to the end of that step.
The step can still be rejected afterwards, for its truncation error or for non-convergence, and ngspice then retries a shorter step.
Icarus cannot go back, so its state already holds events from a future that the analog run never took.
No step size or integration setting removes this, because any rejected step longer than one Icarus tick reproduces it.

The fix moves the logic into the simulator that can back up.
`make logic` synthesises `stim_ctrl` with Yosys to two-input gates and flip-flops, and scripts/gate_netlist.py writes them as an XSPICE subcircuit of d_and, d_xor, d_dff and their kin with 1 ns delays.
The XSPICE event queue is rolled back with every rejected analog step, so the run can never see an input edge twice or lose an output.
The netlist is the synthesised form of the same RTL, so a mismatch against the RTL would be a synthesis fault, not a simulator artefact.
The pulse bench now runs without any ngspice error at tt, at 5 V and 4.5 V.

Pulse bench CPU time
--------------------

With the logic as XSPICE devices, ngspice lowers the transient tolerance trtol from 7 to 1, and each of the 70 or so switching edges of a pulse took about 170 time points.
A 30 us slice of the pulse bench took 63 s of analysis.
Every A device in the benches now backs up with the analog step, so the pulse and iq benches restore trtol 7 and allow a 200 ns step between edges.
The whole pulse bench then takes about 150 s of CPU at tt, which is still above its 60 s budget.
About 20 s of each run is the set-up of the kit models and 6 s the expansion of the 800 gate instances.

Contact overshoot from trapezoidal ringing
------------------------------------------

With trtol 7 and trapezoidal integration the pulse bench at tt reported E_RET at 5.51 V, 0.51 V above VDD, at the anodic steer of the second phase order.
The value sat on a single time point at the switching edge, where E_STIM also read 5.12 V, and it was absent at 4.5 V and in the earlier run with trtol 1.
This is the ringing of the trapezoidal rule on the switched electrode node, not a circuit fault.
The pulse bench now uses Gear integration, as the settle, hold, droop, linearity and mismatch benches already did, and the highest contact voltage is 0.061 V above VDD.
