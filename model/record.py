import argparse
import datetime
import json
import math
import subprocess
import sys
from pathlib import Path

from model import bench
from model import felstim_model as fm

LINEARITY_LSB = 0.5       # the specification's INL and DNL limit
COMPLIANCE_V = 0.7        # the specification's contact range reaches this close to each rail
CORNER_ORDER = ["tt", "ss_cold", "ff_hot"]
SIDES = ("sink", "source")
GANGS = (1, 2, 3, 8)
# Two pulses of 90 us phases with 20 us between, the second while the age refresh falls due
PULSES_S = ((0.3e-3, 0.5e-3), (2.0e-3, 2.2e-3))
TRAIN_S = 3.0e-3


def load_fits(folder):
    fits = {}
    for path in sorted(Path(folder).glob("*/model_fit.json")):
        fit = json.loads(path.read_text())
        fits[fit["corner"] or path.parent.name] = fit
    if not fits:
        raise ValueError(f"{folder}: no model_fit.json of any corner")
    return dict(sorted(fits.items(), key=lambda item: (
        CORNER_ORDER.index(item[0]) if item[0] in CORNER_ORDER else len(CORNER_ORDER), item[0])))


def side_of(fit, name):
    side = fit["sides"][name]
    converter = {key: float(value) for key, value in side["converter"].items()}
    return fm.Side(ladder_v=tuple(side["ladder_v"]), hold_error_v=side["hold_error_v"],
                   converter=fm.Converter(**converter))


def record(fits):
    """Transfer, INL and DNL of each side at each corner, with the verdict against the limit."""
    rows = []
    transfers = {}
    for corner, fit in fits.items():
        for name in ("sink", "source"):
            side = side_of(fit, name)
            transfer = side.transfer()
            if len(transfer) != fm.CODES:
                raise ValueError(f"{corner} {name}: {len(transfer)} codes against {fm.CODES}")
            inl, dnl = fm.endpoint_fit(transfer)
            worst_inl, worst_dnl = fm.worst(inl), fm.worst(dnl)
            met = abs(worst_inl) <= LINEARITY_LSB and abs(worst_dnl) <= LINEARITY_LSB
            rows.append({"corner": corner, "side": name, "full_scale_ma": transfer[-1] * 1e3,
                         "gain_error_pct": side.gain_error_pct(), "inl_lsb": worst_inl,
                         "dnl_lsb": worst_dnl, "met": met})
            transfers[(corner, name)] = transfer
    return rows, transfers


def contact_rows(fits):
    """Compliance limit of each side with its stimulating and return switches."""
    rows = []
    for corner, fit in fits.items():
        vdd, switches = fit["vdd"], fit["switches"]
        for name in SIDES:
            side = side_of(fit, name)
            held = side.held_v(bench.FULL_SCALE)
            stimulating = switches[bench.STIMULATING[name]]
            returning = switches[bench.RETURNING[name]]
            edge = side.converter.edge_v(held, vdd / 2, stimulating)
            rows.append({"corner": corner, "side": name, "stimulating_ohm": stimulating, "return_ohm": returning,
                         "triode_ohm": side.converter.triode_ohm, "edge_v": edge,
                         "compliance_v": fm.compliance_v(side.converter, held, vdd, vdd / 2, stimulating, returning),
                         "met": edge <= COMPLIANCE_V})
    return rows


def gang_rows(fits):
    """Total of n contacts in STIM, each with its own switch and the specification's electrode."""
    rows = []
    for corner, fit in fits.items():
        vdd, switches = fit["vdd"], fit["switches"]
        for name in SIDES:
            side = side_of(fit, name)
            for count in GANGS:
                paths = [(switches[bench.STIMULATING[name]], fm.SPECIFICATION_LOAD)] * count
                arguments = (side.converter, side.held_v(bench.FULL_SCALE), vdd, vdd / 2,
                             switches[bench.RETURNING[name]], paths, bench.PHASE_WIDTH_S)
                total = fm.gang_total(*arguments)
                rows.append({"corner": corner, "side": name, "contacts": count, "total_ma": total * 1e3,
                             "programmed_pct": fm.error_pct(total, bench.PROGRAMMED_A),
                             "margin_v": fm.gang_margin_v(*arguments)})
    return rows


