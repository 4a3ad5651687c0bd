//! The sizing itself: unit cell, load line, arrays, bias, matching networks, the lossy
//! element realisation, a 30 GHz gain/S11 estimate of the whole chain, and the area budget.
use super::ballast::{self, Ballast, BallastOpts};
use super::device::{self, Summary, Sweep};
use crate::tline::cx::{Abcd, C64, ONE, c, r};
use crate::tline::{Line, Stub};
use anyhow::{Result, bail};
use std::f64::consts::PI;

/// Everything the sizing takes besides the sweeps (all stated in the output).
#[derive(Debug, Clone)]
pub struct Opts {
    pub f: f64,
    pub vcc: f64,
    pub psat_dbm: f64,
    pub op1db_dbm: f64,
    pub gain_db: f64,
    pub iq_limit_ma: f64,
    pub trim_pct: f64,
    pub area_limit_mm2: f64,
    pub spread_limit_pct: f64,
    pub margin_db: f64,
    pub jmax_derate: f64,
    pub bias_ref_pct: f64,
    pub fmax_tol: f64,
    pub k_target: f64,
    pub q_mim: f64,
    pub bypass_pf: f64,
    pub cm_reject_db: f64,
    pub metal: String,
    pub ground: String,
    pub icmax_tech_ma: f64,
    pub bvceo_tech_v: f64,
    pub cmim_ff_um2: f64,
    pub cmim_af_um: f64,
    pub mim_min_w_um: f64,
    pub mim_max_area_um2: f64,
    pub pcell: (f64, f64, f64),
    /// npn13G2 emitter counts the kit allows (the mirror reference's Nx).
    pub nx_range: (u32, u32),
    /// Take the emitter drop at the saturated DC current off the load line's swing.
    pub drop_in_swing: bool,
    /// Largest share of the swing (VCC - knee) the emitter drop at the saturated DC
    /// current may take; Re is capped there (the spread target then missed, and said).
    pub e_drop_max_share: f64,
    /// Emitter sense tap Rs per unit over Re (0: none).
    pub sense_ratio: f64,
    /// Per-unit bias network sizing (Rb, RF cap, Re, Ce).
    pub bal: BallastOpts,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Topo {
    Ce,
    Cascode,
    Diff,
}

impl Topo {
    pub fn name(self) -> &'static str {
        match self {
            Topo::Ce => "ce2",
            Topo::Cascode => "cascode2",
            Topo::Diff => "diff",
        }
    }
    pub fn text(self) -> &'static str {
        match self {
            Topo::Ce => "two-stage common emitter",
            Topo::Cascode => "two-stage cascode",
            Topo::Diff => "truly differential two-stage CE, common-mode degeneration inductor",
        }
    }
    pub fn halves(self) -> u32 {
        if self == Topo::Diff { 2 } else { 1 }
    }
}

#[derive(Debug, Clone)]
pub struct UnitCell {
    pub nx: u32,
    pub jpk: f64,
    pub peak: f64,
    pub peak_key: &'static str,
    pub jmax: f64,
    pub reason: String,
}

#[derive(Debug, Clone)]
pub struct Stage {
    pub name: &'static str,
    pub cells: u32,
    pub emitters: u32,
    pub jq: f64,
    pub iq_ma: f64,
    pub imax_ma: f64,
    pub i1_ma: f64,
    pub idc_sat_ma: f64,
    pub ropt: f64,
    pub r_stab: f64,
    pub k_bare: f64,
    pub k_stab: f64,
    pub msg_db: f64,
    /// Per-unit bias network (Rb || RF cap in the base, Re || Ce in the emitter).
    pub bal: Ballast,
    /// The stage's bias-node mirror reference.
    pub bias: BiasRef,
    /// Emitter drop per unit at the stage's saturated DC current (idc_sat_ma / cells), mV.
    pub re_drop_sat_mv: f64,
    /// K of the embedded stage before the series base resistor.
    pub k_embedded: f64,
    /// Stage two-port (series base resistor + per-unit base and emitter networks + array) as Y.
    pub y: [C64; 4],
    /// The bare array's Y at the design frequency.
    pub y_bare: [C64; 4],
}

/// Bias-node reference of one stage (the diode-referenced mirror of the dissertation's
/// section 2.6): an npn13G2 of `nx` emitters at the units' density, collector on the bias
/// node, base from the node through `rb_ohm`, emitter to ground through `re_ohm` (the unit's
/// Rb and Re scaled by Nx / nx, so its drops equal a unit's); the trim DAC sources `i_ma`
/// into the node. One per stage (the differential rival's halves share it).
#[derive(Debug, Clone)]
pub struct BiasRef {
    pub nx: u32,
    pub i_ma: f64,
    pub re_ohm: f64,
    pub rb_ohm: f64,
    /// Bias node at quiescence (typ): VBE + IB Rb + IC Re of a unit, V.
    pub v_node: f64,
    /// The sense tap (none with sense_ratio 0): Rs per unit from each emitter to the stage's
    /// sense bus, which is the reference's emitter node (re_ohm from there to ground).
    pub sense: Option<Sense>,
}

/// Emitter sense bus of a stage: `n` units (both halves of a differential stage) each tied
/// through `rs_ohm` to the bus, the reference's `re_ref_ohm` from the bus to ground.
#[derive(Debug, Clone, Copy)]
pub struct Sense {
    pub rs_ohm: f64,
    /// Share of the units' common emitter-drop rise that reaches the bias node:
    /// Re_ref / (Re_ref + Rs / n) (the reference's current is fixed by the DAC).
    pub comp: f64,
    /// Degeneration a unit's own deviation sees: Re || (Rs + Z_bus), Z_bus = Re_ref ||
    /// (Rs + Re) / (n - 1).
    pub re_diff_ohm: f64,
}

