import argparse
import dataclasses
import hashlib
import json
import math
import os
import re
import statistics
import subprocess
import sys
import textwrap
from pathlib import Path

from . import benches, spice
from .rst import grid

ROOT = spice.ROOT
ROW = "gain_mismatch"
FIGURE = "gain_pct"
CONFIDENCE = 0.95
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
MIRROR = "output_mirror"
SIZES = ROOT / "build" / "sizing" / "sizes.json"
SCHEMATIC = ROOT / "build" / "netlist" / "potentiostat.spice"
DECK = ROOT / "build" / "benches" / "mismatch.spice"
TREE = "tree.json"
NETLISTS = {"layout": "the extracted layout", "schematic": "the schematic"}
SAMPLE = re.compile(r"(?P<corner>\w+?)_isense_(?P<current>[^_]+)_vdd_(?P<vdd>[^_]+)_sample_(?P<index>\d+)")
SWITCHES = ("mc_mm_switch", "mismatch_factor")
# a factor of sqrt(2), the pair's own, must show
AGREEMENT = 1.3
# a change to any source of the netlist or the mismatch deck makes the page stale
DESIGN = ("xschem", "gamut/cells", "gamut/layout", "gamut/sizing.py", "gamut/devicefit.py", "gamut/benches.py",
          "cace/templates/mismatch.sch", "models/three_electrode_cell.spice", "signoff/potentiostat.toml",
          "signoff/potentiostat.limits.toml")


class MonteCarloError(RuntimeError):
    pass


# statistics

def _gamma_series(a, x):
    term = total = 1.0 / a
    for count in range(1, 1000):
        term *= x / (a + count)
        total += term
        if abs(term) < abs(total) * 1e-15:
            return total * math.exp(-x + a * math.log(x) - math.lgamma(a))
    raise MonteCarloError(f"the gamma series did not converge at a={a}, x={x}")


def _gamma_fraction(a, x):
    # Lentz's continued fraction for the upper function Q(a, x)
    tiny = 1e-300
    b = x + 1.0 - a
    c = 1.0 / tiny
    d = 1.0 / b
    h = d
    for count in range(1, 1000):
        step = -count * (count - a)
        b += 2.0
        d = step * d + b
        d = tiny if abs(d) < tiny else d
        c = b + step / c
        c = tiny if abs(c) < tiny else c
        d = 1.0 / d
        delta = d * c
        h *= delta
        if abs(delta - 1.0) < 1e-15:
            return math.exp(-x + a * math.log(x) - math.lgamma(a)) * h
    raise MonteCarloError(f"the gamma fraction did not converge at a={a}, x={x}")


def chi2_cdf(x, dof):
    """P(X <= x) for X chi-square with `dof` degrees of freedom."""
    if dof <= 0:
        raise MonteCarloError(f"{dof} degrees of freedom")
    if x <= 0:
        return 0.0
    a, half = dof / 2.0, x / 2.0
    return _gamma_series(a, half) if half < a + 1.0 else 1.0 - _gamma_fraction(a, half)


def chi2_quantile(probability, dof):
    """The x at which chi2_cdf(x, dof) = probability, by bisection."""
    if not 0.0 < probability < 1.0:
        raise MonteCarloError(f"probability {probability} is not between 0 and 1")
    low, high = 0.0, max(1.0, 2.0 * dof)
    while chi2_cdf(high, dof) < probability:
        high *= 2.0
    for _ in range(200):
        middle = (low + high) / 2.0
        if chi2_cdf(middle, dof) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2.0


