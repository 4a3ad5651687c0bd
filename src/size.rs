//! `ovarray size`: the sizing of the three 30 GHz driver rivals as code, following the
//! reference dissertation (sections 2.5.4, 2.8, 2.9, 3.2): unit cell from the device sweep,
//! output array from the load line at VCC, driver at half the output area, high-pass
//! matching networks (series MIM, shunt shorted stubs that double as bias feeds) realised
//! with our own lossy line model, and a 30 GHz estimate of gain, S11, Psat, PAE and area.
//! Writes sizing.toml (for the rival netlists) and sizing.md (for people).

pub mod ballast;
pub mod design;
pub mod device;
pub mod report;

use crate::tech::Tech;
use crate::tline::{Line, write_all_atomic};
use anyhow::{Context, Result, bail};
use design::*;
use std::path::{Path, PathBuf};

/// S11 the gain tilt may spend down to: 12 dB inside the -10 dB limit for process and model
/// (the sp bench measured the estimate's -25.5 dB as -19.4 at typ and -14.2 at slow).
const S11_TILT_DB: f64 = -22.0;

#[derive(clap::Args, Debug)]
#[command(
    about = "Size the unit cell, arrays, bias and matching networks of the three rivals",
    long_about = "Size the three two-stage 30 GHz rivals (ce2, cascode2, diff) from the device bench's \
sweeps (<device>/<corner>/sweep_ce.csv, sweep_cascode.csv, summary.toml) and the spec limits \
(spec/spec.toml): unit cell (Nx, density), output array from the load line at VCC, driver at half \
its area, class-AB quiescent point inside the quiescent budget, series base resistor for K at 30 GHz, \
high-pass pi matching networks as L/C values and as lossy stubs and cap_cmim squares, CM inductor of \
the differential rival, and a 30 GHz hand estimate of gain, S11, Psat, PAE and core area. Writes \
<out>/sizing.toml and <out>/sizing.md, and optionally the area estimate as a figures JSON."
)]
pub struct Args {
    /// Folder with <corner>/sweep_ce.csv, sweep_cascode.csv and summary.toml
    #[arg(long, default_value = "build/device")]
    pub device: PathBuf,
    /// Corner whose sweep the sizing uses
    #[arg(long, default_value = "typ")]
    pub corner: String,
    /// Spec table (limits for Psat, OP1dB, gain, quiescent, trim, area)
    #[arg(long, default_value = "spec/spec.toml")]
    pub spec: PathBuf,
    /// Output folder for sizing.toml and sizing.md
    #[arg(long, default_value = "build/sizing")]
    pub out: PathBuf,
    /// Also write the area estimate here (ovflow.common figures JSON, bench "sizing estimate")
    #[arg(long)]
    pub figures: Option<PathBuf>,
    /// Design frequency, GHz
    #[arg(long, default_value_t = 30.0)]
    pub freq: f64,
    /// Supply, V
    #[arg(long, default_value_t = 1.5)]
    pub vcc: f64,
    /// Psat margin at the device (dB): VBIC is 1-2 dB optimistic at saturation (dissertation 3.2.7),
    /// plus 1 dB for the slow corner (the rivals' benches: Psat 2.3 dB and OP1dB 3-4 dB below typ there)
    #[arg(long, default_value_t = 2.5)]
    pub margin_db: f64,
    /// Peak instantaneous current per emitter as a fraction of Icmax
    #[arg(long, default_value_t = 0.9)]
    pub jmax_derate: f64,
    /// Bias-mirror references: their standing current as a share of the Iq limit, %, split over
    /// the two stages (one reference per stage, shared by the differential halves); each
    /// reference gets round(share x limit / 2 / jq) emitters at the units' density jq
    #[arg(long, default_value_t = 5.0)]
    pub bias_ref_pct: f64,
    /// Nx within this fraction of the best peak fMAX count as equal
    #[arg(long, default_value_t = 0.03)]
    pub fmax_tol: f64,
    /// Unit cell: the largest Nx needing at most this fraction more emitters than the fewest
    #[arg(long, default_value_t = 0.10)]
    pub emitter_tol: f64,
    /// Unit cell: take this Nx (one of the near-best fMAX cells) instead of the emitter rule; 0 = the rule
    #[arg(long, default_value_t = 0)]
    pub unit_nx: u32,
    /// Rollett K each stage gets at the design frequency (series base resistor)
    #[arg(long, default_value_t = 1.1)]
    pub k_target: f64,
    /// Bias bypass MIM at the end of each feed stub, pF
    #[arg(long, default_value_t = 5.0)]
    pub bypass_pf: f64,
    /// Common-mode transadmittance reduction the CM inductor must give, dB
    #[arg(long, default_value_t = 10.0)]
    pub cm_reject_db: f64,
    /// Strip metal of the stubs
    #[arg(long, default_value = "TopMetal2")]
    pub metal: String,
    /// Ground-plane metal under the stubs
    #[arg(long, default_value = "Metal1")]
    pub ground: String,
    /// Emitter ballast: predicted 3-sigma unit-cell current spread (area mismatch) to size the
    /// per-unit emitter rppd for, %. The prediction runs 15-20 % above the array bench's Monte
    /// Carlo with mutual heating and the rppd mismatch (ce2 output, 1x12 Nx=4 at 0.5 mA/emitter:
    /// Re 50 ohm 9.8 % predicted, 8.0-8.2 % measured; Re 77 ohm 7.0 %, 5.8-5.9 %), so 9.5 % here
    /// lands near 8 % on the bench, 2 points inside the 10 % row; every ohm more costs OP1dB
    /// through the emitter's DC self-bias under drive (docs/bias.md)
    #[arg(long, default_value_t = 9.5)]
    pub spread_target_pct: f64,
    /// Per-unit RF cap reactance over the unit's |input reactance| at f
    #[arg(long, default_value_t = 0.2)]
    pub rf_cap_ratio: f64,
    /// Per-unit DC base rppd (parallel to the RF cap) over the cap's |reactance| at f: the DC
    /// path then carries 1/8 of the cap's RF current in quadrature (1.6 % of the RF power)
    #[arg(long, default_value_t = 8.0)]
    pub rb_over_xc: f64,
    /// Per-unit emitter network |Re || Ce| at f over the unit's 1/gm (gm = IC / VTeff). 0.1:
    /// the settled drive sweep measured 0.7-0.8 dB more OP1dB and Psat than at 0.2 (ce2 typ
    /// 6.1 -> 6.8 dBm, diff typ 7.9 -> 8.7, diff slow 7.0 -> 7.8), for twice the Ce area
    #[arg(long, default_value_t = 0.1)]
    pub ze_gm_ratio: f64,
    /// Largest share of the swing (VCC - knee) the emitter drop at the saturated DC current per
    /// unit may take, %: beyond it Re is capped (spread target missed, reported). At a third
    /// the output array grows by at most 1.5x for the same Psat; without a cap the cascode's
    /// load line has no fixed point (the drop grows as its class AB deepens)
    #[arg(long, default_value_t = 33.0)]
    pub emitter_drop_max_pct: f64,
    /// Take the emitter drop at the saturated DC current off the load line's swing (more
    /// emitters at a lower density); by default it is reported only (src/size/design.rs plan_biased)
    #[arg(long)]
    pub drop_in_swing: bool,
    /// Emitter sense tap per unit (`ovarray array --emitter-sense-ohm`): Rs = this x Re from
    /// each unit's emitter to the stage's sense bus, on which the bias reference's emitter
    /// rides, so the common part of the emitter drop comes back on the bias under drive while
    /// each unit keeps Re || (Rs + the bus) against its mismatch; 0 draws no tap. 3 measured
    /// OP1dB 8.0 dBm at slow on ce2 against 6.0 without (2: 8.3, 4: 7.8) with the in-block
    /// unit spread 9.5 % (2: 10.1, 4: 9.0), docs/bias.md
    #[arg(long, default_value_t = 3.0)]
    pub sense_ratio: f64,
}

