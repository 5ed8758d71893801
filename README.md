# FelStimDriver

FelStimDriver is the biphasic current driver of a group of eight adjacent contacts of a segmented deep brain stimulation lead and the case, in SKY130 with the 5 V devices (g5v0d10v5).
It delivers up to 1.5 mA in 5-bit steps of about 48 uA.
Each polarity is a voltage-to-current converter: an amplifier forces a held DAC voltage across a sense resistor of about 207 ohm in the source of the output device.
The loop keeps the current regulated while the output device enters triode near the rail, so the current holds within a fraction of a percent from 0.7 V to VDD-0.7 V, where a cascode mirror would lose its output impedance.
The converter and the shared R-2R DAC with held inputs follow the high-compliance driver of V. Valente, A. Demosthenous and R. Bayford, "Output Stage of a Current-Steering Multipolar and Multisite Deep Brain Stimulator" (IEEE, 2013), Section II.

```
 VREF ─► dac_r2r ─┬─► sh_sink ──── VHN ─► ┌──────────── driver_core ─────────────┐
 320 mV    ▲      │  (on VSSS)            │ amp_sink ──► MN ── RSN ─┬ VSSS ─ VSSP ├─► SNK ─┐
           │      └─► sh_flying ── VHP ─► │ amp_source ► MP ── RSP ─┴ VDDS ─ VDDP ├─► SRC ─┤
           │        (on VDDS) PHI1/PHI2   └─── GN, GP ──────▲─────────────────────┘        │
           │                                  ▼             │ loop enables contact_matrix ├─► E0..E7
           │                   compliance_sink, _source     │                             ├─► CASE
 CODE SAMPLE PHASE                  │ COMP_SNK, COMP_SRC    │                             │ dumps
 ENABLE STIM RET ──► stim_ctrl ◄────┘  ─► level_shift x29 ──┴──────────────────────►
 BUSY_IN CLK RST_N   (RTL)        ▲ reset      IBIAS ─► bias ─► amplifier tails, detectors
 READY ERROR BUSY_OUT ◄┘          │
 COMPLIANCE            ▲ SUPPLY_OK│
                       └─ supply_guard (VDDL good)
```

A 5-bit R-2R ladder in res_high_po gives 10 mV steps from the 320 mV reference.
The sink hold keeps this voltage on a MIM capacitor referred to VSS, and the flying-capacitor hold carries it up to VDD in 16 counted cycles.
Each loop first regulates into a dump switch for 5 us and is then steered on one clock edge onto the contacts in STIM, while the contacts in RET take the opposite rail, so no loop ever runs without a current path.
The contact matrix holds the timing and interlock chains once and nine contact cells, each a switch leaf (contact_switch) and a gate leaf of 36 transistors (contact_gate) that gates the shared controls with the cell's mask bits and repeats the interlocks.
After each pulse the sequencer releases the returns and ties the contacts of that pulse to VSS for 500 us (DIS), unless BUSY_IN says that another driver on the lead is running a phase.
The sequencer `stim_ctrl` turns the 1.8 V pins into the sample and phase sequences.
After every pulse, and whenever the last sample or refresh is 0.8 ms old, it refreshes both holds from the latched code with 4 flying-capacitor cycles, so a train of pulses on one sample keeps its amplitude although each loop cycle moves its held voltage by a few mV.
READY tells the host when an opening phase would start at once, and the supply guard holds the sequencer in reset until VDDL is good.
A compliance detector beside the core watches the gate of each output device (GN, GP) and flags the loop as the gate leaves its regulating range toward the rail that turns the device fully on, so COMPLIANCE tells the host that a phase has lost, or is about to lose, its current.
The output current leaves the core on its own straps (VSSP, VDDP), and the DAC ground and both hold references sit on the Kelvin taps at the sense resistor ends (VSSS, VDDS).
In the whole-circuit benches it runs as its synthesised gates in the XSPICE event simulator, for the reason given in the design failures note on the sequencer in analog runs.

## Results

The driver core is drawn, and every figure below from a bench that holds the core comes from runs in which its extracted netlist (capacitance only) replaces its schematic, while the other blocks are transistors on their schematics with estimated wire loads.
The figures come from one whole `signoff run signoff/felstim.toml` on 2026-12-23 in .ci/run on a fresh clone of commit cbbbcbc, over tt (5 V, 27 C), ss_cold (4.5 V, -20 C) and ff_hot (5.5 V, 85 C).
The commits after it change only the documents, the datasheet curves and the reasons in signoff/pending.
The tt column gives the worst value at tt, and the worst column the worst over the three corners with its corner.
The linearity and mismatch rows come from their mismatch samples at tt in the same run.
Rows that are not met yet are listed in signoff/pending.
The datasheet, doc/datasheet.rst, gives minimum, typical and maximum of these figures with the main curves.

