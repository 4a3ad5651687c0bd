"""Technology facts and the ngspice runner shared by every ovarray Python script.

Everything kit-specific comes from tech/sg13g2.toml (path in $OV_TECH), the same file the
Rust compiler reads, so no script hard-codes a model name, corner or layer.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import threading
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class OvError(Exception):
    """A user-facing error: printed as one line, no traceback."""


def die(msg: str) -> None:
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(2)


def no_args(doc: str) -> None:
    """A command without options (the flow's self-tests): --help prints its description and
    exits before anything runs; any argument is refused in one line."""
    import argparse
    argparse.ArgumentParser(description=doc.strip().splitlines()[0]).parse_args()


def load_toml(p: Path) -> dict:
    """A TOML file; a missing or malformed one is a one-line error (tomllib's message already
    names the line and column)."""
    if not Path(p).is_file():
        raise OvError(f"{p} not found")
    try:
        with open(p, "rb") as f:
            return tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise OvError(f"{p}: malformed TOML: {e}")
    except (OSError, UnicodeDecodeError) as e:
        raise OvError(f"{p}: not readable: {e}")


def load_tech(path: str | os.PathLike | None = None) -> dict:
    p = Path(path or os.environ.get("OV_TECH", ROOT / "tech" / "sg13g2.toml"))
    if not p.is_file():
        raise OvError(f"technology file {p} not found")
    return load_toml(p)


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


RUN_MARK = ".ovflow-run"


def fresh_run_dir(d: Path) -> Path:
    """Empty (or make) a run folder. Only a folder inside the repository's build/ is touched,
    and an existing one only when this flow made it (its RUN_MARK file): a name from an option
    (--tag, --run-dir) can neither leave build/ nor empty a folder of the user's."""
    build = (ROOT / "build").resolve()
    r = Path(d).resolve()
    if r == build or build not in r.parents:
        raise OvError(f"run folder {d} is outside {build}: refusing to write there")
    if r.exists():
        if not r.is_dir():
            raise OvError(f"run folder {d} is a file: refusing to replace it")
        if any(r.iterdir()) and not (r / RUN_MARK).is_file():
            raise OvError(f"{d} holds files this flow did not make (no {RUN_MARK}): refusing to empty "
                          "it (a run folder of an older flow: remove it yourself)")
        shutil.rmtree(r)
    r.mkdir(parents=True)
    (r / RUN_MARK).write_text("a run folder of the ovarray flow; emptied on the next run\n")
    return r


def prepare_rundir(tech: dict, run_dir: Path) -> Path:
    """Make run_dir and put the kit's .spiceinit beside the decks that will run there."""
    run_dir.mkdir(parents=True, exist_ok=True)
    src = pdk_dir(tech) / tech["kit"]["spiceinit"]
    shutil.copyfile(src, run_dir / ".spiceinit")
    return run_dir


# ngspice runs in flight (any thread): an interrupt kills them all (ovflow/__init__.py), so a
# bench that runs decks on worker threads does not wait for them to finish
_LIVE: set = set()
_LIVE_LOCK = threading.Lock()


def kill_children() -> None:
    with _LIVE_LOCK:
        for p in list(_LIVE):
            try:
                p.kill()
            except OSError:
                pass


def thread_map(fn, items, jobs: int) -> list:
    """list(map(fn, items)) on `jobs` worker threads; on an error or interrupt the runs not yet
    started are cancelled and the running decks killed instead of waited for."""
    from concurrent.futures import ThreadPoolExecutor
    ex = ThreadPoolExecutor(max_workers=jobs)
    try:
        return list(ex.map(fn, items))
    except BaseException:
        ex.shutdown(wait=False, cancel_futures=True)
        kill_children()
        raise
    finally:
        ex.shutdown(wait=True)


def run_ngspice(deck: Path, log: Path | None = None, benign: tuple[str, ...] = ()) -> str:
    """Run one deck in batch mode from its own folder; raise with the log tail on failure.
    `benign`: substrings of error lines the caller judges itself (e.g. a non-converging point
    whose rows it drops). No time limit: a deck's work is bounded by its own counts (points,
    cycles, iterations), never by seconds."""
    deck = Path(deck)
    tech = load_tech()
    env = dict(os.environ, PDK=tech["kit"]["pdk_env"])
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["OMP_NUM_THREADS"] = "1"   # one thread per ngspice run, whatever its deck sets
    log = log or deck.with_suffix(".log")
    p = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, env=env,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    with _LIVE_LOCK:
        _LIVE.add(p)
    try:
        so, se = p.communicate()
    except BaseException:
        p.kill()
        p.wait()
        raise
    finally:
        with _LIVE_LOCK:
            _LIVE.discard(p)
    out = so + se
    log.write_text(out)
    bad = [l for l in out.splitlines()
           if (l.lower().startswith(("error", "fatal")) or "could not find" in l.lower())
           and not any(b in l.lower() for b in benign)]
    if p.returncode != 0 or bad:
        tail = "\n".join(out.splitlines()[-15:])
        raise OvError(f"ngspice failed on {deck} (see {log}):\n{tail}")
    return out


def conditions() -> dict:
    """The specification's measurement conditions (spec/spec.toml [conditions]): f0 in Hz, Z0
    in ohm, VCC in V."""
    import tomllib
    c = tomllib.loads((ROOT / "spec" / "spec.toml").read_text())["conditions"]
    return dict(f0=float(c["f0_ghz"]) * 1e9, z0=float(c["z0_ohm"]), vcc=float(c["vcc_v"]))


def write_atomic(path: Path, text: str) -> None:
    """Write through a temporary beside the target and rename it into place; the temporary is
    removed on every error and on an interrupt (SIGINT, or SIGTERM through ovflow/__init__.py),
    so a reader sees the old file or the whole new one, never a half-written one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp{os.getpid()}")
    try:
        tmp.write_text(text)
        tmp.replace(path)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise


def write_figures(path: Path, design: str, corner_name: str, bench: str,
                  figures: dict, source: str, invalid: dict | None = None,
                  draws: int | None = None, why: dict | None = None) -> None:
    """One figures file per bench run; ovflow/report/spec.py reads these. `invalid` maps a
    figure to the reason it cannot count (shown, never passes its row); `draws`: the Monte
    Carlo draws behind a corner-"mc" figure (the open list holds it while fewer than the
    specification's); `why` maps a figure to one line on what it measured (the open list
    prints it beside a miss)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    data = dict(design=design, corner=corner_name, bench=bench,
                figures={k: float(v) for k, v in figures.items()}, source=source,
                invalid=dict(invalid or {}))
    if why:
        data["why"] = {k: str(v) for k, v in why.items()}
    if draws is not None:
        data["draws"] = int(draws)
    write_atomic(path, json.dumps(data, indent=1))


def nominal_standing(undecided: list[str], failed: list[str]) -> tuple[bool | None, str]:
    """An unfaulted design's standing for fault_verdict from what left it undecided and what it
    failed: (None, why) while anything is undecided, (False, why) on a failure, (True, '')."""
    if undecided:
        return None, "; ".join(undecided + failed)
    if failed:
        return False, "; ".join(failed)
    return True, ""


def fault_verdict(nominal_passes: bool | None, fault_fails: bool | None,
                  nominal_why: str = "") -> str:
    """The one verdict rule of every planted fault: it counts as caught only against an
    unfaulted design that passes the same check in the same run.
    nominal_passes: True the unfaulted design passes, False it fails, None undecided (not run in
    this run, flagged invalid, not a finite figure, a sign-off without a verdict);
    fault_fails: True the check fails with the fault, False it passes, None undecided.
    A check whose reference is undecided or failing reaches no verdict on the fault."""
    if nominal_passes is None:
        return "inconclusive (nominal undecided" + (f": {nominal_why}" if nominal_why else "") + ")"
    if nominal_passes is False:
        return "inconclusive (nominal already fails" + (f": {nominal_why}" if nominal_why else "") + ")"
    if fault_fails is None:
        return "bench failure (no verdict with the fault)"
    return "caught" if fault_fails else "not caught"


def write_fault_record(block: str, tag: str, what: str, check: str, verdict: str,
                       asserted: bool, nominal=None, value=None, corner: str = "",
                       build: Path | None = None) -> Path:
    """One planted-fault result for the open list's fault section (ovflow/report/spec.py):
    build/faults/<block>-<tag>[-<check>].json. verdict: caught / not caught / inconclusive /
    report only. Fault figures never go into a figures/ folder, so no block table counts them."""
    root = build or ROOT / "build"
    p = root / "faults" / f"{block}-{tag}{'-' + check if check else ''}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    rec = dict(block=block, tag=tag, what=what, check=check, corner=corner, verdict=verdict,
               asserted=asserted, nominal=None if nominal is None else float(nominal),
               value=None if value is None else float(value))
    write_atomic(p, json.dumps(rec, indent=1))
    return p


