# ------------------------------------------------------------------------------
# willow/layout/runner.py
# Runs one cell's Magic Tcl in an empty folder
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path


class MagicError(RuntimeError):
    pass


# Magic reports most mistakes as plain messages and goes on, so they are matched here
ERROR_PATTERNS = [
    re.compile(pattern, re.IGNORECASE) for pattern in (
        r"^WILLOW-ERROR",
        r"unrecognized layer",
        r"not a valid layer",
        r"unknown layer",
        r"bad layer",
        r"invalid command name",
        r"^error",
        r"\berror:",
        r"can't write",
        r"couldn't",
        r"no such",
        r"must specify",
        r"cell .* not found",
    )
]

WRAPPER = """\
if {{[catch {{source {body}}} message]}} {{
    puts "WILLOW-ERROR: $message"
    quit -noprompt
}}
puts "WILLOW-DONE"
quit -noprompt
"""


def magic_errors(output):
    return [line for line in output.splitlines()
            if any(pattern.search(line.strip()) for pattern in ERROR_PATTERNS)]


def run_magic(kit, script, folder, name, timeout=300):
    """Run script in a fresh folder; return the Magic output."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / f"{name}.tcl").write_text(script)
    (folder / "run.tcl").write_text(WRAPPER.format(body=f"{name}.tcl"))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", kit.magicrc, "run.tcl"]
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=timeout, stdin=subprocess.DEVNULL, env=env)
    except FileNotFoundError as exc:
        raise MagicError("magic is not on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise MagicError(f"magic timed out on {name} after {timeout} s") from exc
    output = result.stdout + result.stderr
    (folder / "magic.out").write_text(output)
    errors = magic_errors(output)
    if errors:
        raise MagicError(f"magic reported errors on {name}:\n" + "\n".join(errors[:20]))
    if "WILLOW-DONE" not in output:
        raise MagicError(f"magic did not finish {name} (exit {result.returncode}); see {folder}/magic.out")
    return output


def gds_shape_count(path):
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        return 0
    count = 0
    for layer in layout.layer_indexes():
        shapes = tops[0].begin_shapes_rec(layer)
        while not shapes.at_end():
            count += 1
            shapes.next()
    return count


def build_cell(kit, cell, folder, out_gds, timeout=300):
    """Write cell's GDS to out_gds through a run of Magic in folder."""
    run_magic(kit, cell.script(), folder, cell.name, timeout=timeout)
    gds = Path(folder) / f"{cell.name}.gds"
    if not gds.exists() or gds.stat().st_size == 0:
        raise MagicError(f"magic wrote no GDS for {cell.name}")
    if gds_shape_count(gds) == 0:
        raise MagicError(f"the GDS of {cell.name} is empty")
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(gds, out_gds)
    return out_gds
