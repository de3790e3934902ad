"""An ngspice session driven through its pipe mode, so that one mismatch sample serves several analyses."""

import os
import re
import subprocess
from pathlib import Path

# Every line that begins with "error" and every kind of abort fails the run.
ERROR = re.compile(r"^\s*(error|fatal)|timestep too small|aborted|no such vector|"
                   r"unable to open|undefined parameter|could not find|can not be reused|mismatched XSPICE", re.I)


class SpiceError(RuntimeError):
    pass


class Session:
    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p"], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, cwd=Path(deck).parent, bufsize=1)
        try:
            self.run(f"source {Path(deck).name}")
        except SpiceError:
            self.close()
            raise

    def run(self, *commands):
        """Send commands, wait for them to finish, and return what ngspice printed; any error raises."""
        self.count += 1
        marker = f"lecmono_done_{self.count}"
        for command in commands:
            self.process.stdin.write(command + "\n")
        self.process.stdin.write(f"echo {marker}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise SpiceError(f"ngspice stopped during: {'; '.join(commands)}")
        self.log.flush()
        bad = [line.strip() for line in lines if ERROR.search(line)]
        if bad:
            raise SpiceError(f"ngspice: {bad[0]} (during: {'; '.join(commands)})")
        return "".join(lines)

    def transient(self, step, stop, max_step, parts=1, progress=None, retry=True):
        """A transient, run in parts so that progress can be reported after each; one that stalls with a
        too small time step is run once more from the start with a longest step three quarters as long,
        because the stall depends on where the steps fall at a switching edge. A session with a
        co-simulation can't run twice, so its caller retries in a new session (retry=False)."""
        try:
            return self._transient(step, stop, max_step, parts, progress)
        except SpiceError as error:
            if not retry or "too small" not in str(error):
                raise
        shorter = shorter_step(max_step)
        self.log.write(f"* retried with a longest step of {shorter} s\n")
        self.run("delete all")
        return self._transient(step, stop, shorter, parts, progress)

    def _transient(self, step, stop, max_step, parts, progress):
        # A stop condition only pauses the run, so the time points are those of one whole transient.
        if parts > 1:
            self.run(f"stop when time > {stop / parts:.6e}")
        printed = self.run(f"tran {step} {stop:.6e} 0 {max_step}")
        for part in range(2, parts + 1):
            if progress:
                progress(part - 1, parts)
            self.run("delete all")
            if part < parts:
                self.run(f"stop when time > {stop * part / parts:.6e}")
            printed += self.run("resume")
        return printed

    def value(self, expression):
        """One number that ngspice prints for an expression."""
        text = self.run(f"print {expression}")
        found = re.findall(r"=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if not found:
            raise SpiceError(f"ngspice printed no value for {expression}")
        return float(found[-1])

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        self.log.close()


def report_cpu():
    """Print the CPU time of this bench and of the simulators it ran, for the README's allocation."""
    import resource

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_seconds = {sum(part.ru_utime + part.ru_stime for part in usage):.1f}")


def shorter_step(max_step):
    """Three quarters of a longest time step, as ngspice reads it."""
    return f"{_seconds(max_step) * 0.75:.4g}"


def _seconds(text):
    """A SPICE time such as 2n or 0.2n in seconds."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = str(text).strip().lower()
    if text[-1:] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def read_columns(path, count):
    """A wrdata file of count vectors: time and a list of value arrays (wrdata writes a time column for each)."""
    import numpy as np

    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise SpiceError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not {2 * count} columns")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def environment_corner():
    """The corner's supply and temperature, as the sign-off command sets them."""
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SystemExit(f"the bench needs {missing} from the sign-off command") from None
