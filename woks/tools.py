# ---------------------------------------------------------------------------------------------------------------
# tools.py                              run an EDA tool with its log
# ---------------------------------------------------------------------------------------------------------------

import os
import shutil
import subprocess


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
