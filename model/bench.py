import json
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import felstim_model as fm
from model import spice

ROOT = Path(__file__).resolve().parent.parent
FULL_SCALE = fm.CODES - 1
PROGRAMMED_A = FULL_SCALE * fm.STEP_V / fm.IDEAL_SENSE_OHM
PHASE_WIDTH_S = 90e-6
CLOCK_S = 100e-9
SINK_HOLD_F = 10.1e-12    # sh_sink CH
SOURCE_HOLD_F = 6.0e-12   # sh_flying CH
FLYING_F = 24.0e-12       # sh_flying CF
GANG = 3                  # contacts of the gang, STIM = E0, E1, E2
IDLE_S = 4e-3             # an idle driver, refreshed on age alone
RAMP_START_S = 10.4e-3    # contact ramp of the converter deck starts at 0 V
TIMEOUT_S = 900
PARALLEL_RUNS = 2         # ngspice runs at once, on a machine shared with other jobs

# Block runs of the fit, and the whole chain that the model is compared with, longest first.
DECKS = {
    "holds": ROOT / "model/decks/hold.sp",
    "converter": ROOT / "model/decks/converter.sp",
    "transistors": ROOT / "benches/mismatch.sp",
    "noise": ROOT / "model/decks/noise.sp",
    "ladder": ROOT / "model/decks/dac.sp",
    "switches": ROOT / "model/decks/switch.sp",
}

LADDER = [f"dac_{code}" for code in range(fm.CODES)]
HOLDS = ["held_sink_mv", "held_source_mv", "droop_sink_mv_ms", "droop_source_mv_ms"]
SWITCHES = ["sa_ohm", "sc_ohm", "rh_ohm", "rl_ohm"]
STIMULATING = {"sink": "sc_ohm", "source": "sa_ohm"}
RETURNING = {"sink": "rh_ohm", "source": "rl_ohm"}
CONVERTER = ["held_sink_high_mv", "held_source_high_mv", "sense_sink_high_mv", "sense_source_high_mv",
             "held_sink_low_mv", "held_source_low_mv", "sense_sink_low_mv", "sense_source_low_mv",
             "forced_sink_mv", "forced_source_mv", "zout_sink_mohm", "zout_source_mohm"]
FORCED_A = 1.5e-3         # current forced through each sense resistor in the converter deck
NOISE = ["noise_sink_na", "noise_source_na", "noise_sink_1k_pa", "noise_source_1k_pa",
         "noise_sink_100k_pa", "noise_source_100k_pa"]
TRANSISTORS = ["cathodic", "anodic"]


def run_deck(folder, name, header, netlist):
    run_folder = Path(folder) / name
    spice.write_run(run_folder, f"model block run: {name}", header, netlist, DECKS[name])
    return spice.finish(*spice.start(run_folder), run_folder, TIMEOUT_S)


def run_decks(folder, header, netlist):
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        runs = {name: pool.submit(run_deck, folder, name, header, netlist) for name in DECKS}
    texts = {}
    failures = []
    for name, run in runs.items():
        try:
            texts[name] = run.result()
        except RuntimeError as failure:
            failures.append(str(failure))
    if failures:
        raise RuntimeError("; ".join(failures))
    return texts


def fit_side(side, ladder_v, held_v, converter, curve, vdd):
    loop_gain, offset_v = fm.fit_loop(converter[f"held_{side}_high_mv"] / 1e3,
                                      converter[f"sense_{side}_high_mv"] / 1e3,
                                      converter[f"held_{side}_low_mv"] / 1e3,
                                      converter[f"sense_{side}_low_mv"] / 1e3)
    sense_ohm = converter[f"forced_{side}_mv"] / 1e3 / FORCED_A
    _, _, sink, source, sink_node, source_node = curve
    if side == "sink":
        headroom, current = sink_node, sink
    else:
        headroom, current = [vdd - v for v in source_node], [-i for i in source]
    triode_ohm = fm.fit_triode(headroom, current, FORCED_A)
    return fm.Side(ladder_v=tuple(ladder_v), hold_error_v=held_v - ladder_v[FULL_SCALE],
                   converter=fm.Converter(sense_ohm=sense_ohm, loop_gain=loop_gain, offset_v=offset_v,
                                          zout_ohm=converter[f"zout_{side}_mohm"] * 1e6,
                                          triode_ohm=triode_ohm))


def ramp(curve):
    """The rising ramp of the converter deck at the contact, for the datasheet."""
    rows = [row for row in zip(*curve) if row[0] >= RAMP_START_S]
    return {"contact_v": [row[1] for row in rows], "sink_a": [row[2] for row in rows],
            "source_a": [-row[3] for row in rows]}