| Figure | Limit | tt | Worst of three corners | Bench |
|---|---|---|---|---|
| Full-scale error of each phase, both pulses | 2% | 0.41% | tt only | pulse |
| Phase width at the contact against ENABLE | 100 ns | 14.5 ns | 17.6 ns, ss_cold | pulse |
| PHI1 pulses in a sample sequence | 16 | 16 | 16 at every corner | pulse |
| PHI1 pulses in the refresh between the two pulses | 4 | 4 | 4 at every corner | pulse |
| Charge imbalance of a biphasic pulse | 2.5% | 0.085% | 0.12%, ff_hot | pulse |
| Current at the end of a 90 us phase, 4.5 V, against the mean current of that phase | 2% | 0.004% | 0.008%, ff_hot | pulse |
| Contact voltage beyond the rails, both phase orders | 0.3 V | 58 mV | 58 mV, tt | pulse |
| Largest gate-source voltage of a matrix switch | 5.5 V | 5.058 V | 5.557 V, ff_hot (not met) | pulse |
| Contact charge at a steering edge | 67.5 pC | 6.9 pC | 6.9 pC, ss_cold | pulse |
| Contact voltage beyond the rails, 100 us phases, both orders | 0.3 V | 78 mV | 81 mV, ff_hot | long_phase |
| Largest gate-source voltage of a matrix switch, 100 us phases | 5.5 V | 5.078 V | 5.581 V, ff_hot (not met) | long_phase |
| Train of three pulses, each phase at its end against 1.5 mA | 2% | 0.42% | tt only | train |
| Train, each later phase against the first of its polarity | 0.2% | 0.030% | 0.039%, ff_hot | train |
| Train, charge imbalance of each pulse | 2.5% | 0.12% | 0.12%, tt | train |
| Train, VDD current less the contact current | 300 uA | 153 uA | tt only | train |
| Two programs in turn, each phase at its end against its programmed current | 2% | 1.07% | tt only | interleave |
| COMPLIANCE over the two pulses, which keep their current | never set | 0 V | 0 V at every corner | pulse |
| Compliance, sink and source | 2% | 0.0002%, 0.0009% | 0.0007%, 0.0025%, ff_hot | compliance |
| Output impedance, sink and source | 5 Mohm | 2536, 526 Mohm | 321, 194 Mohm, ff_hot | zout |
| Phase margin, sink and source | 50 deg | 61, 64 deg | 58, 63 deg, ff_hot | loop |
| Settling to 1%, sink and source, codes 1, 8 and 31 | 5 us | 1.4, 2.9 us | 1.7, 3.7 us, ff_hot | settle |
| Held-voltage step at loop enable, sink and source | 1.55 mV | 0.59, 1.13 mV | 0.84, 1.41 mV, ff_hot | settle |
| Held voltage after a whole enable and disable, sink | 1.55 mV | 1.02 mV | 1.88 mV, ss_cold (not met) | settle |
| Held voltage after a whole enable and disable, source | 1.55 mV | 5.2 mV | 7.2 mV, ff_hot (not met) | settle |
| Flying hold against sink hold from reset, code 31 | 0.3 mV | 0.18 mV | 0.23 mV, ff_hot | hold |
| VDD current less the output current | 300 uA | 123 uA | tt only | iq |
| Droop over 1 ms at 85 C, sink and source (stretch) | 5 mV | 0.64, 0.010 mV | 1.19, 0.022 mV, ff_hot | droop |
| Contact current at power-up, VDDL 100 us late, both cases, every contact | 1 uA | 0.16 uA | 0.27 uA, ss_cold | powerup |
| VDD current at power-up over 100 ns, both cases, VDD ramped in 10 us, supply guard, shifters and contact matrix without the core, holds or DAC (the whole IP at that ramp draws more, above 1 mA at tt and ss_cold, through the contact matrix and the core: one run of the whole felstim with the extracted core on commit c389d28, outside the benches) | 1 mA | 0.17 mA | 0.33 mA, ff_hot | powerup |
| Switch on-resistance, every switch of the matrix | 60 ohm | 33 ohm | 35 ohm, ff_hot | bridge |
| Current into an unselected contact at 2.5 V | 10 nA | | 7.0 nA, ff_hot only | bridge |
| Return current of a contact in both STIM and RET | 1 uA | 0.0003 uA | 0.018 uA, ff_hot | bridge |
| Electrode voltage 500 us after a pulse, both orders, two interphases | 2 mV | 0.72 mV | 0.82 mV, ff_hot | discharge |
| Net charge through each unselected electrode over a pulse | 67.5 pC | 0.79 pC | 6.8 pC, ff_hot | discharge |
| Charge through each contact while a neighbour runs a phase | 67.5 pC | 3.9 pC | 6.0 pC, ff_hot | neighbour |
| Gang of E0, E1 and E2, total at each phase end against 1.5 mA | 2% | 0.28% | tt only | gang |
| Detector flag before the 2% loss of a phase beyond compliance, each side | 0.6 us | 2.51 us | 1.77 us, ff_hot | compliance_flag |
| Sink detector trip, GN | 1.53 to 1.76 V | 1.637 V | 1.594 V ff_hot, 1.687 V ss_cold | detector |
| Source detector trip, VDD-GP | 1.93 to 2.20 V | 2.019 V | 1.986 V ss_cold, 2.024 V ff_hot | detector |
| Supply guard release | 1.0 to 1.5 V | 1.20 V | 1.19 V, ss_cold | guard |
| Sequencer testbench with a reference model, failed checks | 0 | 0 of 3905 on the RTL, 0 of 3877 on the gates | no corner | logic, gates |
| Unknown outputs after reset, Icarus | 0 | 0 | no corner | logic |
| Sequencer setup and hold slack, slow and fast, 5% derate | 0 ns | 8.93, 0.115 ns | the flow's own corners | flow |
| Sequencer routing violations | 0 | 0 | no corner | flow |
| Model against transistors, full scale, both sides | 1% | 0.29% | 0.40%, ff_hot | model |
| Current INL, sink and source, 10 mismatch samples | 0.5 LSB | 0.14, 0.22 LSB | tt only | linearity |
| Current DNL, sink and source, 10 mismatch samples | 0.5 LSB | 0.10, 0.16 LSB | tt only | linearity |
| Anodic-to-cathodic mismatch, 30 samples, 3 sigma | 2.5% | -1.41%, +1.27% | tt only | mismatch |