#[derive(Debug, Clone, serde::Deserialize)]
struct SizingFacts {
    pcell_w0_um: f64,
    pcell_dw_um: f64,
    pcell_h_um: f64,
    mim_q_30ghz: f64,
    mim_min_w_um: f64,
    mim_max_area_um2: f64,
}

fn spec_limit(spec: &toml::Table, id: &str) -> Result<f64> {
    let rows = spec
        .get("row")
        .and_then(|r| r.as_array())
        .context("spec has no [[row]] entries")?;
    for r in rows {
        if r.get("id").and_then(|v| v.as_str()) == Some(id) {
            return r
                .get("limit")
                .and_then(|v| v.as_float().or_else(|| v.as_integer().map(|i| i as f64)))
                .with_context(|| format!("spec row '{id}' has no numeric limit"));
        }
    }
    bail!("spec has no row '{id}'")
}

fn pos(name: &str, v: f64, hi: f64) -> Result<()> {
    if !(v.is_finite() && v > 0.0 && v <= hi) {
        bail!("{name} = {v} is out of range (0, {hi}]");
    }
    Ok(())
}

/// FNV-1a 64 of a file: enough to say which input a table was made from.
pub fn fingerprint(path: &Path) -> Result<String> {
    let b = std::fs::read(path).with_context(|| format!("{} not readable", path.display()))?;
    let mut h: u64 = 0xcbf29ce484222325;
    for x in b {
        h ^= x as u64;
        h = h.wrapping_mul(0x100000001b3);
    }
    Ok(format!("{h:016x}"))
}

