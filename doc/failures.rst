Design failures
===============

Each note gives what failed, its cause and the fix.
The runs named are single-bench runs of `signoff sim signoff/felstim.toml BENCH --corner CORNER` on the schematic.

Sink output device bypassing its sense resistor
-----------------------------------------------

With the body of MN on VSS, the sink current at a contact voltage of 4.3 V rose by 0.9% against mid-swing, on the schematic of the first cut. The figure is the one recorded beside MN in the driver core, and the run that made it was not kept.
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

Bench CPU time
--------------

With the logic as XSPICE devices, ngspice lowers the transient tolerance trtol from 7 to 1, and each of the 70 or so switching edges of a pulse took about 170 time points.
A 30 us slice of the pulse bench took 63 s of analysis.
Every A device in the benches now backs up with the analog step, so the pulse and iq benches restore trtol 7 and allow a 200 ns step between edges.
The whole pulse bench then takes about 140 s of CPU at tt (two runs side by side, 4.6 minutes of CPU in all), which is still above its 60 s budget.
About 15 s of every run is the set-up of the kit models, and the pulse and iq benches add 6 s for the expansion of the 800 gate instances.

The compliance bench swept the contact voltage with a DC sweep.
Under the sign-off's ngbehavior=hsa every point of the sweep fell back to gmin stepping, 27,000 iterations in all against 2,800 without it, and the bench took 2 minutes.
It now ramps the contact over 360 ms in a transient, which agrees with the DC sweep within about 1 ppm of full scale and takes 7 s.

The bridge bench let ngspice take its print step of 20 ps as the largest step over 200 ns, and the settle bench was held to 10 ns steps.
With 0.1 ns and 50 ns as the largest steps, the shifter delay moves by 0.006 ns, the settling times by less than 0.05 us and the held-voltage steps by less than 0.03 mV, and the two benches now take 29 s and 20 s at tt, where they took 152 s and 68 s in a timing run of six benches side by side.

The linearity bench takes about 520 s of CPU a sample against its 120 s budget, scaled from a 50 us slice of sample 1 that took 32 s of analysis, and 14 minutes a sample with eight samples side by side in the sign-off run.
Its 32 windows of 25 us hold 24 switching edges each, and Gear integration over those edges needs about 1,100 time points a window.
Trapezoidal integration, a looser reltol or KLU each save a quarter of that at most, so the bench itself has to be restructured to meet its budget.

Hold loads in the hold and droop benches
----------------------------------------

The hold and droop benches first loaded each hold with an ideal 1 pF capacitor in place of the amplifier input.
That left out the leakage and the switch charge of the real input, with its feedback select switches, at 85 C.
Both benches now load the holds with the driver core, both loops disabled as between pulses, and the bridge with every switch open.
The sink droop over 1 ms at 85 C rose from 0.10 mV to 0.50 mV (droop, tt), which is the leakage of the amplifier's input select switches, and the flying hold error from reset moved from 0.18 mV to 0.15 mV (hold, tt).
Both are still well inside their limits.

Pulse bench phase orders
------------------------

The pulse bench is meant to run a cathodic-first and an anodic-first pulse, but its PHASE source was low again at the third ENABLE, so both pulses were cathodic first and the anodic-first order was never simulated.
The new check of each phase width at the contact showed it, because the second pulse had no anodic current where the measure looked for one.
PHASE now stays high through the third ENABLE.

Contact kicked above VDD at the end of a closing cathodic phase
----------------------------------------------------------------

With both phase orders simulated, E_STIM rose 0.22 V above VDD at tt and 0.34 V at ff_hot at the end of the closing cathodic phase of the anodic-first pulse, beyond the 0.3 V of the review row (pulse, and the whole sign-off run of .ci/run).
At that edge the electrode capacitor is nearly discharged, so E_STIM returns to VDD once SC opens.
E_STIM sits near VDD there, where only the 200 um PMOS of the SC transmission gate conducts, and its gate driver turned it off in about 1 ns.
Its channel charge, about 1 pC, landed on the few hundred fF of E_STIM faster than the 1 kohm access resistance could take it away.
The PMOS of SC now turns off through a 2 um, L 2 pull-up, in an estimated 20 to 30 ns, so the charge drains through the access resistance as it is released.
The highest contact voltage is now 0.135 V above VDD at tt and 0.14 V at ff_hot (pulse), at the start of that closing phase, and the charge imbalance at tt fell from 0.20% to 0.05%.
Turn-on of SC and every other switch edge are unchanged, and the switch resistances, settling and 100 us pulse rows still hold at ff_hot.

Contact overshoot from trapezoidal ringing
------------------------------------------

With trtol 7 and trapezoidal integration the pulse bench at tt reported E_RET at 5.51 V, 0.51 V above VDD, at the anodic steer of the second phase order.
The value sat on a single time point at the switching edge, where E_STIM also read 5.12 V, and it was absent at 4.5 V and in the earlier run with trtol 1.
This is the ringing of the trapezoidal rule on the switched electrode node, not a circuit fault.
The pulse bench now uses Gear integration, as the settle, hold, droop, linearity and mismatch benches already did, and the highest contact voltage in the cathodic-first order is 0.061 V above VDD.

Lowest codes under mismatch
---------------------------

In the linearity bench with mismatch at tt (10 samples of the full sign-off run), three samples gave an endpoint |INL| and |DNL| of 0.63, 0.90 and 0.93 LSB, each at code 0 or 1 of one side.
In sample 1 the sink gave no current at code 0, 18 uA at code 1 and 84 uA at code 2, against steps of 48 uA.
A negative offset of a few mV between the held voltage and the sense node takes most of the 10 mV of code 1, and the one-sided converter cannot go below zero, so the endpoint fit carries the whole error.
Code 2 alone points to about 2.5 mV of offset, which does not explain all of code 1, so the settling of the loop at the lowest current within the 5 us window of the bench is a second suspect.
A 50 us slice of sample 1 with the same seed gave 4.8 uA at code 0 and 52 uA at code 1 on the sink, where the full 800 us record gave 0 and 18 uA, so the lowest codes also depend on the time steps of the run.
That has to be understood before any fix can be judged.
This is not fixed yet. The four linearity rows stand in signoff/pending with these figures.

Anodic-to-cathodic mismatch
---------------------------

The mismatch bench at code 31 gave a mean less 3 sigma of -3.51% and a mean plus 3 sigma of +3.70% over 30 samples, against 2.5% (full sign-off run, tt).
That is about three times the spread that the plan budgets from the sense-resistor ratio, the two amplifier offsets and the holds.
The share of each term has not been measured yet, so no fix has been tried. The row stands in signoff/pending.
