"""model: the blocks simulated at this corner and sample, then the loop model at -6 dBFS over 2^16 clocks."""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from common import PERIOD, ROOT, clock_source, measure, set_code, signoff_files, trim_code, trim_sources
from jitter import (JITTER_STEP, BenchError, capacitance_from_current, common_lines, comparator_noise_and_caps,
                    fixed_code, last_pulse, threshold_crossing)
from session import Session, SpiceError, environment_corner, read_columns, report_cpu

from model import loop, spectrum  # noqa: E402

FULL_SCALE = 0.8
SOURCE_OHMS = 100
LEVEL_FS = 0.5
CLOCKS = 2 ** 16
SEED = 1
# a 2 kHz band over a 2^16-clock record
BAND_LOW = 512e3 / CLOCKS
BAND_HIGH = 2e3
CAP_HZ = 1e3
PULSES = 8
# Start-path stages from the sequencer's clock output to the DAC window: the node forced at its trip
# point, its output, the output's direction at the pulse start, and the other nodes held meanwhile.
# Up to the set gate the trigger latch's output is held low, as it is ahead of the pulse: with the
# clock near its trip point the latch has no single operating point, and .noise can't find one.
STAGES = [
    ("clock inverter 1", "clkin", "clkb", 1, {"xdut.q": 0}),
    ("clock inverter 2", "clkb", "clk", -1, {"clkin": 0, "xdut.q": 0}),
    ("set gate", "clk", "xdut.set", 1, {"clkin": 0, "xdut.clkdb": 0, "xdut.q": 0}),
    ("trigger latch, set side", "xdut.set", "xdut.qn", -1, {"clkin": 0, "xdut.q": 0}),
    ("trigger latch, output", "xdut.qn", "xdut.q", 1, {"clkin": 0, "xdut.comp": 0}),
    ("window buffer 1", "xdut.q", "xdut.winb", -1, {"clkin": 0}),
    ("window buffer 2", "xdut.winb", "window", 1, {"clkin": 0}),
]
EDGE_SPAN = 5e-12


def include(header, netlist, *decks):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [(ROOT / "benches" / deck).read_text().replace("$ROOT", str(ROOT)) for deck in decks]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    """A session on a deck whose own .control runs as it is sourced."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* model: {name}\n{text}.end\n")
    return Session(deck, folder / f"{name}.log")


def elements(folder, header, netlist, vdd):
    """Integrator resistors and caps at this corner; the DAC resistors with their switches and sources."""
    text = f""".include {header}
.include {netlist}
.include {ROOT / 'spice' / 'integrator.spice'}
vsupply vdd 0 {{vdd}}
vcommon vcm_source 0 {{vcm}}
rcommon vcm_source vcm {SOURCE_OHMS}
vrefhigh vrefp_source 0 {{vrefp}}
rrefhigh vrefp_source vrefp {SOURCE_OHMS}
vreflow vrefn_source 0 {{vrefn}}
rreflow vrefn_source vrefn {SOURCE_OHMS}

* window open, both DACs into virtual grounds at vcm
vq q 0 {{vdd}}
vqb qb 0 0
vwindow window 0 {{vdd}}
xdac vdd 0 q qb window vrefp vrefn vcm dac1p dac1n dac2p dac2n dac
xrd1p dac1p g1p 0 rdac1
xrd1n dac1n g1n 0 rdac1
xrd2p dac2p g2p 0 rdac2
xrd2n dac2n g2n 0 rdac2
vg1p g1p 0 {{vcm}}
vg1n g1n 0 {{vcm}}
vg2p g2p 0 {{vcm}}
vg2n g2n 0 {{vcm}}

