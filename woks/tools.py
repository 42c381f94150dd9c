# ---------------------------------------------------------------------------------------------------------------
# tools.py                              run an EDA tool with its log
# ---------------------------------------------------------------------------------------------------------------

import os
import shutil
import subprocess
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
