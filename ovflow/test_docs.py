#!/usr/bin/env python3
"""Every figure of the product in docs/*.md and README.md comes from a run that `make` or
`make test` repeats and names it, or is marked as an earlier design's where it stands
(the marks: ovflow/report/docs.py). Rules, outside code blocks and inline code:

  figure      a number with a unit of measure (ohm, fF, mA, dB, GHz, %, um, s, ...) that is not
              a limit (not right after <=, >=, <, >, 'limit', 'at most', 'at least', 'within',
              'up to', 'tolerance', 'above', 'below');
  figure line a table row holding a number outside a header, or a sentence holding a figure
              and a word that reports a result (measured, gives, reads, took, agrees, shows,
              reaches, misses, passes, predicted, Monte Carlo, this machine, time, ...);
  1. a figure line stands in a generated region or in an earlier-design region;
  2. a generated region names a make target that exists and a generator under ovflow/report/
     that exists, says both in its text, and: when made from a run, carries the hash of the
     design inputs it was made from, which must still be theirs; when made from committed
     inputs, is exactly what its renderer makes of them now;
  3. an earlier-design region opens with its visible mark ('*Earlier design (...)', or
     '*Earlier run (...)' for a run of earlier code) and holds no heading (it marks one
     section at most, where the figures stand);
  4. outside earlier-design regions, a stage array named with its size (pa_ce2_output 1x8,
     'ce2 output 1x8 Nx=4', the netlist's npa_1x8_nx4_rc_re_es) has the sizing table's size.

Planted: tests/cases/docs/reject-*.md must each be rejected (for the reason their first line
names), accept-*.md must pass; then the committed docs. Prints 'docs: N passed, N failed'.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from ovflow import common

ROOT = common.ROOT

UNITS = (r"(?:[kM]?ohm(?:/sq|/mm)?|[afpn]F(?:/um\^?2|/um)?|[pn]H|[mun]?A(?:/em(?:itter)?|/um)?|"
         r"mV|V|mW|W(?:/m/K)?|dBm|dB(?:/mm|/dec)?|[GMk]?Hz|%|kK/W|K/W|K|[nmu]m(?:\^?2|²)?|"
         r"s|ms|min|LSB)")
NUM = r"[-+−]?\d+(?:\.\d+)?"
# a number (or a range / list of them) followed by a unit
FIGURE = re.compile(rf"(?<![\w.^]){NUM}(?:\s*(?:-|\.\.|/|to)\s*{NUM})*\s?{UNITS}(?![\w^²])")
BARE_NUMBER = re.compile(rf"(?<![\w.^]){NUM}(?![\w])")
LIMIT_BEFORE = re.compile(r"(?:<=|>=|≤|≥|<|>|\blimits?(?:\s+(?:of|is|at))?|\bat most|\bat least|"
                          r"\bwithin|\bup to|\btolerance|\babove|\bbelow)\s*[:=]?\s*$", re.I)
RESULT = re.compile(r"\b(?:measured|measures|gives|gave|reads|took|agrees|agreed|found|shows|showed|"
                    r"reaches|reached|misses|missed|passes|passed|predicted|this machine|"
                    r"results?)\b", re.I)
INLINE = re.compile(r"`[^`]*`|<!--.*?-->|!\[[^\]]*\]\([^)]*\)|\]\([^)]*\)")
SEPARATOR = re.compile(r"^\|?\s*:?-{3,}")
SENTENCE_END = re.compile(r"(?<=[.!?])\s+(?=[A-Z*(`])")
LIST_ITEM = re.compile(r"^\s*(?:[-*+]|\d+\.)\s")


def figures_in(text: str, need_unit: bool) -> list[str]:
    """The figures of a piece of text (code and comments removed), limits left out."""
    text = INLINE.sub(" ", text)
    out = []
    for m in (FIGURE if need_unit else BARE_NUMBER).finditer(text):
        if not LIMIT_BEFORE.search(text[max(0, m.start() - 24):m.start()]):
            out.append(m.group(0).strip())
    return out


def blocks(lines: list[str]):
    """(kind, first index, text) of every table row, heading and prose sentence, outside
    fenced and indented code; marks and comments end a paragraph."""
    fence = False
    para: list[tuple[int, str]] = []

    def flush():
        if para:
            text = " ".join(t for _, t in para)
            starts, pos = [], 0
            for i, t in para:
                starts.append((pos, i))
                pos += len(t) + 1
            at = 0
            for s in SENTENCE_END.split(text):
                at = text.index(s, at)
                yield ("sentence", max(st for st in starts if st[0] <= at)[1], s)
                at += len(s)
        para.clear()

    prev_blank = True
    for i, l in enumerate(lines):
        s = l.strip()
        if s.startswith(("```", "~~~")):
            yield from flush()
            fence = not fence
            continue
        if fence:
            continue
        if l.startswith(("    ", "\t")) and (prev_blank or not para) and not LIST_ITEM.match(l):
            yield from flush()
            prev_blank = False
            continue  # indented code
        prev_blank = not s
        if not s or s.startswith("<!--"):
            yield from flush()
            continue
        if s.startswith("|"):
            yield from flush()
            nxt = lines[i + 1].strip() if i + 1 < len(lines) else ""
            if SEPARATOR.match(s) or SEPARATOR.match(nxt):
                continue  # separator or header row
            yield ("row", i, s)
            continue
        if s.startswith("#"):
            yield from flush()
            yield ("heading", i, s)
            continue
        if LIST_ITEM.match(l):
            yield from flush()
        para.append((i, s))
    yield from flush()


def figure_lines(lines: list[str]) -> list[tuple[int, str]]:
    """(index, the figures) of every table row and sentence that quotes figures of the product."""
    out = []
    for kind, i, text in blocks(lines):
        if kind == "row":
            f = figures_in(text, need_unit=False)
        else:
            f = figures_in(text, need_unit=True) if RESULT.search(INLINE.sub(" ", text)) else []
        if f:
            out.append((i, ", ".join(f[:3])))
    return out


def make_targets(root: Path) -> set[str]:
    """Every explicit target of the Makefile and mk/*.mk."""
    out = set()
    for f in [root / "Makefile", *sorted((root / "mk").glob("*.mk"))]:
        for l in f.read_text().splitlines():
            m = re.match(r"^([A-Za-z0-9_.@%$() -]+?)\s*::?(?![=])", l)
            if m and not l.startswith(("\t", "#")) and "=" not in l.split(":")[0]:
                out.update(m.group(1).split())
    return out


def stage_sizes(root: Path) -> dict[str, tuple[int, int, int]]:
    from ovflow.array import common as ac
    return {s["cell"]: (s["rows"], s["cols"], s["nx"])
            for s in ac.sizing_stages(root / "sizing" / "sizing.toml")}


STAGE_NAME = re.compile(r"\bpa_(ce2|cascode2|diff)_(\w+?)\b(?:`)?(?P<tail>[^|;]{0,40})")
STAGE_WORDS = re.compile(r"\b(ce2|cascode2|diff)(?:'s)? (driver|output)\b(?P<tail>[^|;.]{0,30})")
SIZE = re.compile(r"(?<![\w.])(\d+)\s*x\s*(\d+)(?:\s*,?\s*Nx\s*=?\s*(\d+))?")
NET_CELL = re.compile(r"\bnpa_(\d+)x(\d+)_nx(\d+)_rc_re(?:_es)?\b")


def size_problems(line: str, sizes: dict) -> list[str]:
    out = []
    for m in list(STAGE_NAME.finditer(line)) + list(STAGE_WORDS.finditer(line)):
        cell = f"pa_{m.group(1)}_{m.group(2)}"
        if cell not in sizes:
            out.append(f"{cell} is no stage array of sizing/sizing.toml")
            continue
        z = SIZE.search(m["tail"])
        if z:
            rows, cols, nx = sizes[cell]
            if (int(z.group(1)), int(z.group(2))) != (rows, cols) or (z.group(3) and int(z.group(3)) != nx):
                out.append(f"{cell} quoted as {z.group(0)}: the sizing table has {rows}x{cols} Nx={nx}")
    for m in NET_CELL.finditer(line):
        got = tuple(int(x) for x in m.groups())
        if got not in sizes.values():
            out.append(f"{m.group(0)} is the cell of no stage array of sizing/sizing.toml")
    return out


def scan(path: Path, root: Path = ROOT) -> list[str]:
    """The problems of one doc, each 'file:line: what'."""
    return scan_text(path.read_text(), str(path.relative_to(root)), root)


def scan_text(text: str, name: str, root: Path = ROOT) -> list[str]:
    from ovflow.report import docs
    lines = text.splitlines()
    probs: list[str] = []
    where: list[str | None] = [None] * len(lines)  # innermost region of each line
    stack: list[tuple[str, int, object]] = []
    targets = make_targets(root)
    sizes = stage_sizes(root)
    seen = set()
    for i, l in enumerate(lines):
        s = l.strip()
        g, gc = docs.GEN_OPEN.match(s), docs.GEN_CLOSE.match(s)
        if s.startswith("<!-- generated") and not g:
            probs.append(f"{name}:{i + 1}: malformed generated mark (ovflow/report/docs.py gives the form)")
        if g:
            if stack:
                probs.append(f"{name}:{i + 1}: generated region inside another region")
            if g["region"] in seen:
                probs.append(f"{name}:{i + 1}: region '{g['region']}' opened twice")
            seen.add(g["region"])
            stack.append(("gen", i, g))
        elif gc:
            if not stack or stack[-1][0] != "gen" or stack[-1][2]["region"] != gc["region"]:
                probs.append(f"{name}:{i + 1}: end of region '{gc['region']}' without its opening")
            else:
                _, a, m = stack.pop()
                probs += [f"{name}:{a + 1}: {p}" for p in check_generated(lines[a:i + 1], m, targets, root)]
        elif s == docs.EARLY_OPEN:
            if stack and stack[-1][0] == "early":
                probs.append(f"{name}:{i + 1}: earlier-design region inside another")
            stack.append(("early", i, None))
            first = next((x.strip() for x in lines[i + 1:] if x.strip()), "")
            if not first.startswith(docs.EARLY_LINES):
                probs.append(f"{name}:{i + 1}: an earlier-design region must open with its visible "
                             f"mark ('{docs.EARLY_LINES[0]}...)' or '{docs.EARLY_LINES[1]}...)')")
        elif s == docs.EARLY_CLOSE:
            if not stack or stack[-1][0] != "early":
                probs.append(f"{name}:{i + 1}: end of an earlier-design region without its opening")
            else:
                stack.pop()
        elif stack and stack[-1][0] == "early" and s.startswith("#"):
            probs.append(f"{name}:{i + 1}: heading inside an earlier-design region: mark each "
                         "section where its figures stand")
        where[i] = stack[-1][0] if stack else None
    for kind, a, _ in stack:
        probs.append(f"{name}:{a + 1}: {'generated' if kind == 'gen' else 'earlier-design'} region never closed")
    for i, figs in figure_lines(lines):
        if where[i] is None:
            probs.append(f"{name}:{i + 1}: figures ({figs}) typed by hand: no make target remakes "
                         "them (generate them, or mark them as an earlier design's where they stand)")
    fence = False
    for i, l in enumerate(lines):
        if l.strip().startswith(("```", "~~~")):
            fence = not fence
        if fence or where[i] == "early":
            continue
        probs += [f"{name}:{i + 1}: {p}" for p in dict.fromkeys(size_problems(l, sizes))]
    return probs


def planted(text: str, root: Path = ROOT) -> str:
    """A planted case with what depends on the design filled in, so that it stays what it
    plants whatever the sizing: {{hash}} the design inputs' hash now, {{region:NAME}} a
    committed-input region as rendered now, {{size:CELL}} a stage array's size now."""
    from ovflow.report import docs
    sizes = stage_sizes(root)
    text = text.replace("{{hash}}", docs.design_hash(docs.DESIGN_INPUTS, root))
    text = text.replace("{{paths}}", " ".join(docs.DESIGN_INPUTS))
    text = re.sub(r"\{\{region:([\w-]+)\}\}", lambda m: docs.rendered(m.group(1), root).rstrip("\n"), text)
    return re.sub(r"\{\{size:(\w+)\}\}",
                  lambda m: "{}x{} Nx={}".format(*sizes[m.group(1)]), text)


def check_generated(region: list[str], m, targets: set[str], root: Path) -> list[str]:
    from ovflow.report import docs
    out = []
    if m["target"] not in targets:
        out.append(f"region '{m['region']}': no make target '{m['target']}'")
    if not (root / m["gen"]).is_file():
        out.append(f"region '{m['region']}': generator {m['gen']} not found")
    head = [l for l in region[1:] if l.strip() and not l.startswith("<!--")][:6]
    if not any(f"`make {m['target']}`" in l and m["gen"] in l for l in head):
        out.append(f"region '{m['region']}': its text does not say `make {m['target']}` and {m['gen']}")
    if m["gen"] == docs.THIS:
        if m["region"] not in docs.RENDERERS:
            out.append(f"region '{m['region']}': no renderer in {docs.THIS}")
        elif "\n".join(region) + "\n" != docs.rendered(m["region"], root):
            out.append(f"region '{m['region']}' is not what its committed inputs give now "
                       f"(`make {docs.REFRESH_TARGET}` renders it)")
    elif not m["sha"]:
        out.append(f"region '{m['region']}' is made from a run but carries no design hash")
    else:
        try:
            now = docs.design_hash(m["paths"].split(), root)
        except common.OvError as e:
            now = str(e)
        if now != m["sha"]:
            out.append(f"region '{m['region']}': the design inputs ({m['paths']}) changed since "
                       f"`make {m['target']}` wrote it: its figures are an earlier design's; run it "
                       "again, or mark them (python -m ovflow.report.docs mark-earlier)")
    return out


def planted_marks(cases: Path) -> list[tuple[bool, str]]:
    import os
    import tempfile
    from ovflow.report import docs
    out = []
    with tempfile.TemporaryDirectory() as t:
        t = Path(t)  # no git here: file times decide
        code, fig = t / "bench.py", t / "figures.json"
        code.write_text("x = 1\n")
        fig.write_text("{}\n")
        os.utime(code, (1_000_000, 1_000_000))
        os.utime(fig, (2_000_000, 2_000_000))
        out.append((docs.stale_note([fig], ["bench.py"], t) is None,
                    "a figures file newer than its code was marked as older"))
        os.utime(code, (3_000_000, 3_000_000))
        out.append((bool(docs.stale_note([fig], ["bench.py"], t)),
                    "a figures file older than its code was not marked"))
        doc = t / "stale.md"
        doc.write_text(planted((cases / "reject-stale-design.md").read_text()))
        n = docs.mark_earlier(doc, "a planted earlier sizing")
        probs = scan_text(doc.read_text(), "marked " + doc.name)
        out.append((n > 0 and not probs and docs.EARLY_OPEN in doc.read_text(),
                    f"mark-earlier did not mark a planted earlier design's region ({n} marks, {probs[:2]})"))
    return out


def main() -> int:
    common.no_args(__doc__)
    failed, passed = [], 0
    cases = ROOT / "tests" / "cases" / "docs"
    for f in sorted(cases.glob("*.md")):
        probs = scan_text(planted(f.read_text()), f.name, ROOT)
        if f.name.startswith("reject-"):
            want = re.search(r"<!-- expect: (.+?) -->", f.read_text())
            hit = [p for p in probs if want and want.group(1) in p]
            if hit:
                passed += 1
            else:
                failed.append(f"planted {f.name} not rejected for '{want.group(1) if want else '?'}'"
                              f" (found: {probs[:3]})")
        elif f.name.startswith("accept-"):
            if probs:
                failed.append(f"planted {f.name} rejected: {probs[:3]}")
            else:
                passed += 1
    if passed + len(failed) < 2:
        failed.append(f"no planted cases under {cases}")
    # the generators' own marks: a figures file older than the code that computes it is marked,
    # a newer one is not; a run region of an earlier design, once mark-earlier has marked it
    # where its figures stand, passes
    for ok, why in planted_marks(cases):
        passed += ok
        failed += [] if ok else [why]
    from ovflow.report import docs
    for f in docs.doc_paths(ROOT):
        probs = scan(f, ROOT)
        failed += probs
        passed += not probs
    for p in failed:
        print(p)
    print(f"docs: {passed} passed, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