* input resistors and caps alone
xri1 ri1 0 0 rin1
xri2 ri2 0 0 rin2
xc1 ci1 0 cint1
xc2 ci2 0 cint2
vri1 ri1 0 dc 1
vri2 ri2 0 dc 1
vci1 ci1 0 dc 0 ac 1
vci2 ci2 0 dc 0 ac 1
.end
"""
    deck = folder / "elements.sp"
    deck.write_text("* model: integrator elements\n" + text)
    session = Session(deck, folder / "elements.log")
    try:
        session.run("op")
        reference = session.value("v(vrefp_source) - v(vrefn_source)")
        dac1 = session.value("abs(i(vg1p)) + abs(i(vg1n))")
        dac2 = session.value("abs(i(vg2p)) + abs(i(vg2n))")
        rin1 = 1 / session.value("abs(i(vri1))")
        rin2 = 1 / session.value("abs(i(vri2))")
        session.run(f"ac lin 1 {CAP_HZ} {CAP_HZ}")
        c1 = capacitance_from_current(session.value("imag(i(vci1))"), CAP_HZ)
        c2 = capacitance_from_current(session.value("imag(i(vci2))"), CAP_HZ)
    finally:
        session.close()
    return {"dac_level": reference, "rin1": rin1, "rdac1": reference / dac1, "c1": c1,
            "rin2": rin2, "rdac2": reference / dac2, "c2": c2}


def integrator_noise(folder, header, netlist, index):
    """White density and 1/f coefficient of one integrator's input-referred noise, in its loop."""
    run_deck(folder, f"int{index}_noise", include(header, netlist, f"int{index}_noise.sp")).close()
    data = np.loadtxt(folder / f"int{index}_noise.txt", ndmin=2)
    if data.ndim != 2 or data.shape[1] != 2:
        raise BenchError(f"int{index}_noise.txt should hold frequency and density, two columns")
    parts = measure.band_noise(data[:, 0], data[:, 1], BAND_LOW, BAND_HIGH)
    white = parts["white"] / math.sqrt(BAND_HIGH - BAND_LOW)
    flicker = parts["flicker"] / math.sqrt(math.log(BAND_HIGH / BAND_LOW))
    return parts["rms"], white, flicker


def ota_figures(folder, header, netlist, index):
    """DC gain, unity-gain angular frequency gm1/Cc and summing-node capacitance from the OTA's own bench."""
    session = run_deck(folder, f"ota{index}", include(header, netlist, f"ota{index}.sp"))
    try:
        return {f"gain{index}": 10 ** (session.value("ac1.dc_gain_db") / 20),
                f"bandwidth{index}": 2 * math.pi * 1e6 * session.value("ac1.gbw_mhz"),
                f"sum_cap{index}": 1e-12 * session.value("ac1.sum_cap_pf")}
    finally:
        session.close()


def monostable_deck(header, netlist, pdk_root, trim_lines, extra):
    """The monostable behind the macro's two clock inverters, with bias and window loads."""
    return """* model: monostable
{common}
xclk1 clkb clkin vdd vss sg13g2_inv_2
xclk2 clk clkb vdd vss sg13g2_inv_4
cwclk clk vss 30f
{extra}
.end
""".format(common=common_lines(header, netlist, pdk_root, trim_lines), extra="\n".join(extra))