impl Sense {
    pub fn new(re: f64, re_ref: f64, rs: f64, n: u32) -> Sense {
        let n = n as f64;
        let par = |a: f64, b: f64| a * b / (a + b);
        let z_bus = if n > 1.0 { par(re_ref, (rs + re) / (n - 1.0)) } else { re_ref };
        Sense {
            rs_ohm: rs,
            comp: re_ref / (re_ref + rs / n),
            re_diff_ohm: par(re, rs + z_bus),
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Kind {
    ShuntL,
    ShuntC,
    SeriesC,
    SeriesL,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::ShuntL => "shunt_l",
            Kind::ShuntC => "shunt_c",
            Kind::SeriesC => "series_c",
            Kind::SeriesL => "series_l",
        }
    }
}

#[derive(Debug, Clone)]
pub enum Phys {
    /// Shorted stub of the unit line; to the bias bypass MIM or straight to ground.
    Stub {
        width_um: f64,
        len_um: f64,
        q: f64,
        bypass: bool,
        zin: C64,
    },
    /// One or more parallel cap_cmim squares.
    Mim {
        side_um: f64,
        m: u32,
        esr: f64,
    },
    /// Piece of line as a series inductor.
    Line {
        width_um: f64,
        len_um: f64,
        r: f64,
        q: f64,
    },
    None,
}

#[derive(Debug, Clone)]
pub struct Element {
    pub role: String,
    pub kind: Kind,
    /// Henry or farad.
    pub value: f64,
    pub phys: Phys,
}

#[derive(Debug, Clone)]
pub struct Network {
    pub name: &'static str,
    pub r_a: f64,
    pub r_b: f64,
    pub q: f64,
    /// Ordered from side A to side B.
    pub elements: Vec<Element>,
    pub loss_db: f64,
}

#[derive(Debug, Clone)]
pub struct CmInductor {
    pub stage: &'static str,
    pub l_ph: f64,
    pub len_um: f64,
    pub width_um: f64,
    pub reject_db: f64,
    pub dc_ma: f64,
}

#[derive(Debug, Clone)]
pub struct Rival {
    pub topo: Topo,
    pub vp: f64,
    pub vknee_eff: f64,
    pub r_q: f64,
    pub alpha_deg: f64,
    pub class: String,
    pub stages: Vec<Stage>,
    pub networks: Vec<Network>,
    pub cm: Vec<CmInductor>,
    pub gain_db: f64,
    pub s11_db: f64,
    pub mismatch_in_db: f64,
    pub stage_gain_db: Vec<f64>,
    pub psat_dev_dbm: f64,
    pub psat_out_dbm: f64,
    pub op1db_est_dbm: f64,
    pub pdc_sat_mw: f64,
    pub pae_bound_pct: f64,
    pub drain_eff_pct: f64,
    pub iq_total_ma: f64,
    pub iq_core_budget_ma: f64,
    /// Quiescent current of the core (arrays) and of the stages' mirror references, mA.
    pub iq_core_ma: f64,
    pub iq_ref_ma: f64,
    /// Emitter drop the load line's swing gives up (saturated DC current per unit x Re), V.
    pub e_drop_swing_v: f64,
    pub tail_psat_dbm: Option<f64>,
    pub vce_peak: f64,
    pub area: Area,
    pub notes: Vec<String>,
    /// Base-bias drop across each stage's Rb at Psat with beta held (driver, output), mV.
    pub vbe_drop_mv: Vec<f64>,
    /// Centre frequencies of the input and the interstage match (gain tilt), Hz.
    pub f_match: (f64, f64),
    /// Estimated 3-dB band (Hz, Hz), its peak gain (dB) and where it peaks (Hz).
    pub band: (f64, f64, f64, f64),
}

#[derive(Debug, Clone, Default)]
pub struct Area {
    pub arrays_mm2: f64,
    pub stubs_mm2: f64,
    pub mims_mm2: f64,
    pub bias_mm2: f64,
    pub core_mm2: f64,
    pub pads_mm2: f64,
    pub with_pads_mm2: f64,
    pub pads: u32,
}

pub fn dbm_to_w(p: f64) -> f64 {
    1e-3 * 10f64.powf(p / 10.0)
}
pub fn w_to_dbm(p: f64) -> f64 {
    10.0 * (p / 1e-3).log10()
}
fn db(x: f64) -> f64 {
    10.0 * x.log10()
}

/// Reduced-conduction-angle load line at full swing, currents normalised to Imax.
/// r = Iq/Imax. Returns (conduction half-angle rad, I1/Imax, Idc/Imax).
pub fn class_ab(r: f64) -> (f64, f64, f64) {
    if r >= 0.5 {
        return (PI, 1.0 - r, r);
    }
    let ca = -r / (1.0 - r);
    let a = ca.acos();
    let den = 1.0 - ca;
    let i1 = (2.0 * a - (2.0 * a).sin()) / (2.0 * PI * den);
    let idc = (a.sin() - a * ca) / (PI * den);
    (a, i1, idc)
}

/// Unit cell: the largest Nx whose peak fMAX is within fmax_tol of the best, among those
/// that need the fewest emitters over all rivals (decided by the caller), at its peak density.
pub fn unit_candidates(ce: &Sweep, o: &Opts, s: &Summary) -> Result<Vec<UnitCell>> {
    let mut peaks = Vec::new();
    for nx in ce.nxs() {
        if let Some((v, j, key)) = ce.peak(nx) {
            peaks.push((nx, v, j, key));
        }
    }
    if peaks.is_empty() {
        bail!("CE sweep has no usable fmax_ghz or mag_db values");
    }
    let best = peaks.iter().map(|p| p.1).fold(f64::MIN, f64::max);
    let icmax = s.icmax_per_emitter_ma.min(o.icmax_tech_ma);
    let jmax = icmax * o.jmax_derate;
    Ok(peaks
        .iter()
        .filter(|p| p.1 >= best * (1.0 - o.fmax_tol))
        .map(|&(nx, v, j, key)| UnitCell {
            nx,
            jpk: j.min(jmax),
            peak: v,
            peak_key: key,
            jmax,
            reason: format!(
                "Nx={nx}: peak {key} {v:.1} at {j:.2} mA/emitter, within {:.0} % of the best Nx ({best:.1}); \
                 peak-current ceiling {jmax:.2} mA/emitter = {:.2} x Icmax {icmax:.2} mA (the worst unit at the \
                 +10 % spread limit stays inside the model's validity)",
                o.fmax_tol * 100.0,
                o.jmax_derate
            ),
        })
        .collect())
}

/// Array emitter counts of one rival for a unit cell (no matching yet).
pub struct Plan {
    pub em_out: u32,
    pub em_drv: u32,
    pub jq: f64,
    pub r_q: f64,
    pub i1n: f64,
    pub idcn: f64,
    pub alpha: f64,
    pub vp: f64,
    pub vknee_eff: f64,
    pub p_dev_w: f64,
    pub core_budget: f64,
    /// Emitter drop (V) the swing gives up; the mirror reference's Nx per stage; the unit
    /// cell's peak current per emitter (mA).
    pub e_drop_v: f64,
    pub jmax: f64,
    pub nx_ref: u32,
    pub notes: Vec<String>,
}

/// Emitters of each stage's mirror reference: I_ref = bias_ref_pct of the Iq limit over the
/// two stages (one reference per stage; the differential rival's halves share it), at the
/// units' density jq: Nx_ref = round(I_ref / jq) within the kit's Nx range.
pub fn ref_nx(o: &Opts, jq: f64) -> u32 {
    let i_ref = o.bias_ref_pct / 100.0 * o.iq_limit_ma / 2.0;
    ((i_ref / jq).round().max(0.0) as u32).clamp(o.nx_range.0, o.nx_range.1)
}

/// Arrays and density of one rival for a unit cell, with `e_drop_v` of emitter drop taken
/// off the swing. The quiescent limit over the trim range holds the arrays and the two
/// references at one density: jq = (limit / (1 + trim)) / (emitters + 2 Nx_ref).
pub fn plan(
    topo: Topo,
    u: &UnitCell,
    o: &Opts,
    s: &Summary,
    sweep: &Sweep,
    out_loss_db: f64,
    e_drop_v: f64,
) -> Result<Plan> {
    let vknee_eff = if topo == Topo::Cascode {
        2.0 * s.vknee_v
    } else {
        s.vknee_v
    };
    let vp = o.vcc - vknee_eff - e_drop_v;
    if vp <= 0.1 {
        bail!(
            "{}: no voltage swing left (VCC {} V, knee {vknee_eff:.2} V, emitter drop {e_drop_v:.2} V)",
            topo.name(),
            o.vcc
        );
    }
    let p_dev_w = dbm_to_w(o.psat_dbm + o.margin_db + out_loss_db);
    let halves = topo.halves();
    let p_half = p_dev_w / halves as f64;
    let iq_budget = o.iq_limit_ma / (1.0 + o.trim_pct / 100.0);
    let (jlo, _) = sweep.jc_range(u.nx);
    let mut jq = u.jpk;
    let mut last = (0u64, 0.0, 0u32);
    for _ in 0..50 {
        let r_q = jq / u.jmax;
        let (_, i1n, _) = class_ab(r_q);
        let i1_need_ma = 2.0 * p_half / vp * 1e3;
        // At a density with no fundamental current left (class_ab gives i1 = 0 at r = 1) the
        // need is infinite: saturate, so the next pass starts from a near-zero density
        // instead of wrapping around (debug builds trap on the overflow).
        let em_need = i1_need_ma / (u.jmax * i1n);
        let k = (em_need / (2.0 * u.nx as f64)).ceil().max(1.0) as u64; // saturating cast
        let em_out = k.saturating_mul(2 * u.nx as u64);
        let em_total = em_out.saturating_add(em_out / 2).saturating_mul(halves as u64);
        let nx_ref = ref_nx(o, jq);
        let jq_new = u.jpk.min(iq_budget / (em_total as f64 + 2.0 * nx_ref as f64));
        if (em_out, jq_new, nx_ref) == last {
            break;
        }
        last = (em_out, jq_new, nx_ref);
        jq = jq_new;
    }
    let em_out = u32::try_from(last.0).map_err(|_| {
        anyhow::anyhow!("{}: the output stage needs {} emitters, beyond any array", topo.name(), last.0)
    })?;
    let mut notes = Vec::new();
    if jq < jlo {
        // Cannot look the device up below the sweep: bias at its lowest density and say
        // that the quiescent budget is exceeded (a spec miss, not a silent shrink).
        notes.push(format!(
            "the quiescent budget {:.1} mA over {} emitters and two references would give {jq:.3} mA/emitter, below the \
             sweep's lowest density {jlo:.3}; biased at {jlo:.3} instead, so the quiescent budget is exceeded",
            iq_budget,
            (em_out + em_out / 2) * halves
        ));
        jq = jlo;
    }
    let nx_ref = ref_nx(o, jq);
    let core_budget = iq_budget - 2.0 * nx_ref as f64 * jq;
    let r_q = jq / u.jmax;
    let (alpha, i1n, idcn) = class_ab(r_q);
    Ok(Plan {
        em_out,
        em_drv: em_out / 2,
        jq,
        r_q,
        i1n,
        idcn,
        alpha,
        vp,
        vknee_eff,
        p_dev_w,
        core_budget,
        e_drop_v,
        jmax: u.jmax,
        nx_ref,
        notes,
    })
}

/// The per-unit network of a stage of `topo` at the plan's density (the cascode's lower
/// device at the bench's VCE), Re capped so that its drop at the saturated DC current per
/// unit takes at most e_drop_max_share of the swing VCC - knee.
pub fn unit_ballast(topo: Topo, sweep: &Sweep, nx: u32, p: &Plan, o: &Opts) -> Result<Ballast> {
    let cascode = topo == Topo::Cascode;
    let vce = if cascode { o.bal.vce_cascode } else { o.vcc };
    let idc_unit_a = nx as f64 * p.jmax * p.idcn * 1e-3;
    let re_max = o.e_drop_max_share * (o.vcc - p.vknee_eff) / idc_unit_a;
    ballast::size(sweep, nx, p.jq, vce, cascode, o.f, re_max, &o.bal)
}

/// The plan with its emitter drop. With `drop_in_swing` the swing loses Re x the saturated
/// DC current per unit and Re follows the density the plan sets, iterated from no drop (the
/// drop only grows: less swing, more emitters, lower density, deeper class AB). Without it
/// (the default) the load line keeps the full swing and the drop is only reported: taking it
/// off moves the arrays to a lower density whose gain misses the gain row at slow (ce2
/// 13.1 dB, from 17.1 dB at the full-swing density, ngspice sp), while the drop costs less
/// Psat than the psat margin holds; the settled large-signal bench measures what is left.
pub fn plan_biased(topo: Topo, u: &UnitCell, o: &Opts, s: &Summary, sweep: &Sweep, out_loss_db: f64) -> Result<Plan> {
    if !o.drop_in_swing {
        return plan(topo, u, o, s, sweep, out_loss_db, 0.0);
    }
    let mut d = 0.0;
    for _ in 0..60 {
        let p = plan(topo, u, o, s, sweep, out_loss_db, d)?;
        let b = unit_ballast(topo, sweep, u.nx, &p, o)?;
        let dn = b.re_ohm * u.nx as f64 * u.jmax * p.idcn * 1e-3;
        if dn <= d + 1e-4 {
            return Ok(p);
        }
        d = dn;
    }
    bail!(
        "{}: the emitter drop and the load line do not settle within 60 steps (drop {d:.3} V): raise --spread-target-pct",
        topo.name()
    )
}

/// Smallest series base resistor giving Rollett K >= k_target (closed form: K is linear in Re z11).
fn stabilise(y: [C64; 4], k_target: f64) -> Result<(f64, [C64; 4])> {
    let z = device::inv2(y);
    let p = z[1] * z[2];
    if z[3].re <= 0.0 {
        bail!("output resistance of the stage is negative: a series base resistor cannot stabilise it");
    }
    let need = (k_target * p.abs() + p.re) / (2.0 * z[3].re) - z[0].re;
    let rs = need.max(0.0);
    let mut z2 = z;
    z2[0] = z2[0] + r(rs);
    Ok((rs, device::inv2(z2)))
}

/// Maximum stable gain |Y21/Y12| (a power ratio) in dB.
fn msg_db(y: [C64; 4]) -> f64 {
    10.0 * (y[2].abs() / y[1].abs()).log10()
}

/// The array seen from pin B with its per-unit networks: `cells` identical units in
/// parallel, each with `zb` in series with its base (Rb || RF cap) and `ze` from its emitter
/// to the emitter bus (Re || Ce), are one unit of Y x cells with zb / cells and ze / cells:
/// Z' = Z + [[zb + ze, ze], [ze, ze]] / cells.
pub fn embed(y: [C64; 4], cells: u32, zb: C64, ze: C64) -> [C64; 4] {
    let n = cells as f64;
    let (zb, ze) = (zb.scale(1.0 / n), ze.scale(1.0 / n));
    let z = device::inv2(y);
    device::inv2([z[0] + zb + ze, z[1] + ze, z[2] + ze, z[3] + ze])
}

pub fn stage(name: &'static str, topo: Topo, sweep: &Sweep, u: &UnitCell, em: u32, p: &Plan, o: &Opts) -> Result<Stage> {
    let cells = em / u.nx;
    let y = device::scale(sweep.y_at(u.nx, p.jq)?, cells as f64);
    let bal = unit_ballast(topo, sweep, u.nx, p, o)?;
    let y_emb = embed(y, cells, bal.zb_unit(o.f), bal.ze_unit(o.f));
    let (r_stab, ys) = stabilise(y_emb, o.k_target)?;
    let imax = em as f64 * u.jmax;
    let scale = u.nx as f64 / p.nx_ref as f64;
    let vbe = sweep.field_at(u.nx, p.jq, |q| q.vbe)?;
    let re_ref = bal.re_ohm * scale;
    let sense = (o.sense_ratio > 0.0)
        .then(|| Sense::new(bal.re_ohm, re_ref, o.sense_ratio * bal.re_ohm, cells * topo.halves()));
    let bias = BiasRef {
        nx: p.nx_ref,
        i_ma: p.nx_ref as f64 * p.jq,
        re_ohm: re_ref,
        rb_ohm: bal.rb_ohm * scale,
        v_node: vbe + (bal.rb_drop_mv + bal.re_drop_mv) * 1e-3,
        sense,
    };
    let re_drop_sat_mv = imax * p.idcn / cells as f64 * bal.re_ohm;
    Ok(Stage {
        name,
        cells,
        emitters: em,
        jq: p.jq,
        iq_ma: em as f64 * p.jq,
        imax_ma: imax,
        i1_ma: imax * p.i1n,
        idc_sat_ma: imax * p.idcn,
        ropt: p.vp / (imax * p.i1n * 1e-3),
        r_stab,
        k_bare: device::k_factor(y),
        k_stab: device::k_factor(ys),
        msg_db: msg_db(y),
        k_embedded: device::k_factor(y_emb),
        bal,
        bias,
        re_drop_sat_mv,
        y: ys,
        y_bare: y,
    })
}

fn y_in(y: [C64; 4], yl: C64) -> C64 {
    y[0] - y[1] * y[2] / (y[3] + yl)
}

#[cfg(test)]
pub fn ideal_network_for_test(
    name: &'static str,
    r_a: f64,
    b_a: f64,
    r_b: f64,
    b_b: f64,
    w: f64,
) -> (f64, Vec<(String, Kind, f64, bool)>) {
    ideal_network(name, r_a, b_a, r_b, b_b, w)
}

/// Ideal element list of a high-pass pi: shunt at A (resonates A's device susceptance,
/// plus the L-match shunt if A is the high side), series C, shunt at B likewise.
fn ideal_network(
    name: &'static str,
    r_a: f64,
    b_a: f64,
    r_b: f64,
    b_b: f64,
    w: f64,
) -> (f64, Vec<(String, Kind, f64, bool)>) {
    // b_a/b_b: susceptance the network must present at each node besides the match.
    let (hi_a, rh, rl) = if r_a >= r_b {
        (true, r_a, r_b)
    } else {
        (false, r_b, r_a)
    };
    // Nearly equal resistances (reflection < 0.1, S11 < -20 dB): an L-match would need a
    // huge, lossy shunt inductor for nothing; leave the small mismatch.
    let q = if (rh - rl) / (rh + rl) < 0.1 {
        0.0
    } else {
        (rh / rl - 1.0).sqrt()
    };
    let b_match = if q > 0.0 { -q / rh } else { 0.0 };
    let x_series = -q * rl;
    let mut v = Vec::new();
    let shunt = |role: &str, b: f64| -> Option<(String, Kind, f64, bool)> {
        if b.abs() < 1e-6 {
            None
        } else if b < 0.0 {
            Some((role.to_string(), Kind::ShuntL, -1.0 / (w * b), true))
        } else {
            Some((role.to_string(), Kind::ShuntC, b / w, true))
        }
    };
    let sa = b_a + if hi_a { b_match } else { 0.0 };
    let sb = b_b + if hi_a { 0.0 } else { b_match };
    let side = |s: &str| format!("{name}_{s}");
    if let Some(e) = shunt(&side("shunt_a"), sa) {
        v.push(e);
    }
    if x_series < -1e-9 {
        v.push((side("series"), Kind::SeriesC, -1.0 / (w * x_series), false));
    } else {
        // Equal resistances: still a DC block, large enough to be nearly transparent (X = 10 % of R).
        v.push((side("series"), Kind::SeriesC, 1.0 / (w * 0.1 * rl), false));
    }
    if let Some(e) = shunt(&side("shunt_b"), sb) {
        v.push(e);
    }
    (q, v)
}

pub struct Realiser<'a> {
    pub line: &'a Line,
    pub o: &'a Opts,
    /// Unit line width (um) and per-role extra width for EM.
    pub width_um: f64,
}

