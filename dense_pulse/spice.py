# Batch ngspice runs in their own folder under build/, with the printed values parsed
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

PROJECT_ROOT = Path(__file__).resolve().parents[1]
RUN_ROOT = PROJECT_ROOT / "build" / "spice"

# the kit's spinit lines, plus one thread per run
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

MODEL_LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.()#-]*)\s*=\s*(.*?)\s*$")
ERROR_LINE = re.compile(r"\berror\b|\bfatal\b", re.IGNORECASE)


class SpiceError(Exception):
    pass


def model_library(corner="tt"):
    """Return the `.lib` line of the kit models with $PDK_ROOT expanded."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit models cannot be found")
    path = Path(root) / MODEL_LIBRARY
    if not path.is_file():
        raise SpiceError(f"kit models not found at $PDK_ROOT/{MODEL_LIBRARY}")
    return f".lib {path} {corner}"


def parse_values(text, names):
    """Read the `name = value` lines of the wanted names, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
        if name in found:
            raise SpiceError(f"ngspice printed {name} twice")
        try:
            value = float(raw)
        except ValueError:
            raise SpiceError(f"garbled value for {name}: {raw!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"value of {name} is not a finite number: {raw!r}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice output lacks {', '.join(missing)}")
    return found


def check_output(stdout, stderr, returncode, names):
    """Turn one finished ngspice run into its values, or raise on any sign of failure."""
    if returncode != 0:
        first = next((line.strip() for line in (stderr + stdout).splitlines()
                      if ERROR_LINE.search(line)), "no error line printed")
        raise SpiceError(f"ngspice exited with status {returncode}: {first}")

    errors = [line.strip() for line in (stderr + "\n" + stdout).splitlines()
              if ERROR_LINE.search(line)]
    if errors:
        raise SpiceError(f"ngspice reported an error: {errors[0]}")

    return parse_values(stdout, names)


def run(deck, names, run_dir, program="ngspice"):
    """Run `deck` in `run_dir` with `ngspice -b` and return the wanted printed values."""
    executable = shutil.which(program)
    if executable is None:
        raise SpiceError(f"{program} not found on PATH")

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    (run_dir / "deck.sp").write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([executable, "-b", "deck.sp"], cwd=run_dir, env=environment,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run_dir / "ngspice.out").write_text(result.stdout)
    (run_dir / "ngspice.err").write_text(result.stderr)

    try:
        return check_output(result.stdout, result.stderr, result.returncode, names)
    except SpiceError as error:
        raise SpiceError(f"{error} (run folder {run_dir})") from None
