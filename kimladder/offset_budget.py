import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kimladder.waveform import format_figures

ROOT = Path(__file__).resolve().parents[1]
LADDER_TABLE = ROOT / "circuit" / "kl_ladder.txt"
TRIM_NETLIST = ROOT / "circuit" / "kl_trim.spice"
MISMATCH_LIBRARY = Path("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")

STEP_VT = 1e-3  # threshold step for the sensitivity, volts
STEP_BETA = 1e-2  # relative current-factor step
C_AREA = 1.5e-15  # cap_cmim per um2
C_EDGE = 40e-18  # cap_cmim per um of edge
RESULT_FILE = "offset_budget.csv"

DEVICE = re.compile(r"^\s*(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_(nmos|pmos)\s+(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b(w|l)\s*=\s*([\d.]+)u\b", re.IGNORECASE)
MISMATCH = re.compile(r"^\s*\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo)_mm\s*=\s*([\d.eE+-]+)\s*$")
FIGURE = re.compile(r"^\s*offset_(\w+)\s*=\s*([-+\d.eE]+)\s*$")


class BudgetError(RuntimeError):
    pass


# NETLIST AND KIT

def subcircuit_devices(text, name="kl_ota"):
    """MOS devices of one subcircuit: name, polarity, W and L in um."""
    inside, devices = False, []
    for line in text.splitlines():
        line = line.split(";")[0]
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            break
        if not inside:
            continue
        match = DEVICE.match(line)
        if match:
            sizes = {key.lower(): float(value) for key, value in SIZE.findall(match.group(7))}
            if set(sizes) != {"w", "l"}:
                raise BudgetError(f"device {match.group(1)} has no w and l in um: {line.strip()}")
            devices.append((match.group(1), match.group(6).lower(), sizes["w"], sizes["l"]))
    if not inside:
        raise BudgetError(f"no subcircuit {name} in the netlist")
    if not devices:
        raise BudgetError(f"subcircuit {name} has no MOS device")
    return devices


def mismatch_figures(text):
    """Pelgrom figures of the kit: threshold in V um and current factor in um."""
    figures = {}
    for line in text.splitlines():
        match = MISMATCH.match(line)
        if match:
            figures[(match.group(1), match.group(2))] = float(match.group(3))
    wanted = [(kind, term) for kind in ("nmos", "pmos") for term in ("delvto", "factuo")]
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise BudgetError(f"mismatch library lacks {missing}")
    return figures


# LADDER

def ladder_branches(text):
    """Branch capacitors in pF for each integrator, from the generated ladder table."""
    branches = {1: {}, 2: {}, 3: {}, 4: {}}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            integrator, branch, value = int(words[0]), words[1], float(words[2])
        except (IndexError, ValueError):
            raise BudgetError(f"unreadable ladder row: {line.strip()}") from None
        if integrator not in branches:
            raise BudgetError(f"ladder row names integrator {integrator}")
        if branch != "integrating":
            branches[integrator][branch] = value
    needed = {1: {"input", "damping", "from_2"}, 2: {"from_1", "from_3"}, 3: {"from_2", "from_4"}, 4: {"from_3", "damping"}}
    for integrator, names in needed.items():
        if set(branches[integrator]) != names:
            raise BudgetError(f"integrator {integrator} has branches {sorted(branches[integrator])}, expected {sorted(names)}")
    return branches


