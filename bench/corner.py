#!/usr/bin/env python3
# ==============================================================================
# corner.py                 corner headers and ngspice runs for development
# ==============================================================================
"""Write a model header for one corner of signoff/hodpulse.limits.toml and run
ngspice decks in a run folder of their own, one thread a run."""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hodpulse.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


# Development crossings, run outside signoff
CROSSINGS = [
    {"name": "slow_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    {"name": "fast_hot", "process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
]


def corners():
    with open(LIMITS, "rb") as stream:
        table = tomllib.load(stream)
    found = {corner["name"]: corner for corner in table["corner"]}
    return found | {corner["name"]: corner for corner in CROSSINGS}


def header(name, seed=1):
    """Model includes, temperature and supply of one corner."""
    corner = corners()[name]
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap = f"res_{corner.get('res', 'typical')}__cap_{corner.get('cap', 'typical')}"
    lines = [f"* {name}"]
    lines += [f".param {key}=1" for key in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines[1:1] = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"]
    for part in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {KIT}/continuous/{part}.spice")
    lines.append(f".include {KIT}/corners/{process}.spice")
    lines.append(f".include {KIT}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {KIT}/rescap/{rescap}.spice")
    lines.append(f".include {KIT}/rescap/{rescap}__lin.spice")
    lines.append(f".option seed={seed}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Make a run folder with a one-thread .spiceinit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    return folder


def prepare(folder, corner, seed=1):
    """Make a run folder with header.spice and a one-thread .spiceinit."""
    folder = spiceinit(folder)
    (folder / "header.spice").write_text(header(corner, seed))
    return folder


SIGNOFF_KEYS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


def signoff_environment(bench):
    """Run folder, model header, cell netlist, supply and corner name of a
    command bench under signoff, from its environment.  Exits naming the
    keys that are not set."""
    missing = [key for key in SIGNOFF_KEYS if not os.environ.get(key)]
    if missing:
        raise SystemExit(f"{bench}: {', '.join(missing)} not set; give --corner to run outside signoff")
    return (Path(os.environ["SIGNOFF_DIR"]).resolve(), Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            Path(os.environ["SIGNOFF_NETLIST"]).resolve(), float(os.environ["SIGNOFF_VDD"]),
            os.environ.get("SIGNOFF_CORNER", "?"))


def run(deck, folder, log="run.log"):
    """Run one deck in batch mode in its folder; a non-zero exit or an ngspice error raises."""
    folder = Path(folder)
    env = os.environ | {"OMP_NUM_THREADS": "1"}
    with open(folder / log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, env=env)
    text = (folder / log).read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
           or "failed" in line.lower() and "meas" in line.lower()]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder} (exit {done.returncode}): {bad[:3]}")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="deck to run; it includes header.spice from its run folder")
    parser.add_argument("--corner", default="tt", choices=sorted(corners()))
    parser.add_argument("--dir", help="run folder (default build/run/DECK/CORNER)")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    deck = Path(args.deck).resolve()
    folder = Path(args.dir or ROOT / "build" / "run" / deck.stem / args.corner)
    prepare(folder, args.corner, args.seed)
    try:
        text = run(deck, folder)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        print((folder / "run.log").read_text(errors="replace")[-3000:], file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
