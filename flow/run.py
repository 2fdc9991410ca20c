import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eupax import figures, flow  # noqa: E402

OUTPUTS = ("logs", "objects", "reports", "results")


def run(work, netlist):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise flow.FlowFailed("FLOW_HOME is not set")
    load = flow.tap_load_ff(netlist)
    print(f"Tap load of {load:.1f} fF from the switches of trim_taps in {netlist}")

    # Start empty, so that a step that fails never leaves an older run's reports to be read.
    for folder in OUTPUTS:
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    log = work / "flow.log"
    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        "NUM_CORES=2",
    ]
    with log.open("w") as output:
        environment = dict(os.environ, TAP_LOAD_PF=f"{load / 1000:.6f}")
        status = subprocess.run(command, cwd=ROOT, env=environment, stdout=output, stderr=subprocess.STDOUT).returncode
    if status:
        raise flow.FlowFailed(f"the flow stopped with status {status}, see {log}")

    return flow.read(*flow.paths(work))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    netlist = Path(os.environ.get("SIGNOFF_NETLIST") or ROOT / "cells" / "trim_taps.spice")
    return figures.report(lambda: run(work, netlist), failures=(flow.FlowFailed, OSError))


if __name__ == "__main__":
    sys.exit(main())
