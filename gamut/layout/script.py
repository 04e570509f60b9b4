import os
import re
import shutil
import subprocess
from pathlib import Path

from .block import rect
from .errors import LayoutError

DONE = "GAMUT DONE"
FAILED = "GAMUT ERROR"

PROCEDURES = r"""
proc gamut_unit {name generator w l x y} {
    global gamut_generated
    getcell $gamut_generated($generator,$w,$l) child 0 0 parent $x $y
    identify $name
    select cell $name
    set bounds [box values]
    set cx [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set cy [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    if {abs($cx - $x) > 0.006 || abs($cy - $y) > 0.006} {
        error "$name is centred at $cx $cy, not at $x $y"
    }
    select clear
}
"""


def magic_script(top, block, ports):
    """The Magic Tcl that draws block as cell top and writes its .mag and .gds.

    ports is a list of (name, layer, box, direction, use), in port order.
    """
    # the device generators take their sizes in microns whatever the units, and draw
    # wrongly when called after 'units microns'
    lines = ["drc off", PROCEDURES.strip(), "if {[catch {"]
    for generator, w, l in block.units:
        lines.append(f'set gamut_generated({generator},{w:g},{l:g}) '
                     f'[magic::gencell_makecell {generator} w {w:g} l {l:g} nf 1 guard 0 full_metal 1]')
    for generator, w, l, options in block.cells:
        lines.append(f'set gamut_generated({generator},{w:g},{l:g}) '
                     f'[magic::gencell_makecell {generator} w {w:g} l {l:g} {options}]')
    lines += [f"addpath {subcell.folder}" for subcell in block.subcells]
    lines += [f"load {top} -silent", "units microns", "box values 0 0 0 0"]
    for subcell in block.subcells:
        lines += [f"getcell {subcell.cell} child 0 0 parent {subcell.x:g} {subcell.y:g}", f"identify {subcell.name}",
                  "select clear"]
    lines += block.tcl
    for index, (name, layer, box, direction, use) in enumerate(ports, 1):
        lines.append(rect(layer, *box))
        lines.append(f"label {name} c {layer}")
        lines.append(f"port make {index}")
        lines.append(f"port {name} class {direction}")
        lines.append(f"port {name} use {use}")
    lines += [
        "select top cell",
        "set children {}",
        "foreach key [array names gamut_generated] { lappend children $gamut_generated($key) }",
        f"writeall force {top} {{*}}$children",
        f"gds write {top}.gds",
        "} message]} {",
        f'    puts "{FAILED}: $message"',
        "} else {",
        f'    puts "{DONE}"',
        "}",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def run_magic(script_path, folder, log_path):
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not installed")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LayoutError("PDK_ROOT is not set")
    rc = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise LayoutError(f"no Magic start-up file at {rc}")
    # Magic would load the cell left by an earlier run and draw on top of it
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    result = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(Path(script_path).resolve())],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    Path(log_path).write_text(output)
    problems = [line for line in output.splitlines()
                if line.startswith(FAILED) or re.match(r"\s*(Error|error)\b", line)
                or re.search(r"must be at least|[Cc]annot|[Uu]nknown|[Ii]nvalid|not found", line)]
    if result.returncode != 0 or DONE not in output or problems:
        detail = "\n".join(problems[:10]) or f"exit {result.returncode}, no '{DONE}'"
        raise LayoutError(f"Magic failed on {script_path} (log {log_path}):\n{detail}")
    return output


def build_cell(name, top, ports, folder):
    """The cell's Magic Tcl and SPICE written into folder, and Magic run on them into folder/name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{name}.tcl"
    script.write_text(magic_script(name, top, ports))
    (folder / f"{name}.layout.spice").write_text(top.spice())
    run_magic(script, folder / name, folder / f"{name}.magic.txt")
    return top


def write_lef(cell, folder, out, subcells=()):
    """A LEF abstract of a built cell: each port a pin on its own label's metal, the rest hidden
    under one obstruction a layer."""
    folder, out = Path(folder).resolve(), Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    script = folder / f"{cell}.lef.tcl"
    lines = [f"addpath {folder / cell}"] + [f"addpath {folder / name}" for name in subcells]
    lines += ["if {[catch {", f"load {cell}", f"lef write {out} -hide -pinonly", "} message]} {",
              f'    puts "{FAILED}: $message"', "} else {", f'    puts "{DONE}"', "}", "quit -noprompt"]
    script.write_text("\n".join(lines) + "\n")
    log = folder / f"{cell}.lef.txt"
    out.unlink(missing_ok=True)
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not installed")
    rc = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise LayoutError(f"no Magic start-up file at {rc}")
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or DONE not in result.stdout or not out.is_file():
        raise LayoutError(f"Magic wrote no LEF of {cell} (log {log})")
    return out
