"""ngspice runs of the project's own drivers, in a folder that loads the kit's compiled models."""

import os
import subprocess
from pathlib import Path

from bsm.waveform import MeasurementError

OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


def spiceinit(pdk_root):
    """A .spiceinit for one thread and the kit's OSDI models; a missing model fails."""
    folder = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"]
    for name in OSDI:
        path = folder / f"{name}.osdi"
        if not path.is_file():
            raise MeasurementError(f"{path}: OSDI model missing")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def simulate(folder, command=("ngspice", "-b", "run.sp"), log="run.log"):
    """Run a command in its folder, output into log there; the log's text and the CPU seconds."""
    folder = Path(folder)
    with open(folder / log, "w") as handle:
        process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise MeasurementError(f"{folder}: {command[0]} exited with {code}, see {log}")
    return (folder / log).read_text(errors="replace"), usage.ru_utime + usage.ru_stime