def summarize(values, confidence=CONFIDENCE):
    """Mean, sigma and the 3 sigma bounds of the values, plain and with the upper confidence bound of sigma."""
    count = len(values)
    if count < 2:
        raise MonteCarloError(f"{count} samples; sigma needs two or more")
    if not all(math.isfinite(value) for value in values):
        raise MonteCarloError("a sample is not a finite number")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    # upper confidence bound of sigma by chi-square
    sigma_upper = sigma * math.sqrt((count - 1) / chi2_quantile(1.0 - confidence, count - 1))
    return {"samples": count, "mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma,
            "sigma_upper": sigma_upper, "low_upper": mean - 3 * sigma_upper, "high_upper": mean + 3 * sigma_upper}


def row_limits(path=spice.LIMITS):
    """The bounds and the currents of the mismatch row of the locked limits."""
    try:
        rows = spice.spec_rows(path)
    except spice.SpiceError as error:
        raise MonteCarloError(str(error)) from None
    row = next((row for row in rows if row.get("name") == ROW), None)
    if row is None or "min" not in row or "max" not in row:
        raise MonteCarloError(f"{path} has no two-sided row {ROW}")
    currents = row.get("at", {}).get("isense")
    if not currents:
        raise MonteCarloError(f"row {ROW} in {path} names no sensor currents")
    return row["min"], row["max"], [str(current) for current in currents]


# the run folder

def samples(run, currents, count):
    """{current: [gain_pct of each sample]} from the run folder of `signoff sim`; exactly `count`
    samples of each current, each with one printed figure, must be there."""
    folder = Path(run) / "spec" / "mismatch"
    found = {}
    for current in currents:
        logs = sorted(folder.glob(f"*_isense_{current}_*_sample_*/run.log"))
        if len(logs) != count:
            raise MonteCarloError(f"{len(logs)} samples at {current} under {folder}, not {count}")
        values = []
        for log in logs:
            try:
                values.append(spice.printed(log.read_text(), [FIGURE])[FIGURE])
            except spice.SpiceError as error:
                raise MonteCarloError(f"{log}: {error}") from None
        found[current] = values
    return found


def sample_folders(run):
    folder = Path(run) / "spec" / "mismatch"
    found = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not found:
        raise MonteCarloError(f"no sample folders under {folder}")
    return found


def conditions(run):
    """Corner, supply and kit model files of the samples, from their folder names and decks; every
    sample must share them and run with the kit's mismatch switched on."""
    names, models = set(), set()
    for folder in sample_folders(run):
        match = SAMPLE.fullmatch(folder.name)
        if not match:
            raise MonteCarloError(f"sample folder {folder.name} names no corner, current, supply and sample")
        try:
            vdd = float(match["vdd"])
            deck = (folder / "run.sp").read_text()
        except (ValueError, OSError) as error:
            raise MonteCarloError(f"{folder}: {error}") from None
        names.add((match["corner"], vdd))

        switches = re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", deck)
        for name in SWITCHES:
            values = [value for key, value in switches if key.lower() == name]
            if not values or set(values) != {"1"}:
                raise MonteCarloError(f"{folder / 'run.sp'} sets {name} to {values or 'nothing'}, not to 1 alone")

        includes = re.findall(r"(?m)^\.include\s+(\S+)\s*$", deck)
        found = []
        for file in ("models_global.spice", "models_fet.spice"):
            paths = [path for path in includes if Path(path).name == file]
            if len(paths) != 1:
                raise MonteCarloError(f"{folder / 'run.sp'} includes {len(paths)} files {file}, not one")
            found.append(paths[0])
        models.add(tuple(found))
    if len(names) != 1 or len(models) != 1:
        raise MonteCarloError(f"the samples of {run} differ in corner, supply or models: {sorted(names)}, {sorted(models)}")
    (corner, vdd), (global_models, fet_models) = names.pop(), models.pop()
    return {"corner": corner, "vdd": vdd, "models": Path(global_models), "fets": Path(fet_models)}


