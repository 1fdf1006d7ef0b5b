"""Stand-ins of external tools that never end, for the runs' hang limits."""

import time
from pathlib import Path


def hung(folder, name):
    """An executable stand-in called name in folder that never ends. Each start appends its own id and its
    child's to the file returned."""
    folder.mkdir(exist_ok=True)
    ids = folder / f"{name}.ids"
    script = folder / name
    script.write_text(f"#!/bin/sh\nsleep 100000 &\necho $$ $! >> '{ids}'\nwait\n")
    script.chmod(0o755)
    return ids


def running(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state != "Z"


def left_running(ids):
    """The stand-ins' processes still running after up to 50 looks 0.1 s apart."""
    pids = [int(word) for word in ids.read_text().split()]
    for _ in range(50):
        alive = [pid for pid in pids if running(pid)]
        if not alive:
            break
        time.sleep(0.1)
    return alive