impl Realiser<'_> {
    pub fn mim_esr(&self, cap: f64) -> f64 {
        1.0 / (2.0 * PI * self.o.f * cap * self.o.q_mim)
    }
    pub fn bypass_z(&self) -> C64 {
        let cb = self.o.bypass_pf * 1e-12;
        c(self.mim_esr(cb), -1.0 / (2.0 * PI * self.o.f * cb))
    }
    /// Square cap_cmim side for a capacitance, split into m parallel devices when large.
    pub fn mim(&self, cap: f64) -> Result<(f64, u32)> {
        let cff = cap * 1e15;
        if !(cff.is_finite() && cff > 0.0) {
            bail!("capacitance {cff} fF is not a positive number");
        }
        let (a_coef, p_coef) = (self.o.cmim_ff_um2, 4.0 * self.o.cmim_af_um * 1e-3);
        let mut m = 1u32;
        loop {
            let per = cff / m as f64;
            let side = (-p_coef + (p_coef * p_coef + 4.0 * a_coef * per).sqrt()) / (2.0 * a_coef);
            if side * side <= self.o.mim_max_area_um2 {
                if side < self.o.mim_min_w_um {
                    bail!(
                        "{cff:.1} fF is below the smallest cap_cmim ({} um square)",
                        self.o.mim_min_w_um
                    );
                }
                return Ok((side, m));
            }
            m += 1;
            if m > 64 {
                bail!("{cff:.0} fF needs more than 64 cap_cmim in parallel");
            }
        }
    }
    fn realise(&self, role: &str, kind: Kind, value: f64, feed: bool, em_width_um: f64) -> Result<Element> {
        let w = self.width_um.max(em_width_um);
        let phys = match kind {
            Kind::ShuntL => {
                let line = if w > self.width_um {
                    self.line.with_width(w)?
                } else {
                    self.line.clone()
                };
                let zend = if feed { self.bypass_z() } else { r(0.0) };
                let Stub { len, q, zin } = line.stub_for_l_term(value, self.o.f, zend)?;
                Phys::Stub {
                    width_um: w,
                    len_um: len * 1e6,
                    q,
                    bypass: feed,
                    zin,
                }
            }
            Kind::SeriesC | Kind::ShuntC => {
                let (side, m) = self.mim(value)?;
                Phys::Mim {
                    side_um: side,
                    m,
                    esr: self.mim_esr(value),
                }
            }
            Kind::SeriesL => {
                let s = self.line.series_inductor(value, self.o.f)?;
                Phys::Line {
                    width_um: self.width_um,
                    len_um: s.len * 1e6,
                    r: s.r,
                    q: s.q,
                }
            }
        };
        Ok(Element {
            role: role.into(),
            kind,
            value,
            phys,
        })
    }
    fn abcd(&self, e: &Element) -> Abcd {
        let w = 2.0 * PI * self.o.f;
        match (&e.kind, &e.phys) {
            (Kind::ShuntL, Phys::Stub { zin, .. }) => Abcd::shunt(zin.inv()),
            (Kind::SeriesC, Phys::Mim { esr, .. }) => Abcd::series(c(*esr, -1.0 / (w * e.value))),
            (Kind::ShuntC, Phys::Mim { esr, .. }) => Abcd::shunt(c(*esr, -1.0 / (w * e.value)).inv()),
            (Kind::SeriesL, Phys::Line { r: rr, .. }) => Abcd::series(c(*rr, w * e.value)),
            _ => Abcd::series(r(0.0)),
        }
    }
    pub fn network_abcd(&self, n: &Network) -> Abcd {
        n.elements
            .iter()
            .fold(Abcd::series(r(0.0)), |m, e| m.then(self.abcd(e)))
    }
    /// An element at another frequency: stubs from the line model, MIM with its 30 GHz ESR.
    fn abcd_at(&self, e: &Element, f: f64) -> Abcd {
        let w = 2.0 * PI * f;
        match (&e.kind, &e.phys) {
            (
                Kind::ShuntL,
                Phys::Stub {
                    width_um,
                    len_um,
                    bypass,
                    ..
                },
            ) => {
                let line = self.line.with_width(*width_um).unwrap_or_else(|_| self.line.clone());
                let cb = self.o.bypass_pf * 1e-12;
                let zend = if *bypass {
                    c(self.mim_esr(cb), -1.0 / (w * cb))
                } else {
                    r(0.0)
                };
                Abcd::shunt(line.stub_zin_term(f, len_um * 1e-6, zend).inv())
            }
            (Kind::SeriesC, Phys::Mim { esr, .. }) => Abcd::series(c(*esr, -1.0 / (w * e.value))),
            (Kind::ShuntC, Phys::Mim { esr, .. }) => Abcd::shunt(c(*esr, -1.0 / (w * e.value)).inv()),
            (Kind::SeriesL, Phys::Line { r: rr, .. }) => Abcd::series(c(*rr, w * e.value)),
            _ => Abcd::series(r(0.0)),
        }
    }
    pub fn network_abcd_at(&self, n: &Network, f: f64) -> Abcd {
        n.elements
            .iter()
            .fold(Abcd::series(r(0.0)), |m, e| m.then(self.abcd_at(e, f)))
    }
}

