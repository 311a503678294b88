import argparse
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TEST = Path(__file__).resolve().parent / "reset_test.sv"
FIGURE = re.compile(r"^unknown_outputs = (\S+)\s*$", re.MULTILINE)
UNKNOWN = re.compile(r"^unknown (\S+)\s*$", re.MULTILINE)


def parse(text):
    """Count and names of unknown output bits from the reset test's printout."""
    figures = FIGURE.findall(text)
    if len(figures) != 1:
        raise ValueError(f"expected one 'unknown_outputs = N' line, found {len(figures)}")
    if not figures[0].isdigit():
        raise ValueError(f"unknown_outputs is not a count: {figures[0]!r}")
    count = int(figures[0])
    names = UNKNOWN.findall(text)
    if len(names) != count:
        raise ValueError(f"unknown_outputs = {count} but {len(names)} bits listed")
    return count, names


def run(workdir, rtl=ROOT / "rtl"):
    """Compile and run the reset test in workdir; returns (count, names)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "reset_test.vvp"
    sources = sorted(str(path) for path in Path(rtl).glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no RTL sources in {rtl}")

    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image),
                               *sources, str(TEST)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               cwd=workdir)
    (workdir / "reset_test.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise RuntimeError(f"vvp exited with {simulated.returncode}:\n{simulated.stderr}")
    return parse(simulated.stdout)


def main():
    parser = argparse.ArgumentParser(description="Unknown outputs of rx_digital after reset.")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "reset_check"))
    arguments = parser.parse_args()
    count, names = run(arguments.workdir)
    print(f"unknown_outputs = {count}")
    for name in names:
        print(f"unknown {name}")


if __name__ == "__main__":
    main()
