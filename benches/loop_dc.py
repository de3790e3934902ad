"""loop_dc: trim at 27 C and 1.2 V, then the whole transistor loop at +0.4 FS DC; sinc2 mean over 256 clocks."""

import argparse
import json
import os
import sys

import numpy as np

from common import (PERIOD, ROOT, clock_source, measure, monostable_deck, set_code, signoff_files,
                    trim_code, trim_sources)
from model_bench import elements, ota_figures
from session import Session, SpiceError, environment_corner, read_columns, report_cpu, shorter_step

from model import loop  # noqa: E402

FULL_SCALE = 0.8
INPUT_FS = 0.4
SOURCE_OHMS = 100
# Longest time steps. The loop tolerates a width error of a few tenths of a percent, which the width
# rows bound on their own, so it takes a longer step than the pulse bench. The trim sweep of the
# monostable alone read codes 14 and 15 0.6 % short at 5 ns against the macro's sweep at tt, and
# agreed within 0.01 % at 2 ns.
LOOP_STEP = "20n"
MONOSTABLE_STEP = "2n"
# the macro's own sweep, for a mismatch sample and the strict run
SWEEP_STEP = "5n"
PROGRESS_CLOCKS = 16
# Trapezoidal integration takes about a quarter fewer steps than gear at the logic edges of every
# clock. Against gear at tt it moved the sinc2 mean by 0.012 % FS and the loop's pulse width by
# 0.016 %. The latch clock gate that flips under it is in the co-simulated sequencer here.
METHOD = "trap"
# ngspice cuts the truncation error tolerance trtol from 7 to 1 in any circuit with XSPICE devices,
# here the co-simulated sequencer and its bridges, so the loop took its steps at a seventh of the
# tolerance of every other bench. At 2 the loop at tt takes 13 % less time. Above that the trigger
# latch of the monostable can settle to its reset state before the comparator resets it.
LOOP_TRTOL = 2
# middle of the clock source's 2 ns rising edge, the sampling instant
EDGE = 1e-9
STATES = ["v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"]
# the shared bias lines at the OTAs' gates
BIAS_LINES = ["v(xdut.nbias)", "v(xdut.pbias)"]
# both ends of each Rdac1, for the charge through it
RDAC1 = ["v(xdut.dac1p)", "v(xdut.dac1n)", "v(xdut.xint1.sump)", "v(xdut.xint1.sumn)"]


def sequencer_cosim(folder):
    """The sequencer as RTL in Icarus through d_cosim, with the same ports as its kit-cell netlist."""
    built = ROOT / "build" / "sequencer.vvp"
    if not built.exists():
        raise SystemExit(f"{built} is missing: run 'make sequencer' first")
    # ngspice lowers the case of a path in sim_args, so the model is linked beside the deck
    vvp = folder / "sequencer.vvp"
    vvp.unlink(missing_ok=True)
    vvp.symlink_to(built)
    return "\n".join([
        ".subckt sequencer clk pd bias_ok gclk rst_int ready vdd vss",
        "aadc [clk pd bias_ok] [dclk dpd dok] adc_seq",
        "acosim [dclk dpd dok] [dgclk drst dready] cosim_seq",
        "adac [dgclk drst dready] [gclk rst_int ready] dac_seq",
        # one threshold, so a slow clock edge never passes through an unknown state and counts twice
        ".model adc_seq adc_bridge(in_low={vdd/2} in_high={vdd/2})",
        ".model dac_seq dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)",
        f'.model cosim_seq d_cosim simulation="ivlng" sim_args=["./sequencer.vvp"]',
        ".ends sequencer",
    ])