/// The stage two-port near the design frequency f0, to first order: conductances held,
/// susceptances scaled with f, the transadmittance a fixed delay (|Y21| held, phase ~ f);
/// the per-unit base (Rb || RF cap) and emitter (Re || Ce) networks at f (MIM ESR held at
/// its f0 value) and the series base resistor added after. Good to about +-30 % around f0
/// (fT ~ 12 f0).
pub fn stage_y_at(s: &Stage, f: f64, f0: f64) -> [C64; 4] {
    let k = f / f0;
    let yb = s.y_bare;
    let sc = |y: C64| c(y.re, y.im * k);
    let y21 = yb[2];
    let y21f = c((y21.arg() * k).cos(), (y21.arg() * k).sin()).scale(y21.abs());
    let y = [sc(yb[0]), sc(yb[1]), y21f, sc(yb[3])];
    let y = embed(y, s.cells, s.bal.zb_unit(f), s.bal.ze_unit(f));
    let mut z = device::inv2(y);
    z[0] = z[0] + r(s.r_stab);
    device::inv2(z)
}

/// Small-signal gain of the chain at f (first-order device scaling, see stage_y_at).
pub fn gain_at(rl: &Realiser, nets: &[Network], s1: &Stage, s2: &Stage, f: f64) -> (f64, f64) {
    let st = |s: &Stage| {
        let y = stage_y_at(s, f, rl.o.f);
        Abcd::from_y(y[0], y[1], y[2], y[3])
    };
    let m = rl
        .network_abcd_at(&nets[0], f)
        .then(st(s1))
        .then(rl.network_abcd_at(&nets[1], f))
        .then(st(s2))
        .then(rl.network_abcd_at(&nets[2], f));
    let (s11, _, s21, _) = m.s(50.0);
    (20.0 * s21.abs().log10(), 20.0 * s11.abs().log10())
}