def netlist(run):
    """The netlist that every sample ran on: its kind from the sign-off's values and the file from the
    run's netlists folder, which each sample's cells must hold."""
    run = Path(run)
    path = run / "spec" / "values.csv"
    try:
        rows = [row for row in spice.readings(path) if row["row"] == ROW]
    except spice.SpiceError as error:
        raise MonteCarloError(str(error)) from None
    kinds = {row.get("netlist") for row in rows}
    if not rows or len(kinds) != 1 or not kinds <= set(NETLISTS):
        raise MonteCarloError(f"{path} names {sorted(map(str, kinds)) or 'no'} netlist for {ROW}, not one of "
                              f"{', '.join(NETLISTS)}")

    files = sorted((run / "netlists").glob("*.spice"))
    if len(files) != 1:
        raise MonteCarloError(f"{len(files)} netlists under {run / 'netlists'}, not one")
    text = files[0].read_text()
    for folder in sample_folders(run):
        cells = folder / "cells.spice"
        try:
            held = text in cells.read_text()
        except OSError as error:
            raise MonteCarloError(f"cannot read {cells}: {error}") from None
        if not held:
            raise MonteCarloError(f"{cells} does not hold {files[0]}")
    return {"kind": kinds.pop(), "name": str(files[0].relative_to(run)),
            "sha256": hashlib.sha256(text.encode()).hexdigest()}


def git(*arguments, root=ROOT):
    try:
        done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise MonteCarloError("git is not installed") from None
    if done.returncode != 0:
        raise MonteCarloError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
    return done.stdout


def tree_state(root=ROOT):
    """The commit of the tree and its uncommitted changes, with a hash of their diff."""
    changes = [line for line in git("status", "--porcelain", root=root).splitlines() if line.strip()]
    diff = git("diff", "HEAD", root=root) + "\n".join(changes)
    return {"commit": git("rev-parse", "HEAD", root=root).strip(), "changes": changes,
            "diff_sha256": hashlib.sha256(diff.encode()).hexdigest()}


def read_tree(run):
    """The tree state that make mc recorded beside the run before it started."""
    path = Path(run) / TREE
    try:
        state = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MonteCarloError(f"cannot read the tree of the run, {path}: {error}") from None
    if (not isinstance(state, dict) or not re.fullmatch(r"[0-9a-f]{40}", str(state.get("commit")))
            or not isinstance(state.get("changes"), list) or not all(isinstance(line, str) for line in state["changes"])
            or not re.fullmatch(r"[0-9a-f]{64}", str(state.get("diff_sha256")))):
        raise MonteCarloError(f"{path} has no commit, list of changes and diff hash")
    return state


def changed_since(commit, paths=DESIGN, root=ROOT):
    """The design files that differ from `commit` in the work tree, or are new."""
    changed = git("diff", "--name-only", commit, "--", *paths, root=root).split()
    changed += git("ls-files", "--others", "--exclude-standard", "--", *paths, root=root).split()
    return sorted(set(changed))


# the kit's models

def kit_mismatch(models, fets, device):
    """The threshold mismatch coefficient (V um) of a device with the kit's comment on it. The device's
    own model must draw no other mismatch, since the hand estimate leaves the current factor out."""
    try:
        global_text, fet_text = Path(models).read_text(), Path(fets).read_text()
    except OSError as error:
        raise MonteCarloError(f"cannot read the kit's models: {error}") from None
    name = f"sw_mm_vth0_{device}"
    lines = re.findall(rf"(?m)^\+\s*{re.escape(name)}\s*=\s*(\S+)\s*;\s*(.*?)\s*$", global_text)
    if len(lines) != 1:
        raise MonteCarloError(f"{models} sets {name} {len(lines)} times with a comment, not once")
    try:
        coefficient = float(lines[0][0])
    except ValueError:
        raise MonteCarloError(f"{name} = {lines[0][0]} in {models} is not a number") from None

    body = re.search(rf"(?ms)^\.subckt\s+{re.escape(device)}\s(.*?)^\.ends\s+{re.escape(device)}\s*$", fet_text)
    if not body:
        raise MonteCarloError(f"{fets} has no subcircuit {device}")
    active = [line for line in body[1].splitlines() if not line.lstrip().startswith("*")]
    draws = [line for line in active if "agauss" in line.lower()]
    term = rf"{re.escape(name)}\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)"
    if len(draws) != 1 or not re.match(r"\+\s*delvto\s*=", draws[0]) or len(re.findall(term, draws[0])) != 1 \
            or draws[0].lower().count("agauss") != 1:
        raise MonteCarloError(f"{device} in {fets} draws other mismatch than {name} / sqrt(l w mult) on delvto")
    return {"coefficient": coefficient, "comment": lines[0][1], "name": name}