def deck(folder, header, netlist, clocks, method):
    vin = INPUT_FS * FULL_SCALE
    macro = ROOT / "spice" / "lecmono.spice"
    lines = ["* loop_dc", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'integrator.spice'}", f".include {macro}",
             sequencer_cosim(folder),
             ".param vin=0",
             "vsupply vdd 0 {vdd}",
             f"vcommon vcm_source 0 {{vcm}}", f"rcommon vcm_source vcm {SOURCE_OHMS}",
             f"vrefhigh vrefp_source 0 {{vrefp}}", f"rrefhigh vrefp_source vrefp {SOURCE_OHMS}",
             f"vreflow vrefn_source 0 {{vrefn}}", f"rreflow vrefn_source vrefn {SOURCE_OHMS}",
             f"vinplus inp_source 0 {{vcm + vin/2}}", f"rinplus inp_source inp {SOURCE_OHMS}",
             f"vinminus inn_source 0 {{vcm - vin/2}}", f"rinminus inn_source inn {SOURCE_OHMS}",
             "vpd pd_source 0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0)", "rpd pd_source pd 1k",
             *clock_source("clk"),
             *trim_sources(["trim0", "trim1", "trim2", "trim3"]),
             "xdut vdd 0 inp inn vcm vrefp vrefn clk pd trim0 trim1 trim2 trim3 dout ready winout lecmono",
             # pin loads: the decimator's input, a flag input and the tester probe
             "cdout dout 0 50f", "cready ready 0 20f", "cwinout winout 0 1p",
             *([f".options method={method}"] if method else []),
             # Newton gave up as the window closed (0.747 T into a clock) in about one loop in three,
             # with no node named. A 1 TOhm shunt on every node, 1 pA a volt, ran the loops that had
             # stalled without a stall and left the sinc2 mean at tt unchanged.
             ".options rshunt=1e12",
             ".end"]
    return "\n".join(lines) + "\n", vin


def monostable_sweep(folder, header, netlist):
    """The trim code from a sweep of the monostable alone at 27 C and 1.2 V, in a session of its own."""
    (folder / "trim.cir").write_text(monostable_deck("loop_dc trim sweep", header, netlist))
    session = Session(folder / "trim.cir", folder / "trim.log")
    try:
        code, _, _ = trim_code(session, "v(winout)", folder, MONOSTABLE_STEP)
    finally:
        session.close()
    return code


def sweep(folder, max_step, name, trtol=None):
    """The trim code from the sweep of the whole macro at 27 C and 1.2 V, in a new ngspice process."""
    session = Session(folder / "loop.cir", folder / f"{name}.log")
    try:
        if trtol:
            session.run(f"set xtrtol={trtol}")
        code, _, _ = trim_code(session, "v(winout)", folder, max_step, retry=False)
    finally:
        session.close()
    return code


