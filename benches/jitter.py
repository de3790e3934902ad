#!/usr/bin/env python3
"""Pulse-width jitter estimate of the monostable from a transient and a .noise run at one corner."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from common import PERIOD, clock_source, measure, set_code, trim, trim_code, trim_sources
from session import Session, SpiceError, read_columns, report_cpu

# pulses after pd falls: the threshold filter settles within five periods
PULSES = 8
NOISE_START_HZ = 1e3
CAP_FREQUENCY_HZ = 1e6
# the threshold kick is read from just before the window opens to the crossing
KICK_LEAD = 2e-9
# At 2 ns the trigger latch could flip within one step as the comparator began to rise (schematic,
# fast), closing the window before the comparator output reached mid-rail.
JITTER_STEP = "0.5n"
# supply step for the width's sensitivity, 100 ns before the crossing of the last pulse
SUPPLY_STEP = 10e-3
SUPPLY_LEAD = 100e-9


class BenchError(Exception):
    pass


def last_pulse(time, window, half_supply):
    """Start and end of the last whole window pulse."""
    starts, widths = measure.pulse_widths(time, window, half_supply)
    if not len(widths):
        raise BenchError("no window pulse")
    return starts[-1], starts[-1] + widths[-1]


def threshold_crossing(time, ramp, threshold, start, end):
    """First time inside the pulse at which the timing node passes the threshold."""
    inside = [t for t in measure.crossings(time, ramp - threshold, 0.0, 1) if start < t < end]
    if not inside:
        raise BenchError("timing node never reaches the threshold")
    return inside[0]


def capacitance_from_current(imaginary_current, frequency):
    return abs(imaginary_current) / (2 * math.pi * frequency)


def common_lines(header, netlist, pdk_root, trim_lines, shifted_gate=False, stepped_supply=False):
    cells = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    # Only the decks that need them get the supply step and the source on the comparator's gate
    # line: with them the stage decks' operating points failed at tt and slow.
    if stepped_supply:
        supply = "pwl(0 {vdd} {tstep} {vdd} {tstep + 1n} {vdd + vstep})"
    else:
        supply = "{vdd}"
    gate = "ncomp_gate" if shifted_gate else "ncomp"
    instance = f"xdut vddm vss clk pd pdb t0 t1 t2 t3 {gate} pbias window monostable"
    if shifted_gate:
        instance += "\nvgate ncomp_gate ncomp dc 0"
    return """.include {header}
.include {netlist}
.include {cells}

* supplies, the monostable on its own source; both step by vstep at tstep where they can
.param vstep=0 tstep=1
vsup vdd 0 {supply}
vmono vddm 0 {supply}
vgnd vss 0 0

* trim code through 1 kOhm
{trim}

* device and its loads
xbias vdd vss pd pdb nbias pbias ncomp bias_ok bias
{instance}
cwin window vss 20f
xload1 load1 window vdd vss sg13g2_inv_1
xload2 load2 window vdd vss sg13g2_inv_1
""".format(header=header, netlist=netlist, cells=cells, trim="\n".join(trim_lines), instance=instance,
           supply=supply)


def fixed_code(code):
    lines = []
    for bit, level in enumerate(trim.code_bits(code)):
        lines += [f"vt{bit} t{bit}s 0 {{vdd*{level}}}", f"rt{bit} t{bit}s t{bit} 1k"]
    return lines


def transient_deck(header, netlist, pdk_root):
    return """* monostable transient for the trim, then width, slope and comparator delay
{common}
* pd released after 0.3 us
vpd pds 0 pwl(0 {{vdd}} 0.3u {{vdd}} 0.301u 0)
vpdb pdbs 0 pwl(0 0 0.3u 0 0.301u {{vdd}})
rpd pds pd 1k
rpdb pdbs pdb 1k
cpd pd vss 20f
{clock}
.end
""".format(common=common_lines(header, netlist, pdk_root, trim_sources(["t0", "t1", "t2", "t3"]),
                               stepped_supply=True),
           clock="\n".join(clock_source("clk")))


def noise_deck(header, netlist, pdk_root, code, threshold):
    return """* monostable comparator noise with both inputs at the threshold
{common}
vpd pd 0 0
vpdb pdb 0 {{vdd}}
vclk clk 0 {{vdd}}

* Both comparator inputs are forced at the measured threshold, so the timing and
* threshold networks add no noise here; their kT/C is added separately.
vramp xdut.ramp 0 dc {threshold} ac 1
vthr xdut.vth 0 dc {threshold} ac 0

