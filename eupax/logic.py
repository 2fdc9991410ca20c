import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "trim_logic.sv"
MODEL = ROOT / "model" / "column.sv"


class RunFailed(Exception):
    pass


# TESTBENCHES
# name: (top module, sources, figure printed as the last line)
TESTBENCHES = {
    "bench": ("logic_tb", [ROOT / "model" / "logic_tb.sv", LOGIC, MODEL], "failures"),
    "reset": ("reset_tb", [ROOT / "model" / "reset_tb.sv", LOGIC], "unknown_outputs"),
}


def read_figure(text, name):
    """The count that a testbench prints as 'name = N' on its last line, once and only there."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    printed = [line for line in lines if re.match(rf"{name}\s*=", line)]
    if not printed:
        raise RunFailed(f"{name} is not printed, so the testbench did not reach its end")
    if len(printed) > 1:
        raise RunFailed(f"{name} is printed {len(printed)} times")
    if lines[-1] != printed[0]:
        raise RunFailed(f"{name} is not the last line, so the testbench did not end where it should")
    match = re.fullmatch(rf"{name}\s*=\s*(\d+)", printed[0])
    if not match:
        raise RunFailed(f"{printed[0]!r} is not a count")
    return int(match[1])


def run_tool(command, log, folder):
    # Messages on stderr go to a file of their own, so that they never cut into the figure line.
    try:
        with log.open("w") as output, log.with_suffix(".err").open("w") as errors:
            done = subprocess.run(command, cwd=folder, stdout=output, stderr=errors)
    except FileNotFoundError:
        raise RunFailed(f"{command[0]} is not installed")
    if done.returncode != 0:
        raise RunFailed(f"{command[0]} exited with {done.returncode}, see {log}")
    return log.read_text(errors="replace")


def run(name, folder):
    top, sources, figure = TESTBENCHES[name]
    for source in sources:
        if not source.exists():
            raise RunFailed(f"{source} is missing")
    compiled = folder / f"{top}.vvp"
    compiled.unlink(missing_ok=True)
    run_tool(["iverilog", "-g2012", "-s", top, "-o", str(compiled), *map(str, sources)], folder / f"{top}.compile.log", folder)
    # -N turns a $stop into an exit with status 1
    text = run_tool(["vvp", "-N", str(compiled)], folder / f"{top}.log", folder)
    for line in text.splitlines():
        if line.startswith("failed") or "unknown bits" in line:
            print(line, file=sys.stderr)
    return figure, read_figure(text, figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus testbenches of the trim logic")
    parser.add_argument("testbenches", nargs="+", choices=sorted(TESTBENCHES))
    parser.add_argument("--out", help="run folder, by default $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: no run folder, give --out or run under signoff")
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    status = 0
    for name in dict.fromkeys(args.testbenches):
        try:
            figure, value = run(name, folder)
        except RunFailed as error:
            print(f"Error: {name}: {error}")
            status = 1
            continue
        print(f"{figure} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