pub struct Sized {
    pub unit: UnitCell,
    pub line: Line,
    pub line_reason: String,
    pub rivals: Vec<Rival>,
    pub opts: Opts,
    pub summary: device::Summary,
    pub sources: Vec<(String, String)>,
    pub provenance: String,
    pub corner: String,
    pub device_dir: String,
    pub candidates: Vec<(u32, u32)>,
}

pub fn run(tech: &Tech, a: Args) -> Result<()> {
    let s = size(tech, &a)?;
    let toml_text = report::to_toml(&s);
    let md_text = report::to_md(&s);
    // the table, its page and the figures file: all or none
    let mut files = vec![(a.out.join("sizing.toml"), toml_text), (a.out.join("sizing.md"), md_text)];
    if let Some(f) = &a.figures {
        files.push((f.clone(), report::figures_json(&s, &a.corner)));
    }
    write_all_atomic(&files)?;
    print!("{}", report::summary_text(&s));
    println!(
        "wrote {} and {}",
        a.out.join("sizing.toml").display(),
        a.out.join("sizing.md").display()
    );
    Ok(())
}

pub fn size(tech: &Tech, a: &Args) -> Result<Sized> {
    pos("--freq", a.freq, 1000.0)?;
    pos("--vcc", a.vcc, 10.0)?;
    pos("--jmax-derate", a.jmax_derate, 1.0)?;
    pos("--k-target", a.k_target, 10.0)?;
    pos("--bypass-pf", a.bypass_pf, 100.0)?;
    pos("--cm-reject-db", a.cm_reject_db, 60.0)?;
    pos("--fmax-tol", a.fmax_tol, 0.5)?;
    if !(a.emitter_tol.is_finite() && (0.0..=1.0).contains(&a.emitter_tol)) {
        bail!("--emitter-tol {} is out of range 0..1", a.emitter_tol);
    }
    if !(a.margin_db.is_finite() && (0.0..=10.0).contains(&a.margin_db)) {
        bail!("--margin-db {} is out of range 0..10", a.margin_db);
    }
    pos("--spread-target-pct", a.spread_target_pct, 100.0)?;
    pos("--rf-cap-ratio", a.rf_cap_ratio, 1.0)?;
    pos("--rb-over-xc", a.rb_over_xc, 1000.0)?;
    pos("--ze-gm-ratio", a.ze_gm_ratio, 10.0)?;
    pos("--emitter-drop-max-pct", a.emitter_drop_max_pct, 80.0)?;
    if !(a.sense_ratio.is_finite() && (0.0..=100.0).contains(&a.sense_ratio)) {
        bail!("--sense-ratio {} is out of range 0..100", a.sense_ratio);
    }
    if !(a.bias_ref_pct.is_finite() && (0.0..50.0).contains(&a.bias_ref_pct)) {
        bail!("--bias-ref-pct {} is out of range 0..50", a.bias_ref_pct);
    }
    tech.corner(&a.corner)?;
    let facts: SizingFacts = tech
        .extra
        .get("sizing")
        .context("technology file has no [sizing] table")?
        .clone()
        .try_into()
        .context("technology file [sizing] table malformed")?;
    let spec_text =
        std::fs::read_to_string(&a.spec).with_context(|| format!("spec {} not readable", a.spec.display()))?;
    let spec: toml::Table =
        crate::tech::from_toml(&spec_text, &a.spec)?;
    let o = Opts {
        f: a.freq * 1e9,
        vcc: a.vcc,
        psat_dbm: spec_limit(&spec, "psat")?,
        op1db_dbm: spec_limit(&spec, "op1db")?,
        gain_db: spec_limit(&spec, "gain")?,
        iq_limit_ma: spec_limit(&spec, "iq")?,
        trim_pct: spec_limit(&spec, "trim")?,
        area_limit_mm2: spec_limit(&spec, "area")?,
        spread_limit_pct: spec_limit(&spec, "spread")?,
        margin_db: a.margin_db,
        jmax_derate: a.jmax_derate,
        bias_ref_pct: a.bias_ref_pct,
        fmax_tol: a.fmax_tol,
        k_target: a.k_target,
        q_mim: facts.mim_q_30ghz,
        bypass_pf: a.bypass_pf,
        cm_reject_db: a.cm_reject_db,
        metal: a.metal.clone(),
        ground: a.ground.clone(),
        icmax_tech_ma: tech.npn.icmax_per_emitter_ma,
        bvceo_tech_v: tech.npn.bvceo_v,
        cmim_ff_um2: tech.cmim.area_ff_um2,
        cmim_af_um: tech.cmim.perim_af_um,
        mim_min_w_um: facts.mim_min_w_um,
        mim_max_area_um2: facts.mim_max_area_um2,
        pcell: (facts.pcell_w0_um, facts.pcell_dw_um, facts.pcell_h_um),
        nx_range: (tech.npn.nx_min, tech.npn.nx_max),
        e_drop_max_share: a.emitter_drop_max_pct / 100.0,
        drop_in_swing: a.drop_in_swing,
        sense_ratio: a.sense_ratio,
        bal: ballast::BallastOpts {
            target_pct: a.spread_target_pct,
            area_sigma: tech
                .extra
                .get("hbt_mismatch")
                .and_then(|t| t.get("area_sigma"))
                .and_then(|v| v.as_float())
                .context("technology file has no [hbt_mismatch].area_sigma")?,
            cap_ratio: a.rf_cap_ratio,
            rth: {
                let m = crate::thermal::Model::from_kit(tech, tech.corner(&a.corner)?.temp_c)?;
                (m.rth_coef, m.rth_nx_ref, m.rth_exp)
            },
            vce_cascode: 0.0, // from the device summary below
            rb_over_xc: a.rb_over_xc,
            ze_gm_ratio: a.ze_gm_ratio,
            q_mim: facts.mim_q_30ghz,
            icmax_ma: tech.npn.icmax_per_emitter_ma,
            rppd: tech.rppd.clone(),
        },
    };
    let dir = a.device.join(&a.corner);
    if !dir.is_dir() {
        bail!(
            "no device data for corner '{}' in {} (run the device bench first, or pass --device sizing/inputs: the committed snapshot)",
            a.corner,
            a.device.display()
        );
    }
    let nxr = (tech.npn.nx_min, tech.npn.nx_max);
    let p_ce = dir.join("sweep_ce.csv");
    let p_cas = dir.join("sweep_cascode.csv");
    let p_sum = dir.join("summary.toml");
    let ce = device::read_sweep(&p_ce, "ce", &a.corner, nxr)?;
    let cas = device::read_sweep(&p_cas, "cascode", &a.corner, nxr)?;
    let summary = device::read_summary(&p_sum)?;
    let mut o = o;
    o.bal.vce_cascode = summary.vce_ce_cascode_v;
    let provenance = std::fs::read_to_string(&p_sum)
        .ok()
        .and_then(|t| toml::from_str::<toml::Table>(&t).ok())
        .and_then(|t| t.get("provenance").and_then(|v| v.as_str()).map(str::to_string))
        .unwrap_or_else(|| "device bench sweep".into());
    let sources = vec![
        ("sweep_ce".to_string(), fingerprint(&p_ce)?),
        ("sweep_cascode".to_string(), fingerprint(&p_cas)?),
        ("summary".to_string(), fingerprint(&p_sum)?),
    ];

    let line0 = Line::new(tech, &o.metal, &o.ground, tech.metal(&o.metal)?.wmin_um.max(10.0))?;
    let topos = [Topo::Ce, Topo::Cascode, Topo::Diff];
    let sweep_of = |t: Topo| if t == Topo::Cascode { &cas } else { &ce };

    // 1. Unit cell: among Nx with near-best peak fMAX, fewest emitters over the rivals.
    let mut cands = unit_candidates(&ce, &o, &summary)?;
    if a.unit_nx != 0 {
        if !cands.iter().any(|u| u.nx == a.unit_nx) {
            bail!(
                "--unit-nx {} is not among the near-best fMAX unit cells ({})",
                a.unit_nx,
                cands.iter().map(|u| u.nx.to_string()).collect::<Vec<_>>().join(", ")
            );
        }
        cands.retain(|u| u.nx == a.unit_nx);
    }
    let mut scored = Vec::new();
    let mut why = Vec::new();
    for u in &cands {
        let mut tot = 0;
        let mut ok = true;
        for &t in &topos {
            if sweep_of(t).of(u.nx).len() < 2 {
                why.push(format!("Nx={}: no {} data", u.nx, sweep_of(t).topology));
                ok = false;
                break;
            }
            match plan_biased(t, u, &o, &summary, sweep_of(t), 0.5) {
                Ok(p) => tot += (p.em_out + p.em_drv) * t.halves(),
                Err(e) => {
                    why.push(format!("Nx={}: {e}", u.nx));
                    ok = false;
                }
            }
        }
        if ok {
            scored.push((tot, u.clone()));
        }
    }
    if scored.is_empty() {
        bail!("no unit cell (Nx) serves all three rivals ({})", why.join("; "));
    }
    scored.sort_by(|x, y| x.0.cmp(&y.0).then(y.1.nx.cmp(&x.1.nx)));
    let candidates: Vec<(u32, u32)> = scored.iter().map(|(t, u)| (u.nx, *t)).collect();
    // Fewer, larger cells mean less inter-cell wiring: take the largest Nx whose emitter
    // total is within emitter_tol of the fewest (rounding to whole cells costs current).
    let fewest = scored[0].0 as f64;
    let (tot, mut unit) = scored
        .iter()
        .filter(|(t, _)| *t as f64 <= fewest * (1.0 + a.emitter_tol) + 1e-9)
        .max_by_key(|(_, u)| u.nx)
        .cloned()
        .expect("the fewest is within its own tolerance");
    unit.reason = if a.unit_nx != 0 {
        format!(
            "{}; pinned by --unit-nx {} (emitter total over the three rivals {tot})",
            unit.reason, a.unit_nx
        )
    } else {
        format!(
            "{}; the largest Nx whose emitter total over the three rivals ({tot}) is within {:.0} % of the fewest ({}): \
             fewer cells, less wiring, for little extra array",
            unit.reason,
            a.emitter_tol * 100.0,
            scored[0].0
        )
    };

    // 2-4. Per rival: plan, stages, ideal match; then the unit line width; then realise.
    let mut out_loss = [0.5f64; 3];
    let mut rivals = Vec::new();
    let mut line = line0.clone();
    let mut line_reason = String::new();
    for pass in 0..3 {
        let mut ideals = Vec::new();
        for (i, &t) in topos.iter().enumerate() {
            let sw = sweep_of(t);
            let p = plan_biased(t, &unit, &o, &summary, sw, out_loss[i]).with_context(|| t.name())?;
            let s1 = stage("driver", t, sw, &unit, p.em_drv, &p, &o).with_context(|| t.name())?;
            let s2 = stage("output", t, sw, &unit, p.em_out, &p, &o).with_context(|| t.name())?;
            let ideal = ideal_match(&s1, &s2, o.f);
            ideals.push((t, p, s1, s2, ideal));
        }
        // Unit line width: the best mean stub Q over every shunt inductor (dissertation's
        // unit-cell line: one cross-section tracks with process).
        let ls: Vec<f64> = ideals
            .iter()
            .flat_map(|(.., id)| {
                id.nets
                    .iter()
                    .flat_map(|n| n.4.iter().filter(|e| e.1 == Kind::ShuntL).map(|e| e.2))
            })
            .collect();
        let wmin = tech.metal(&o.metal)?.wmin_um;
        let mut best = (f64::MIN, 0.0);
        let rl_tmp = Realiser {
            line: &line0,
            o: &o,
            width_um: 0.0,
        };
        for k in 0..14 {
            let w = 4.0 + 2.0 * k as f64;
            if w < wmin {
                continue;
            }
            let lw = line0.with_width(w)?;
            if let Ok(q) = stub_q(&lw, &ls, &o, rl_tmp.bypass_z()) {
                if q > best.0 + 1e-9 {
                    best = (q, w);
                }
            }
        }
        if best.1 == 0.0 {
            bail!("no line width 4..30 um realises every shunt inductor as a stub");
        }
        line = line0.with_width(best.1)?;
        line_reason = format!(
            "{} um: best mean shorted-stub Q ({:.1}) over the {} shunt inductors of all rivals among 4..30 um \
             (wider only where a feed's DC needs it for electromigration)",
            best.1,
            best.0,
            ls.len()
        );
        let best_w = best.1;
        let rl = Realiser {
            line: &line,
            o: &o,
            width_um: best_w,
        };
        rivals.clear();
        let mut changed = false;
        for (i, (t, p, s1, s2, _)) in ideals.into_iter().enumerate() {
            // Centre the band on f0. The device gain falls ~6 dB/octave per stage, so matches
            // centred on f0 put the gain peak well below it (the interstage's high-pass stubs
            // set the lower edge). The interstage is centred up to 1.6 f0 to tilt the gain up;
            // the input is then matched at f1 in f0..1.2 f0 against the driver's input as the
            // realised chain loads it, so S11 at f0 holds. The output network stays at f0,
            // where the load line must hold. Kept: the pair that puts f0 furthest inside the
            // estimated 3-dB band with S11(f0) <= S11_TILT_DB (the least tilt among equals).
            let out = realise_networks(&rl, &ideal_match(&s1, &s2, o.f), &s1, &s2)?;
            let mut best: Option<(f64, (f64, f64), Vec<Network>, Chain, (f64, f64, f64, f64))> = None;
            for k2 in 0..=12 {
                let f2 = o.f * (1.0 + 0.05 * k2 as f64);
                let o2 = Opts { f: f2, ..o.clone() };
                let rl2 = Realiser {
                    line: &line,
                    o: &o2,
                    width_um: best_w,
                };
                let Ok(mid) = realise_networks(&rl2, &ideal_match_tilt(&s1, &s2, o.f, f2), &s1, &s2) else {
                    continue;
                };
                for k1 in 0..=10 {
                    let f1 = o.f * (1.0 + 0.02 * k1 as f64);
                    let o1 = Opts { f: f1, ..o.clone() };
                    let rl1 = Realiser {
                        line: &line,
                        o: &o1,
                        width_um: best_w,
                    };
                    // Screen with the ideal input values; refine only a candidate that may win.
                    let eval = |refine: bool| -> Option<(f64, Vec<Network>, Chain, (f64, f64, f64, f64))> {
                        let inp = input_loaded(&rl, &rl1, &mid[1], &out[2], &s1, &s2, refine).ok()?;
                        let mut nets = vec![inp, mid[1].clone(), out[2].clone()];
                        refresh_stubs(&rl, &mut nets);
                        let ch = chain(&rl, &nets, &s1, &s2);
                        let band = band_3db(&rl, &nets, &s1, &s2);
                        // Distance from f0 to the nearer band edge (negative when f0 is outside).
                        let off = -(o.f - band.0).min(band.1 - o.f);
                        Some((off, nets, ch, band))
                    };
                    let Some((off, ..)) = eval(false) else {
                        continue;
                    };
                    if best.as_ref().is_some_and(|b| off > b.0 + 0.5e9) {
                        continue;
                    }
                    let Some((off, nets, ch, band)) = eval(true) else {
                        continue;
                    };
                    if ch.s11_db > S11_TILT_DB {
                        continue;
                    }
                    if best.as_ref().is_none_or(|b| off < b.0 - 1e6) {
                        best = Some((off, (f1, f2), nets, ch, band));
                    }
                }
            }
            let Some((_, fm, mut nets, ch, band)) = best else {
                bail!(
                    "{}: no input match centre within f0..1.2 f0 keeps S11 <= {S11_TILT_DB} dB",
                    t.name()
                );
            };
            for (k, n) in nets.iter_mut().enumerate() {
                n.loss_db = ch.net_loss_db[k];
            }
            if (ch.net_loss_db[2] - out_loss[i]).abs() > 0.05 {
                changed = true;
                out_loss[i] = ch.net_loss_db[2];
            }
            let mut rv = finish(t, &p, vec![s1, s2], nets, &ch, &o, &rl, &unit, &summary)?;
            if !(band.0 <= o.f && band.1 >= o.f) {
                rv.notes.push(format!(
                    "the estimated 3-dB band {:.1}-{:.1} GHz (peak {:.1} dB at {:.1} GHz) misses f0 = {:.0} GHz: the gain \
                     peaks off f0 (K is set at f0 only; a capacitive emitter network raises the gain below f0, a larger \
                     Ce lowers it); the sp bench decides",
                    band.0 * 1e-9,
                    band.1 * 1e-9,
                    band.2,
                    band.3 * 1e-9,
                    o.f * 1e-9
                ));
            }
            rv.band = band;
            rv.f_match = fm;
            rivals.push(rv);
        }
        if !changed || pass == 2 {
            break;
        }
    }
    Ok(Sized {
        unit,
        line,
        line_reason,
        rivals,
        opts: o,
        summary,
        sources,
        provenance,
        corner: a.corner.clone(),
        device_dir: a.device.display().to_string(),
        candidates,
    })
}