The holds are refreshed after every pulse, so the second pulse of the pulse bench and every pulse of the train find the held voltages of a fresh sample, although each loop cycle still moves its hold by the amounts of the two held-voltage rows above.
The whole of .ci/run took 1,350 s of wall time and 7,056 s of CPU (user time, with 90 s of system time) on 8 cores in that run, against the 10,000 s that the plan's CPU table then gave.
A second whole run of .ci/run on a fresh clone of commit 54c1188, after the sequencer's SUPPLY_OK release was left untimed, gave the same figures in 1,787 s of wall time and 8,080 s of CPU (105 s of system time).
A third on commit 19094a4, whose circuits and benches match those of 54c1188 but for the return mask level of the compliance flag bench, gave the same figures in 2,330 s of wall time and 11,564 s of CPU, above the table. In that hour the host ran the gang bench alone in 40 s of CPU against 30 s earlier in the day, so we take the spread from the host, and the total stands in signoff/pending. On two cores it would still take about 97 minutes.
A fourth, on a fresh clone of commit 3c2be67 with the same circuits and benches, gave the same figures in 3,844 s of wall time and 20,250 s of CPU on a host that ran the gang bench alone in 113 s. The plan's CPU table now totals 8,000 s, so the total stands in signoff/pending as budget:ci_cpu.
Two benches, bridge and discharge, stay above their own lines of the table and are listed in signoff/pending.
The contact rows now come from contacts left floating between pulses, which the design failures note of that name describes.

## Drawn core

![Layout of the driver core](doc/images/driver_core_layout.png)

The driver core (both amplifiers, MN, MP, RSN, RSP and the interlock gates) is drawn by layout/driver_core.py, which `make layout` runs into build/layout/driver_core.gds.
The input pairs are common-centroid in the order ABBAABBA, and the mirror loads sit side by side in the same orientation.
MN sits in an isolated p-well in deep n-well, tied to its source.
RSN and RSP are four segments each, interleaved as n1 n2 p1 p2 p3 p4 n3 n4 between two dummies.
At the device end the feedback tap FBN or FBP sits at the centre of the head strap, and at the rail end the Kelvin tap VSSS or VDDS sits on a met1 island over the head contacts, joined by a met1 resistor device (res_generic_m1, 31.9 by 1 um) to the strap that carries the output current to VSSP or VDDP.
The script prints the metal that each sense path shares with the output current at the kit's highest sheet resistance, and stops above 0.2 ohm: 0.051 ohm at the device end and 0.011 ohm at the Kelvin end, 0.063 ohm on each side.
Every bench of signoff/felstim.toml that holds the core simulates its extracted netlist (capacitance only) in place of its schematic. The bridge, guard and powerup benches hold no core.
The plot is made by `python3 scripts/plot_layout.py build/layout/driver_core.gds doc/images/driver_core_layout.png`.

