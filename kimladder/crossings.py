import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

CONFIG = Path("crossings/crossings.toml")
OUT_ROOT = Path("build/signoff")
DOCUMENT = Path("doc/crossings.rst")
COMMAND = "make crossings"
PARALLEL = 2


@dataclass(frozen=True)
class Crossing:
    key: str
    label: str
    arguments: tuple


# CROSSINGS
CROSSINGS = (
    Crossing("slow_hot", "ss, 1.08 V, 105 C", ("--corner", "slow_1p08V_0C", "--at", "temp=105")),
    Crossing("fast_cold", "ff, 1.32 V, 0 C", ("--corner", "fast_1p32V_105C", "--at", "temp=0")),
    Crossing("fast_hot_low_supply", "ff, 1.08 V, 105 C", ("--corner", "fast_1p32V_105C", "--at", "vdd=1.08")),
    Crossing("typical_fast_passives", "tt, 1.2 V, 27 C, fast passives", ("--corner", "typical_fast_passives")),
    Crossing("typical_slow_passives", "tt, 1.2 V, 27 C, slow passives", ("--corner", "typical_slow_passives")),
)

# BLOCKS AND THEIR SHORTEST BENCHES
BLOCKS = (
    ("switch", "switch"),
    ("phase generator", "phases"),
    ("OTA", "stability"),
    ("bias and CMFB", "startup"),
    ("prefilter", "tones"),
    ("trim array", "trim_span"),
)

# The longest runs start first, so that the two workers finish together.
RUN_ORDER = ("tones", "trim_span", "startup", "stability", "phases", "switch")

STATUS_WORDS = {
    "met on the schematic": "met",
    "missed on the schematic": "missed",
    "not measured": "no figure",
}


@dataclass
class RowResult:
    block: str
    bench: str
    crossing: str
    row: str
    figure: str
    limit: str
    result: str
    netlist: str = "schematic"
    revision: str = ""


def config_rows(config):
    """Every [[spec]] row of a configuration and its includes, in the order signoff reads them."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{config}: {error}") from None
    rows = []
    include = data.get("include")
    if include:
        for path in [include] if isinstance(include, str) else include:
            rows.extend(config_rows(path))
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise ValueError(f"{config}: a [[spec]] row without name or figure")
        rows.append(row)
    return rows


def read_table(text):
    """Rows of signoff's spec/table.md as dictionaries keyed by its header."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("|"):
        raise ValueError("no table header")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    needed = {"Row", "Limit", "Worst", "Unit", "Status"}
    if not needed <= set(header):
        raise ValueError(f"table header {header} lacks {sorted(needed - set(header))}")
    if set(lines[1].replace("|", "").strip()) - set("-: "):
        raise ValueError("second line is not a table rule")
    table = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{len(cells)} cells in a table of {len(header)} columns: {line}")
        table.append(dict(zip(header, cells)))
    return table


def match_rows(table, rows, bench):
    """Pair each table line with its configuration row, in order, by its words and bench."""
    candidates = [row for row in rows if row["figure"].split(".", 1)[0] == bench]
    matched = []
    used = set()
    for line in table:
        for index, row in enumerate(candidates):
            if index not in used and row.get("about", row["name"]) == line["Row"]:
                used.add(index)
                matched.append((row["name"], line))
                break
        else:
            raise ValueError(f"table row '{line['Row']}' is no row of bench {bench}")
    return matched


def failure_reason(folder, bench):
    """The last error of a bench's ngspice log, else the last line of its post script's log."""
    errors = []
    aborts = []
    posts = []
    for log in sorted((Path(folder) / "spec" / bench).glob("*/*.log")):
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
        if log.name == "post.log":
            posts.extend(lines[-1:])
            continue
        for line in lines:
            lowered = line.lower()
            if "too small" in lowered or lowered.startswith("error"):
                errors.append(line)
            elif "aborted" in lowered:
                aborts.append(line)
    reasons = errors or posts or aborts
    return reasons[-1] if reasons else ""