/// Driver DC current when it must deliver fundamental current i1 (class AB, bias iq).
fn drive_dc(iq: f64, i1: f64) -> f64 {
    if i1 <= iq {
        return iq;
    }
    // i = Iq + Ipk cos(theta), clipped at 0: find Ipk giving I1, return DC.
    let f = |ipk: f64| {
        let ca = (-iq / ipk).max(-1.0);
        let a = ca.acos();
        let i1p = ipk * (2.0 * a - (2.0 * a).sin()) / (2.0 * std::f64::consts::PI);
        let dc = ipk * (a.sin() - a * ca) / std::f64::consts::PI;
        (i1p, dc)
    };
    let (mut lo, mut hi) = (iq.max(1e-9), 10.0 * i1 + iq);
    for _ in 0..100 {
        let m = 0.5 * (lo + hi);
        if f(m).0 < i1 { lo = m } else { hi = m }
    }
    f(hi).1
}

#[allow(clippy::too_many_arguments)]
fn finish(
    t: Topo,
    p: &Plan,
    stages: Vec<Stage>,
    nets: Vec<Network>,
    ch: &Chain,
    o: &Opts,
    rl: &Realiser,
    unit: &UnitCell,
    summary: &device::Summary,
) -> Result<Rival> {
    let h = t.halves() as f64;
    let (s1, s2) = (&stages[0], &stages[1]);
    let out_loss = ch.net_loss_db[2];
    let p_dev = h * 0.5 * p.vp * s2.i1_ma * 1e-3;
    let psat_dev_dbm = w_to_dbm(p_dev);
    let psat_out_dbm = psat_dev_dbm - out_loss;
    // Driver must deliver the output stage's drive at saturation, with the output stage's
    // gain 3 dB below small signal there (stated rule).
    let g2_sat = 10f64.powf((ch.stage_gain_db[1] - 3.0) / 10.0);
    let p_in2 = p_dev / h / g2_sat.max(1.0);
    let p_drv_out = p_in2 * 10f64.powf(ch.net_loss_db[1] / 10.0);
    let i1_drv = (2.0 * p_drv_out / s1.ropt).sqrt() * 1e3;
    let idc_drv = drive_dc(s1.iq_ma, i1_drv.min(s1.i1_ma));
    // The mirror references' standing current (one per stage) is drawn from VCC too.
    let iq_ref: f64 = stages.iter().map(|s| s.bias.i_ma).sum();
    let pdc = o.vcc * (h * (s2.idc_sat_ma + idc_drv) + iq_ref) * 1e-3;
    let g_sat_db = ch.gain_db - 3.0; // gain 3 dB below small signal at Psat (stated rule)
    let pout = dbm_to_w(psat_out_dbm);
    let pin = pout / 10f64.powf(g_sat_db / 10.0);
    let pae = (pout - pin) / pdc * 100.0;
    let drain = p_dev / (o.vcc * h * s2.idc_sat_ma * 1e-3) * 100.0;
    let iq_core = h * (s1.iq_ma + s2.iq_ma);
    let iq_total = iq_core + iq_ref;
    let mut cm = Vec::new();
    let mut notes = p.notes.clone();
    let mut tail = None;
    if t == Topo::Diff {
        for s in &stages {
            let w = rl.width_um.max(em_width(rl.line, 2.0 * s.idc_sat_ma));
            cm.push(cm_inductor(rl.line, s, o, w)?);
        }
        // If the CM inductor also blocks 2f0, the pair steers a fixed tail current: each
        // side's fundamental is at most 2/pi of the stage's total quiescent current.
        let i1_tail = 2.0 / std::f64::consts::PI * (2.0 * s2.iq_ma) * 1e-3;
        let pt = 2.0 * 0.5 * p.vp * i1_tail.min(s2.i1_ma * 1e-3);
        tail = Some(w_to_dbm(pt) - out_loss);
        notes.push(format!(
            "CM inductor also loads the even harmonics (|Z| doubles at 2f0): if it blocks 2f0 the output pair \
             steers its fixed quiescent current, Psat <= {:.1} dBm (2/pi x 2 Iq per side); the class-AB sizing \
             needs the 2f0 current, so the CM inductor must stay small or carry a 2f0 trap",
            w_to_dbm(pt) - out_loss
        ));
    }
    let vce_peak = o.vcc + p.vp;
    // Base side under drive: the drop across Rb with beta held (the rectified base current
    // beyond Psat is far larger: Rb mV per mA of it, reported per stage).
    let vbe_drop_mv = vec![
        ballast::vbe_drop_mv(&s1.bal, s1.iq_ma / s1.cells as f64, idc_drv / s1.cells as f64),
        ballast::vbe_drop_mv(&s2.bal, s2.iq_ma / s2.cells as f64, s2.idc_sat_ma / s2.cells as f64),
    ];
    if vce_peak > summary.bvceo_v {
        let rb = stages.iter().map(|s| s.bal.rb_ohm).fold(0.0, f64::max);
        notes.push(format!(
            "peak VCE {vce_peak:.2} V > BVCEO {:.2} V (< BVCBO {:.2} V): relies on BVCER, i.e. a low DC base \
             impedance: each unit's base sees its Rb (<= {:.0} ohm) to the stage's mirror node plus the emitter rppd's \
             degeneration, not an open base; the stress bench must confirm",
            summary.bvceo_v,
            summary.bvcbo_v,
            rb
        ));
    }
    for s in &stages {
        let b = &s.bal;
        notes.push(format!(
            "{} stage per unit: Rb {:.0} ohm parallel to the {:.1} fF RF cap; Re {:.1} ohm bypassed by Ce {:.0} fF \
             (|Z_E| {:.2} ohm at f0 = {:.2}/gm, pole {:.2} GHz); predicted 3-sigma spread {:.1} % (area {:.1} %, Re \
             mismatch {:.1} %; {:.1} % without ballast); emitter drop {:.0} mV quiescent, {:.0} mV at the saturated DC \
             current, Rb drop {:.1} mV quiescent and {:.0} mV per mA of rectified base current",
            s.name,
            b.rb_ohm,
            b.c_unit_f * 1e15,
            b.re_ohm,
            b.ce_f * 1e15,
            b.ze_ohm,
            b.ze_ohm / (b.vt_mv / b.ic_ma),
            b.pole_hz * 1e-9,
            b.spread_pct,
            b.spread_area_pct,
            b.spread_re_pct,
            b.spread_bare_pct,
            b.re_drop_mv,
            s.re_drop_sat_mv,
            b.rb_drop_mv,
            b.rb_ohm
        ));
        if b.spread_pct > o.spread_limit_pct {
            notes.push(format!(
                "{} stage: predicted 3-sigma spread {:.1} % is above the {} % spec row: a miss the spread bench will report",
                s.name, b.spread_pct, o.spread_limit_pct
            ));
        }
    }
    notes.push(format!(
        "bias nodes: one diode-referenced mirror per stage (Nx_ref {} / {}, {:.2} / {:.2} mA, node {:.2} / {:.2} V at typ, \
         driver / output): the trim DAC sources I_ref into the node, which feeds the base-side stub's far end (on its \
         bypass MIM) and through the stub and the stabilising rppd every unit's Rb",
        s1.bias.nx,
        s2.bias.nx,
        s1.bias.i_ma,
        s2.bias.i_ma,
        s1.bias.v_node,
        s2.bias.v_node
    ));
    if t == Topo::Cascode {
        notes.push(format!(
            "cascode at 1.5 V: two knees ({:.2} V) and the emitter drop ({:.2} V) leave {:.2} V swing, so more current \
             and emitters for the same Psat; its breakdown advantage is unused at this VCC",
            p.vknee_eff, p.e_drop_v, p.vp
        ));
        notes.push(format!(
            "cascode: the lower device's emitter sits {:.0} mV (quiescent) above the emitter bus, so the cascode base \
             bias rises by as much to keep its bench VCE {:.2} V; its collector node then sits at {:.2} V",
            s2.bal.re_drop_mv, s2.bal.vce_dev_v, s2.bal.vce_v
        ));
    }
    for s in &stages {
        if s.r_stab > 0.0 {
            notes.push(format!(
                "{} stage: K {:.2} -> {:.2} at {:.0} GHz with a {:.2} ohm series base resistor, one lumped rppd in \
                 the RF path before pin B (30 GHz only; the sp bench checks 1-100 GHz)",
                s.name,
                s.k_bare,
                s.k_stab,
                o.f * 1e-9,
                s.r_stab
            ));
        }
    }
    for n in &nets {
        for e in &n.elements {
            if e.kind == Kind::ShuntC
                && design::feeds_bias(&e.role)
            {
                notes.push(format!(
                    "{}: node needs a shunt C, so its DC feed is a separate choke",
                    e.role
                ));
            }
        }
    }
    // A base with no shunt element on its side has no stub to feed its DC.
    for (role, st) in [("in_shunt_b", s1), ("mid_shunt_b", s2)] {
        if !nets.iter().any(|n| n.elements.iter().any(|e| e.role == role)) {
            notes.push(format!(
                "{} stage base: its match has no {role} stub, so its DC feed from the bias node is a separate choke",
                st.name
            ));
        }
    }
    let area = area(o, unit.nx, &stages, &nets, &cm, rl.line, t.halves());
    Ok(Rival {
        topo: t,
        vp: p.vp,
        vknee_eff: p.vknee_eff,
        r_q: p.r_q,
        alpha_deg: p.alpha.to_degrees() * 2.0,
        class: if p.r_q >= 0.5 {
            "A".into()
        } else {
            format!("AB (Iq = {:.0} % of Imax)", p.r_q * 100.0)
        },
        stages,
        networks: nets,
        cm,
        gain_db: ch.gain_db,
        s11_db: ch.s11_db,
        mismatch_in_db: ch.mismatch_in_db,
        stage_gain_db: ch.stage_gain_db.to_vec(),
        psat_dev_dbm,
        psat_out_dbm,
        op1db_est_dbm: psat_out_dbm - 2.0,
        pdc_sat_mw: pdc * 1e3,
        pae_bound_pct: pae,
        drain_eff_pct: drain,
        iq_total_ma: iq_total,
        iq_core_budget_ma: p.core_budget,
        iq_core_ma: iq_core,
        iq_ref_ma: iq_ref,
        e_drop_swing_v: p.e_drop_v,
        tail_psat_dbm: tail,
        vce_peak,
        area,
        notes,
        vbe_drop_mv,
        band: (0.0, 0.0, 0.0, 0.0),
        f_match: (o.f, o.f),
    })
}

#[cfg(test)]
mod tests;