def hold_rows(fits):
    """Droop of each hold, and its error just before each refresh of the pulse train."""
    refreshes = fm.refresh_times(PULSES_S, TRAIN_S)
    idle = fm.refresh_times([], bench.IDLE_S)
    droops, train = [], {}
    for corner, fit in fits.items():
        holds = bench.holds_of(fit["droop_v_per_s"])
        for name in SIDES:
            hold = holds[name]
            droops.append({"corner": corner, "side": name, "droop_uv_ms": hold.droop_v_per_s * 1e3,
                           "refreshed_uv": fm.worst_held_error_v(hold, idle, bench.IDLE_S) * 1e6,
                           "unrefreshed_uv": fm.held_error_v(hold, [], fm.REFUSAL_AGE_S) * 1e6})
            train[(corner, name)] = [fm.held_error_v(hold, [r for r in refreshes if r < end], end) * 1e6
                                     for end in refreshes]
    return droops, refreshes, train


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def write(fits, rows, transfers, path, command, revision):
    today = datetime.date.today().isoformat()
    linear = all(row["met"] for row in rows)
    contacts = contact_rows(fits)
    compliant = all(row["met"] for row in contacts)
    lines = [
        "..",
        "   Generated by model/record.py from `make record`. Do not edit.",
        "",
        "Model record",
        "============",
        "",
        f"We ran ``{command}`` on {today} at commit {revision}.",
        "The model bench ran its block runs at each corner (ladder, holds, contact switches and converters,"
        " with the extracted driver core), and fitted the model to them.",
        "The figures are the model's, not the transistors'.",
        "",
        "The 32 codes",
        "------------",
        "",
        "The model gave the current of every code of each side.",
        "INL and DNL use the endpoint fit, in LSB of that side's own transfer.",
        f"Every side {'meets' if linear else 'does not meet'} the specification's {LINEARITY_LSB} LSB"
        " at every corner recorded here.",
        "",
    ]
    summary = [[row["corner"], row["side"], f"{row['full_scale_ma']:.4f}", f"{row['gain_error_pct']:+.2f}",
                f"{row['inl_lsb']:+.3f}", f"{row['dnl_lsb']:+.3f}", "met" if row["met"] else "not met"]
               for row in rows]
    lines += table(["Corner", "Side", "Full scale (mA)", "Gain error (%)", "INL (LSB)", "DNL (LSB)",
                    "0.5 LSB"], summary)
    lines += ["", "Current of each code in uA:", ""]
    keys = [(corner, name) for corner in fits for name in ("sink", "source")]
    header = ["Code"] + [f"{corner} {name}" for corner, name in keys]
    body = [[str(code)] + [f"{transfers[key][code] * 1e6:.2f}" for key in keys] for code in range(fm.CODES)]
    lines += table(header, body)

    # COMPLIANCE
    lines += [
        "",
        "Compliance limit with the switches",
        "----------------------------------",
        "",
        "The current at code 31 leaves 2% of its mid-swing value when the output device runs out of headroom.",
        "The model takes that device from the loop node of the converter run, and puts the stimulating switch"
        " (SC for the sink, SA for the source) and the return switch (RH for the sink, RL for the source) in"
        " series with it.",
        "Each switch is a run of one contact_switch at 1.5 mA, SA and SC with the contact 0.7 V from their rail,"
        " and the soft returns open.",
        "The contact edge is the distance of the stimulating contact from its own rail where the current is"
        " 2% low, and the compliance voltage is the most that the electrode can then take between its"
        " return contact and its stimulating contact.",
        f"Every side {'keeps' if compliant else 'does not keep'} its contact edge within the specification's"
        f" {COMPLIANCE_V} V of the rail at every corner recorded here.",
        "",
    ]
    body = [[row["corner"], row["side"], f"{row['stimulating_ohm']:.1f}", f"{row['return_ohm']:.1f}",
             f"{row['triode_ohm']:.1f}", f"{row['edge_v']:.3f}", f"{row['compliance_v']:.3f}",
             "met" if row["met"] else "not met"] for row in contacts]
    lines += table(["Corner", "Side", "Switch (ohm)", "Return (ohm)", "Output device (ohm)", "Contact edge (V)",
                    "Compliance (V)", f"{COMPLIANCE_V} V"], body)

    # GANG
    lines += [
        "",
        "Gang",
        "----",
        "",
        "A gang is several contacts in STIM on one programmed current.",
        "Each contact has its own switch and the specification's electrode (1 kohm, then 10 kohm parallel"
        " to 100 nF) to the tissue, which the case return touches.",
        f"The loop holds the sum, and the model shares it over the contacts for a {bench.PHASE_WIDTH_S * 1e6:.0f} us"
        " phase from discharged double layers.",
        "The total is the current at the end of the phase through the return switch and the gang, against"
        f" the programmed {bench.PROGRAMMED_A * 1e3:.4f} mA of code 31, so the corners other than tt carry"
        " their gain error.",
        "The margin is the supply voltage to spare before the total leaves 2%.",
        "",
    ]
    body = [[row["corner"], row["side"], str(row["contacts"]), f"{row['total_ma']:.4f}",
             f"{row['programmed_pct']:+.2f}", f"{row['margin_v']:.3f}"] for row in gang_rows(fits)]
    lines += table(["Corner", "Side", "Contacts", "Total (mA)", "Against programmed (%)", "Margin (V)"], body)

    # HELD VOLTAGE
    droops, refreshes, train = hold_rows(fits)
    lines += [
        "",
        "Held voltage against age",
        "------------------------",
        "",
        "The droop rate of each hold is from a second run of the hold block, 800 us past its sample, with a"
        " gmin of 0.1 fS.",
        "Where the leakage is smallest (both holds at ss_cold, and the flying hold at tt) the figures change"
        " with that gmin and are not resolved.",
        "The sequencer refreshes both holds from the latched code after each pulse, and when the sample age"
        f" reaches {fm.REFRESH_AGE_S * 1e3:.1f} ms with no pulse running.",
        "A refresh restores the sink hold, which tracks the ladder, and leaves"
        f" {bench.holds_of({'sink': 0.0, 'source': 0.0})['source'].left:.2e} of the error on the flying hold"
        f" after its {fm.REFRESH_CYCLES} cycles of CF against CH.",
        "The error is the held voltage less its freshly sampled value, in the sign of the current that it"
        " sets, and is largest just before a refresh.",
        f"Without a refresh it would grow until the {fm.REFUSAL_AGE_S * 1e3:.0f} ms age at which an opening"
        " phase is refused.",
        "",
    ]
    body = [[row["corner"], row["side"], f"{row['droop_uv_ms']:+.4f}", f"{row['refreshed_uv']:+.4f}",
             f"{row['unrefreshed_uv']:+.4f}"] for row in droops]
    lines += table(["Corner", "Side", "Droop (uV/ms)", "Refreshed on age (uV)", "Unrefreshed at 1 ms (uV)"], body)
    pulses = ", ".join(f"{start * 1e3:.1f} to {end * 1e3:.1f} ms" for start, end in PULSES_S)
    lines += [
        "",
        f"Error in uV just before each refresh, for a sample at 0 and pulses from {pulses}.",
        "The second pulse starts before the age refresh falls due, so that refresh waits for its end.",
        "",
    ]
    keys = [(corner, name) for corner in fits for name in SIDES]
    ends = {end for _, end in PULSES_S}
    body = [[f"{refresh * 1e3:.1f}", "pulse end" if any(math.isclose(refresh, end) for end in ends) else "age"]
            + [f"{train[key][index]:+.4f}" for key in keys] for index, refresh in enumerate(refreshes)]
    lines += table(["Time (ms)", "Refresh"] + [f"{corner} {name}" for corner, name in keys], body)

    Path(path).write_text("\n".join(lines) + "\n")
    return linear and compliant


def main():
    parser = argparse.ArgumentParser(description="record of the fitted model at every corner")
    parser.add_argument("fits", help="folder of the model bench runs, one subfolder a corner")
    parser.add_argument("output", help="reStructuredText file to write")
    parser.add_argument("--command", default="make record")
    arguments = parser.parse_args()
    fits = load_fits(arguments.fits)
    rows, transfers = record(fits)
    revision = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                              text=True).stdout.strip() or "unknown"
    met = write(fits, rows, transfers, arguments.output, arguments.command, revision)
    for row in rows:
        print(f"{row['corner']} {row['side']}: INL {row['inl_lsb']:+.3f} LSB, DNL {row['dnl_lsb']:+.3f} LSB, "
              f"{'met' if row['met'] else 'not met'}")
    for row in contact_rows(fits):
        print(f"{row['corner']} {row['side']}: contact edge {row['edge_v']:.3f} V, "
              f"compliance {row['compliance_v']:.3f} V, {'met' if row['met'] else 'not met'}")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