def trim_capacitance(text):
    """Trim capacitors on one right plate in pF, from the kit's area and edge terms."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[3] == "cap_cmim" and "platep" in words[1:3]:
            sizes = dict(SIZE.findall(line))
            if set(k.lower() for k in sizes) != {"w", "l"}:
                raise BudgetError(f"trim capacitor without w and l: {line.strip()}")
            w, l = float(sizes.get("w", sizes.get("W"))), float(sizes.get("l", sizes.get("L")))
            total += (C_AREA * w * l + C_EDGE * 2 * (w + l)) * 1e12
    if total <= 0:
        raise BudgetError("no trim capacitor on platep")
    return total


def ladder_factors(branches, trim_pf=0.0):
    """Input-referred DC gain of each integrator's OTA offset.

    At DC every branch delivers C (V_source - V_offset) a clock into its integrator's
    virtual ground, and the sum must be zero. The trim capacitors sit on integrator 4's
    right plate at code 0, so they add to its offset term alone.
    """
    b = branches
    a = np.array([
        [-b[1]["damping"], -b[1]["from_2"], 0, 0],
        [b[2]["from_1"], 0, -b[2]["from_3"], 0],
        [0, b[3]["from_2"], 0, -b[3]["from_4"]],
        [0, 0, b[4]["from_3"], -b[4]["damping"]],
    ])
    sums = [sum(b[i].values()) for i in range(1, 5)]
    sums[3] += trim_pf

    gain = np.linalg.solve(a, [-b[1]["input"], 0, 0, 0])[3]
    factors = []
    for i in range(4):
        drive = np.zeros(4)
        drive[i] = sums[i]
        factors.append(abs(np.linalg.solve(a, drive)[3] / gain))
    return abs(gain), factors


# SIMULATION

def bench_deck(header, netlist, devices):
    lines = [
        "kimladder offset budget",
        f".include {header}",
        f".include {netlist}",
        "* The operating points keep ngspice's Sparse solver. With the project's KLU some of them",
        "* needed source stepping after gmin stepping had failed.",
        ".option sparse",
        "vdd vdd 0 {vdd}",
        "vcm cm 0 {vcm}",
        "ib vdd ibias {ibias}",
        "xbias ibias vbp vbpc vbnc vbn vcmi vcmr vdd 0 kl_bias",
        "xota ip in outp outn cmfb vbp vbpc vbnc vbn vdd 0 kl_ota",
        "* unity-gain servo around the OTA and a common-mode servo onto the top sources",
        "esp ip vcmi outn cm 1",
        "esn in vcmi outp cm 1",
        "ecm csum vbp poly(2) outp 0 outn 0 0 0.5 0.5",
        "vcmo csum cmfb {vcm}",
        ".nodeset v(outp)={vcm} v(outn)={vcm} v(ip)=0.3 v(in)=0.3 v(xota.foldp)=0.2 v(xota.foldn)=0.2",
        ".control",
        "set num_threads=1",
        "op",
        "let base = v(outp) - v(outn)",
        'echo "offset_base = $&base"',
    ]
    for name, kind, _, _ in devices:
        instance = f"@n.xota.{name}.nsg13_lv_{kind}"
        for term, value, rest in (("delvto", STEP_VT, 0), ("factuo", 1 + STEP_BETA, 1)):
            lines += [
                f"alter {instance}[{term}]={value:.9g}",
                "op",
                "let shifted = v(outp) - v(outn)",
                f'echo "offset_{name}_{term} = $&shifted"',
                f"alter {instance}[{term}]={rest}",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_shifts(text, devices):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if "base" not in found:
        raise BudgetError("the operating point gave no output")
    if abs(found["base"]) > 0.05:
        raise BudgetError(f"the servo did not settle: output offset {found['base']:.4g} V")
    shifts = {}
    for name, _, _, _ in devices:
        for term in ("delvto", "factuo"):
            key = f"{name}_{term}"
            if key not in found:
                raise BudgetError(f"no shift printed for {key}")
            shifts[(name, term)] = found[key] - found["base"]
    return shifts


def budget(devices, shifts, kit):
    """Each device's share of the OTA's input offset sigma, in volts.

    The servo holds the OTA at unity gain, so the output moves by minus the input offset.
    """
    rows = []
    for name, kind, w, l in devices:
        area = w * l
        sigma_vt = kit[(kind, "delvto")] / math.sqrt(area)
        sigma_beta = kit[(kind, "factuo")] / math.sqrt(area)
        part_vt = abs(shifts[(name, "delvto")] / STEP_VT) * sigma_vt
        part_beta = abs(shifts[(name, "factuo")] / STEP_BETA) * sigma_beta
        rows.append({
            "device": name,
            "kind": kind,
            "area_um2": area,
            "sigma_vt_mv": 1e3 * sigma_vt,
            "gain_vt": abs(shifts[(name, "delvto")] / STEP_VT),
            "share_mv": 1e3 * math.hypot(part_vt, part_beta),
        })
    return rows


def run(header, netlist, workdir, pdk_root):
    netlist_text = Path(netlist).read_text()
    devices = subcircuit_devices(netlist_text)
    if "kl_bias" not in netlist_text:
        raise BudgetError("the netlist has no kl_bias")
    kit = mismatch_figures((Path(pdk_root) / MISMATCH_LIBRARY).read_text())
    gain, factors = ladder_factors(ladder_branches(LADDER_TABLE.read_text()), trim_capacitance(TRIM_NETLIST.read_text()))

    deck = Path(workdir) / "offset_budget.sp"
    deck.write_text(bench_deck(header, netlist, devices))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    (Path(workdir) / "offset_budget.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BudgetError(f"ngspice exited with {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b|failed|too small", line, re.IGNORECASE):
            raise BudgetError(f"ngspice: {line.strip()}")
    rows = budget(devices, read_shifts(result.stdout, devices), kit)

    ota_sigma = math.sqrt(sum(row["share_mv"] ** 2 for row in rows))
    ladder = math.sqrt(sum(f * f for f in factors))
    with open(Path(workdir) / RESULT_FILE, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    largest = max(rows, key=lambda row: row["share_mv"])
    return {
        "ota_sigma_mv": ota_sigma,
        "input_sigma_mv": ota_sigma * ladder,
        "largest_share_mv": largest["share_mv"],
        "ladder_factor_1": factors[0],
        "ladder_factor_2": factors[1],
        "ladder_factor_3": factors[2],
        "ladder_factor_4": factors[3],
        "ladder_dc_gain": gain,
    }, largest["device"]


# TABLE

def read_budget(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise BudgetError(f"{path}: no rows")
    try:
        return {row["device"]: (row["kind"], float(row["area_um2"]), float(row["sigma_vt_mv"]), float(row["gain_vt"]), float(row["share_mv"])) for row in rows}
    except (KeyError, ValueError) as error:
        raise BudgetError(f"{path}: unreadable row ({error})") from None


def table(folder, corners):
    """The budget of each corner's run, side by side, as a reStructuredText table."""
    budgets = {}
    for corner in corners:
        path = Path(folder) / "spec" / "offset_budget" / corner / RESULT_FILE
        if not path.is_file():
            raise BudgetError(f"no budget at {path}")
        budgets[corner] = read_budget(path)
    devices = list(budgets[corners[0]])
    for corner in corners[1:]:
        if list(budgets[corner]) != devices:
            raise BudgetError(f"{corner} lists other devices than {corners[0]}")

    _, factors = ladder_factors(ladder_branches(LADDER_TABLE.read_text()), trim_capacitance(TRIM_NETLIST.read_text()))
    ladder = math.sqrt(sum(f * f for f in factors))
    header = ["device", "area (um2)", "Pelgrom sigma (mV)"] + [f"share at {corner} (mV)" for corner in corners]
    rows = []
    for device in devices:
        kind, area, sigma, _, _ = budgets[corners[0]][device]
        rows.append([device, f"{area:g}", f"{sigma:.3f}"] + [f"{budgets[c][device][4]:.3f}" for c in corners])
    totals = [math.sqrt(sum(v[4] ** 2 for v in budgets[c].values())) for c in corners]
    rows.append(["OTA", "", ""] + [f"{t:.3f}" for t in totals])
    rows.append(["filter input", "", ""] + [f"{t * ladder:.3f}" for t in totals])

    lines = [
        ".. Generated by python3 -m kimladder.offset_budget --table from the offset_budget runs of one signoff run; do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    lines += ["", "Ladder factors from integrators 1 to 4 to the input: " + ", ".join(f"{f:.2f}" for f in factors) + "."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kimladder.offset_budget")
    parser.add_argument("--table", help="a signoff out folder whose budgets are tabled")
    parser.add_argument("--corners", default="typ_1p20V_27C,slow_1p08V_0C,fast_1p32V_105C")
    parser.add_argument("--output", help="file for the table")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if arguments.table:
        try:
            text = table(arguments.table, arguments.corners.split(","))
            if not arguments.output:
                raise BudgetError("no --output file given")
            Path(arguments.output).write_text(text)
        except (BudgetError, OSError) as error:
            print(f"offset_budget: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        for value, what in ((arguments.header, "header"), (arguments.netlist, "netlist")):
            if not value or not Path(value).is_file():
                raise BudgetError(f"{what} {value} does not exist")
        if not arguments.workdir or not Path(arguments.workdir).is_dir():
            raise BudgetError(f"work folder {arguments.workdir} does not exist")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise BudgetError("PDK_ROOT is not set")
        figures, largest = run(
            Path(arguments.header).resolve(), Path(arguments.netlist).resolve(), Path(arguments.workdir).resolve(), pdk_root
        )
        text = format_figures(figures)
    except (BudgetError, OSError, np.linalg.LinAlgError) as error:
        print(f"offset_budget: {error}", file=sys.stderr)
        return 1
    print(f"largest share from {largest}")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