def run_netlist(folder):
    """Which blocks a run took as extracted from their layout, from signoff's netlist copies."""
    extracted = []
    for netlist in sorted((Path(folder) / "netlists").glob("*.spice")):
        with netlist.open(errors="replace") as stream:
            if "extracted" in stream.readline().lower():
                extracted.append(netlist.stem.split(".")[0])
    return "extracted " + ", ".join(extracted) if extracted else "schematic"


def run_revision(folder):
    log = Path(folder) / "sim.log"
    if log.exists():
        for line in log.read_text(errors="replace").splitlines()[:3]:
            if line.startswith("revision: "):
                return line[len("revision: "):]
    return ""


def results_of_run(block, bench, crossing, folder, rows):
    folder = Path(folder)
    results = results_of_table(block, bench, crossing, folder, rows)
    netlist = run_netlist(folder)
    revision = run_revision(folder)
    for result in results:
        result.netlist = netlist
        result.revision = revision
    return results


def results_of_table(block, bench, crossing, folder, rows):
    table_path = folder / "spec" / "table.md"
    if not table_path.exists():
        log = folder / "sim.log"
        last = log.read_text().strip().splitlines()[-1:] if log.exists() else []
        reason = last[0] if last else "signoff left no table"
        return [RowResult(block, bench, crossing.label, "(all)", "", "", f"no figure: {reason}")]

    results = []
    reason = None
    for name, line in match_rows(read_table(table_path.read_text()), rows, bench):
        status = STATUS_WORDS.get(line["Status"], line["Status"])
        figure = f"{line['Worst']} {line['Unit']}".strip() if line["Worst"] else ""
        if status == "no figure":
            if reason is None:
                reason = failure_reason(folder, bench)
            if reason:
                status = f"no figure: {reason}"
        results.append(RowResult(block, bench, crossing.label, name, figure, line["Limit"], status))
    if not results:
        raise ValueError(f"{table_path}: no row of bench {bench}")
    return results


def run_folder(bench, crossing):
    return OUT_ROOT / f"crossings-{crossing.key}-{bench}"


def collect(block, bench, crossing, rows):
    """A run's results, or one line that says why it has none."""
    folder = run_folder(bench, crossing)
    try:
        return results_of_run(block, bench, crossing, folder, rows)
    except (OSError, ValueError) as error:
        result = RowResult(block, bench, crossing.label, "(all)", "", "", f"no figure: {error}")
        result.netlist = run_netlist(folder)
        result.revision = run_revision(folder)
        return [result]


