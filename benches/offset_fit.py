#!/usr/bin/env python3
# ==============================================================================
# offset_fit.py    Expected held offset sigma by matched group
# ==============================================================================

import argparse
import datetime
import json
import math
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from camsi import stamp  # noqa: E402
from camsi.records import RecordError, log_figure, scaled_number  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ("delvto", "factuo", "w", "l")
NOMINAL = {"delvto": 0.0, "factuo": 1.0}
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
CASE_MARK = "@@case"

# ------------------------------------------------------------------------------
# Matched groups
# ------------------------------------------------------------------------------
# First match wins, on the schematic instance name. A device of a listed
# block that no rule names goes to "<block>, unlisted" and is reported.
# MPN, the VBN diode's source, is a unit on VBP like the input legs: the
# sinks copy its current, so it is matched against the legs.
GROUP_RULES = [
    ("camsi_core", r"xmb|xmbs|xmbl|xrl|xgbh|xgbd",                  "booster and replica"),
    ("camsi_bias", r"xbb[nsd]|xrbl|xrb|xrc|xrcd|xrci|xrcc|xsbr"
                   r"|xcbb\d|xcbn[hr]|xcinr|xcvbn",                   "booster and replica"),
    ("camsi_core", r"xm[135][a-z]?",                               "memory M1, M3, M5"),
    ("camsi_core", r"x[mr][67][a-z]?",                             "mirror M6, M7 and degeneration"),
    ("camsi_core", r"xmpi\d+",                                     "input legs and VBP units"),
    ("camsi_bias", r"xmpr|xmpn",                                   "input legs and VBP units"),
    ("camsi_core", r"xmns\d+",                                     "sink legs and VBN diode"),
    ("camsi_bias", r"xmnr",                                        "sink legs and VBN diode"),
    ("camsi_core", r"xmc\d+[a-z]?|xmpc\d+|xmnc\d+",                "cascodes"),
    ("camsi_bias", r"xmprc|xmnrc",                                 "cascodes"),
    ("camsi_core", r"xm2|xm4|xm4x|xmd3|xmd5|xmd5x|xmgh|xcgh",      "switches and dummies"),
    ("camsi_core", r"xmf|xmfs|xmfe|xrz|xch|xctd|xchp|xchps|xbh[npd]", "follower and compensation"),
    ("camsi_core", r"xtp[npu]|xtn[npd]|xbp2u?|xbn2d?|xmby|xmpd6|xmpdx", "range and power-down switches"),
    ("camsi_bias", r"xien|xienn|xirp|xirn|xtrn|xtrp|xpin|xmps|xmnsd|xmbpc|xmsp1"
                   r"|xmbm[12]|xsbm|xrbm|xmsm[12]|xssm|xmx[scf]|xmps2|xmpsc|xmbns"
                   r"|xmpbc?|xmbn[12]|xsbn|xsbh|xmpnc|xmpac?|xmba[12]|xsba"
                   r"|xk\w+|xc(bp|bpc|bpm|xr|nsd|bn|bnc|bns|ba)", "bias, other"),
    ("camsi_clk",  r".*",                                          "clock"),
    ("camsi_wake", r".*",                                          "wake and range"),
    ("camsi_out",  r".*",                                          "output stage"),
    ("reference",  r".*",                                          "testbench"),
    ("next_stage", r".*",                                          "testbench"),
]


class FitError(RuntimeError):
    pass


@dataclass
class Device:
    path: str                 # xdut.xcore.x4
    block: str                # camsi_core
    model: str                # sg13_hv_nmos
    nets: tuple               # d, g, s, b, lower case
    width: float              # per instance, as the kit's subcircuit sees it
    length: float
    fingers: int = 1
    name: str = ""            # schematic instance name(s)
    group: str = ""
    unit: str = ""            # class of parallel twins
    sensitivity: dict = field(default_factory=dict)

    @property
    def internal(self):
        # The kit's subcircuit holds one OSDI instance, N<model>
        return f"n.{self.path}.n{self.model}"

    @property
    def inert(self):
        drain, gate, source, _ = self.nets
        return drain == gate == source


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if "$" in raw and not raw.lstrip().startswith("*") else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise FitError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_netlist(texts):
    """Return the subcircuits {name: [instance words]} and the top-level instances."""
    subckts = {}
    top = []
    current = None
    for text in texts:
        in_control = False
        for line in logical_lines(text):
            words = line.split()
            head = words[0].lower()
            if head == ".control":
                in_control = True
            elif head == ".endc":
                in_control = False
            elif in_control:
                continue
            elif head == ".subckt":
                current = words[1].lower()
                subckts[current] = []
            elif head == ".ends":
                current = None
            elif head[0] == "x":
                (subckts[current] if current else top).append(words)
    return subckts, top


