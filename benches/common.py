"""Deck pieces and the trim step shared by the command benches."""

import fcntl
import hashlib
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, trim  # noqa: E402

PERIOD = 1.0 / 512e3
QUARTER = PERIOD / 4
TRIM_VDD = 1.2
TRIM_TEMP = 27.0
# Code c is set at the rising edge (TRIM_START + c) T, and its pulse starts half a period later. The
# sweep ends at the rising edge after the last code's pulse, which closes by 21.87 T at the slow corner.
TRIM_START = 6
TRIM_STOP = (TRIM_START + trim.CODES) * PERIOD
# Longest time step of the width transients. At 5 ns the slower comparator's decision was read up
# to 0.7 % early at the fast corner, against 2 ns, 0.5 ns in jitter and the loop's own windows.
MAX_STEP = "2n"


def signoff_files():
    """The folder, model header and cell netlist that the sign-off command gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SystemExit(f"the bench needs {missing} from the sign-off command") from None


def trim_sources(pins):
    """PWL sources that step the code through 0 to 15 while mode = 1, and hold bit{n} * vdd while mode = 0."""
    lines = [".param mode=1 bit0=0 bit1=0 bit2=0 bit3=0"]
    for bit, pin in enumerate(pins):
        points = ["0 {(1-mode)*bit%d*vdd}" % bit]
        held = 0
        for code in range(trim.CODES):
            time = (TRIM_START + code) * PERIOD
            level = (code >> bit) & 1
            # each step holds the old level up to the edge, then moves in 5 ns
            points.append(f"{time:.6e} {{mode*{held}*vdd + (1-mode)*bit{bit}*vdd}}")
            points.append(f"{time + 5e-9:.6e} {{mode*{level}*vdd + (1-mode)*bit{bit}*vdd}}")
            held = level
        lines.append(f"vtrim{bit} {pin}_source 0 pwl({' '.join(points)})")
        lines.append(f"rtrim{bit} {pin}_source {pin} 1k")
        lines.append(f"ctrim{bit} {pin} 0 20f")
    return lines


def clock_source(node, delay=PERIOD):
    """512 kHz, rising edges at multiples of T from delay on, 2 ns edges, through 1 kOhm."""
    return [f"vclock {node}_source 0 pulse(0 {{vdd}} {delay:.6e} 2n 2n {PERIOD / 2 - 2e-9:.6e} {PERIOD:.6e})",
            f"rclock {node}_source {node} 1k", f"cclock {node} 0 20f"]


def monostable_deck(title, header, netlist):
    """The monostable alone, with its bias and the macro's clock buffers and window loads."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             "vsupply vdd 0 {vdd}",
             "vpd pd_source 0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0)", "rpd pd_source pd 1k", "cpd pd 0 20f",
             "xpdinv pdb pd vdd 0 sg13g2_inv_1",
             "xbias vdd 0 pd pdb nbias pbias ncomp bias_ok bias",
             *clock_source("clk"),
             # the macro's gated clock reaches the monostable through two kit inverters
             "xclk1 clk_b clk vdd 0 sg13g2_inv_2", "xclk2 gclk clk_b vdd 0 sg13g2_inv_4",
             *trim_sources(["trim0", "trim1", "trim2", "trim3"]),
             "xmono vdd 0 gclk pd pdb trim0 trim1 trim2 trim3 ncomp pbias window monostable",
             # next stages, as in the macro: the buffered test output and the DAC's window buffer
             "xwin1 window_tb window vdd 0 sg13g2_inv_1", "xwin2 winout window_tb vdd 0 sg13g2_inv_4",
             "xload1 window_b window vdd 0 sg13g2_inv_1",
             "cwire window 0 20f", "cwinout winout 0 1p", ".end"]
    return "\n".join(lines) + "\n"


def trim_code(session, window, folder, max_step=MAX_STEP, retry=True):
    """Run the code sweep at 27 C and 1.2 V in this session, and return (code, worst error, widths)."""
    session.run(f"alterparam vdd={TRIM_VDD}", "alterparam mode=1", "reset", f"option temp={TRIM_TEMP}",
                f"save {window}")
    session.transient("2n", TRIM_STOP, max_step, retry=retry)
    data = folder / "trim_window.txt"
    session.run(f"wrdata {data} {window}")
    from session import read_columns

    time, (value,) = read_columns(data, 1)
    starts, widths = measure.pulse_widths(time, value, TRIM_VDD / 2)
    table = [None] * trim.CODES
    for start, width in zip(starts, widths):
        code = round((start - PERIOD / 2) / PERIOD) - TRIM_START
        if 0 <= code < trim.CODES:
            table[code] = width
    code, error = trim.pick_code(table, QUARTER)
    return code, error, table


def trim_key(deck, header, netlist, window, max_step):
    """What the sweep at 27 C and 1.2 V depends on: the deck with its includes left out, the model
    header without its comments and the run's own temperature and supply (the sweep sets both), the cell
    netlist, the probed node and the longest step."""
    kept = [line for line in Path(header).read_text().splitlines()
            if line.strip() and not line.startswith(("*", ".temp ", ".param vdd="))]
    body = [line for line in deck.splitlines() if not line.startswith(".include ")]
    digest = hashlib.sha256()
    for part in ("\n".join(body), "\n".join(kept), Path(netlist).read_text(), window, max_step):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:24]


def shared_trim(session, window, folder, deck, header, netlist, max_step=MAX_STEP):
    """trim_code, run once for all the runs of a bench whose sweeps are the same circuit, corner and
    sample, which then differ only in the supply and temperature they measure at. The key is taken
    from the same window and step that the sweep runs with. The first run to take the key's lock
    sweeps and writes (code, worst error, widths, its run folder) beside the run folders; the others
    wait for it and read. A run that dies while sweeping leaves no result, and the next one sweeps.
    The bench's folder is emptied by every sign-off run."""
    key = trim_key(deck, header, netlist, window, max_step)
    store = Path(folder).parent / "trim_sweeps"
    store.mkdir(exist_ok=True)
    result = store / f"{key}.json"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.exists():
            try:
                found = json.loads(result.read_text())
                return found["code"], found["error"], found["widths"], found["run"]
            except (ValueError, KeyError, TypeError) as error:
                raise ValueError(f"unreadable trim sweep {result}: {error}") from None
        code, error, widths = trim_code(session, window, folder, max_step)
        partial = store / f"{key}.{os.getpid()}.part"
        partial.write_text(json.dumps({"code": code, "error": error, "widths": widths, "run": Path(folder).name}))
        partial.replace(result)
    return code, error, widths, Path(folder).name


def set_code(session, code, vdd, temp):
    """Hold the chosen code and return to the corner's supply and temperature."""
    bits = [f"alterparam bit{bit}={value}" for bit, value in enumerate(trim.code_bits(code))]
    session.run(f"alterparam vdd={vdd}", "alterparam mode=0", *bits, "reset", f"option temp={temp}")
