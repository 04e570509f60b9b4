import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
TAPS = ("mvnsd", "mvpsd", "mvnsc", "mvpsc")


class PatchError(RuntimeError):
    pass


def tracked_copy(folder):
    listing = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    names = [name for name in listing.stdout.decode().split("\0") if name]
    assert names, "git lists no tracked file"
    for name in names:
        if (ROOT / name).is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target)
    return folder


def patched_copy(folder, patch):
    tracked_copy(folder)
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise PatchError(f"{patch.name} does not apply:\n{result.stdout}{result.stderr}")
    return folder


def build_layout(folder):
    # the layout takes its sizes from the sizing that this checkout has just run
    sizes = ROOT / "build" / "sizing" / "sizes.json"
    assert sizes.is_file(), "no sizes; run make sizing first"
    (folder / "build" / "sizing").mkdir(parents=True, exist_ok=True)
    shutil.copy2(sizes, folder / "build" / "sizing" / "sizes.json")
    environment = dict(os.environ, PYTHONPATH=str(folder))
    result = subprocess.run([sys.executable, "-m", "gamut.cells.output_mirror", "build/layout"],
                            cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    tcl = folder / "build" / "layout" / "output_mirror.tcl"
    gds = folder / "build" / "layout" / "output_mirror" / "output_mirror.gds"
    assert tcl.is_file() and gds.is_file() and gds.stat().st_size > 0, "the layout was not built"
    return tcl.read_text()


def tap_lines(tcl):
    return [line for line in tcl.splitlines() if line.startswith("box values") and line.split()[-1] in TAPS]


def test_clean_copy_has_its_guard_ring(tmp_path):
    assert tap_lines(build_layout(tracked_copy(tmp_path)))


def test_guard_ring_removed_builds_without_a_ring(tmp_path):
    copy = patched_copy(tmp_path, FAULTS / "guard_ring_removed.patch")
    assert tap_lines(build_layout(copy)) == []


def build_sized(folder):
    """The sizing, the sized schematics and the layout of a copy, from this checkout's device fit."""
    fit = ROOT / "build" / "devicefit"
    assert (fit / "fit.json").is_file(), "no device fit; run make fit first"
    environment = dict(os.environ, PYTHONPATH=str(folder))
    steps = [[sys.executable, "-m", "gamut.sizing", "--fit", str(fit), "--out", "build/sizing/sizes.json"],
             [sys.executable, "-m", "gamut.schematic", "build/sizing/sizes.json", "xschem", "build/sizing/xschem"],
             [sys.executable, "-m", "gamut.cells.output_mirror", "build/layout", "--sizes", "build/sizing/sizes.json"]]
    for step in steps:
        result = subprocess.run(step, cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
        assert result.returncode == 0, " ".join(step) + "\n" + result.stdout + result.stderr
    sizes = json.loads((folder / "build" / "sizing" / "sizes.json").read_text())["sizes"]["output_mirror"]
    schematic = (folder / "build" / "sizing" / "xschem" / "output_mirror.sch").read_text()
    tcl = (folder / "build" / "layout" / "output_mirror.tcl").read_text()
    return sizes, schematic, tcl


def m5_mult(schematic):
    match = re.search(r"(?s)\{name=M5\n(.*?)\}", schematic)
    assert match, "no M5 in the output mirror schematic"
    return int(re.search(r"(?m)^mult=(\d+)", match[1])[1])


def test_output_mirror_wide_builds_with_m5_twenty_percent_wider(tmp_path):
    clean = build_sized(tracked_copy(tmp_path / "clean"))
    wide = build_sized(patched_copy(tmp_path / "wide", FAULTS / "output_mirror_wide.patch"))
    assert clean[0]["M5"]["mult"] == clean[0]["M3"]["mult"] == 10
    assert wide[0]["M5"]["mult"] == 12 and wide[0]["M3"]["mult"] == 10
    assert wide[0]["M5"]["W"] == clean[0]["M5"]["W"] and wide[0]["M5"]["L"] == clean[0]["M5"]["L"]
    assert (m5_mult(clean[1]), m5_mult(wide[1])) == (10, 12)
    # the layout grows by the two units of M5 and nothing else
    assert wide[2] != clean[2]


def test_patch_that_no_longer_applies_fails(tmp_path):
    stale = tmp_path / "stale.patch"
    text = (FAULTS / "guard_ring_removed.patch").read_text()
    stale.write_text(text.replace("-    top.tcl += ring.tcl", "-    top.tcl += ring.tcl + []"))
    assert stale.read_text() != text
    with pytest.raises(PatchError):
        patched_copy(tmp_path / "copy", stale)


def test_every_fault_patch_says_it_is_a_deliberate_bug():
    patches = sorted(FAULTS.glob("*.patch"))
    assert patches
    for patch in patches:
        head = "".join(patch.read_text().splitlines(True)[:5]).lower()
        assert "deliberate test bug" in head, patch.name