def kit_path(path):
    """A kit file named from the kit's root, as the kit's own documents do."""
    root = os.environ.get("PDK_ROOT")
    path = Path(path)
    return str(path.relative_to(root)) if root and path.is_relative_to(root) else str(path)


# the hand estimate

def mirror_size(path=SIZES):
    """Width, length and units of one side of the output mirror; M3 and M5 must match."""
    try:
        sizes = json.loads(Path(path).read_text())["sizes"][MIRROR]
        sides = [tuple(float(sizes[name][key]) for key in ("W", "L", "mult")) for name in ("M3", "M5")]
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise MonteCarloError(f"cannot read the sizes of M3 and M5 in {path}: {error!r}") from None
    if sides[0] != sides[1] or min(sides[0]) <= 0 or not all(map(math.isfinite, sides[0])):
        raise MonteCarloError(f"M3 and M5 in {path} are {sides[0]} and {sides[1]}, not one positive size")
    return dict(zip(("width", "length", "units"), sides[0]))


def mirror_devices(path=SCHEMATIC):
    """ngspice's names of M3 and M5 under the bench's xdut, from the schematic netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MonteCarloError(f"cannot read {path}: {error}") from None
    top = re.search(r"(?ms)^\.subckt\s+potentiostat\s(.*?)^\.ends", text)
    mirror = re.search(rf"(?ms)^\.subckt\s+{MIRROR}\s(.*?)^\.ends", text)
    instances = re.findall(rf"(?mi)^(x\S+)\s[^\n]*\s{MIRROR}\s*$", top[1]) if top else []
    if len(instances) != 1 or not mirror:
        raise MonteCarloError(f"{path} holds {len(instances)} instances of {MIRROR} in potentiostat, not one")
    names = {}
    for device in ("M3", "M5"):
        if len(re.findall(rf"(?mi)^x{device}\s[^\n]*\s{PFET}\s", mirror[1])) != 1:
            raise MonteCarloError(f"{MIRROR} in {path} has no one {device} of {PFET}")
        names[device] = f"m.xdut.{instances[0]}.x{device}.m{PFET}".lower()
    return names


def operating_point(corner, vdd, current, folder, cell_netlist=SCHEMATIC, deck=DECK):
    """gm/I of M3 and M5 from the mismatch deck without mismatch at one corner, supply and current."""
    named = {entry.name: entry for entry in spice.corners()}
    if corner not in named:
        raise MonteCarloError(f"no locked corner {corner}")
    devices = mirror_devices(cell_netlist)
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise MonteCarloError(f"cannot read {deck}: {error}") from None
    if len(re.findall(r"(?mi)^\.endc\s*$", text)) != 1:
        raise MonteCarloError(f"{deck} has no one .endc")
    prints = []
    for device, name in devices.items():
        prints += [f"let {device}_gm = @{name}[gm]", f"let {device}_id = @{name}[id]", f"print {device}_gm {device}_id"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "mismatch_op.spice").write_text(re.sub(r"(?mi)^\.endc\s*$", "\n".join(prints + [".endc"]), text))

    try:
        log = benches.plain_run(folder / "mismatch_op.spice", dataclasses.replace(named[corner], vdd=vdd),
                                folder / "run", cell_netlist, params={"isense": current})
        values = spice.printed(log, [FIGURE] + [f"{device}_{key}".lower() for device in devices for key in ("gm", "id")])
    except (benches.BenchError, spice.SpiceError) as error:
        raise MonteCarloError(f"operating point at {corner}, {vdd:g} V, {current}: {error}") from None
    ratios = {}
    for device in devices:
        gm, drain = values[f"{device}_gm".lower()], values[f"{device}_id".lower()]
        if gm <= 0 or drain <= 0:
            raise MonteCarloError(f"{device} has gm {gm} and id {drain}, not both positive")
        ratios[device] = gm / drain
    return {"gm_over_i": ratios, "folder": folder / "run"}


def pelgrom(gm_over_i, coefficient, width, length, units):
    """One sigma of the gain in percent from the threshold mismatch of two sides of `units` devices."""
    return 100 * math.sqrt(2) * gm_over_i * coefficient / math.sqrt(width * length * units)


def agrees(estimate, simulated, factor=AGREEMENT):
    if not (estimate > 0 and simulated > 0 and math.isfinite(estimate) and math.isfinite(simulated)):
        raise MonteCarloError(f"sigmas {estimate} and {simulated} are not both positive")
    return 1 / factor <= estimate / simulated <= factor


# the page

def table(results, low_limit, high_limit):
    """The grid of the statistics at each current."""
    head = ["current", "samples", "mean (%)", "sigma (%)", "mean - 3 sigma", "mean + 3 sigma",
            "upper sigma (%)", "mean - 3 upper sigma", "mean + 3 upper sigma", "within the row"]
    rows = []
    for current, stats in results.items():
        inside = low_limit <= stats["low_upper"] and stats["high_upper"] <= high_limit
        plain = low_limit <= stats["low"] and stats["high"] <= high_limit
        verdict = "yes" if inside else ("at the sample sigma only" if plain else "no")
        rows.append([label(current), str(stats["samples"])]
                    + [f"{stats[key]:.3f}" for key in ("mean", "sigma", "low", "high", "sigma_upper", "low_upper", "high_upper")]
                    + [verdict])
    return "\n".join(grid(head, rows)) + "\n"


def label(current):
    return current.replace("u", " uA")


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def prose(text, width=105):
    return textwrap.fill(text, width, break_on_hyphens=False, break_long_words=False).splitlines() + [""]


def heading(text):
    return [text, "-" * len(text), ""]


def page(facts, command):
    """The reStructuredText page: what was run, the statistics, the kit's caveat and the hand estimate."""
    run, tree, setup, used = facts["run"], facts["tree"], facts["conditions"], facts["netlist"]
    results, estimate, kit = facts["results"], facts["estimate"], facts["kit"]
    count = next(iter(results.values()))["samples"]
    changes = ", ".join(tree["changes"]) if tree["changes"] else "none"
    out = ["Gain mismatch", "=============", ""]
    out += prose(f"Written by gamut.mc from ``{command}``; regenerate it by hand when the design changes. Every "
                 f"figure in the statistics table is taken from the run folder {shown(run)} of that command, and the "
                 "hand estimate names the run of each of its inputs.")

    out += heading("Run")
    out += prose(f"The mismatch bench was run by ``signoff sim`` on {NETLISTS[used['kind']]}, at {setup['vdd']:g} V "
                 f"and the {setup['corner']} corner, {count} samples at each current, each with its own seed. The "
                 "table below is read from the run folder, and the tree state was recorded by ``make mc`` before the "
                 "run started.")
    out += grid(["item", "value"], [
        ["netlist", f"{NETLISTS[used['kind']]}, {used['name']} of the run folder"],
        ["netlist SHA-256", used["sha256"]],
        ["commit", tree["commit"]],
        ["uncommitted changes", changes],
        ["corner and supply", f"{setup['corner']}, {setup['vdd']:g} V"],
        ["mismatch switches", "MC_MM_SWITCH=1, mismatch_factor=1"],
        ["threshold coefficients", kit_path(setup["models"])]]) + [""]

    out += heading("Statistics")
    low_limit, high_limit = facts["limits"]
    out += prose("The figure is the signed gain deviation 100 (I(iout) / I(sensor) - 1) in percent, and the row holds "
                 f"the mean plus and minus 3 sigma within {low_limit:g} and {high_limit:g}. The upper sigma is the "
                 "one-sided upper 95% confidence bound of sigma from the chi-square distribution. With 40 samples, as "
                 "in CI, the sample sigma lies within 0.78 to 1.22 times the true one only 95% of the time. The last "
                 "column reads yes where the bounds of the upper sigma lie within the row, and names the case where "
                 "only those of the sample sigma do.")
    out += table(results, low_limit, high_limit).splitlines() + [""]

    out += heading("Threshold mismatch in the kit")
    pfet, nfet = kit[PFET], kit[NFET]
    out += prose("The sign-off loads the kit's combined model library. Each device draws its threshold shift with a "
                 "sigma of the coefficient over sqrt(W L mult), W and L in um, so a pair of equal devices differs by "
                 f"sqrt(2) times that. The coefficients below are set in {kit_path(setup['models'])}, and the "
                 f"subcircuits of both devices in {kit_path(setup['fets'])} draw no other mismatch, neither of the "
                 f"current factor nor of the oxide. The kit marks the {PFET} coefficient as estimated, while the "
                 f"{NFET} coefficient comes from data. The gain of the output mirror therefore rests on an estimated "
                 "coefficient, which this page does not check against measured PMOS mismatch.")
    out += grid(["device", "parameter", "coefficient (mV um)", "comment in the kit"],
                [[device, kit[device]["name"], f"{kit[device]['coefficient'] * 1e3:g}", kit[device]["comment"]]
                 for device in (PFET, NFET)]) + [""]

    out += heading("Hand estimate")
    size, lowest = estimate["size"], estimate["current"]
    sigma = results[lowest]["sigma"]
    out += prose(f"At {label(lowest)} the threshold mismatch of M3 and M5, each {size['units']:g} units of "
                 f"{size['width']:g}/{size['length']:g}, gives one sigma of the gain of sqrt(2) (gm/I) A_VT / "
                 f"sqrt(W L N), with gm/I of M5 because M5 turns the difference of thresholds into current. The "
                 f"operating point was run by gamut.mc with plain ngspice on the mismatch bench "
                 f"({shown(estimate['deck'])}) and the schematic netlist ({shown(estimate['netlist'])}) at "
                 f"{setup['corner']}, {setup['vdd']:g} V and {label(lowest)} without mismatch, in "
                 f"{shown(estimate['folder'])}. The sizes are those of {shown(estimate['sizes'])}, and the "
                 "simulated sigma is that of the statistics table.")
    out += grid(["quantity", "value", "from"], [
        ["gm/I of M5", f"{estimate['gm_over_i']['M5']:.3f} 1/V", "the operating point"],
        ["gm/I of M3", f"{estimate['gm_over_i']['M3']:.3f} 1/V", "the operating point"],
        ["A_VT", f"{pfet['coefficient'] * 1e3:g} mV um", kit_path(setup["models"])],
        ["W L N", f"{size['width']:g} um x {size['length']:g} um x {size['units']:g}", shown(estimate["sizes"])],
        ["hand sigma (%)", f"{estimate['sigma']:.3f}", "sqrt(2) (gm/I) A_VT / sqrt(W L N)"],
        ["simulated sigma (%)", f"{sigma:.3f}", f"{count} samples at {label(lowest)}"],
        ["hand over simulated", f"{estimate['sigma'] / sigma:.2f}", ""]])
    return "\n".join(out) + "\n"


