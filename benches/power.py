"""power: active power with the loop running, then supply and reference current in power-down."""

import sys

from common import ROOT, monostable_deck, signoff_files, trim, trim_code
from session import Session, SpiceError, report_cpu

# Longest time steps, tried in turn. At 20 ns against 5 ns the active power moved by 0.3 % and the
# power-down current by under 0.01 %. At the fast corner the overloaded loop can stall at a clock
# edge on one time grid and pass on another.
STEPS = ["20n", "15n", "10n"]
STOP = 120e-6
SAVED = ["i(vsupply)", "i(vrefhigh)", "i(vreflow)", "i(vcommon)", "i(vinplus)", "i(vinminus)", "v(vdd)",
         "v(ready)", "v(xdut.window)"]
MEASURES = [
    "meas tran supply find v(vdd) at=20u",
    "let half = supply/2",
    "meas tran readyat when v(ready)=half rise=1",
    "meas tran idd_active avg i(vsupply) from=20u to=31u",
    "let active_uw = -idd_active*supply*1e6",

    # what the chip's references and common mode carry, on average and during the window
    "let refp_out = -i(vrefhigh)",
    "let refn_in = i(vreflow)",
    "let vcm_out = -i(vcommon)",
    "meas tran refp_avg avg refp_out from=20u to=31u",
    "meas tran refn_avg avg refn_in from=20u to=31u",
    "meas tran vcm_avg avg vcm_out from=20u to=31u",
    # the same, averaged over the DAC window only; the edges' spikes charge the 10 pF decoupling
    "let open = v(xdut.window) gt half",
    "let refp_open = refp_out*open",
    "let refn_open = refn_in*open",
    "let vcm_open = vcm_out*open",
    "meas tran duty avg open from=20u to=31u",
    "meas tran refp_window avg refp_open from=20u to=31u",
    "meas tran refn_window avg refn_open from=20u to=31u",
    "meas tran vcm_window avg vcm_open from=20u to=31u",
    "wrdata reference_load.txt refp_out refn_in vcm_out v(xdut.window)",

    # pd rose during a pulse, so the window must have closed by itself
    "meas tran window_left find v(xdut.window) at=60u",

    # everything the macro draws in power-down, references and common mode included
    "meas tran idd_down avg i(vsupply) from=90u to=120u",
    "meas tran irefp_down avg i(vrefhigh) from=90u to=120u",
    "meas tran irefn_down avg i(vreflow) from=90u to=120u",
    "meas tran icm_down avg i(vcommon) from=90u to=120u",

    # The closed window holds the DAC resistors at vcm, so a full-scale input still drives each input.
    "meas tran iinp_down avg i(vinplus) from=90u to=120u",
    "meas tran iinn_down avg i(vinminus) from=90u to=120u",
]
FIGURES = {
    "active_uw": "active_uw",
    "vrefp_source_ua": "refp_avg*1e6",
    "vrefp_window_ua": "refp_window/duty*1e6",
    "vrefn_sink_ua": "refn_avg*1e6",
    "vrefn_window_ua": "refn_window/duty*1e6",
    "vcm_source_ua": "vcm_avg*1e6",
    "vcm_window_ua": "vcm_window/duty*1e6",
    "window_left_v": "abs(window_left)",
    "supply_na": "-idd_down*1e9",
    "reference_na": "(abs(irefp_down) + abs(irefn_down))*1e9",
    "vcm_na": "abs(icm_down)*1e9",
    "pd_na": "-idd_down*1e9 + (abs(irefp_down) + abs(irefn_down) + abs(icm_down))*1e9",
    "input_down_ua": "max(abs(iinp_down), abs(iinn_down))*1e6",
}


def deck(header, netlist):
    circuit = (ROOT / "benches" / "power.sp").read_text().replace("$ROOT", str(ROOT))
    return "\n".join(["* power", f".include {header}", f".include {netlist}", circuit, ".end"]) + "\n"


def trimmed_code(folder, header, netlist):
    """The production trim on the monostable alone; the corners draw no mismatch, so it is the macro's."""
    (folder / "trim.cir").write_text(monostable_deck("power: trim", header, netlist))
    session = Session(folder / "trim.cir", folder / "trim.log")
    try:
        code, _, _ = trim_code(session, "v(winout)", folder)
    finally:
        session.close()
    return code


def main():
    folder, header, netlist = signoff_files()
    code = trimmed_code(folder, header, netlist)
    (folder / "power.cir").write_text(deck(header, netlist))
    session = Session(folder / "power.cir", folder / "power.log")
    try:
        bits = [f"alterparam bit{bit}={value}" for bit, value in enumerate(trim.code_bits(code))]
        session.run(*bits, "reset", "save " + " ".join(SAVED))
        for attempt, step in enumerate(STEPS):
            try:
                session.transient("5n", STOP, step, retry=False)
                break
            except SpiceError as error:
                if "too small" not in str(error) or attempt == len(STEPS) - 1:
                    raise
                session.log.write(f"* retried with a longest step of {STEPS[attempt + 1]}\n")
                session.run("delete all")
        session.run(*MEASURES)
        found = {name: session.value(expression) for name, expression in FIGURES.items()}
    finally:
        session.close()
    print(f"code = {code}")
    print(f"longest_step_ns = {float(step[:-1]):g}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
        report_cpu()
    except (SpiceError, ValueError) as error:
        sys.exit(f"power: {error}")
