"""pulse: trim the monostable at 27 C and 1.2 V, then measure its width at the row's supply and temperature."""

import sys

from common import MAX_STEP, PERIOD, QUARTER, measure, monostable_deck, set_code, shared_trim, signoff_files
from session import Session, SpiceError, environment_corner, read_columns, report_cpu

MEASURED = 4
UNTRIMMED = 8
# the threshold filter settles within five periods of pd falling
SETTLE = 6


def widths_now(session, folder, name, vdd):
    """Mean width of the pulses after start-up, at the DAC window and at the test output."""
    stop = (SETTLE + MEASURED + 1) * PERIOD
    session.run("save v(window) v(winout)")
    session.transient("2n", stop, MAX_STEP)
    data = folder / f"{name}.txt"
    session.run(f"wrdata {data} v(window) v(winout)")
    time, values = read_columns(data, 2)
    found = []
    for value in values:
        starts, widths = measure.pulse_widths(time, value, vdd / 2)
        widths = widths[starts > SETTLE * PERIOD]
        if len(widths) < MEASURED - 1:
            raise SpiceError(f"only {len(widths)} whole pulses after start-up in {name}")
        found.append(float(widths.mean()))
    return found


def main():
    folder, header, netlist = signoff_files()
    vdd, temp = environment_corner()
    deck = monostable_deck("pulse", header, netlist)
    (folder / "pulse.cir").write_text(deck)
    session = Session(folder / "pulse.cir", folder / "pulse.log")
    try:
        # The production trim reads the buffered test output. The four supply and temperature cases
        # of a corner or sample share one sweep at 27 C and 1.2 V.
        code, predicted, widths, swept = shared_trim(session, "v(winout)", folder, deck, header, netlist)
        set_code(session, code, vdd, temp)
        width, width_out = widths_now(session, folder, "trimmed", vdd)
    finally:
        session.close()
    print(f"Trim sweep at 27 C and 1.2 V from run {swept}")
    print("Widths at 27 C and 1.2 V by code, ns: " + " ".join(f"{value * 1e9:.1f}" for value in widths))
    print(f"code = {code}")
    print(f"trim_predicted_pct = {predicted * 100:.4f}")
    print(f"width_ns = {width * 1e9:.4f}")
    print(f"width_offset_pct = {(width / QUARTER - 1) * 100:.4f}")
    print(f"width_error_pct = {abs(width / QUARTER - 1) * 100:.4f}")
    print(f"test_output_skew_pct = {abs(width_out - width) / QUARTER * 100:.4f}")
    # untrimmed: the middle code, read from the sweep at 27 C and 1.2 V
    print(f"untrimmed_error_pct = {abs(widths[UNTRIMMED] / QUARTER - 1) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
        report_cpu()
    except (SpiceError, ValueError) as error:
        sys.exit(f"pulse: {error}")