| Check, `signoff run signoff/driver_core.toml` | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS, netgen | 106 devices and 22 ports match (VSSP, VDDP, GN and GP added) |
| Area | 108,465 um2 |
| Wiring capacitance | 5.46 pF |
| Sink against source at full scale, drains at mid-supply | 0.008% at tt, 0.0002% at ss_cold, 0.007% at ff_hot (0.5%) |
| Sink full scale against 0.31 V / 206.7 ohm | 0.050% at tt (2%) |

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each must turn a passing item into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| guard_detector_width | the supply guard's detector drawn 8 um wide in place of 0.8 um | row guard_threshold (guard bench), release at 0.90 V against 1.0 V |
| sense_bar_short | the bottom bar of RSP drawn from segment n2, which joins the middle nodes of RSN and RSP | LVS of the drawn core |
| flying_caps_swapped | CF and CH of the flying hold drawn with each other's sizes, so each cycle closes a fifth of the gap and the source side starts about 3% low (the model's source hold error moves with it) | row function_typical (pulse bench) |
| phase_end_ignores_wait | the end of a phase on the contact no longer adds the clocks that the phase waited for the other loop | row logic_bench (sequencer testbench) |
| refresh_after_pulse_left_out | the holds are refreshed on their age only, not when a pulse is over | row logic_bench (sequencer testbench) |
| stim_takes_return | the return select of the contact cell reads the RET bit alone, so a contact in STIM takes the return controls | row stim_return (bridge bench) |
| compliance_bias_swapped | the bias diode and the load of the sink compliance detector drawn with each other's sizes, so the load carries 25 times its current and the flag never rises | row detector_sink_trip (detector bench) |

## Pins and timing

The pins, the operating conditions and the rules by which the sequencer serves or refuses a phase are in the datasheet, doc/datasheet.rst.

## Set-up and use

The project needs the machine's EDA tools on PATH (ngspice 45, Yosys with read_slang, Icarus Verilog, OpenROAD), OpenROAD-flow-scripts under FLOW_HOME, the sky130A kit under PDK_ROOT, and `signoff`, the sign-off command of this workplace.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off, and `SIGNOFF OPEN` means that every failure stands in signoff/pending.

Run the full-scale biphasic pulse at tt and print its figures:

```
python3 -m pip install -r requirements.txt && make pulse
```

Run the tests and the whole sign-off of every configuration in signoff/:

```
python3 -m pip install -r requirements.txt && make test
```

`.ci/run` installs the same packages and calls `make test`.
`make figures` redraws doc/images/gmid.png from the gm/ID tables that `make gmid` generates.

Runs outside CI:

| Command | What it runs | Record |
|---|---|---|
| `make crossings` | each block's shortest bench at the four crossings of the operating ranges | doc/crossings.rst |
| `make mismatch-split` | the split of the anodic-to-cathodic spread over 30 samples | doc/mismatch.rst |
| `make mismatch-classes` | one draw of each device class at three samples | doc/mismatch.rst |
| `make record` | the model fitted at every corner: the 32 codes, the compliance limit with the switches, gangs and held voltage against age | doc/model_record.rst |
| `make flow` | the OpenROAD flow of the sequencer alone, the same script as the bench flow | build/flow |
| `make datasheet-figures` | the datasheet curves from the last whole sign-off run | doc/images/ |

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits, and the analog top `felstim` |
| rtl/ | `stim_ctrl`, the sequencer |
| benches/ | ngspice decks, one a figure group |
| layout/ | the gdstk script that draws the driver core |
| model/ | the Python model, its bench, its block decks and the 32-code record |
| flow/ | the OpenROAD flow script of the sequencer, its configuration and constraints |
| scripts/ | gm/ID tables, the INL and DNL endpoint fit, the gate-netlist writer, the layout and datasheet plots |
| signoff/ | the locked limits, the configurations of the whole driver and of the drawn core, and the pending list |
| crossings/, analysis/ | configurations of the runs outside CI |
| doc/ | datasheet, design review table, design failures, crossings, mismatch, model record, images |
| tests/ | pytest tests of the scripts and the model, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
