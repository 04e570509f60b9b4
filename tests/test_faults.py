import os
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