def describe(name, side, vdd, temperature_c, hold_f, switches):
    converter = side.converter
    full_scale = side.current(FULL_SCALE)
    held = side.held_v(FULL_SCALE)
    stimulating = switches[STIMULATING[name]]
    inl, dnl = fm.endpoint_fit(side.transfer())
    sampled = fm.sampled_noise_v(hold_f, temperature_c) / converter.sense_ohm
    return {
        f"fs_{name}_ma": full_scale * 1e3,
        f"gain_error_{name}_pct": side.gain_error_pct(),
        f"inl_{name}_lsb": fm.worst(inl),
        f"dnl_{name}_lsb": fm.worst(dnl),
        f"sense_{name}_ohm": converter.sense_ohm,
        f"offset_{name}_mv": converter.offset_v * 1e3,
        f"hold_error_{name}_mv": side.hold_error_v * 1e3,
        f"knee_{name}_v": converter.knee_v(held, stimulating),
        f"compliance_{name}_pct": converter.compliance_pct(held, 0.7, vdd - 0.7, vdd / 2, stimulating),
        f"edge_{name}_v": converter.edge_v(held, vdd / 2, stimulating),
        f"compliance_{name}_v": fm.compliance_v(converter, held, vdd, vdd / 2, stimulating,
                                                switches[RETURNING[name]]),
        f"sampled_noise_{name}_na": sampled * 1e9,
    }


def describe_gang(name, side, vdd, switches):
    paths = [(switches[STIMULATING[name]], fm.SPECIFICATION_LOAD)] * GANG
    arguments = (side.converter, side.held_v(FULL_SCALE), vdd, vdd / 2, switches[RETURNING[name]], paths,
                 PHASE_WIDTH_S)
    return {
        f"gang_total_{name}_pct": fm.error_pct(fm.gang_total(*arguments), PROGRAMMED_A),
        f"gang_margin_{name}_v": fm.gang_margin_v(*arguments),
    }


def holds_of(droop_v_per_s):
    """The sink hold tracks the ladder in a refresh, and the flying hold shares CF with CH."""
    return {"sink": fm.Hold(droop_v_per_s["sink"], left=0.0),
            "source": fm.Hold(droop_v_per_s["source"], left=fm.flying_left(SOURCE_HOLD_F, FLYING_F))}


def describe_hold(name, hold):
    refreshes = fm.refresh_times([], IDLE_S)
    return {
        f"droop_{name}_mv_ms": hold.droop_v_per_s,
        f"droop_refreshed_{name}_uv": fm.worst_held_error_v(hold, refreshes, IDLE_S) * 1e6,
    }


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"model bench: {missing} is not set; it runs under signoff")

    texts = run_decks(folder, header, netlist)
    ladder = spice.figures(texts["ladder"], LADDER)
    holds = spice.figures(texts["holds"], HOLDS)
    switches = spice.figures(texts["switches"], SWITCHES)
    converter = spice.figures(texts["converter"], CONVERTER)
    noise = spice.figures(texts["noise"], NOISE)
    transistors = spice.figures(texts["transistors"], TRANSISTORS)
    curve = spice.read_columns(folder / "converter" / "converter_curve.txt", 5)

    ladder_v = [ladder[name] / 1e3 for name in LADDER]
    sink = fit_side("sink", ladder_v, holds["held_sink_mv"] / 1e3, converter, curve, vdd)
    source = fit_side("source", ladder_v, holds["held_source_mv"] / 1e3, converter, curve, vdd)
    # mV/ms is V/s
    droops = {"sink": holds["droop_sink_mv_ms"], "source": holds["droop_source_mv_ms"]}

    figures = {}
    for name, side, hold_f in (("sink", sink, SINK_HOLD_F), ("source", source, SOURCE_HOLD_F)):
        figures.update(describe(name, side, vdd, temperature_c, hold_f, switches))
    figures["imbalance_pct"] = fm.worst_imbalance_pct(sink.current(FULL_SCALE), source.current(FULL_SCALE),
                                                      PHASE_WIDTH_S, CLOCK_S)
    for name, side in (("sink", sink), ("source", source)):
        figures.update(describe_gang(name, side, vdd, switches))
    for name, hold in holds_of(droops).items():
        figures.update(describe_hold(name, hold))
    figures.update(noise)

    # A loop gain too high for the fit to resolve is not printed.
    for name, side in (("sink", sink), ("source", source)):
        if math.isfinite(side.converter.loop_gain):
            figures[f"loop_gain_{name}_db"] = 20.0 * math.log10(side.converter.loop_gain)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # MODEL AGAINST TRANSISTORS
    for name, side, reference in (("sink", sink, transistors["cathodic"]),
                                  ("source", source, transistors["anodic"])):
        print(f"transistor_{name}_ma = {abs(reference) * 1e3:.6g}")
        print(f"fs_error_pct = {fm.error_pct(side.current(FULL_SCALE), abs(reference)):.4f}")

    fit = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temperature_c": temperature_c,
           "sides": {name: {"ladder_v": list(side.ladder_v), "hold_error_v": side.hold_error_v,
                            "converter": side.converter.__dict__}
                     for name, side in (("sink", sink), ("source", source))},
           "switches": switches,
           "droop_v_per_s": droops,
           "curve": ramp(curve),
           "figures": figures}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")

    (folder / "model_fit.json").write_text(json.dumps(fit, indent=1, default=str))


if __name__ == "__main__":
    main()