def loop_run(folder, circuit, vin, code, vdd, temp, clocks, max_step, trtol, name):
    """The loop at this corner in a new ngspice process, on the trim sweep's netlist and seed."""
    session = Session(circuit, folder / f"{name}.log")
    try:
        if trtol:
            session.run(f"set xtrtol={trtol}")
        session.run(f"alterparam vin={vin}")
        set_code(session, code, vdd, temp)
        saved = " ".join(["v(dout)", "v(ready)", "v(xdut.window)", *STATES, *BIAS_LINES, *RDAC1])
        session.run("save " + saved)
        parts = max(1, clocks // PROGRESS_CLOCKS)

        def progress(part, count):
            print(f"loop_dc: {clocks * part // count} of {clocks} clocks", file=sys.stderr, flush=True)

        session.transient("5n", clocks * PERIOD, max_step, parts, progress, retry=False)
        data = folder / f"{name}.txt"
        session.run(f"wrdata {data} {saved}")
    finally:
        session.close()
    return data


def rdac1_alone(folder, header, netlist):
    """Rdac1 by itself at a pulse's voltages, from vrefp and from vrefn to vcm, as one side's value."""
    deck = folder / "rdac1.sp"
    deck.write_text("\n".join([
        "* loop_dc: Rdac1 alone", f".include {header}", f".include {netlist}",
        f".include {ROOT / 'spice' / 'integrator.spice'}",
        "vhigh high 0 {vrefp}", "vlow low 0 {vrefn}", "vmiddle middle 0 {vcm}",
        "xhigh high middle 0 rdac1", "xlow low middle 0 rdac1", ".end"]) + "\n")
    session = Session(deck, folder / "rdac1.log")
    try:
        session.run("op")
        return session.value("(v(high) - v(low))/(abs(i(vhigh)) + abs(i(vlow)))")
    finally:
        session.close()


def pulse_charges(time, current, starts, widths, bits, falls, pulse_current):
    """Charge in each window and in its whole clock, and the ideal charge d width pulse_current.

    Each window belongs to the decision taken at the falling edge just before it, and its clock runs from the
    sampling edge before it to the next. Windows whose clock runs past the record are left out.
    """
    index = np.floor((starts - falls[0]) / PERIOD).astype(int)
    kept = (index >= 0) & (index < len(bits))
    starts, widths, index = starts[kept], widths[kept], index[kept]
    if np.any(starts - falls[index] > PERIOD / 4):
        raise SpiceError("a window does not follow its falling clock edge within a quarter period")
    clock_starts = np.floor((starts - EDGE) / PERIOD) * PERIOD + EDGE
    inside = clock_starts + PERIOD <= time[-1]
    if not np.any(inside):
        raise SpiceError("no window has its whole clock in the record")
    starts, widths, index, clock_starts = starts[inside], widths[inside], index[inside], clock_starts[inside]
    window = measure.integrals(time, current, starts, starts + widths)
    clock = measure.integrals(time, current, clock_starts, clock_starts + PERIOD)
    return window, clock, (2.0 * bits[index] - 1.0) * widths * pulse_current


def model_mean(folder, header, netlist, vdd, decisions, release, starts, widths):
    """The loop model, noiseless, with this run's window, release and the netlist's integrator values.

    The element and OTA decks are ngspice runs of their own, so under mismatch they draw another
    sample than the loop's; at the corners they hold the same values."""
    found = {"period": PERIOD, "full_scale": FULL_SCALE}
    found.update(elements(folder, header, netlist, vdd))
    found["rin1"] += SOURCE_OHMS
    found.update(ota_figures(folder, header, netlist, 1))
    found.update(ota_figures(folder, header, netlist, 2))
    found["pulse_start"] = float(np.mean((starts - EDGE) % PERIOD))
    found["pulse_width"] = float(np.mean(widths))
    found.update({name: 0.0 for name in ("comparator_offset", "comparator_delay", "noise1_white", "noise1_flicker",
                                         "noise2_white", "noise2_flicker", "width_jitter", "delay_jitter")})
    (folder / "model_parameters.json").write_text(json.dumps(found, indent=1) + "\n")
    charges = loop.rdac1_charges(loop.Loop.from_dict(found), INPUT_FS, decisions,
                                 release=(release - EDGE) % PERIOD, noise=False)
    return measure.sinc2_mean(charges.decisions), found, charges


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--clocks", type=int, default=272, help="length of the loop run in clock periods")
    parser.add_argument("--strict", action="store_true", help="gear integration, as the sign-off configuration sets")
    args = parser.parse_args()
    folder, header, netlist = signoff_files()
    vdd, temp = environment_corner()
    first = None if args.strict else METHOD
    trtol = None if args.strict else LOOP_TRTOL
    text, vin = deck(folder, header, netlist, args.clocks, first)
    (folder / "loop.cir").write_text(text)
    # At a corner the monostable alone gives the macro's widths in half the time. A mismatch sample is
    # drawn device by device in netlist order, so there the macro sweeps itself, in a process of its own
    # because Icarus can't be restarted by a reset after a run; a macro reordered to draw the monostable
    # alike stalled at window closes. The strict run sweeps the macro too.
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    if not (args.strict or sample):
        print("loop_dc: trim sweep of the monostable at 27 C and 1.2 V", file=sys.stderr, flush=True)
        code = monostable_sweep(folder, header, netlist)
    else:
        print("loop_dc: trim sweep of the macro at 27 C and 1.2 V", file=sys.stderr, flush=True)
        try:
            code = sweep(folder, SWEEP_STEP, "trim", trtol)
        except SpiceError as error:
            if "too small" not in str(error):
                raise
            print("loop_dc: the trim sweep stalled, so it runs again with a shorter longest step", file=sys.stderr,
                  flush=True)
            code = sweep(folder, shorter_step(SWEEP_STEP), "trim_retry")
    # A stalled loop runs again from the start in a new process, first with gear integration at
    # ngspice's own tolerance and then also with a shorter longest step, because a co-simulated
    # session can't run twice.
    attempts = [(first, LOOP_STEP)] + ([(None, LOOP_STEP)] if first else []) + [(None, shorter_step(LOOP_STEP))]
    for attempt, (method, max_step) in enumerate(attempts):
        name = "loop" if attempt == 0 else f"loop_retry{attempt}"
        if attempt:
            (folder / f"{name}.cir").write_text(deck(folder, header, netlist, args.clocks, method)[0])
            print(f"loop_dc: the loop stalled, so it runs again with {method or 'gear'} integration and a "
                  f"longest step of {max_step}", file=sys.stderr, flush=True)
        try:
            data = loop_run(folder, folder / ("loop.cir" if attempt == 0 else f"{name}.cir"), vin, code, vdd,
                            temp, args.clocks, max_step, trtol if attempt == 0 else None, name)
            break
        except SpiceError as error:
            if "too small" not in str(error) or attempt == len(attempts) - 1:
                raise

    time, (dout, ready, window, x1p, x1n, x2p, x2n, nbias, pbias, dac1p, dac1n, sum1p, sum1n) = \
        read_columns(data, 13)
    released = measure.crossings(time, ready, vdd / 2, 1)
    if not len(released):
        raise SpiceError("ready never rose, so the integrators were never released")
    # dout changes after each rising edge; take it at the falling edge, as the DAC does
    edges = np.arange(np.ceil(released[0] / PERIOD) + 0.5, args.clocks - 1, 1.0) * PERIOD
    bits = measure.sample_bits(time, dout, vdd / 2, edges)
    late = time > edges[0]
    starts, widths = measure.pulse_widths(time, window, vdd / 2)
    released_pulses = starts > edges[0]
    starts, widths = starts[released_pulses], widths[released_pulses]
    if not len(widths):
        raise SpiceError("no window pulse after release")
    print(f"Trim code {code} from widths at 27 C and 1.2 V; the loop ran {len(bits)} decisions after release.")
    print(f"code = {code}")
    print(f"ready_us = {released[0] * 1e6:.3f}")
    print(f"x1_peak_v = {np.max(np.abs(x1n - x1p)[late]):.4f}")
    print(f"x2_peak_v = {np.max(np.abs(x2p - x2n)[late]):.4f}")
    # over the running clocks after release
    print(f"nbias_ripple_mv = {measure.ripple(time, nbias, edges[0]) * 1e3:.4f}")
    print(f"pbias_ripple_mv = {measure.ripple(time, pbias, edges[0]) * 1e3:.4f}")
    print(f"x1_cm_ripple_mv = {measure.ripple(time, (x1p + x1n) / 2, edges[0]) * 1e3:.4f}")
    print(f"loop_width_ns = {widths.mean() * 1e9:.4f}")
    print(f"loop_width_spread_ns = {(widths.max() - widths.min()) * 1e9:.4f}")
    print(f"density = {bits.mean():.5f}")
    if len(bits) >= len(measure.sinc2_weights(256)):
        mean = measure.sinc2_mean(bits)
        print(f"sinc2_mean = {mean:.5f}")
        print(f"error_pct = {abs(mean - INPUT_FS) * 100:.4f}")
        predicted, found, charges = model_mean(folder, header, netlist, vdd, len(bits), released[0], starts, widths)
        print(f"model_rdac1_kohm = {found['rdac1'] / 1e3:.4f}")
        print(f"model_start_ns = {found['pulse_start'] * 1e9:.3f}")
        print(f"model_sinc2_mean = {predicted:.5f}")
        print(f"model_error_pct = {abs(predicted - mean) * 100:.4f}")

        # Charge through Rdac1 from the summing node into the DAC, both sides, against the ideal pulses.
        # Each sum runs over the whole run, which is what the sinc2 mean sees.
        resistor = rdac1_alone(folder, header, netlist)
        current = ((dac1n - sum1n) - (dac1p - sum1p)) / resistor
        window_charge, clock_charge, ideal = pulse_charges(time, current, starts, widths, bits, edges,
                                                           found["dac_level"] / found["rdac1"])
        (folder / "model_run.json").write_text(json.dumps({
            "level_fs": INPUT_FS, "clocks": len(bits), "release": (released[0] - EDGE) % PERIOD,
            "sinc2_mean": mean, "rdac1_alone": resistor}, indent=1) + "\n")
        print(f"rdac1_alone_kohm = {resistor / 1e3:.4f}")
        print(f"rdac1_window_charge_pct = {measure.charge_fraction(window_charge, ideal) * 100:.3f}")
        print(f"rdac1_clock_charge_pct = {measure.charge_fraction(clock_charge, ideal) * 100:.3f}")
        print(f"model_rdac1_window_charge_pct = {charges.window_fraction() * 100:.3f}")
        print(f"model_rdac1_clock_charge_pct = {charges.clock_fraction() * 100:.3f}")
    else:
        print(f"The run is too short for the sinc2 mean: {len(bits)} decisions.")


if __name__ == "__main__":
    try:
        main()
        report_cpu()
    except (SpiceError, ValueError) as error:
        sys.exit(f"loop_dc: {error}")
