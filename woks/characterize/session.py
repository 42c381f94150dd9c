# ---------------------------------------------------------------------------------------------------------------
# session.py                            ngspice held open in pipe mode
# ---------------------------------------------------------------------------------------------------------------

import os
import queue
import re
import shutil
import subprocess
import threading
from pathlib import Path

from .. import tools

LOADED = "SESSION_LOADED"
STALLED = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.IGNORECASE)
ABORTED = "tran simulation(s) aborted"


def problems(lines, after=None):
    """The lines of ngspice's output that report an error.

    ngspice sometimes gives up on a transient at its very last step (timestep too small, 1e-23 s, for a stop time
    that a 1 ps change would have passed). Every point up to that step is kept, so with `after` an abort on too
    small a step past that time is not counted, and the caller must still find its data up to `after`.
    """
    stalled = []
    for line in lines:
        match = STALLED.search(line)
        if match:
            stalled.append(float(match.group(1)))
    late = after is not None and stalled and all(moment > after for moment in stalled)
    found = []
    for line in lines:
        lowered = line.lower()
        if late and (STALLED.search(line) or line == ABORTED):
            continue
        if (lowered.startswith("error") or "fatal" in lowered or "aborted" in lowered or "no such command" in lowered
                or STALLED.search(line)):
            found.append(line)
    return found


class SessionError(Exception):
    pass


class Session:
    """One ngspice process that loads its deck once and then takes commands, so that a search whose next
    transient depends on the last one pays for the models only once.

    Each call of `run` ends with an echoed marker and returns the lines printed before it. A line that reports an
    error, an exit of ngspice or a wait past `timeout` raises SessionError; the caller gets no partial result.
    """

    def __init__(self, deck, folder, name, timeout, pdk_root):
        self.folder = Path(folder)
        self.timeout = timeout
        self.count = 0
        if shutil.which("ngspice") is None:
            raise SessionError("ngspice is not on PATH")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(tools.SPICEINIT)
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1,
                                            env=dict(os.environ, PDK_ROOT=pdk_root))
        except OSError as error:
            self.log.close()
            raise SessionError(f"cannot start ngspice: {error}") from error
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.run([], LOADED)

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def run(self, commands, marker=None, after=None):
        """Send `commands` and wait for the marker echoed after them; return the lines printed in between. With
        `after`, a transient that stops on too small a step later than that time is no error."""
        self.count += 1
        marker = marker or f"SESSION_STEP_{self.count}"
        text = "".join(f"{command}\n" for command in commands) + f"echo {marker}\n"
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError) as error:
            raise SessionError(f"ngspice has stopped taking commands ({error}), see {self.log.name}") from error

        printed = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout)
            except queue.Empty:
                self.process.kill()
                self.close()
                raise SessionError(f"ngspice gave no {marker} within {self.timeout} s, see {self.log.name}") from None
            if line is None:
                self.close()
                raise SessionError(f"ngspice ended before {marker}, see {self.log.name}")
            self.log.write(line)
            stripped = line.strip()
            if stripped == marker:
                break
            printed.append(stripped)
        self.log.flush()
        wrong = problems(printed, after)
        if wrong:
            raise SessionError(f"ngspice: {wrong[0]} (see {self.log.name})")
        return printed

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (BrokenPipeError, ValueError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
        return False
