"""Technology facts and the ngspice runner shared by every ovarray Python script.

Everything kit-specific comes from tech/sg13g2.toml (path in $OV_TECH), the same file the
Rust compiler reads, so no script hard-codes a model name, corner or layer.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class OvError(Exception):
    """A user-facing error: printed as one line, no traceback."""


def die(msg: str) -> None:
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(2)


def load_tech(path: str | os.PathLike | None = None) -> dict:
    p = Path(path or os.environ.get("OV_TECH", ROOT / "tech" / "sg13g2.toml"))
    if not p.is_file():
        raise OvError(f"technology file {p} not found")
    with open(p, "rb") as f:
        return tomllib.load(f)


def pdk_dir(tech: dict) -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    d = Path(root) / tech["kit"]["name"]
    if not (d / "libs.tech" / "ngspice").is_dir():
        raise OvError(f"kit {tech['kit']['name']} not found under PDK_ROOT={root}")
    return d


def corner(tech: dict, name: str) -> dict:
    corners = tech["corners"]
    if name not in corners:
        raise OvError(f"unknown corner '{name}' (known: {', '.join(corners)})")
    return corners[name]


def corner_libs(tech: dict, name: str, mc: bool = False) -> str:
    """The .lib lines and .temp for one corner (or the Monte Carlo mismatch sections)."""
    m = tech["models"]
    if mc:
        sec = tech["mc"]
        c = dict(hbt=sec["hbt"], mos=sec["mos"], res=sec["res"], cap=sec["cap"],
                 temp_c=tech["corners"]["typ"]["temp_c"])
    else:
        c = corner(tech, name)
    return "\n".join([
        f".lib {m['hbt_lib']} {c['hbt']}",
        f".lib {m['mos_lib']} {c['mos']}",
        f".lib {m['res_lib']} {c['res']}",
        f".lib {m['cap_lib']} {c['cap']}",
        f".temp {c['temp_c']}",
    ])


def prepare_rundir(tech: dict, run_dir: Path) -> Path:
    """Make run_dir and put the kit's .spiceinit beside the decks that will run there."""
    run_dir.mkdir(parents=True, exist_ok=True)
    src = pdk_dir(tech) / tech["kit"]["spiceinit"]
    shutil.copyfile(src, run_dir / ".spiceinit")
    return run_dir


def run_ngspice(deck: Path, log: Path | None = None, timeout: int = 3600,
                benign: tuple[str, ...] = ()) -> str:
    """Run one deck in batch mode from its own folder; raise with the log tail on failure.
    `benign`: substrings of error lines the caller judges itself (e.g. a non-converging point
    whose rows it drops)."""
    deck = Path(deck)
    tech = load_tech()
    env = dict(os.environ, PDK=tech["kit"]["pdk_env"])
    env.setdefault("PDK_ROOT", "/opt/pdk")
    log = log or deck.with_suffix(".log")
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=env,
                       capture_output=True, text=True, timeout=timeout)
    out = r.stdout + r.stderr
    log.write_text(out)
    bad = [l for l in out.splitlines()
           if (l.lower().startswith(("error", "fatal")) or "could not find" in l.lower())
           and not any(b in l.lower() for b in benign)]
    if r.returncode != 0 or bad:
        tail = "\n".join(out.splitlines()[-15:])
        raise OvError(f"ngspice failed on {deck} (see {log}):\n{tail}")
    return out


def write_figures(path: Path, design: str, corner_name: str, bench: str,
                  figures: dict, source: str) -> None:
    """One figures file per bench run; scripts/check_spec.py reads these."""
    path.parent.mkdir(parents=True, exist_ok=True)
    data = dict(design=design, corner=corner_name, bench=bench,
                figures={k: float(v) for k, v in figures.items()}, source=source)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1))
    tmp.replace(path)
