#!/usr/bin/env python3
"""Large-signal bench: 30 GHz transient per drive level, numpy FFT of settled cycles.

Definitions (also in docs/rivals.md):
- Pin: available power of the 50-ohm source(s) (differential rival: both anti-phase sources
  together). Using available rather than absorbed power is the conservative choice for PAE.
- Pout: fundamental power into the 50-ohm load(s) (differential: into 100 ohm between OUTP/OUTN).
- Pdc: VCC x mean supply current + VCC x the reference currents (the reference DAC draws them
  from the same supply).  PAE = (Pout - Pin) / Pdc.
- Small-signal gain: gain at the lowest drive. OP1dB: Pout where gain first falls 1 dB below it
  (linear interpolation in dB). Psat: Pout at 6-dB gain compression (interpolated), where the
  output has stopped growing (< 0.2 dB per dB of drive); if the sweep ends before 6 dB the
  largest Pout seen is used and flagged (sat_reached = false). Peak PAE: maximum over the sweep.
- Stress (issue 6): for every HBT and drive level up to the Psat drive, peak Vce, peak Vcb and
  peak reverse Veb over the settled cycles, checked by scripts/rival_soa.py.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import numpy as np

import ovtech
import rival_bench as rb
import rival_dc
import rival_soa

PERIODS, SETTLED, NS = 30, 10, 64
PSAT_COMPRESSION_DB = 6.0  # Psat: Pout at 6-dB gain compression (see the doc above)  # cycles simulated, cycles used, samples per cycle

FORMS = {
    # available input power per level (dBm, total)
    "long": list(np.arange(-30.0, 12.01, 1.0)),
    "short": [-30.0, -20.0, -15.0, -10.0, -7.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.0, 8.0, 10.0],
}


def sources(rival: str) -> tuple[str, list[str]]:
    """Source lines (amplitude {amp} = open-circuit peak volts per source) and output nets."""
    if rb.is_diff(rival):
        return ("VSP sp 0 dc 0 sin(0 {amp} %g 0 0 0)\nRSP sp inp %g\n"
                "VSN sn 0 dc 0 sin(0 {amp} %g 0 0 180)\nRSN sn inn %g\n"
                "RLP outp 0 %g\nRLN outn 0 %g" % (rb.F0, rb.Z0, rb.F0, rb.Z0, rb.Z0, rb.Z0),
                ["outp", "outn"])
    return ("VS s 0 dc 0 sin(0 {amp} %g)\nRS s in %g\nRL out 0 %g" % (rb.F0, rb.Z0, rb.Z0),
            ["out"])


def amp_for(pin_dbm: float, rival: str) -> float:
    """Open-circuit peak volts per source for a total available power."""
    n = 2 if rb.is_diff(rival) else 1
    p = 10 ** (pin_dbm / 10) * 1e-3 / n
    return float(np.sqrt(8 * rb.Z0 * p))


def fundamental(x: np.ndarray) -> complex:
    """Complex amplitude of the 30 GHz component of SETTLED*NS uniform samples."""
    spec = np.fft.rfft(x) / len(x) * 2
    return spec[SETTLED]


def run_ls(rival: str, corner: str, form: str = "long", tag: str = "", vcc: float = rb.VCC,
           sets=(), scales=(), pins=None) -> dict:
    d, siz, tech = rb.prepare(rival, "ls", corner, tag, sets, scales)
    devs = rb.hbts(rival, d, tech)
    src, outs = sources(rival)
    nodes = sorted({n for h in devs for n in (h["c"], h["b"], h["e"]) if n != "0"} | set(outs))
    vecs = [f"v({n})" for n in nodes] + ["i(vcc)"]
    pins = pins if pins is not None else FORMS[form]
    amps = [amp_for(p, rival) for p in pins]
    T = 1 / rb.F0
    fields = rb.common_fields(rival, corner, siz, tech, vcc)
    fields.update(VCC=f"{vcc:g}", F0=f"{rb.F0:g}", AMP0=f"{amps[0]:.6g}", SOURCES=src,
                  AMPS=" ".join(f"{a:.6g}" for a in amps), TSTEP=f"{T / NS:.6g}",
                  TSTOP=f"{PERIODS * T:.6g}", TSTART=f"{(PERIODS - SETTLED) * T:.6g}",
                  TMAX=f"{T / NS:.6g}", VECS=" ".join(vecs),
                  PRINTS="\n".join(f"print @q.{h['name']}.qnpn13g2[ic]" for h in devs))
    deck = rb.write_deck(d, "ls.cir", rb.fill(rb.ROOT / "benches" / "ls" / "ls.cir.in", fields))
    log = rb.run(deck, timeout=7200)
    icq = {}
    for h in devs:
        key = f"@q.{h['name']}.qnpn13g2[ic]"
        for l in log.splitlines():
            if l.strip().lower().startswith(key + " "):
                icq[h["name"]] = float(l.split("=")[1])
    # the log holds one block per transient; SOA warnings are counted per drive level
    blocks = log.split("No. of Data Rows")
    warn_per_level = [rb.soa_warnings(b) for b in blocks[1:]]  # tran k warns before its marker k+1
    soa = tech["soa"]
    temp_c = tech["corners"][corner]["temp_c"]
    diff = rb.is_diff(rival)
    vbeq = {}
    iref = (siz["par"]["iref1_ma"] + siz["par"]["iref2_ma"]) * 1e-3
    levels = []
    for k, (pin, amp) in enumerate(zip(pins, amps)):
        if not (d / f"ls_{k}.dat").is_file():
            raise ovtech.OvError(f"transient {k} (Pin {pin} dBm) wrote no data (see {d / 'ls.log'})")
        a = rb.read_wrdata(d / f"ls_{k}.dat")
        hdr = (d / f"ls_{k}.dat").read_text().split("\n", 1)[0].split()
        col = {name: i for i, name in enumerate(hdr)}
        t = a[:, 0]
        n = SETTLED * NS
        sel = slice(len(t) - n, len(t))   # last SETTLED cycles on the linearized grid

        def v(node):
            return np.zeros(n) if node == "0" else a[sel, col[f"v({node})"]]
        vout = v(outs[0]) - (v(outs[1]) if len(outs) > 1 else 0)
        rload = rb.Z0 * len(outs)
        pout = abs(fundamental(vout)) ** 2 / (2 * rload)
        idc = -np.mean(a[sel, col["i(vcc)"]])
        pdc = vcc * (idc + iref)
        pin_w = 10 ** (pin / 10) * 1e-3
        # settling check: the first and second half of the settled window agree
        h = n // 2
        p1 = abs(np.fft.rfft(vout[:h])[SETTLED // 2] / h * 2) ** 2
        p2 = abs(np.fft.rfft(vout[h:])[SETTLED // 2] / h * 2) ** 2
        stress = []
        for dv in devs:
            vc, vb, ve = v(dv["c"]), v(dv["b"]), v(dv["e"])
            if k == 0:  # lowest drive: the mean is the quiescent Vbe
                vbeq[dv["name"]] = float(np.mean(vb - ve))
            rbx = rival_soa.rb_ext(dv["name"], siz, temp_c, diff, tech, soa)
            s = rival_soa.stress(vc, vb, ve, icq[dv["name"]], vbeq[dv["name"]], rbx, temp_c, soa)
            stress.append(dict(name=dv["name"], **s))
        levels.append(dict(pin_dbm=pin, pout_dbm=10 * np.log10(pout / 1e-3),
                           gain_db=10 * np.log10(pout / pin_w), pdc_mw=pdc * 1e3,
                           idc_ma=idc * 1e3, pae_pct=100 * (pout - pin_w) / pdc,
                           settle_db=float(10 * np.log10(p2 / p1)) if p1 > 0 else 0.0,
                           soa_warnings=warn_per_level[k] if k < len(warn_per_level) else 0,
                           stress=stress))
    res = summarise(levels)
    upto = levels[:res["n_stress_levels"]]
    worst = max(((s["ratio"], l["pin_dbm"], s) for l in upto for s in l["stress"]),
                key=lambda x: x[0])
    res.update(stress_ratio=worst[0], stress_pin_dbm=worst[1], stress_device=worst[2]["name"],
               stress_worst=worst[2],
               stress_ratio_static=max(s["ratio_static"] for l in upto for s in l["stress"]),
               soa_warnings_to_psat=sum(l["soa_warnings"] for l in upto))
    res.update(iref_ma=iref * 1e3, rival=rival, corner=corner, vcc=vcc, tag=tag, levels=levels,
               soa_warnings=rb.soa_warnings(log), run_dir=str(d.relative_to(rb.ROOT)))
    tmp = d / "ls.json.tmp"
    tmp.write_text(json.dumps(res, indent=1))
    tmp.replace(d / "ls.json")
    return res


def _at_compression(pin, pout, g, drop):
    """(Pin, Pout) where the gain first falls `drop` dB below the small-signal gain, or None."""
    for i in range(1, len(g)):
        if g[i] <= g[0] - drop:
            f = (g[i - 1] - (g[0] - drop)) / (g[i - 1] - g[i])
            return (float(pin[i - 1] + f * (pin[i] - pin[i - 1])),
                    float(pout[i - 1] + f * (pout[i] - pout[i - 1])))
    return None


def summarise(levels: list[dict]) -> dict:
    pin = np.array([l["pin_dbm"] for l in levels])
    pout = np.array([l["pout_dbm"] for l in levels])
    g = np.array([l["gain_db"] for l in levels])
    c1 = _at_compression(pin, pout, g, 1.0)
    csat = _at_compression(pin, pout, g, PSAT_COMPRESSION_DB)
    if csat is None:  # sweep too short: the largest Pout seen, flagged
        isat = int(np.argmax(pout))
        csat = (float(pin[isat]), float(pout[isat]))
    # the stress record covers every level up to and including the first one at/after Psat drive
    n_stress = int(np.searchsorted(pin, csat[0] - 1e-9)) + 1
    return dict(gain_ss_db=float(g[0]), op1db_dbm=c1[1] if c1 else float("nan"),
                psat_dbm=csat[1], pin_sat_dbm=csat[0],
                sat_reached=_at_compression(pin, pout, g, PSAT_COMPRESSION_DB) is not None,
                n_stress_levels=min(n_stress, len(levels)),
                pout_max_dbm=float(np.max(pout)),
                pae_peak_pct=float(max(l["pae_pct"] for l in levels)),
                max_settle_db=float(max(abs(l["settle_db"]) for l in levels)))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rival", choices=rb.rival_netlist.RIVALS)
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--form", choices=FORMS, default="long")
    ap.add_argument("--vcc", type=float, default=rb.VCC)
    ap.add_argument("--tag", default="")
    ap.add_argument("--untrimmed", action="store_true", help="keep the references set at typ")
    ap.add_argument("--figures", type=Path)
    a = ap.parse_args(argv)
    try:
        trim = [] if a.untrimmed else rival_dc.trim_sets(a.rival, a.corner)
        r = run_ls(a.rival, a.corner, a.form, a.tag, a.vcc, sets=trim)
    except ovtech.OvError as e:
        ovtech.die(str(e))
    figs = {k: r[k] for k in ("op1db_dbm", "psat_dbm", "pae_peak_pct", "gain_ss_db",
                              "pin_sat_dbm", "stress_ratio", "stress_ratio_static",
                              "soa_warnings_to_psat")}
    out = a.figures or rb.BUILD / a.rival / "figures" / f"ls_{a.corner}.json"
    ovtech.write_figures(out, a.rival, a.corner, "ls", figs, f"ngspice tran + FFT, {r['run_dir']}")
    print(f"{a.rival} {a.corner}: " + ", ".join(f"{k}={v:.3g}" for k, v in figs.items()) +
          f", sat_reached={r['sat_reached']}, settle={r['max_settle_db']:.2g} dB, "
          f"SOA warnings={r['soa_warnings']}")
    for l in r["levels"]:
        print(f"  Pin {l['pin_dbm']:6.1f}  Pout {l['pout_dbm']:6.2f}  G {l['gain_db']:5.2f}  "
              f"Idc {l['idc_ma']:5.1f} mA  PAE {l['pae_pct']:5.1f} %")
    return 0


if __name__ == "__main__":
    import signal
    signal.signal(signal.SIGPIPE, signal.SIG_DFL)  # quiet when piped into head
    sys.exit(main())