def monostable(folder, header, netlist, pdk_root, vdd, temp):
    """Trimmed width, pulse start after the sampling edge and pulse-width jitter, in one session."""
    powerdown = ["vpd pds 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)", "vpdb pdbs 0 pwl(0 0 0.3u 0 0.301u {vdd})",
                 "rpd pds pd 1k", "rpdb pdbs pdb 1k", "cpd pd vss 20f", *clock_source("clkin")]
    deck = folder / "monostable.sp"
    deck.write_text(monostable_deck(header, netlist, pdk_root, trim_sources(["t0", "t1", "t2", "t3"]), powerdown))
    nodes = ["v(window)", "v(xdut.ramp)", "v(xdut.vth)", "v(xdut.comp)", "v(clkin)", "v(ncomp)",
             *sorted({f"v({stage[2]})" for stage in STAGES} - {"v(window)"})]
    session = Session(deck, folder / "monostable.log")
    try:
        code, _, _ = trim_code(session, "v(window)", folder)
        set_code(session, code, vdd, temp)
        session.run("save " + " ".join(nodes))
        session.transient("0.1n", PERIOD * (PULSES + 1.25), JITTER_STEP)
        session.run(f"wrdata {folder / 'monostable.txt'} " + " ".join(nodes))
    finally:
        session.close()
    time, columns = read_columns(folder / "monostable.txt", len(nodes))
    wave = dict(zip(nodes, columns))
    start, end = last_pulse(time, wave["v(window)"], vdd / 2)
    cross = threshold_crossing(time, wave["v(xdut.ramp)"], wave["v(xdut.vth)"], start, end)
    fired = [t for t in measure.crossings(time, wave["v(xdut.comp)"], vdd / 2, 1) if t > cross]
    if not fired or fired[0] > end:
        raise BenchError("comparator output never rises after the crossing")
    falls = [t for t in measure.crossings(time, wave["v(clkin)"], vdd / 2, -1) if t < start]
    if not falls or start - falls[-1] > PERIOD / 4:
        raise BenchError("no falling clock edge ahead of the last pulse")
    slope = measure.slope_at(time, wave["v(xdut.ramp)"], cross)
    threshold = float(np.interp(cross, time, wave["v(xdut.vth)"]))

    # slope of each start-path stage's output at the last pulse's start
    slopes = {}
    for name, _, output, direction, _ in STAGES:
        edges = [t for t in measure.crossings(time, wave[f"v({output})"], vdd / 2, direction)
                 if falls[-1] - 1e-9 < t <= start + 1e-12]
        if not edges:
            raise BenchError(f"{name}: no edge of {output} between the clock edge and the window")
        ahead, behind = np.interp([edges[-1] + EDGE_SPAN, edges[-1] - EDGE_SPAN], time, wave[f"v({output})"])
        slopes[name] = abs(ahead - behind) / (2 * EDGE_SPAN)

    # comparator noise up to 1/(2 td), and kT/C of the timing and threshold capacitors
    gate = float(np.interp(cross, time, wave["v(ncomp)"]))
    comparator_noise, timing_cap, threshold_cap, _ = comparator_noise_and_caps(
        folder / "comparator_noise.sp", header, netlist, pdk_root, code, threshold, fired[0] - cross, gate)
    width_jitter = measure.jitter([measure.ktc_noise(timing_cap, temp), measure.ktc_noise(threshold_cap, temp),
                                   comparator_noise], slope)
    delay_parts = stage_jitter(folder, header, netlist, pdk_root, code, vdd, slopes)
    return {"code": code, "pulse_width": end - start, "pulse_start": PERIOD / 2 + start - falls[-1],
            "width_jitter": width_jitter, "delay_jitter": math.sqrt(sum(part ** 2 for part in delay_parts.values())),
            "delay_parts": delay_parts}


def stage_jitter(folder, header, netlist, pdk_root, code, vdd, slopes):
    """Each start-path stage at its trip point in .noise, over its slope in the transient."""
    parts = {}
    for index, (name, forced, output, direction, held) in enumerate(STAGES):
        sources = ["vpd pd 0 0", "vpdb pdb 0 {vdd}", f"vforce {forced} 0 dc 0 ac 1"]
        for number, (node, level) in enumerate(sorted(held.items())):
            sources.append(f"vheld{number} {node} 0 dc {level}")
        deck = folder / f"stage{index}.sp"
        deck.write_text(monostable_deck(header, netlist, pdk_root, fixed_code(code), sources))
        session = Session(deck, folder / f"stage{index}.log")
        try:
            session.run(f"dc vforce 0 {vdd} 1m")
            session.run(f"meas dc trip when v({output})={vdd / 2} cross=1")
            trip = session.value("trip")
            session.run(f"alter vforce dc = {trip}", f"noise v({output}) vforce dec 10 1e3 1e11", "setplot noise2")
            noise = session.value("onoise_total")
        finally:
            session.close()
        parts[name] = noise / slopes[name]
    return parts


def strongarm(folder, header, netlist, vdd):
    """Offset from the ramp's switching point, delay from the overdrive step."""
    deck = folder / "strongarm.sp"
    deck.write_text("* model: StrongARM\n" + include(header, netlist, "strongarm.sp") + ".end\n")
    session = Session(deck, folder / "strongarm.log")
    ramp_mv, ramp_clocks, step_mv = 20.0, 80, 10.0
    try:
        session.run("save v(clk) v(q) v(diff)")
        session.transient("0.1n", PERIOD * (ramp_clocks + 11), "5n")
        session.run(f"wrdata {folder / 'strongarm.txt'} v(clk) v(q) v(diff)")
    finally:
        session.close()
    time, (clock, decision, difference) = read_columns(folder / "strongarm.txt", 3)
    rises = measure.crossings(time, clock, vdd / 2, 1)
    ramp_edges = rises[(rises > 1.5 * PERIOD) & (rises < (ramp_clocks + 1.5) * PERIOD)]
    held = measure.sample_bits(time, decision, vdd / 2, ramp_edges + PERIOD / 2)
    flips = np.nonzero(np.diff(held) != 0)[0]
    if len(flips) != 1 or held[0] != 0:
        raise BenchError(f"the ramp's decisions switch {len(flips)} times, not once from low to high")
    before, after = np.interp(ramp_edges[flips[0]:flips[0] + 2], time, difference)
    offset = (before + after) / 2

    # the step to +step_mv lands half a period ahead of this edge
    edge = rises[np.argmin(abs(rises - (ramp_clocks + 7) * PERIOD))]
    decided = [t for t in measure.crossings(time, decision, vdd / 2, 1) if edge < t < edge + PERIOD / 2]
    if not decided:
        raise BenchError("the overdrive step gives no decision within half a period")
    return {"comparator_offset": float(offset), "comparator_delay": decided[0] - edge,
            "offset_resolution": 2 * ramp_mv * 1e-3 / ramp_clocks, "step_mv": step_mv}