def run_one(block, bench, crossing, rows):
    folder = run_folder(bench, crossing)
    command = ["signoff", "sim", str(CONFIG), bench, *crossing.arguments, "-j", "1", "--out", str(folder)]
    source = revision()
    completed = subprocess.run(command, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(
        " ".join(command) + f"\nrevision: {source}\n" + completed.stdout + completed.stderr
    )
    print(f"{crossing.label}, {bench}: signoff exit {completed.returncode}", flush=True)
    return collect(block, bench, crossing, rows)


def rst_table(results):
    header = ("Block", "Bench", "Crossing", "Netlist", "Row", "Figure", "Limit", "Result")
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + [
        (r.block, r.bench, r.crossing, r.netlist, r.row, r.figure, r.limit, r.result) for r in results
    ]:
        first, *rest = cells
        lines.append(f"   * - {first or ' '}")
        lines.extend(f"     - {cell or ' '}" for cell in rest)
    return "\n".join(lines)


UNCOMMITTED = " with changes not yet committed"


def revision():
    try:
        completed = subprocess.run(
            ["git", "describe", "--always", "--dirty"], capture_output=True, text=True, check=True
        )
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    described = completed.stdout.strip()
    if described.endswith("-dirty"):
        return f"commit {described[:-6]}{UNCOMMITTED}"
    return f"commit {described}"


def revision_sentence(results):
    revisions = []
    for result in results:
        if result.revision and result.revision not in revisions:
            revisions.append(result.revision)
    if not revisions:
        return "The runs did not record their revision."
    if len(revisions) == 1:
        return f"Every run was made at {revisions[0]}."
    if all(r.startswith("commit ") and r.endswith(UNCOMMITTED) for r in revisions):
        names = [r[len("commit "):-len(UNCOMMITTED)] for r in revisions]
        joined = ", ".join(names[:-1]) + f" and {names[-1]}"
        return f"The runs were made at commits {joined}, each{UNCOMMITTED}."
    return "The runs were made at " + ", ".join(revisions[:-1]) + f" and {revisions[-1]}."


def document(results):
    misses = [r for r in results if r.result != "met"]
    summary = (
        f"{len(results) - len(misses)} of {len(results)} rows were met."
        if misses
        else f"All {len(results)} rows were met."
    )
    return "\n".join([
        f".. Generated by ``{COMMAND}`` (python3 -m kimladder.crossings); do not edit.",
        "",
        "Crossings",
        "=========",
        "",
        "The sign-off corners run the transistors and the passives in step, slow with slow and",
        "fast with fast. Here we run each block's shortest bench once at the crossings that those",
        "corners leave out, and judge every row of that bench against the project's limits with",
        "``signoff sim``. These runs are not part of CI.",
        "",
        "- ss transistors at 1.08 V and 105 C, with slow passives (OTA speed).",
        "- ff transistors at 1.32 V and 0 C, with fast passives (non-overlap).",
        "- ff transistors at 1.08 V and 105 C, with fast passives (leakage with the least headroom).",
        "- tt transistors at 1.2 V and 27 C, with fast passives and with slow passives.",
        "",
        "The last two are corners of ``crossings/crossings.toml``. The others are the locked",
        "slow and fast corners with the supply or temperature moved by ``--at``. Each run has its",
        "own folder, build/signoff/crossings-CROSSING-BENCH, with signoff's log in sim.log.",
        "The figures are from the schematic, except where the Netlist column names a drawn block",
        "that the run took as extracted from its layout.",
        revision_sentence(results),
        "",
        "Results",
        "-------",
        "",
        summary + " A row marked no figure gave no value, and its reason is the last error in",
        "that run's log.",
        "",
        rst_table(results),
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kimladder.crossings")
    parser.add_argument("--only", help="one bench, for a quick look; the document is not written")
    parser.add_argument(
        "--document-only",
        action="store_true",
        help="write the document from the runs already in build/signoff, simulating nothing",
    )
    arguments = parser.parse_args(argv)

    rows = config_rows(CONFIG)
    blocks = dict((bench, block) for block, bench in BLOCKS)
    jobs = [
        (blocks[bench], bench, crossing)
        for bench in RUN_ORDER
        if arguments.only in (None, bench)
        for crossing in CROSSINGS
    ]
    if not jobs:
        print(f"no bench named {arguments.only}", file=sys.stderr)
        return 2

    if arguments.document_only:
        outcomes = [collect(block, bench, crossing, rows) for block, bench, crossing in jobs]
    else:
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            futures = [pool.submit(run_one, block, bench, crossing, rows) for block, bench, crossing in jobs]
            outcomes = [future.result() for future in futures]

    bench_order = [bench for _, bench in BLOCKS]
    crossing_order = [crossing.label for crossing in CROSSINGS]
    results = [result for outcome in outcomes for result in outcome]
    results.sort(key=lambda r: (bench_order.index(r.bench), crossing_order.index(r.crossing)))
    if arguments.only is None:
        DOCUMENT.write_text(document(results))
        print(f"wrote {DOCUMENT}")
    for r in results:
        if r.result != "met":
            print(f"{r.block}, {r.crossing}, {r.row}: {r.figure} against {r.limit}, {r.result}")
    return 0 if all(r.result == "met" for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