.end
""".format(common=common_lines(header, netlist, pdk_root, fixed_code(code), shifted_gate=True), threshold=threshold)


def comparator_noise_and_caps(deck, header, netlist, pdk_root, code, threshold, delay, gate):
    """Comparator noise up to 1/(2 td) with both inputs at the threshold, and each input's capacitance.

    The tail wakes with each pulse and lifts its own gate line, so the line is shifted from its
    static value to gate, its value at the transient's crossing. Returns the shift as well."""
    deck.write_text(noise_deck(header, netlist, pdk_root, code, threshold))
    session = Session(deck, deck.with_suffix(".log"))
    try:
        session.run("op")
        shift = gate - session.value("v(ncomp)")
        session.run(f"alter vgate dc = {shift:.6e}",
                    f"noise v(xdut.o1) vramp dec 40 {NOISE_START_HZ} {1 / (2 * delay):.6e}", "setplot noise2")
        noise = session.value("inoise_total")

        # each input's capacitance from its current at one frequency
        session.run(f"ac lin 1 {CAP_FREQUENCY_HZ} {CAP_FREQUENCY_HZ}")
        timing_cap = capacitance_from_current(session.value("imag(i(vramp))"), CAP_FREQUENCY_HZ)
        session.run("alter @vramp[acmag] = 0", "alter @vthr[acmag] = 1",
                    f"ac lin 1 {CAP_FREQUENCY_HZ} {CAP_FREQUENCY_HZ}")
        threshold_cap = capacitance_from_current(session.value("imag(i(vthr))"), CAP_FREQUENCY_HZ)
    finally:
        session.close()
    return noise, timing_cap, threshold_cap, shift


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        pdk_root = os.environ["PDK_ROOT"]
    except (KeyError, ValueError) as error:
        print("jitter: missing or bad environment: %s" % error, file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)

    try:
        # trim at 27 C and 1.2 V, then the trimmed transient at this corner
        deck = folder / "jitter_tran.sp"
        deck.write_text(transient_deck(header, netlist, pdk_root))
        session = Session(deck, folder / "jitter_tran.log")
        try:
            code, _, _ = trim_code(session, "v(window)", folder)
            set_code(session, code, supply, temperature)
            session.run("save v(window) v(xdut.ramp) v(xdut.vth) v(xdut.comp) i(vmono) v(ncomp)")
            session.transient("0.1n", PERIOD * (PULSES + 1.25), JITTER_STEP)
            session.run(f"wrdata {folder / 'tran.txt'} v(window) v(xdut.ramp) v(xdut.vth) v(xdut.comp) i(vmono) "
                        "v(ncomp)")
            time, (window, ramp, threshold, comparator, current, gate) = read_columns(folder / "tran.txt", 6)
            start, end = last_pulse(time, window, supply / 2)
            cross = threshold_crossing(time, ramp, threshold, start, end)

            # the same run with both supplies stepped up shortly before the last crossing
            session.run(f"alterparam vstep={SUPPLY_STEP}", f"alterparam tstep={cross - SUPPLY_LEAD:.9e}", "reset",
                        "save v(window)")
            session.transient("0.1n", PERIOD * (PULSES + 1.25), JITTER_STEP)
            session.run(f"wrdata {folder / 'step.txt'} v(window)")
        finally:
            session.close()
        stepped_time, (stepped,) = read_columns(folder / "step.txt", 1)
        stepped_start, stepped_end = last_pulse(stepped_time, stepped, supply / 2)
        if abs(stepped_start - start) > PERIOD / 4:
            raise BenchError("the stepped run's last pulse is not the same pulse")
        sensitivity = ((stepped_end - stepped_start) - (end - start)) / SUPPLY_STEP
        fired = [t for t in measure.crossings(time, comparator, supply / 2, 1) if t > cross]
        if not fired or fired[0] > end:
            raise BenchError("comparator output never rises after the crossing")
        delay = fired[0] - cross
        slope = measure.slope_at(time, ramp, cross)
        vth = float(np.interp(cross, time, threshold))
        kick = measure.change(time, threshold, start - KICK_LEAD, cross)
        last_period = time >= end - PERIOD
        span, drawn = time[last_period], current[last_period]
        mean_current = -np.sum(np.diff(span) * (drawn[1:] + drawn[:-1]) / 2) / (span[-1] - span[0])

        gate_at_cross = float(np.interp(cross, time, gate))
        comparator_noise, timing_cap, threshold_cap, gate_shift = comparator_noise_and_caps(
            folder / "jitter_noise.sp", header, netlist, pdk_root, code, vth, delay, gate_at_cross)
    except (BenchError, SpiceError, ValueError) as error:
        print("jitter: %s" % error, file=sys.stderr)
        return 1

    timing_noise = measure.ktc_noise(timing_cap, temperature)
    threshold_noise = measure.ktc_noise(threshold_cap, temperature)
    jitter = measure.jitter([timing_noise, threshold_noise, comparator_noise], slope)
    values = [jitter, slope, delay, end - start, comparator_noise, timing_cap, threshold_cap]
    if not all(math.isfinite(v) and v > 0 for v in values):
        print("jitter: a figure is missing or not positive", file=sys.stderr)
        return 1

    print("Estimate from .noise and kT/C at this corner (ngspice has no periodic noise analysis).")
    print("code = %d" % code)
    print("rms_ps = %.2f" % (jitter * 1e12))
    print("slope_mv_per_ns = %.4f" % (slope * 1e-6))
    print("delay_ns = %.3f" % (delay * 1e9))
    print("width_ns = %.2f" % ((end - start) * 1e9))
    print("timing_uv = %.2f" % (timing_noise * 1e6))
    print("threshold_uv = %.2f" % (threshold_noise * 1e6))
    print("comparator_uv = %.2f" % (comparator_noise * 1e6))
    print("threshold_v = %.4f" % vth)
    print("kick_mv = %.2f" % (kick * 1e3))
    print("timing_cap_pf = %.4f" % (timing_cap * 1e12))
    print("threshold_cap_pf = %.4f" % (threshold_cap * 1e12))
    print("current_ua = %.2f" % (mean_current * 1e6))
    print("gate_shift_mv = %.3f" % (gate_shift * 1e3))
    print("supply_step_ns_per_mv = %.4f" % (sensitivity * 1e9 * 1e-3))
    return 0


if __name__ == "__main__":
    status = main()
    if status == 0:
        report_cpu()
    sys.exit(status)