class NgSession:
    """ngspice in pipe mode, for benches that steer a transient themselves (stop, alter,
    resume) instead of running a fixed control script. One command batch at a time: each
    batch ends with an echo marker, and its output is returned once the marker comes back.
    Every line ngspice prints goes to `log`; a line that starts with "error" fails the batch.
    No time limit: a batch ends when ngspice answers or ends (its work is bounded by counts)."""

    MARK = "@@OV_DONE@@"
    PROMPT = re.compile(r"^ngspice \d+ -> ")

    def __init__(self, deck: Path, log: Path | None = None):
        import queue
        import threading
        deck = Path(deck)
        tech = load_tech()
        env = dict(os.environ, PDK=tech["kit"]["pdk_env"])
        env.setdefault("PDK_ROOT", "/opt/pdk")
        env["OMP_NUM_THREADS"] = "1"   # one thread per ngspice run, whatever its deck sets
        self.deck = deck
        self.log = open(log or deck.with_suffix(".log"), "w")
        self.p = subprocess.Popen(["ngspice", "-p", deck.name], cwd=deck.parent, env=env,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.q: queue.Queue = queue.Queue()

        def pump():
            for line in self.p.stdout:
                self.q.put(line)
            self.q.put(None)
        threading.Thread(target=pump, daemon=True).start()
        self.cmd("")  # the deck's own load messages

    def cmd(self, text: str, benign: tuple[str, ...] = ()) -> str:
        self.p.stdin.write(text + f"\necho {self.MARK}\n")
        self.p.stdin.flush()
        out: list[str] = []
        while True:
            line = self.q.get()
            if line is None:
                self.log.flush()
                raise OvError(f"ngspice on {self.deck} ended (see {self.log.name}):\n"
                              + "".join(out[-15:]))
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            if not self.PROMPT.match(line):
                out.append(line)
        bad = [l for l in out if l.strip().lower().startswith(("error", "fatal"))
               and not any(b in l.lower() for b in benign)]
        if bad:
            self.log.flush()
            raise OvError(f"ngspice on {self.deck}: {bad[0].strip()} (see {self.log.name})")
        return "".join(out)

    def close(self, kill: bool = False) -> None:
        """quit (ngspice ends once its batch is done; end of input ends it too), or kill it
        when the bench is failing or interrupted."""
        if self.p.poll() is None:
            if kill:
                self.p.kill()
            else:
                try:
                    self.p.stdin.write("quit\n")
                    self.p.stdin.close()
                except OSError:
                    self.p.kill()
            self.p.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, exc_type, *exc):
        self.close(kill=exc_type is not None)


def save_plot(fig, path: Path) -> str:
    """Lay out, write (80 dpi: the committed copies stay small) and close a matplotlib figure;
    returns the file name."""
    import matplotlib.pyplot as plt
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
    return path.name