def main():
    folder, header, netlist = signoff_files()
    vdd, temp = environment_corner()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("model: PDK_ROOT is not set")

    found = {"period": PERIOD, "full_scale": FULL_SCALE}
    found.update(elements(folder, header, netlist, vdd))
    rms1, found["noise1_white"], found["noise1_flicker"] = integrator_noise(folder, header, netlist, 1)
    rms2, found["noise2_white"], found["noise2_flicker"] = integrator_noise(folder, header, netlist, 2)
    found.update(ota_figures(folder, header, netlist, 1))
    found.update(ota_figures(folder, header, netlist, 2))
    timing = monostable(folder, header, netlist, pdk_root, vdd, temp)
    comparator = strongarm(folder, header, netlist, vdd)
    for name in ("pulse_start", "pulse_width", "width_jitter", "delay_jitter"):
        found[name] = timing[name]
    for name in ("comparator_offset", "comparator_delay"):
        found[name] = comparator[name]
    (folder / "model_parameters.json").write_text(json.dumps(found, indent=1) + "\n")

    parameters = loop.Loop.from_dict(found)
    tone = spectrum.coherent_tone(CLOCKS, PERIOD)
    decisions = loop.run(parameters, LEVEL_FS, CLOCKS, tone_hz=tone, seed=SEED)
    result = spectrum.sndr(decisions, PERIOD, tone, band=BAND_HIGH, full_scale=FULL_SCALE)

    print(f"Block figures at this corner and sample; the loop model with a {tone:.4f} Hz tone at "
          f"{20 * math.log10(LEVEL_FS):.1f} dBFS over {CLOCKS} clocks, seed {SEED}.")
    stages = ", ".join(f"{name} {part * 1e12:.3f} ps" for name, part in timing["delay_parts"].items())
    print(f"Start-path stages: {stages}")
    print(f"code = {timing['code']}")
    print(f"int1_noise_uv = {rms1 * 1e6:.3f}")
    print(f"int2_noise_uv = {rms2 * 1e6:.3f}")
    print(f"ota1_gain_db = {20 * math.log10(found['gain1']):.2f}")
    print(f"ota2_gain_db = {20 * math.log10(found['gain2']):.2f}")
    print(f"ota1_gbw_mhz = {found['bandwidth1'] / (2e6 * math.pi):.4f}")
    print(f"ota2_gbw_mhz = {found['bandwidth2'] / (2e6 * math.pi):.4f}")
    print(f"sum_cap1_pf = {found['sum_cap1'] * 1e12:.4f}")
    print(f"sum_cap2_pf = {found['sum_cap2'] * 1e12:.4f}")
    print(f"width_ns = {found['pulse_width'] * 1e9:.3f}")
    print(f"start_ns = {found['pulse_start'] * 1e9:.3f}")
    print(f"width_jitter_ps = {found['width_jitter'] * 1e12:.2f}")
    print(f"delay_jitter_ps = {found['delay_jitter'] * 1e12:.3f}")
    print(f"comparator_offset_mv = {found['comparator_offset'] * 1e3:.3f}")
    print(f"comparator_delay_ns = {found['comparator_delay'] * 1e9:.3f}")
    print(f"rdac1_kohm = {found['rdac1'] / 1e3:.3f}")
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"noise_uv = {result.noise_rms * 1e6:.2f}")
    print(f"distortion_uv = {result.distortion_rms * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
        report_cpu()
    except (BenchError, SpiceError, ValueError, OSError) as error:
        sys.exit(f"model: {error}")