def read_page(path):
    """The commit, the uncommitted changes, the corner and supply, and the hand and simulated sigmas that
    a page states."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MonteCarloError(f"cannot read {path}: {error}") from None
    cells = {}
    for line in text.splitlines():
        if line.startswith("| "):
            row = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(row) in (2, 3):
                if row[0] in cells:
                    raise MonteCarloError(f"{path} gives {row[0]} twice")
                cells[row[0]] = row[1]
    try:
        corner, vdd = re.fullmatch(r"(\w+), (\S+) V", cells["corner and supply"]).groups()
        facts = {"commit": cells["commit"], "changes": cells["uncommitted changes"], "corner": corner,
                 "vdd": float(vdd), "hand": float(cells["hand sigma (%)"]),
                 "simulated": float(cells["simulated sigma (%)"])}
    except (KeyError, ValueError, AttributeError) as error:
        raise MonteCarloError(f"{path} has no commit, changes, conditions or sigmas: {error!r}") from None
    if not re.fullmatch(r"[0-9a-f]{40}", facts["commit"]):
        raise MonteCarloError(f"{path} names commit {facts['commit']!r}")
    return facts


def hand_estimate(corner, vdd, current, models, fets, folder, sizes=SIZES, cell_netlist=SCHEMATIC, deck=DECK):
    size = mirror_size(sizes)
    point = operating_point(corner, vdd, current, folder, cell_netlist, deck)
    coefficient = kit_mismatch(models, fets, PFET)["coefficient"]
    return {"size": size, "current": current, "gm_over_i": point["gm_over_i"], "folder": point["folder"],
            "deck": Path(deck), "netlist": Path(cell_netlist), "sizes": Path(sizes),
            "sigma": pelgrom(point["gm_over_i"]["M5"], coefficient, size["width"], size["length"], size["units"])}


def gather(run, count, op_folder):
    low_limit, high_limit, currents = row_limits()
    tree = read_tree(run)
    now = tree_state()
    if (now["commit"], now["diff_sha256"]) != (tree["commit"], tree["diff_sha256"]):
        raise MonteCarloError(f"the tree has changed since the run in {run}, so the operating point would not be its own")
    setup = conditions(run)
    results = {current: summarize(values) for current, values in samples(run, currents, count).items()}
    kit = {device: kit_mismatch(setup["models"], setup["fets"], device) for device in (PFET, NFET)}
    lowest = min(currents, key=amperes)
    estimate = hand_estimate(setup["corner"], setup["vdd"], lowest, setup["models"], setup["fets"], op_folder)
    return {"run": Path(run), "tree": tree, "conditions": setup, "netlist": netlist(run), "results": results,
            "kit": kit, "estimate": estimate, "limits": (low_limit, high_limit)}


def amperes(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([munpf]?)", str(text).lower())
    if not match:
        raise MonteCarloError(f"{text!r} is not a current")
    return float(match[1]) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match[2]]


def main():
    parser = argparse.ArgumentParser(description="statistics of a mismatch run of signoff sim")
    commands = parser.add_subparsers(dest="action", required=True)
    record = commands.add_parser("record", help="write the tree's commit and uncommitted changes")
    record.add_argument("out")
    write = commands.add_parser("page", help="write the page from a run folder")
    write.add_argument("run", help="the --out folder of signoff sim, with the tree that make mc recorded")
    write.add_argument("--samples", type=int, required=True)
    write.add_argument("--out", default=str(ROOT / "build" / "mc" / "mismatch.rst"))
    write.add_argument("--op", default=str(ROOT / "build" / "mc" / "op"))
    write.add_argument("--command", default="make mc")
    args = parser.parse_args()
    try:
        if args.action == "record":
            state = tree_state()
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(json.dumps(state, indent=1) + "\n")
            return
        text = page(gather(args.run, args.samples, args.op), args.command)
    except MonteCarloError as error:
        sys.exit(f"gamut.mc: {error}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text)


if __name__ == "__main__":
    main()
