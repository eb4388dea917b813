"""Compiles and runs the controller's Icarus benches, and prints their figures."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "offset_search.sv"

# each bench with the figures that it must print exactly once
BENCHES = (
    ("offset_search_tb", ("cases", "errors")),
    ("offset_search_reset_tb", ("samples", "unknown_outputs")),
)


class BenchError(Exception):
    pass


def parse_figures(text, names):
    """Reads 'name = N' for each name, once each, from a bench's output."""
    found = {}
    for line in text.splitlines():
        if line.startswith(("ABORT:", "FATAL")):
            raise BenchError(f"the bench stopped: {line.strip()}")
        for name in names:
            if not line.startswith(name + " ") and not line.startswith(name + "="):
                continue
            match = re.fullmatch(rf"{name} = (\d+)", line.strip())
            if not match:
                raise BenchError(f"garbled line: {line.strip()}")
            if name in found:
                raise BenchError(f"{name} printed twice")
            found[name] = int(match[1])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return found


def run_bench(name, names, folder):
    source = ROOT / "rtl" / f"{name}.sv"
    program = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), str(DESIGN), str(source)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{name} does not compile:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{name} ended with exit code {ran.returncode}, see {log}")
    try:
        return parse_figures(ran.stdout, names)
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {log}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR, else build/rtl)")
    parser.add_argument("--check", action="store_true", help="exit non-zero on any error or unknown output")
    args = parser.parse_args()
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for name, names in BENCHES:
            figures.update(run_bench(name, names, folder))
    except BenchError as error:
        sys.exit(f"controller: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    if args.check and (figures["errors"] or figures["unknown_outputs"]):
        sys.exit("controller: the bench found errors or unknown outputs")


if __name__ == "__main__":
    main()
