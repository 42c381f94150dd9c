# ---------------------------------------------------------------------------------------------------------------
# tools.py                              run an EDA tool with its log
# ---------------------------------------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

# Every ngspice run has one thread, because the callers already run one process per core.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"


def run_logged(command, log_path, cwd, timeout, error, name, pdk_root):
    """Run `command` with standard input closed and its output in `log_path`; any failure raises `error`."""
    if shutil.which(command[0]) is None:
        raise error(f"{command[0]} is not on PATH")

    with open(log_path, "w") as log:
        log.write(" ".join(str(part) for part in command) + "\n\n")
        log.flush()
        try:
            process = subprocess.run([str(part) for part in command], cwd=cwd, stdin=subprocess.DEVNULL,
                                     stdout=log, stderr=subprocess.STDOUT, timeout=timeout,
                                     env=dict(os.environ, PDK_ROOT=pdk_root))
        except subprocess.TimeoutExpired as failure:
            raise error(f"{name} timed out after {timeout} s, see {log_path}") from failure
        except OSError as failure:
            raise error(f"cannot start {name}: {failure}") from failure

    if process.returncode != 0:
        raise error(f"{name} exit status {process.returncode}, see {log_path}")


def run_ngspice(text, folder, name, timeout, error, pdk_root):
    """Run deck `text` as folder/name.sp in batch mode with the project's .spiceinit; return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    run_logged(["ngspice", "-b", f"{name}.sp"], log_path, folder, timeout, error, "ngspice", pdk_root)
    return log_path.read_text(errors="replace")


RESULT = re.compile(r"^RESULT\s+(\d+)\s+(\w+)\s+(\S+)\s*$")


def read_results(text, closing, error, item="case"):
    """Values of the 'RESULT index key value' lines of an ngspice log, which must end with its `closing` line."""
    lines = text.splitlines()
    if closing not in (line.strip() for line in lines):
        raise error(f"ngspice output has no {closing} line, the run did not finish")
    values = {}
    for line in lines:
        if not line.startswith("RESULT"):
            continue
        match = RESULT.match(line)
        if not match:
            raise error(f"cannot read ngspice line {line.strip()!r}")
        index, key = int(match.group(1)), match.group(2)
        try:
            value = float(match.group(3))
        except ValueError as failure:
            raise error(f"cannot read ngspice line {line.strip()!r}") from failure
        if not math.isfinite(value):
            raise error(f"ngspice line {line.strip()!r} holds no finite value")
        if (index, key) in values:
            raise error(f"ngspice gave {key} of {item} {index} twice")
        values[(index, key)] = value
    return values


@dataclass(frozen=True)
class BenchSettings:
    """What sign-off sets for a command bench."""
    header:  Path
    netlist: Path
    folder:  Path
    corner:  str
    vdd:     float
    temp:    float
    process: str

    @classmethod
    def from_environment(cls, environment, error):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS")
        missing = [name for name in (*names, "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environment.get(name)]
        if missing:
            raise error(f"{', '.join(missing)} not set, the bench runs under signoff")
        numbers = {}
        for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
            try:
                numbers[name] = float(environment[name])
            except ValueError as failure:
                raise error(f"{name} {environment[name]!r} is not a number") from failure
        if not numbers["SIGNOFF_VDD"] > 0:
            raise error(f"SIGNOFF_VDD {environment['SIGNOFF_VDD']} is not a positive voltage")
        return cls(Path(environment["SIGNOFF_HEADER"]).resolve(), Path(environment["SIGNOFF_NETLIST"]).resolve(),
                   Path(environment["SIGNOFF_DIR"]).resolve(), environment["SIGNOFF_CORNER"],
                   numbers["SIGNOFF_VDD"], numbers["SIGNOFF_TEMP"], environment["SIGNOFF_PROCESS"])