def split_instance(words):
    nodes, params = [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
        else:
            nodes.append(word)
    if not nodes:
        raise FitError(f"instance without a subcircuit: {' '.join(words)}")
    return nodes[:-1], nodes[-1].lower(), params


def instance_value(params, key, default=None):
    if key not in params:
        if default is None:
            raise FitError(f"instance has no {key}=")
        return default
    try:
        return scaled_number(params[key])
    except RecordError as error:
        raise FitError(f"{key}={params[key]}: {error}") from None


def flatten(subckts, top, blocks):
    """Every MOS instance of the deck, with its path and the block it sits in."""
    devices = []

    def walk(instances, prefix, block):
        for words in instances:
            nodes, target, params = split_instance(words)
            name = words[0].lower()
            path = f"{prefix}.{name}" if prefix else name
            if target in MOS_MODELS:
                if len(nodes) != 4:
                    raise FitError(f"{path}: a MOS device needs 4 nets, has {len(nodes)}")
                if instance_value(params, "m", 1.0) != 1.0:
                    raise FitError(f"{path}: m= shares one mismatch draw, the fit needs single devices")
                devices.append(Device(
                    path=path, block=block or "top", model=target,
                    nets=tuple(node.lower() for node in nodes),
                    width=instance_value(params, "w"), length=instance_value(params, "l"),
                    fingers=int(instance_value(params, "ng", 1.0))))
            elif target in subckts:
                walk(subckts[target], path, target if target in blocks else block)

    walk(top, "", None)
    return devices


# ------------------------------------------------------------------------------
# Names and groups
# ------------------------------------------------------------------------------

def group_of(block, name):
    for rule_block, pattern, group in GROUP_RULES:
        if rule_block in ("*", block) and re.fullmatch(pattern, name):
            return group
    return f"{block}, unlisted"


def schematic_devices(path):
    subckts, _ = parse_netlist([Path(path).read_text()])
    found = {}
    for block, instances in subckts.items():
        for words in instances:
            nodes, target, params = split_instance(words)
            if target in MOS_MODELS:
                fingers = int(instance_value(params, "ng", 1.0))
                found.setdefault(block, []).append({
                    "name": words[0].lower(), "model": target,
                    "nets": tuple(node.lower() for node in nodes),
                    "finger": instance_value(params, "w") / fingers,
                    "length": instance_value(params, "l")})
    return found


def _net_fits(extracted, schematic, ports):
    if extracted == schematic:
        return True
    # Magic names an unlabelled internal net after its position
    return extracted.startswith("net_") and schematic not in ports


def match_schematic(device, candidates, ports):
    """Names of the schematic devices an extracted finger can be."""
    drain, gate, source, bulk = device.nets
    names = []
    for item in candidates:
        if item["model"] != device.model:
            continue
        if not (math.isclose(item["length"], device.length, abs_tol=1e-9)
                and math.isclose(item["finger"], device.width / device.fingers, abs_tol=1e-9)):
            continue
        s_drain, s_gate, s_source, s_bulk = item["nets"]
        if not (_net_fits(gate, s_gate, ports) and _net_fits(bulk, s_bulk, ports)):
            continue
        if (_net_fits(drain, s_drain, ports) and _net_fits(source, s_source, ports)) or \
           (_net_fits(drain, s_source, ports) and _net_fits(source, s_drain, ports)):
            names.append(item["name"])
    return names


def name_devices(devices, schematic, ports):
    """Give each device its schematic name and group; return the unlisted ones."""
    unlisted = []
    for device in devices:
        if device.inert:
            device.name, device.group = "layout dummy", "inert"
            continue
        leaf = device.path.rsplit(".", 1)[1]
        own = [item["name"] for item in schematic.get(device.block, []) if item["name"] == leaf]
        names = own or match_schematic(device, schematic.get(device.block, []), ports.get(device.block, set()))
        if not names and device.block not in schematic:
            names = [leaf]
        groups = {group_of(device.block, name) for name in names}
        if len(groups) == 1:
            device.name = "|".join(sorted(set(names)))
            device.group = groups.pop()
        else:
            device.name = "|".join(sorted(set(names))) or "?"
            device.group = f"{device.block}, unlisted"
        if device.group.endswith(", unlisted"):
            unlisted.append(device)
    return unlisted


def assign_units(devices):
    """Parallel twins (same block, size and nets, drain and source either way) share one run."""
    units = {}
    for device in devices:
        if device.inert:
            continue
        drain, gate, source, bulk = device.nets
        prefix = device.path.rsplit(".", 1)[0]
        key = (prefix, device.model, tuple(sorted((drain, source))), gate, bulk,
               round(device.width * 1e12), round(device.length * 1e12), device.fingers)
        units.setdefault(key, []).append(device)
    for members in units.values():
        for device in members:
            device.unit = members[0].path
    return {members[0].path: members for members in units.values()}


# ------------------------------------------------------------------------------
# Kit mismatch
# ------------------------------------------------------------------------------

def kit_constants(path):
    text = Path(path).read_text()
    constants = {}
    for model in MOS_MODELS:
        kit_name = model.replace("sg13_", "sg13g2_")
        for parameter, key in (("delvto", "delvto_mm"), ("factuo", "factuo_mm"), ("w", "dw_mm"), ("l", "dl_mm")):
            found = re.search(rf"^\s*\.param\s+{kit_name}_{key}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
            if not found:
                raise FitError(f"{path}: no .param {kit_name}_{key}")
            constants[(model, parameter)] = scaled_number(found.group(1))
    return constants


def kit_sigma(device, constants):
    """One sigma of each parameter as the kit draws it for this instance."""
    area = device.width * device.length * 1e12
    return {
        "delvto": constants[(device.model, "delvto")] / math.sqrt(area),
        "factuo": constants[(device.model, "factuo")] / math.sqrt(area),
        "w": constants[(device.model, "w")],
        "l": constants[(device.model, "l")],
    }


def mismatch_library(run_text):
    found = re.search(r"^\.lib\s+(\S+)/cornerMOShv\.lib\s+(\S+)", run_text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise FitError("run.sp has no .lib line for cornerMOShv.lib")
    return Path(found.group(1)) / "sg13g2_moshv_mismatch.lib", found.group(2)


# ------------------------------------------------------------------------------
# The model
# ------------------------------------------------------------------------------

def sensitivity(nominal, perturbed, step):
    if step == 0:
        raise FitError("a zero step gives no sensitivity")
    return (perturbed - nominal) / step


def group_table(contributions):
    """contributions: [(group, one-sigma contribution of one parameter)].

    Returns rows (group, sigma, share) sorted by sigma, largest first, and
    the total sigma. Every draw is independent, so variances add.
    """
    variance = {}
    for group, value in contributions:
        if not math.isfinite(value):
            raise FitError(f"{group}: contribution {value}")
        variance[group] = variance.get(group, 0.0) + value * value
    total = sum(variance.values())
    if total <= 0:
        raise FitError("no contribution at all: the fit saw no offset change")
    rows = [(group, math.sqrt(part), part / total) for group, part in variance.items()]
    rows.sort(key=lambda row: (-row[1], row[0]))
    return rows, math.sqrt(total)


def random_sign_variance(changes):
    """Each change is the offset moved by every device at +-1 sigma, signs at random.

    E[change^2] is the sum of the squared contributions, whatever the signs.
    """
    changes = np.asarray(changes, dtype=float)
    if changes.size == 0 or not np.all(np.isfinite(changes)):
        raise FitError("random-sign runs missing or not finite")
    return float(np.mean(changes * changes))


def pelgrom(rows, areas, reference):
    """Each group's sigma against sqrt(area) scaling from the reference group."""
    sigmas = {group: sigma for group, sigma, _ in rows}
    if reference not in sigmas or areas.get(reference, 0) <= 0:
        raise FitError(f"reference group {reference!r} has no sigma or no area")
    result = {}
    for group, sigma in sigmas.items():
        area = areas.get(group, 0.0)
        if area <= 0:
            continue
        expected = sigmas[reference] * math.sqrt(areas[reference] / area)
        result[group] = (expected, sigma / expected)
    return result


def predicted_offsets(nominal, draws, slopes):
    """Offset of each sample: nominal + sum of slope x draw over parameters."""
    return nominal + np.asarray(draws, dtype=float) @ np.asarray(slopes, dtype=float)


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def split_deck(text):
    head, marker, rest = text.partition("\n.control")
    if not marker:
        raise FitError("run.sp has no .control section")
    control, marker, _ = rest.partition("\n.endc")
    if not marker:
        raise FitError("run.sp has no .endc")
    lines = [line.strip() for line in control.splitlines() if line.strip() and not line.strip().startswith("*")]
    saves = [line for line in lines if line.split()[0].lower() == "save"]
    body = [line for line in lines if line.split()[0].lower() != "save"]
    return head + "\n", saves, body


def spiceinit(osdi_dir):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        path = Path(osdi_dir) / name
        if not path.is_file():
            raise FitError(f"{path}: OSDI model not found")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def read_cases(text, figure, source):
    """Figure of each case between case marks; an error anywhere fails."""
    errors = [line for line in text.splitlines()
              if re.search(r"\berror\b|timestep too small|singular matrix", line, re.IGNORECASE)]
    if errors:
        raise FitError(f"{source}: ngspice reported {errors[0].strip()!r}")
    parts = re.split(rf"^{CASE_MARK} (\S+)\s*$", text, flags=re.MULTILINE)
    values = {}
    for label, chunk in zip(parts[1::2], parts[2::2]):
        if label in values:
            raise FitError(f"{source}: case {label} twice")
        try:
            values[label] = log_figure(chunk, figure, f"{source}, case {label}")
        except RecordError as error:
            raise FitError(str(error)) from None
    return values


def read_probe(text, source):
    values = {}
    for match in re.finditer(r"^@(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        try:
            values[(match.group(1).lower(), match.group(2).lower())] = float(match.group(3))
        except ValueError:
            raise FitError(f"{source}: cannot read {match.group(0)!r}") from None
    if not values:
        raise FitError(f"{source}: no device parameter printed")
    return values


class Runner:
    def __init__(self, work, osdi_dir, jobs):
        self.work = Path(work)
        self.init = spiceinit(osdi_dir)
        self.jobs = jobs
        self.runs = 0
        self.transients = 0

    def _one(self, folder, deck, cells):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(self.init)
        shutil.copy(cells, folder / "cells.spice")
        (folder / "deck.sp").write_text(deck)
        # stderr goes to its own file, because interleaved with stdout it can split a printed line
        with open(folder / "deck.log", "w") as log, open(folder / "deck.err", "w") as err:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                    stderr=err, timeout=4 * 3600)
        text = (folder / "deck.log").read_text(errors="replace")
        errors = (folder / "deck.err").read_text(errors="replace")
        if result.returncode != 0:
            raise FitError(f"{folder}/deck.log: ngspice exited with {result.returncode}")
        found = [line for line in errors.splitlines() if re.search(r"error|warning", line, re.IGNORECASE)]
        if found:
            raise FitError(f"{folder}/deck.err: {found[0].strip()}")
        return text

    def run(self, decks):
        """decks: [(folder name, deck text, cells path, transients)], at most `jobs` at once."""
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = [pool.submit(self._one, self.work / name, deck, cells) for name, deck, cells, _ in decks]
            texts = [future.result() for future in futures]
        self.runs += len(decks)
        self.transients += sum(count for *_, count in decks)
        return texts


def case_block(label, changes, restore, body):
    lines = [f"echo {CASE_MARK} {label}"]
    lines += [f"alter @{internal}[{parameter}]={float(value):.12g}" for internal, parameter, value in changes]
    lines += body
    lines += [f"alter @{internal}[{parameter}]={float(value):.12g}" for internal, parameter, value in restore]
    lines.append("destroy all")
    return lines


def transient_decks(head, saves, body, cases, jobs, cells, tag):
    """Split cases over `jobs` decks, each opening and closing with the nominal case."""
    decks = []
    shares = [cases[index::jobs] for index in range(jobs)]
    for number, share in enumerate(shares):
        if not share:
            continue
        lines = [".control", *saves]
        lines += case_block(f"nominal_first_{number}", [], [], body)
        for label, changes, restore in share:
            lines += case_block(label, changes, restore, body)
        lines += case_block(f"nominal_last_{number}", [], [], body)
        lines += [".endc", ".end"]
        decks.append((f"{tag}_{number}", head + "\n".join(lines) + "\n", cells, len(share) + 2))
    return decks


def probe_deck(head, devices):
    lines = [".control"]
    for device in devices:
        for parameter in PARAMETERS:
            lines.append(f"print @{device.internal}[{parameter}]")
    # Without an analysis, batch mode exits with 1 unless told otherwise
    lines += ["quit 0", ".endc", ".end"]
    return head + "\n".join(lines) + "\n"


def probed(values, devices, source):
    table = np.empty((len(devices), len(PARAMETERS)))
    for row, device in enumerate(devices):
        for column, parameter in enumerate(PARAMETERS):
            key = (device.internal.lower(), parameter)
            if key not in values:
                raise FitError(f"{source}: {device.internal}[{parameter}] was not printed")
            table[row, column] = values[key]
    return table


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def bench_folder(run_dir, bench, corner):
    base = Path(run_dir) / "spec" / bench
    if not base.is_dir():
        raise FitError(f"{base}: no run folder of bench {bench}")
    folders = sorted(path for path in base.iterdir()
                     if (path.name == corner or path.name.startswith(corner + "_")) and "_sample_" not in path.name)
    if len(folders) != 1:
        raise FitError(f"{base}: expected one nominal run folder of corner {corner}, found "
                       f"{[path.name for path in folders] or 'none'} (run signoff sim with --samples 0)")
    folder = folders[0]
    for name in ("run.sp", "cells.spice", "run.log"):
        if not (folder / name).is_file():
            raise FitError(f"{folder}/{name} not found")
    return folder


def sample_folders(run_dir, bench, corner):
    base = Path(run_dir) / "spec" / bench
    found = []
    for path in base.glob(f"{corner}*_sample_*") if base.is_dir() else []:
        number = re.search(r"_sample_(\d+)$", path.name)
        if number:
            found.append((int(number.group(1)), path))
    if not found:
        raise FitError(f"{base}: no sample run folders of corner {corner}")
    return [path for _, path in sorted(found)]


def subckt_ports(text):
    ports = {}
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            ports[words[1].lower()] = {word.lower() for word in words[2:] if "=" not in word}
    return ports


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(description="Expected held offset sigma from per-device sensitivities")
    parser.add_argument("run_dir", help="folder of signoff sim BENCH --samples 0 --out DIR")
    parser.add_argument("--draws", help="folder of the same bench with --samples N, for the check of the model")
    parser.add_argument("--regroup", help="report.json of an earlier fit of the same netlist: group again, simulate nothing")
    parser.add_argument("--bench", default="offset")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--figure", default="offset_pct")
    parser.add_argument("--out", default="build/offset_fit")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--per-device", default="camsi_core,camsi_bias",
                        help="blocks fitted device by device; the others get random-sign runs")
    parser.add_argument("--sign-runs", type=int, default=4)
    parser.add_argument("--screen", type=float, default=0.002,
                        help="factuo, w and l are fitted for units holding at least this share of the delvto variance")
    parser.add_argument("--steps", default="delvto=1,factuo=5,w=5,l=5", help="finite steps in kit sigmas")
    parser.add_argument("--schematic", default="ip/{cell}.spice")
    parser.add_argument("--reference-group", default="memory M1, M3, M5")
    return parser.parse_args()


def prepare(options):
    """Deck, kit constants and named devices of the sign-off's run folder."""
    folder = bench_folder(options.run_dir, options.bench, options.corner)
    run_text = (folder / "run.sp").read_text()
    cells_text = (folder / "cells.spice").read_text()
    mismatch_path, corner_lib = mismatch_library(run_text)
    if corner_lib.lower().endswith("_mismatch"):
        raise FitError(f"{folder}/run.sp loads {corner_lib}: the fit needs the nominal deck (--samples 0)")
    head, saves, body = split_deck(run_text)
    if not any(re.fullmatch(rf"print\s+{re.escape(options.figure)}", line, re.IGNORECASE) for line in body):
        raise FitError(f"the deck's control section does not print {options.figure}")

    subckts, top = parse_netlist([run_text, cells_text])
    blocks = set(subckt_ports(cells_text)) | {"reference", "next_stage"}
    devices = flatten(subckts, top, blocks)
    schematic, ports = {}, {}
    for block in subckt_ports(cells_text):
        path = ROOT / options.schematic.format(cell=block)
        if not path.is_file():
            raise FitError(f"{path}: schematic of {block} not found")
        schematic.update(schematic_devices(path))
        ports.update(subckt_ports(path.read_text()))
    unlisted = name_devices(devices, schematic, ports)
    units = assign_units(devices)
    live = [device for device in devices if not device.inert]
    per_device = set(options.per_device.split(","))
    return SimpleNamespace(
        folder=folder, cells_text=cells_text, head=head, saves=saves, body=body,
        constants=kit_constants(mismatch_path), osdi_dir=mismatch_path.parent.parent / "osdi",
        signoff_nominal=log_figure((folder / "run.log").read_text(errors="replace"), options.figure,
                                   str(folder / "run.log")),
        extracted=[line[2:].split(",")[0].strip() for line in cells_text.splitlines()
                   if line.startswith("* ") and "extracted by" in line],
        devices=devices, unlisted=unlisted, units=units, live=live, per_device=per_device,
        fitted_units={path: members for path, members in units.items() if members[0].block in per_device},
        sign_blocks=sorted({device.block for device in live if device.block not in per_device}))


def simulate(context, options, steps, work):
    """Step the devices in ngspice; set each device's sensitivities and return the rest."""
    started = time.time()
    runner = Runner(work, context.osdi_dir, options.jobs)
    live, units, constants = context.live, context.units, context.constants
    cells = context.folder / "cells.spice"

    # Nominal parameters as ngspice sees them
    probe_text = runner.run([("probe_nominal", probe_deck(context.head, live), cells, 0)])[0]
    nominal_table = probed(read_probe(probe_text, "probe_nominal"), live, "probe_nominal")
    index = {device.path: row for row, device in enumerate(live)}
    for device in live:
        row = nominal_table[index[device.path]]
        if abs(row[0]) > 1e-12 or abs(row[1] - 1) > 1e-12:
            raise FitError(f"{device.internal}: delvto {row[0]} factuo {row[1]} in the nominal deck")
        if not (math.isclose(row[2], device.width, rel_tol=1e-6) and math.isclose(row[3], device.length, rel_tol=1e-6)):
            raise FitError(f"{device.internal}: w, l {row[2]}, {row[3]} against the netlist's {device.width}, {device.length}")

    def nominal_value(device, parameter):
        return float(nominal_table[index[device.path], PARAMETERS.index(parameter)])

    def step_case(label, device, parameter, scale):
        delta = scale * steps[parameter] * kit_sigma(device, constants)[parameter]
        value = nominal_value(device, parameter)
        return (label, [(device.internal, parameter, value + delta)], [(device.internal, parameter, value)]), delta

    results = {}

    def run_cases(cases, tag):
        decks = transient_decks(context.head, context.saves, context.body, cases, options.jobs, cells, tag)
        for text, (name, *_rest) in zip(runner.run(decks), decks):
            results.update(read_cases(text, options.figure, f"{name}/deck.log"))

    def nominal_check(stage, expected=None):
        seen = [results.pop(label) for label in [label for label in results if label.startswith("nominal_")]]
        if expected is not None:
            seen.append(expected)
        if not seen or max(seen) - min(seen) > 1e-9:
            raise FitError(f"{stage}: the nominal case moved between runs: {sorted(set(seen))}")
        return seen[0]

    # Stage 1: delvto of every unit, random signs for the other blocks
    generator = np.random.default_rng(20261225)
    cases, deltas = [], {}
    for path, members in context.fitted_units.items():
        case, deltas[f"delvto:{path}"] = step_case(f"delvto:{path}", members[0], "delvto", 1)
        cases.append(case)
    for block in context.sign_blocks:
        members = [device for device in live if device.block == block]
        for run in range(options.sign_runs):
            signs = generator.choice([-1.0, 1.0], size=(len(members), len(PARAMETERS)))
            changes, restore = [], []
            for device, row in zip(members, signs):
                sigma = kit_sigma(device, constants)
                for parameter, sign in zip(PARAMETERS, row):
                    value = nominal_value(device, parameter)
                    changes.append((device.internal, parameter, value + sign * sigma[parameter]))
                    restore.append((device.internal, parameter, value))
            cases.append((f"signs:{block}:{run}", changes, restore))
    run_cases(cases, "stage1")
    nominal = nominal_check("stage 1")
    if abs(nominal - context.signoff_nominal) > 1e-6:
        raise FitError(f"nominal {nominal} differs from the sign-off run's {context.signoff_nominal}")

    for path, members in context.fitted_units.items():
        slope = sensitivity(nominal, results[f"delvto:{path}"], deltas[f"delvto:{path}"])
        for device in members:
            device.sensitivity["delvto"] = slope
    delvto_variance = {path: len(members) * (members[0].sensitivity["delvto"]
                                            * kit_sigma(members[0], constants)["delvto"]) ** 2
                       for path, members in context.fitted_units.items()}
    delvto_total = sum(delvto_variance.values())

    # Stage 2: factuo, w and l of the units that matter, and the checks
    screened = [path for path, part in delvto_variance.items() if part >= options.screen * delvto_total]
    ranked = sorted(delvto_variance, key=lambda path: -delvto_variance[path])
    cases = []
    for path in screened:
        for parameter in ("factuo", "w", "l"):
            case, deltas[f"{parameter}:{path}"] = step_case(f"{parameter}:{path}", units[path][0], parameter, 1)
            cases.append(case)
    for path in ranked[:2]:
        case, deltas[f"minus:{path}"] = step_case(f"minus:{path}", units[path][0], "delvto", -1)
        cases.append(case)
    floor_device = units[ranked[0]][0]
    cases.append((f"floor:{ranked[0]}", [(floor_device.internal, "delvto", 1e-9)],
                  [(floor_device.internal, "delvto", 0.0)]))
    twin_checks = [path for path in ranked[:3] if len(units[path]) > 1]
    for path in twin_checks:
        case, deltas[f"twin:{path}"] = step_case(f"twin:{path}", units[path][1], "delvto", 1)
        cases.append(case)
    run_cases(cases, "stage2")
    nominal_check("stage 2", nominal)

    for path in screened:
        for parameter in ("factuo", "w", "l"):
            slope = sensitivity(nominal, results[f"{parameter}:{path}"], deltas[f"{parameter}:{path}"])
            for device in units[path]:
                device.sensitivity[parameter] = slope
    sign_variance = {block: random_sign_variance([results[f"signs:{block}:{run}"] - nominal
                                                  for run in range(options.sign_runs)])
                     for block in context.sign_blocks}

    # Check of the model on the sign-off's draws
    check = None
    if options.draws:
        samples = sample_folders(options.draws, options.bench, options.corner)
        if any((sample / "cells.spice").read_text() != context.cells_text for sample in samples):
            raise FitError(f"{options.draws}: its cells.spice differs from the nominal run's")
        decks = [(f"probe_{sample.name}",
                  probe_deck((sample / "run.sp").read_text().partition("\n.control")[0] + "\n", live),
                  sample / "cells.spice", 0) for sample in samples]
        fitted = [device for device in live if device.block in context.per_device]
        rows_fitted = [index[device.path] for device in fitted]
        slopes = np.array([[device.sensitivity.get(parameter, 0.0) for parameter in PARAMETERS] for device in fitted])
        predicted, simulated = [], []
        for sample, text, (name, *_rest) in zip(samples, runner.run(decks), decks):
            table = probed(read_probe(text, name), live, name)
            draws = (table - nominal_table)[rows_fitted]
            predicted.append(float(predicted_offsets(nominal, [draws.ravel()], slopes.ravel())[0]))
            simulated.append(log_figure((sample / "run.log").read_text(errors="replace"), options.figure,
                                        str(sample / "run.log")))
        predicted, simulated = np.array(predicted), np.array(simulated)
        check = {
            "folder": str(options.draws), "samples": len(samples),
            "predicted": predicted.tolist(), "simulated": simulated.tolist(),
            "sigma_predicted": float(np.std(predicted, ddof=1)),
            "sigma_simulated": float(np.std(simulated, ddof=1)),
            "correlation": float(np.corrcoef(predicted, simulated)[0, 1]),
            "rms_difference": float(np.sqrt(np.mean((predicted - simulated) ** 2))),
        }

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {
        "nominal_pct": nominal,
        "random_sign_sigma_pct": {block: math.sqrt(value) for block, value in sign_variance.items()},
        "screened_units": screened,
        "linearity": {path: {"plus": results[f"delvto:{path}"] - nominal,
                             "minus": results[f"minus:{path}"] - nominal} for path in ranked[:2]},
        "floor_pct": results[f"floor:{ranked[0]}"] - nominal,
        "twins": {path: {"first": units[path][0].sensitivity["delvto"],
                         "second": sensitivity(nominal, results[f"twin:{path}"], deltas[f"twin:{path}"])}
                  for path in twin_checks},
        "steps_in_sigma": steps, "check": check,
        "ngspice_runs": runner.runs, "transients": runner.transients,
        "cpu_seconds": usage.ru_utime + usage.ru_stime, "wall_seconds": time.time() - started,
        "jobs": options.jobs,
    }


MEASURED = ("nominal_pct", "random_sign_sigma_pct", "screened_units", "linearity", "floor_pct", "twins",
            "steps_in_sigma", "check", "ngspice_runs", "transients", "cpu_seconds", "wall_seconds", "jobs",
            "date", "commit", "command")


def reuse(context, path):
    """Sensitivities and checks of an earlier report of the same netlist."""
    try:
        earlier = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise FitError(f"{path}: {error}") from None
    missing = [key for key in (*MEASURED, "units") if key not in earlier]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    if set(earlier["units"]) != set(context.fitted_units):
        raise FitError(f"{path}: its units are not those of this netlist")
    if set(earlier["random_sign_sigma_pct"]) != set(context.sign_blocks):
        raise FitError(f"{path}: its random-sign blocks are not {', '.join(context.sign_blocks)}")
    for unit, members in context.fitted_units.items():
        if earlier["units"][unit]["members"] != [device.path for device in members]:
            raise FitError(f"{path}: unit {unit} has other members")
        for device in members:
            device.sensitivity = dict(earlier["units"][unit]["sensitivity"])
    measured = {key: earlier[key] for key in MEASURED}
    measured["regrouped_from"] = f"{path} ({earlier['command']}, {earlier['date']}, commit {earlier['commit']})"
    return measured


def tabulate(context, measured, options):
    contributions, by_parameter, areas, counts = [], {}, {}, {}
    for device in context.live:
        areas[device.group] = areas.get(device.group, 0.0) + device.width * device.length * 1e12
        counts[device.group] = counts.get(device.group, 0) + 1
        if device.block not in context.per_device:
            continue
        sigma = kit_sigma(device, context.constants)
        for parameter, slope in device.sensitivity.items():
            contributions.append((device.group, slope * sigma[parameter]))
            by_parameter[(device.group, parameter)] = by_parameter.get((device.group, parameter), 0.0) \
                + (slope * sigma[parameter]) ** 2
    for block, sigma in measured["random_sign_sigma_pct"].items():
        group = {device.group for device in context.live if device.block == block}
        if len(group) != 1:
            raise FitError(f"{block}: a block left to random-sign runs must be one group, has {sorted(group)}")
        contributions.append((group.pop(), sigma))
    rows, total = group_table(contributions)
    scaling = pelgrom(rows, areas, options.reference_group)
    return {
        "total_sigma_pct": total,
        "groups": [{"group": group, "sigma_pct": sigma, "share": share, "devices": counts.get(group, 0),
                    "area_um2": areas.get(group, 0.0),
                    "pelgrom_pct": scaling.get(group, (None, None))[0],
                    "pelgrom_ratio": scaling.get(group, (None, None))[1],
                    "by_parameter": {parameter: math.sqrt(by_parameter[(group, parameter)])
                                     for parameter in PARAMETERS if (group, parameter) in by_parameter}}
                   for group, sigma, share in rows],
        "units": {path: {"members": [device.path for device in members], "name": members[0].name,
                         "group": members[0].group, "sensitivity": members[0].sensitivity,
                         "sigma": kit_sigma(members[0], context.constants)}
                  for path, members in context.fitted_units.items()},
    }


def main():
    options = arguments()
    if not 1 <= options.jobs <= 3:
        raise FitError("--jobs must be 1 to 3")
    steps = {}
    for item in options.steps.split(","):
        key, _, value = item.partition("=")
        if key not in PARAMETERS:
            raise FitError(f"--steps: unknown parameter {key!r}")
        steps[key] = float(value)
    if set(steps) != set(PARAMETERS):
        raise FitError(f"--steps must give {', '.join(PARAMETERS)}")
    out = Path(options.out)
    context = prepare(options)

    if options.regroup:
        measured = reuse(context, options.regroup)
    else:
        work = out / "runs"
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        measured = simulate(context, options, steps, work)
        try:
            commit, dirty = stamp.revision(ROOT, untracked=False)
        except stamp.StampError as error:
            raise FitError(str(error)) from None
        measured.update({
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "commit": commit + (" with uncommitted changes" if dirty else ""),
            "command": " ".join(sys.argv)})

    report = {**measured, **tabulate(context, measured, options),
              "run_dir": str(options.run_dir), "corner": options.corner,
              "netlists": context.extracted or ["schematic"],
              "per_device_blocks": sorted(context.per_device), "random_sign_blocks": context.sign_blocks,
              "inert_devices": [device.path for device in context.devices if device.inert],
              "unlisted_devices": [{"path": device.path, "block": device.block, "name": device.name}
                                   for device in context.unlisted]}
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    (out / "report.md").write_text(markdown(report))
    print((out / "report.md").read_text())
    print(f"offset_sigma_expected = {report['total_sigma_pct']:.4f}")


def markdown(report):
    lines = [f"# Expected held offset sigma, {report['corner']}", "",
             f"Command `{report['command']}`, {report['date']}, commit {report['commit']}. "
             f"Netlists: {', '.join(report['netlists'])} (the rest schematic). "
             f"Nominal offset {report['nominal_pct']:.4f}%.", "",
             "| Group | Devices | Gate area (um^2) | Sigma (%) | Share | Pelgrom from memory (%) | Ratio |",
             "|---|---|---|---|---|---|---|"]
    for row in report["groups"]:
        pelgrom_pct = "" if row["pelgrom_pct"] is None else f"{row['pelgrom_pct']:.3f}"
        ratio = "" if row["pelgrom_ratio"] is None else f"{row['pelgrom_ratio']:.2f}"
        lines.append(f"| {row['group']} | {row['devices']} | {row['area_um2']:.0f} | {row['sigma_pct']:.3f} "
                     f"| {100 * row['share']:.1f}% | {pelgrom_pct} | {ratio} |")
    lines += ["", f"Total expected sigma: {report['total_sigma_pct']:.3f}%", "",
              "Per-parameter sigma of the fitted groups (%):", "",
              "| Group | delvto | factuo | w | l |", "|---|---|---|---|---|"]
    for row in report["groups"]:
        if row["by_parameter"]:
            lines.append(f"| {row['group']} | " + " | ".join(
                f"{row['by_parameter'][p]:.4f}" if p in row["by_parameter"] else "not run" for p in PARAMETERS) + " |")
    lines += ["", f"Fitted device by device: {', '.join(report['per_device_blocks'])}. "
              f"Random-sign runs only: {', '.join(report['random_sign_blocks']) or 'none'}.",
              f"Units with factuo, w and l fitted: {len(report['screened_units'])} of {len(report['units'])}.",
              f"Inert layout dummies skipped: {len(report['inert_devices'])}.",
              f"Unlisted devices: {', '.join(d['path'] + ' (' + d['name'] + ')' for d in report['unlisted_devices']) or 'none'}.",
              f"Noise floor (1 nV step): {report['floor_pct']:.2e}%.",
              f"ngspice runs {report['ngspice_runs']}, transients {report['transients']}, "
              f"CPU {report['cpu_seconds']:.0f} s, wall {report['wall_seconds']:.0f} s, {report['jobs']} at once."]
    for path, values in report["linearity"].items():
        lines.append(f"Linearity {path}: +step {values['plus']:+.4f}%, -step {values['minus']:+.4f}%.")
    for path, values in report["twins"].items():
        lines.append(f"Parallel twin {path}: {values['first']:.4g} against {values['second']:.4g} %/unit.")
    if report.get("regrouped_from"):
        lines.append(f"Groups recomputed from {report['regrouped_from']}; runs and CPU time are that fit's.")
    if report["check"]:
        check = report["check"]
        lines.append(f"Check on {check['samples']} drawn samples: predicted sigma {check['sigma_predicted']:.3f}%, "
                     f"simulated {check['sigma_simulated']:.3f}%, correlation {check['correlation']:.3f}, "
                     f"rms difference {check['rms_difference']:.3f}%.")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    try:
        main()
    except (FitError, RecordError, OSError) as error:
        print(f"offset_fit: {error}", file=sys.stderr)
        sys.exit(1)