/// 3-dB band of the gain peak from gain_at on a 0.1 GHz grid over 0.5..1.5 f0:
/// (lo, hi, peak dB, peak frequency). The device gain falls ~6 dB/octave, so with the
/// matches centred on f0 the peak sits below f0 unless the matches tilt the gain.
pub fn band_3db(rl: &Realiser, nets: &[Network], s1: &Stage, s2: &Stage) -> (f64, f64, f64, f64) {
    let f0 = rl.o.f;
    let n = (f0 * 1e-8).round() as i64; // steps of 0.1 GHz
    let pts: Vec<(f64, f64)> = (n / 2..=n * 3 / 2)
        .map(|k| {
            let f = k as f64 * 1e8;
            (f, gain_at(rl, nets, s1, s2, f).0)
        })
        .collect();
    let ip = (0..pts.len())
        .max_by(|&i, &j| pts[i].1.total_cmp(&pts[j].1))
        .unwrap_or(0);
    let peak = pts[ip].1;
    let mut lo = ip;
    while lo > 0 && pts[lo - 1].1 >= peak - 3.0 {
        lo -= 1;
    }
    let mut hi = ip;
    while hi + 1 < pts.len() && pts[hi + 1].1 >= peak - 3.0 {
        hi += 1;
    }
    (pts[lo].0, pts[hi].0, peak, pts[ip].0)
}

