# ==========================================================================
# reader.py   baseband power readings from the whole circuit
# ==========================================================================
"""Readings for the trim search, taken on the transistors.

One ngspice session holds the whole circuit at the run's corner, with a
tone at 3f1 on the port and the wanted signal absent.  Each reading sets
hr_en, the band state's two bits and the code bits, solves the operating
point again and returns the output power at 3f1 into the mixer port, which
is what the baseband reads once the LO's third harmonic has moved the tone
down.
"""
import os
import re
import select
import subprocess

from goshrx import model, spice
from goshrx.fixture import alter_lines, fixture, reference_check

# the detector's scale: EMF-referred power gain of 1 reads 2^20
FULL_SCALE = 2 ** 24 - 1
UNIT_GAIN_READING = 2 ** 20
REPLY_GUARD_S = 600
END = "@@reading-end@@"
MIDDLE = 16
READING = re.compile(r"^\s*reading\s*=\s*([-+0-9.eE]+)\s*$")


def parse_gain(reply):
    """The one 'reading = value' line of a reply, as a finite non-negative gain."""
    values = []
    for line in reply:
        match = READING.match(line)
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError as exc:
                raise spice.SpiceError(f"garbled reading: {line.strip()}") from exc
    if len(values) != 1:
        raise spice.SpiceError(f"{len(values)} readings in the reply, expected one")
    if not values[0] >= 0 or values[0] == float("inf"):
        raise spice.SpiceError(f"reading {values[0]} is no gain magnitude")
    return values[0]


def counts(gain):
    """The detector's 24-bit reading of a gain magnitude: linear in power, saturating."""
    return min(FULL_SCALE, int(round(gain ** 2 * UNIT_GAIN_READING)))


class Reader:
    """Interactive ngspice session of the whole circuit for one f1."""

    def __init__(self, env, name, blocker_hz):
        self.env = env
        self.blocker_hz = blocker_hz
        self.state = None
        self.log = []
        folder = env["dir"]
        folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(folder)
        includes = [f".include {env['header']}", f".include {env['netlist']}"]
        includes += [f".include {spice.ROOT / level}" for level in spice.TOP_LEVELS]
        body = fixture(env["vdd"], 0, 0, enable=0, band=0)
        # each reading's operating point starts from the band state's own, rejection on
        start = fixture(env["vdd"], MIDDLE, MIDDLE, enable=1, band=model.band_for(blocker_hz / 3))
        body += "\n" + spice.nodeset_lines(f"{name}_op", start, env)
        deck = f"{name}\n" + "\n".join(includes) + "\n" + body + "\n.end\n"
        self.path = folder / f"{name}.sp"
        self.path.write_text(deck)
        self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=folder, bufsize=0,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.pending = b""
        self._command([])

    def _line(self):
        """Next line from ngspice, read straight from the pipe so that select sees every byte."""
        while b"\n" not in self.pending:
            ready, _, _ = select.select([self.process.stdout], [], [], REPLY_GUARD_S)
            chunk = os.read(self.process.stdout.fileno(), 65536) if ready else b""
            if not chunk:
                return ""
            self.pending += chunk
        line, self.pending = self.pending.split(b"\n", 1)
        return line.decode(errors="replace") + "\n"

    def _command(self, lines):
        """Send control lines and return what ngspice printed for them."""
        self.process.stdin.write("".join(line + "\n" for line in lines + [f"echo {END}"]).encode())
        reply = []
        while True:
            line = self._line()
            if not line:
                self.close()
                tail = "".join(reply[-20:])
                raise spice.SpiceError(f"{self.path.name}: ngspice stopped answering\n{tail}")
            self.log.append(line)
            if line.strip() == END:
                break
            reply.append(line)
        bad = [line for line in reply if spice.FATAL.search(line)]
        if bad:
            self.close()
            raise spice.SpiceError(f"{self.path.name}: ngspice failed\n" + "".join(bad[:5]))
        return reply

    def gain(self, h1, h2, enable, band):
        """Magnitude of the gain from the port EMF to the mixer port at 3f1."""
        lines = alter_lines(self.env["vdd"], h1, h2, enable, band)

        # reference check whenever hr_en or the band moves
        if (enable, band) != self.state:
            lines += ["op"] + reference_check().strip().splitlines()
            self.state = (enable, band)

        lines += [f"ac lin 1 {self.blocker_hz:.6e} {self.blocker_hz:.6e}",
                  "let reading = mag(v(mix))",
                  "print reading"]
        try:
            return parse_gain(self._command(lines))
        except spice.SpiceError as exc:
            raise spice.SpiceError(f"{self.path.name}: h1 {h1} h2 {h2}: {exc}") from exc

    def reading(self, h1, h2, enable, band):
        return counts(self.gain(h1, h2, enable, band))

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        (self.env["dir"] / f"{self.path.stem}.log").write_text("".join(self.log))
