import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "kl_phases.sv"
TIMED_CELLS = ROOT / "tests" / "cases" / "sg13g2_cells_typical.v"
BENCH = ROOT / "benches" / "logic" / "kl_phases_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "kl_phases_reset_tb.sv"
KIT_CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v")
COUNT = re.compile(r"^(\w+) = (\d+)$")
# The kit's cell models carry specify paths that Icarus reads with a warning and then ignores.
KNOWN_WARNING = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported")


class LogicError(RuntimeError):
    pass


def count(text, name):
    """The one `name = N` line of a bench's output."""
    values = [int(m.group(2)) for m in map(COUNT.match, text.splitlines()) if m and m.group(1) == name]
    if len(values) != 1:
        raise LogicError(f"the bench printed {len(values)} lines of '{name} = N'")
    return values[0]


def icarus(sources, top, workdir):
    """Compile and run one bench in Icarus, returning what it printed."""
    image = Path(workdir) / f"{top}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, sources)], capture_output=True, text=True
    )
    messages = [line for line in (compiled.stdout + compiled.stderr).splitlines() if not KNOWN_WARNING.search(line)]
    if compiled.returncode != 0 or messages:
        raise LogicError(f"iverilog on {top}: " + " / ".join(messages[:5] or [f"exit {compiled.returncode}"]))
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=workdir)
    (Path(workdir) / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp on {top} exited with {ran.returncode}")
    return ran.stdout


def run(rtl, workdir, pdk_root):
    kit = Path(pdk_root) / KIT_CELLS
    if not kit.is_file():
        raise LogicError(f"no kit cell models at {kit}")
    checked = icarus([rtl, TIMED_CELLS, BENCH], "kl_phases_tb", workdir)
    reset = icarus([rtl, kit, RESET_BENCH], "kl_phases_reset_tb", workdir)
    return {
        "failures": count(checked, "failures"),
        "edges_checked": count(checked, "edges_checked"),
        "unknown_outputs": count(reset, "unknown_outputs"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kimladder.logic")
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise LogicError("PDK_ROOT is not set")
        with tempfile.TemporaryDirectory() as scratch:
            figures = run(Path(arguments.rtl).resolve(), arguments.workdir or scratch, pdk_root)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