/// Ideal matching of one rival (half circuit for the differential one).
pub struct Ideal {
    pub nets: Vec<(&'static str, f64, f64, f64, Vec<(String, Kind, f64, bool)>)>,
}

pub fn ideal_match(s1: &Stage, s2: &Stage, f: f64) -> Ideal {
    let w = 2.0 * PI * f;
    let yl2 = c(1.0 / s2.ropt, -s2.y[3].im);
    let yin2 = y_in(s2.y, yl2);
    let yl1 = c(1.0 / s1.ropt, -s1.y[3].im);
    let yin1 = y_in(s1.y, yl1);
    let rz = 50.0;
    // input: A = 50 ohm port, B = base 1 (network presents conj(Yin1)).
    let (qi, ei) = ideal_network("in", rz, 0.0, 1.0 / yin1.re, -yin1.im, w);
    // interstage: A = collector 1 (load line, resonate Cout), B = base 2.
    let (qs, es) = ideal_network("mid", s1.ropt, -s1.y[3].im, 1.0 / yin2.re, -yin2.im, w);
    // output: A = collector 2, B = 50 ohm port.
    let (qo, eo) = ideal_network("out", s2.ropt, -s2.y[3].im, rz, 0.0, w);
    Ideal {
        nets: vec![
            ("input", rz, 1.0 / yin1.re, qi, ei),
            ("interstage", s1.ropt, 1.0 / yin2.re, qs, es),
            ("output", s2.ropt, rz, qo, eo),
        ],
    }
}

/// Gain tilt: input and interstage matched at fm (> f0) with the stages scaled there, so
/// the falling device gain is levelled across the band; the output network stays at f0,
/// where the load line must hold.
pub fn ideal_match_tilt(s1: &Stage, s2: &Stage, f0: f64, fm: f64) -> Ideal {
    let base = ideal_match(s1, s2, f0);
    if fm == f0 {
        return base;
    }
    let (mut s1m, mut s2m) = (s1.clone(), s2.clone());
    s1m.y = stage_y_at(s1, fm, f0);
    s2m.y = stage_y_at(s2, fm, f0);
    let tilt = ideal_match(&s1m, &s2m, fm);
    Ideal {
        nets: vec![tilt.nets[0].clone(), tilt.nets[1].clone(), base.nets[2].clone()],
    }
}

/// Input match at rl1's frequency against the driver's input admittance as the realised chain
/// loads it (interstage, output stage, output network, 50 ohm): the driver's feedback Y12
/// makes its input follow its load, so once the interstage is centred elsewhere than the
/// input, a match made for the ideal load line would leave S11 off. The ideal values are then
/// refined on the realised network (stub and MIM losses) for the least |S11| there.
pub fn input_loaded(
    rl: &Realiser,
    rl1: &Realiser,
    mid: &Network,
    out: &Network,
    s1: &Stage,
    s2: &Stage,
    refine: bool,
) -> Result<Network> {
    let (f0, fm) = (rl.o.f, rl1.o.f);
    let y2 = stage_y_at(s2, fm, f0);
    let m = rl
        .network_abcd_at(mid, fm)
        .then(Abcd::from_y(y2[0], y2[1], y2[2], y2[3]))
        .then(rl.network_abcd_at(out, fm));
    let zl = (m.a.scale(50.0) + m.b) / (m.c.scale(50.0) + m.d);
    let yin1 = y_in(stage_y_at(s1, fm, f0), zl.inv());
    let (q, els) = ideal_network("in", 50.0, 0.0, 1.0 / yin1.re, -yin1.im, 2.0 * PI * fm);
    let zload = yin1.inv();
    let build = |scale: &[f64]| -> Result<Network> {
        let e: Vec<_> = els
            .iter()
            .zip(scale)
            .map(|((role, kind, v, b), k)| (role.clone(), *kind, v * k, *b))
            .collect();
        let ideal = Ideal {
            nets: vec![("input", 50.0, 1.0 / yin1.re, q, e)],
        };
        Ok(realise_networks(rl1, &ideal, s1, s2)?.remove(0))
    };
    let cost = |scale: &[f64]| -> f64 {
        match build(scale) {
            Ok(n) => {
                let a = rl.network_abcd_at(&n, fm);
                let zin = (a.a * zload + a.b) / (a.c * zload + a.d);
                ((zin - r(50.0)) / (zin + r(50.0))).abs()
            }
            Err(_) => f64::INFINITY,
        }
    };
    let mut k = vec![1.0; els.len()];
    if !refine {
        return build(&k);
    }
    // Coordinate search on the element values (log steps halving from 20 % to 0.5 %).
    let mut best = cost(&k);
    let mut step = 0.2;
    for _ in 0..200 {
        let mut moved = false;
        for i in 0..k.len() {
            for dir in [1.0 + step, 1.0 / (1.0 + step)] {
                let mut t = k.clone();
                t[i] *= dir;
                let ct = cost(&t);
                if ct < best {
                    best = ct;
                    k = t;
                    moved = true;
                }
            }
        }
        if !moved {
            step *= 0.5;
            if step < 5e-3 {
                break;
            }
        }
    }
    build(&k)
}

/// Stub impedances and Q at the realiser's frequency (after realising at another one).
pub fn refresh_stubs(rl: &Realiser, nets: &mut [Network]) {
    let cb = rl.o.bypass_pf * 1e-12;
    let w = 2.0 * PI * rl.o.f;
    for n in nets.iter_mut() {
        for e in n.elements.iter_mut() {
            if let Phys::Stub {
                width_um,
                len_um,
                bypass,
                q,
                zin,
            } = &mut e.phys
            {
                let line = rl.line.with_width(*width_um).unwrap_or_else(|_| rl.line.clone());
                let zend = if *bypass {
                    c(rl.mim_esr(cb), -1.0 / (w * cb))
                } else {
                    r(0.0)
                };
                *zin = line.stub_zin_term(rl.o.f, *len_um * 1e-6, zend);
                *q = zin.im / zin.re;
            }
        }
    }
}

/// Which shunt elements feed DC: the collector-side stubs end on the VCC bypass MIM, the
/// base-side stubs on the stage's bias node (the mirror reference, decoupled by its own
/// bypass MIM): the DC reaches pin B through them and the series stabilising rppd, and
/// each unit's base through its Rb (pin BB tied to B). The port-side stubs go to ground.
pub fn feeds_bias(role: &str) -> bool {
    matches!(role, "mid_shunt_a" | "out_shunt_a" | "in_shunt_b" | "mid_shunt_b")
}

pub struct Chain {
    pub gain_db: f64,
    pub s11_db: f64,
    pub mismatch_in_db: f64,
    pub net_loss_db: [f64; 3],
    pub stage_gain_db: [f64; 2],
}

pub fn chain(rl: &Realiser, nets: &[Network], s1: &Stage, s2: &Stage) -> Chain {
    let st = |s: &Stage| Abcd::from_y(s.y[0], s.y[1], s.y[2], s.y[3]);
    let blocks = [
        rl.network_abcd(&nets[0]),
        st(s1),
        rl.network_abcd(&nets[1]),
        st(s2),
        rl.network_abcd(&nets[2]),
    ];
    // Walk back from a 1 A load current into 50 ohm; P = Re(V I*)/2 at each interface.
    let mut v = r(50.0);
    let mut i = ONE;
    let mut p = vec![0.5 * (v * i.conj()).re];
    for b in blocks.iter().rev() {
        let (v2, i2) = (b.a * v + b.b * i, b.c * v + b.d * i);
        v = v2;
        i = i2;
        p.push(0.5 * (v * i.conj()).re);
    }
    p.reverse(); // p[0] into input net ... p[5] into the load
    let zin = v / i;
    let vs = v + i.scale(50.0);
    let pavs = vs.abs().powi(2) / (8.0 * 50.0);
    let s11 = (zin - r(50.0)) / (zin + r(50.0));
    Chain {
        gain_db: db(p[5] / pavs),
        s11_db: 20.0 * s11.abs().log10(),
        mismatch_in_db: db(pavs / p[0]),
        net_loss_db: [db(p[0] / p[1]), db(p[2] / p[3]), db(p[4] / p[5])],
        stage_gain_db: [db(p[2] / p[1]), db(p[4] / p[3])],
    }
}

/// CM degeneration stub of one differential stage: shortest shorted stub giving the
/// wanted CM transadmittance reduction at f (both halves' current flows in it: 2 Z).
pub fn cm_inductor(line: &Line, s: &Stage, o: &Opts, width_um: f64) -> Result<CmInductor> {
    let line = line.with_width(width_um)?;
    let z = device::inv2(s.y);
    let y21 = s.y[2].abs();
    let target = 10f64.powf(-o.cm_reject_db / 20.0);
    let reject = |len: f64| {
        let ze = line.stub_zin(o.f, len).scale(2.0);
        let zc = device::add_z(z, [ze, ze, ze, ze]);
        device::inv2(zc)[2].abs() / y21
    };
    let qw = line.at(o.f).wavelength() / 4.0;
    let (mut lo, mut hi) = (0.0, 0.9 * qw);
    if reject(hi) > target {
        bail!(
            "{} stage: no shorted stub up to 0.9 quarter wave reaches {} dB CM rejection",
            s.name,
            o.cm_reject_db
        );
    }
    for _ in 0..80 {
        let m = 0.5 * (lo + hi);
        if reject(m) > target { lo = m } else { hi = m }
    }
    let zin = line.stub_zin(o.f, hi);
    Ok(CmInductor {
        stage: s.name,
        l_ph: zin.im / (2.0 * PI * o.f) * 1e12,
        len_um: hi * 1e6,
        width_um,
        reject_db: -20.0 * reject(hi).log10(),
        dc_ma: 2.0 * s.iq_ma,
    })
}

/// Stub width (um) the DC current of a node needs (EM, tech jmax of the line metal).
pub fn em_width(line: &Line, dc_ma: f64) -> f64 {
    let w = dc_ma * 1e-3 / line.jmax_a_per_m * 1e6;
    (w * 2.0).ceil() / 2.0
}

#[allow(clippy::too_many_arguments)]
pub fn area(
    o: &Opts,
    nx: u32,
    stages: &[Stage],
    nets: &[Network],
    cm: &[CmInductor],
    line: &Line,
    halves: u32,
) -> Area {
    let (w0, dw, h) = o.pcell;
    // Array: PCell bbox + 2 um spacing, x2 for emitter bus and wiring, plus the RF caps.
    let cell = (w0 + dw * nx as f64 + 2.0) * (h + 2.0) * 1e-6;
    // Each unit also carries its RF cap_cmim and its emitter bypass cap_cmim (the Rb and
    // Re rppds sit under them).
    let unit_mim = |s: &Stage| {
        let fp = |cf: f64| {
            if cf > 0.0 {
                ((cf * 1e15 / o.cmim_ff_um2).sqrt() + 2.0 * 1.6).powi(2) * 1e-6
            } else {
                0.0
            }
        };
        fp(s.bal.c_unit_f) + fp(s.bal.ce_f)
    };
    let arrays = stages
        .iter()
        .map(|s| s.cells as f64 * (cell * 2.0 + unit_mim(s)))
        .sum::<f64>()
        * halves as f64;
    // Stubs: length x (width + 2 x keep-out of 2 h to neighbours), straight (no meander).
    let keep = 2.0 * line.h * 1e6;
    let mut stubs = 0.0;
    let mut mims = 0.0;
    let mim_fp = |side: f64, m: u32| m as f64 * (side + 2.0 * 1.6).powi(2) * 1e-6;
    let bypass_side = (o.bypass_pf * 1e3 / o.cmim_ff_um2).sqrt();
    for n in nets {
        for e in &n.elements {
            match &e.phys {
                Phys::Stub {
                    width_um,
                    len_um,
                    bypass,
                    ..
                } => {
                    stubs += len_um * (width_um + 2.0 * keep) * 1e-6;
                    if *bypass {
                        mims += mim_fp(bypass_side, 1);
                    }
                }
                Phys::Mim { side_um, m, .. } => mims += mim_fp(*side_um, *m),
                Phys::Line { width_um, len_um, .. } => stubs += len_um * (width_um + 2.0 * keep) * 1e-6,
                Phys::None => {}
            }
        }
    }
    stubs *= halves as f64;
    mims *= halves as f64;
    for c in cm {
        stubs += c.len_um * (c.width_um + 2.0 * keep) * 1e-6;
    }
    // Bias mirrors, ballast and trim DAC: an allowance until their layouts exist.
    let bias = 0.01 * 2.0;
    let core = (arrays + stubs + mims + bias) * 1.3; // 1.3: packing and routing
    // Pads (not core): 80 um pads on a 100 um pitch; GSG in and out per half, VCC, GND, 2 IREF.
    let pads = 6 * halves + 4;
    let pads_mm2 = pads as f64 * 0.01;
    Area {
        arrays_mm2: arrays,
        stubs_mm2: stubs,
        mims_mm2: mims,
        bias_mm2: bias,
        core_mm2: core,
        pads_mm2,
        with_pads_mm2: core + pads_mm2,
        pads,
    }
}

pub fn realise_networks(rl: &Realiser, ideal: &Ideal, s1: &Stage, s2: &Stage) -> Result<Vec<Network>> {
    let mut out = Vec::new();
    for (name, ra, rb, q, els) in &ideal.nets {
        let mut elements = Vec::new();
        for (role, kind, value, _) in els {
            // DC each feed stub carries at full drive (EM width).
            // A base feed carries at most the stage's reference current (the mirror sources
            // the base current out of it).
            let dc = match role.as_str() {
                "mid_shunt_a" => s1.idc_sat_ma,
                "out_shunt_a" => s2.idc_sat_ma,
                "in_shunt_b" => s1.bias.i_ma,
                "mid_shunt_b" => s2.bias.i_ma,
                _ => 0.0,
            };
            let ew = em_width(rl.line, dc);
            elements.push(rl.realise(role, *kind, *value, feeds_bias(role) && *kind == Kind::ShuntL, ew)?);
        }
        out.push(Network {
            name,
            r_a: *ra,
            r_b: *rb,
            q: *q,
            elements,
            loss_db: 0.0,
        });
    }
    Ok(out)
}

/// Mean Q over the shunt inductors of all rivals for a candidate unit-line width.
pub fn stub_q(line: &Line, ls: &[f64], o: &Opts, bypass: C64) -> Result<f64> {
    let mut s = 0.0;
    for &l in ls {
        s += line.stub_for_l_term(l, o.f, bypass)?.q;
    }
    Ok(s / ls.len() as f64)
}
