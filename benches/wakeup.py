"""wakeup: pd deassert to the first full DAC pulse of a running loop, at the worst clock phase."""

import math
import sys

from common import PERIOD, ROOT, signoff_files
from session import Session, SpiceError, report_cpu

# Longest time steps, tried in turn. The whole macro can stall with "timestep too small" at an edge
# that it passes on a slightly different time grid, and a second grid can stall at another edge. At
# 10 ns every figure matched 5 ns at tt, slow and fast (wake-up time within 0.001 us) in 6 to 9 % less
# time, where 20 ns had stalled on the extracted macro.
STEPS = ["10n", "5n", "3.75n", "2.8n"]
SAVED = ["v(pd)", "v(dout)", "v(vdd)", "v(xdut.bias_ok)", "v(xdut.rst)", "v(xdut.window)",
         "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)", "v(xdut.xint1.sump)",
         "v(xdut.xint1.sumn)", "v(xdut.xint2.sump)", "v(xdut.xint2.sumn)", "v(vcm)"]
RUNNING = {"cm1_mean": 0.06, "cm2_mean": 0.06, "cmin1_mean": 0.06, "cmin2_mean": 0.06,
           "x1_peak": 0.8, "x2_peak": 0.8}
PULSE_ERROR = 0.02


def deck(header, netlist):
    circuit = (ROOT / "benches" / "wakeup.sp").read_text().replace("$ROOT", str(ROOT))
    return "\n".join(["* wakeup", f".include {header}", f".include {netlist}", circuit, ".end"]) + "\n"


def transient(session, stop):
    for attempt, step in enumerate(STEPS):
        try:
            return session.transient("5n", stop, step, retry=False)
        except SpiceError as error:
            if "too small" not in str(error) or attempt == len(STEPS) - 1:
                raise
            session.log.write(f"* retried with a longest step of {STEPS[attempt + 1]}\n")
            session.run("delete all")


def values(session, names, printed=True):
    found = {name: session.value(name) for name in names}
    if printed:
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
    return found


def main():
    folder, header, netlist = signoff_files()
    (folder / "wakeup.cir").write_text(deck(header, netlist))
    session = Session(folder / "wakeup.cir", folder / "wakeup.log")
    try:
        session.run("save " + " ".join(SAVED))

        # first pass finds how long bias_ok takes after pd falls, a few hundred ns at every corner
        transient(session, 3e-6)
        session.run("meas tran supply find v(vdd) at=2.5u", "let half = supply/2",
                    "meas tran release0 when v(pd)=half fall=1",
                    "meas tran ok0 when v(xdut.bias_ok)=half rise=1")
        first = values(session, ["supply", "release0", "ok0"])
        delay = first["ok0"] - first["release0"]

        # Second pass: bias_ok lands 30 ns after a rising edge of clk, just after the gated clock's
        # edge has reached the synchroniser at every corner, so it waits a whole period.
        moved = (math.floor((1e-6 + delay) / PERIOD) + 2) * PERIOD - delay + 30e-9
        session.run(f"alterparam tpd = {moved:.9e}", "reset")
        transient(session, 45e-6)
        session.run(
            "meas tran supply2 find v(vdd) at=11u", "let half = supply2/2",
            "meas tran release when v(pd)=half fall=1",
            "meas tran okat when v(xdut.bias_ok)=half rise=1",
            "meas tran rstfall when v(xdut.rst)=half fall=1",
            "meas tran pulseon when v(xdut.window)=half rise=1 td=$&rstfall",
            "meas tran pulseoff when v(xdut.window)=half fall=1 td=$&pulseon",
            # the first pulse after release against one eight clocks later, when the loop has settled
            f"let later = pulseon + 8*{PERIOD:.9e} - 100n",
            "meas tran lateon when v(xdut.window)=half rise=1 td=$&later",
            "meas tran lateoff when v(xdut.window)=half fall=1 td=$&lateon",
            "let pulse_error = abs((pulseoff - pulseon)/(lateoff - lateon) - 1)",

            # Common modes and regulation over the twelve clocks after that pulse. The common modes
            # are averaged, because the DAC switches kick them for a few ns at every edge.
            "let from = pulseoff", f"let to = pulseoff + 12*{PERIOD:.9e}",
            "let acm1 = abs((v(xdut.x1p) + v(xdut.x1n))/2 - v(vcm))",
            "let acm2 = abs((v(xdut.x2p) + v(xdut.x2n))/2 - v(vcm))",
            "let acmin1 = abs((v(xdut.xint1.sump) + v(xdut.xint1.sumn))/2 - v(vcm))",
            "let acmin2 = abs((v(xdut.xint2.sump) + v(xdut.xint2.sumn))/2 - v(vcm))",
            "let astate1 = abs(v(xdut.x1n) - v(xdut.x1p))",
            "let astate2 = abs(v(xdut.x2p) - v(xdut.x2n))",
            "meas tran cm1_mean avg acm1 from=$&from to=$&to",
            "meas tran cm2_mean avg acm2 from=$&from to=$&to",
            "meas tran cmin1_mean avg acmin1 from=$&from to=$&to",
            "meas tran cmin2_mean avg acmin2 from=$&from to=$&to",
            "meas tran x1_peak max astate1 from=$&from to=$&to",
            "meas tran x2_peak max astate2 from=$&from to=$&to",
            "meas tran dout_rises when v(dout)=half rise=1 td=$&from",
            "meas tran dout_falls when v(dout)=half fall=1 td=$&from")
        second = values(session, ["supply2", "release", "okat", "rstfall", "pulseon", "pulseoff", "lateon",
                                  "lateoff", "pulse_error", *RUNNING, "dout_rises", "dout_falls"])
        second.update(values(session, ["to"], printed=False))
    finally:
        session.close()

    print(f"phase_ns = {(second['okat'] % PERIOD) * 1e9:.4f}")
    print(f"release_us = {(second['rstfall'] - second['release']) * 1e6:.4f}")

    # a running loop: a settled DAC pulse width, common modes within 60 mV of vcm, bounded states
    running = (second["pulse_error"] < PULSE_ERROR
               and all(second[name] < limit for name, limit in RUNNING.items())
               and second["dout_rises"] < second["to"] and second["dout_falls"] < second["to"])
    if running:
        print(f"time_us = {(second['pulseon'] - second['release']) * 1e6:.4f}")
    else:
        print("wakeup_running = 0")


if __name__ == "__main__":
    try:
        main()
        report_cpu()
    except (SpiceError, ValueError) as error:
        sys.exit(f"wakeup: {error}")
