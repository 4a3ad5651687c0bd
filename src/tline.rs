//! `ovarray tline`: our own lossy microstrip model (no field solver exists here; every
//! number is a closed form, stated below) and its SPICE view.
//!
//! Geometry: a strip on `--metal` (default TopMetal2) over a solid ground plane on
//! `--ground` (default Metal1), oxide between (er from tech [beol]), air above.
//! - Z0 and eps_eff: Hammerstad-Jensen (1980) quasi-static closed forms with their
//!   finite-thickness width correction. Dispersion is ignored (h ~ 10 um, 30 GHz: the
//!   Kobayashi correction is < 0.1 %). The thin oxide/nitride cover over TopMetal2 is not
//!   modelled: eps_eff is low by a few percent.
//! - Conductor loss: Wheeler's incremental-inductance rule on the same closed forms gives
//!   the high-frequency resistance of strip and ground separately, R_hf = (R_s/mu0) dL/dn,
//!   which includes edge crowding. Strip (thick): R = sqrt(R_dc^2 + R_hf^2), internal
//!   inductance R_hf^2/(omega R). Ground (thinner than the skin depth at 30 GHz): the
//!   one-sided slab surface impedance (1+j)R_s coth((1+j)t/delta) over the effective
//!   return width mu0/(dL/dn), which tends to sheet/width at DC and (1+j)R_s when thick.
//!   Metal resistivity = sheet resistance x thickness (tech [beol], from the kit's itf).
//! - Dielectric loss: G = omega C tan_delta q, q the filling factor; tan_delta from tech
//!   [tline] (an assumed oxide value, no kit figure).
//! The SPICE view is an RLGC ladder whose series branch R0 + L0 + sum(R_k || L_k) is a
//! least-squares fit of R(f) and L(f) over 1-100 GHz (error printed and written).

pub mod cx;
pub mod draw;

use crate::tech::Tech;
use anyhow::{Context, Result, bail};
use cx::{Abcd, C64, J, c, r};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

pub const C0: f64 = 299_792_458.0;
pub const MU0: f64 = 4.0e-7 * std::f64::consts::PI;
const ETA0: f64 = MU0 * C0;
/// Rule Slt.c: metal wider than this needs slits, which the strip model does not have.
const MAX_SOLID_WIDTH_UM: f64 = 30.0;
/// Fit band of the SPICE ladder (Hz) and the fixed poles of its R||L cells.
const FIT_F_LO: f64 = 1e9;
const FIT_F_HI: f64 = 100e9;
const FIT_POLES_HZ: [f64; 7] = [0.4e9, 1.2e9, 3.5e9, 10e9, 30e9, 90e9, 270e9];

#[derive(clap::Args, Debug)]
#[command(
    about = "Own lossy microstrip / line-inductor model: R(f), L, C, G, Z0, loss, Q",
    long_about = "Own lossy microstrip model from the kit's metal sheet resistance, thickness and \
oxide permittivity (tech [beol]). Closed forms only, no field solver: Hammerstad-Jensen Z0 and \
eps_eff with thickness correction, Wheeler incremental-inductance conductor loss with skin effect \
(slab surface impedance for a ground thinner than the skin depth), dielectric loss from tech \
[tline] tan_delta. Prints per-mm RLGC, Z0, loss and Q; optionally the shorted-stub length for an \
inductance, a lumped series line inductor, a SPICE RLGC ladder (--spice) and the closed-form \
S-parameters (--touchstone) for checking that ladder."
)]
pub struct Args {
    /// Strip metal (a [beol] metal of the tech file)
    #[arg(long, default_value = "TopMetal2")]
    pub metal: String,
    /// Ground-plane metal below the strip
    #[arg(long, default_value = "Metal1")]
    pub ground: String,
    /// Strip width in um
    #[arg(long, default_value_t = 10.0)]
    pub width: f64,
    /// Line length in um (used by --spice and --touchstone and the line totals)
    #[arg(long, default_value_t = 500.0)]
    pub length: f64,
    /// Design frequency in GHz
    #[arg(long, default_value_t = 30.0)]
    pub freq: f64,
    /// Also size a shorted stub of this inductance (pH) at --freq
    #[arg(long, value_name = "PH")]
    pub stub_ph: Option<f64>,
    /// Also size a lumped series line inductor of this inductance (pH) at --freq
    #[arg(long, value_name = "PH")]
    pub series_ph: Option<f64>,
    /// Write the SPICE RLGC ladder subcircuit of the --length line here
    #[arg(long, value_name = "FILE")]
    pub spice: Option<PathBuf>,
    /// Ladder sections (default: each section <= lambda/20 at 100 GHz, at least 2)
    #[arg(long)]
    pub sections: Option<usize>,
    /// Subcircuit name (default: tl_<metal>_w<width>_l<length>)
    #[arg(long)]
    pub name: Option<String>,
    /// Write the closed-form S-parameters (50 ohm, 1-100 GHz) of the --length line here
    #[arg(long, value_name = "FILE")]
    pub touchstone: Option<PathBuf>,
    /// Draw the --length line (meander over a slotted ground) as GDS here, with its LVS
    /// netlist beside it (.cdl)
    #[arg(long, value_name = "FILE")]
    pub gds: Option<PathBuf>,
    /// Longest straight run of the drawn meander, um
    #[arg(long, default_value_t = 150.0)]
    pub max_run: f64,
}

/// Facts of tech [tline] (appended table, sources there).
#[derive(Debug, Clone, serde::Deserialize)]
pub struct TlineFacts {
    pub tan_delta_ox: f64,
}

impl TlineFacts {
    pub fn from_tech(tech: &Tech) -> Result<TlineFacts> {
        let v = tech
            .extra
            .get("tline")
            .context("technology file has no [tline] table")?;
        v.clone().try_into().context("technology file [tline] table malformed")
    }
}

/// A microstrip cross-section with everything the closed forms need (SI units).
#[derive(Debug, Clone)]
pub struct Line {
    pub metal: String,
    pub ground: String,
    pub w: f64,
    pub t: f64,
    pub h: f64,
    pub er: f64,
    pub rho_s: f64,
    pub rho_g: f64,
    pub t_g: f64,
    pub tan_d: f64,
    pub jmax_a_per_m: f64,
    /// Quasi-static Z0 and eps_eff (lossless).
    pub z0_qs: f64,
    pub eps_eff: f64,
    /// External inductance and capacitance per metre.
    pub l_ext: f64,
    pub c: f64,
    /// Wheeler dL/dn of strip and ground (H/m per m of recession).
    pub dl_dn_s: f64,
    pub dl_dn_g: f64,
}

/// Per-metre line constants at one frequency, and the resulting Z0 and gamma.
#[derive(Debug, Clone, Copy)]
pub struct LineAt {
    pub f: f64,
    pub r: f64,
    pub l: f64,
    pub g: f64,
    pub c: f64,
    pub z0: C64,
    pub gamma: C64,
}

impl LineAt {
    pub fn alpha_db_per_mm(&self) -> f64 {
        self.gamma.re * 8.685889638 * 1e-3
    }
    /// Quality factor of the line as a resonator: beta / (2 alpha).
    pub fn q(&self) -> f64 {
        self.gamma.im / (2.0 * self.gamma.re)
    }
    pub fn wavelength(&self) -> f64 {
        2.0 * std::f64::consts::PI / self.gamma.im
    }
}

/// Hammerstad-Jensen: (Z0, eps_eff) of a strip of width w, thickness t at height h.
pub fn hj_z0_eps(w: f64, t: f64, h: f64, er: f64) -> (f64, f64) {
    let z01 = |u: f64| {
        let fu = 6.0 + (2.0 * std::f64::consts::PI - 6.0) * (-(30.666 / u).powf(0.7528)).exp();
        ETA0 / (2.0 * std::f64::consts::PI) * (fu / u + (1.0 + (2.0 / u).powi(2)).sqrt()).ln()
    };
    let ee = |u: f64| {
        let a = 1.0
            + ((u.powi(4) + (u / 52.0).powi(2)) / (u.powi(4) + 0.432)).ln() / 49.0
            + (1.0 + (u / 18.1).powi(3)).ln() / 18.7;
        let b = 0.564 * ((er - 0.9) / (er + 3.0)).powf(0.053);
        (er + 1.0) / 2.0 + (er - 1.0) / 2.0 * (1.0 + 10.0 / u).powf(-a * b)
    };
    let u = w / h;
    let tn = t / h;
    let (u1, ur) = if tn > 0.0 {
        let coth = 1.0 / (6.517 * u).sqrt().tanh();
        let du1 = tn / std::f64::consts::PI * (1.0 + 4.0 * std::f64::consts::E / (tn * coth * coth)).ln();
        let dur = 0.5 * (1.0 + 1.0 / (er - 1.0).sqrt().cosh()) * du1;
        (u + du1, u + dur)
    } else {
        (u, u)
    };
    let z0 = z01(ur) / ee(ur).sqrt();
    let eps = ee(ur) * (z01(u1) / z01(ur)).powi(2);
    (z0, eps)
}

/// External inductance per metre (from the air-filled line).
fn l_air(w: f64, t: f64, h: f64) -> f64 {
    hj_z0_eps(w, t, h, 1.0).0 / C0
}

/// Skin depth of a metal of resistivity rho at f.
pub fn skin_depth(rho: f64, f: f64) -> f64 {
    (rho / (std::f64::consts::PI * f * MU0)).sqrt()
}

/// Surface impedance per square of a slab of thickness t fed from one side.
pub fn slab_zs(rho: f64, t: f64, f: f64) -> C64 {
    if f <= 0.0 {
        return r(rho / t);
    }
    let d = skin_depth(rho, f);
    let k = c(1.0, 1.0).scale(1.0 / d);
    (k.scale(rho)) * (k.scale(t)).coth()
}

impl Line {
    pub fn new(tech: &Tech, metal: &str, ground: &str, width_um: f64) -> Result<Line> {
        let m = tech.metal(metal)?;
        let g = tech.metal(ground)?;
        if !(width_um.is_finite() && width_um > 0.0) {
            bail!("strip width {width_um} um is not a positive number");
        }
        if width_um < m.wmin_um {
            bail!(
                "strip width {width_um} um is below the {metal} minimum {} um",
                m.wmin_um
            );
        }
        if width_um > MAX_SOLID_WIDTH_UM {
            bail!(
                "strip width {width_um} um exceeds {MAX_SOLID_WIDTH_UM} um: rule Slt.c needs slits, which this model does not cover"
            );
        }
        let g_top = g.height_um + g.thickness_um;
        if g_top >= m.height_um {
            bail!(
                "ground {ground} (top at {g_top} um) is not below strip metal {metal} (bottom at {} um)",
                m.height_um
            );
        }
        let tl = TlineFacts::from_tech(tech)?;
        let base = Line {
            metal: metal.into(),
            ground: ground.into(),
            w: 0.0,
            t: m.thickness_um * 1e-6,
            h: (m.height_um - g_top) * 1e-6,
            er: tech.beol.er_ox,
            rho_s: m.sheet_ohm_sq * m.thickness_um * 1e-6,
            rho_g: g.sheet_ohm_sq * g.thickness_um * 1e-6,
            t_g: g.thickness_um * 1e-6,
            tan_d: tl.tan_delta_ox,
            jmax_a_per_m: m.jmax_ma_per_um * 1e3, // mA/um -> A/m
            z0_qs: 0.0,
            eps_eff: 0.0,
            l_ext: 0.0,
            c: 0.0,
            dl_dn_s: 0.0,
            dl_dn_g: 0.0,
        };
        Ok(base.with_width_m(width_um * 1e-6))
    }

    /// The same cross-section with another strip width (um); width rules as in `new`.
    pub fn with_width(&self, width_um: f64) -> Result<Line> {
        if !(width_um.is_finite() && width_um > 0.0 && width_um <= MAX_SOLID_WIDTH_UM) {
            bail!("strip width {width_um} um is outside 0..{MAX_SOLID_WIDTH_UM} um (rule Slt.c)");
        }
        Ok(self.with_width_m(width_um * 1e-6))
    }

    fn with_width_m(&self, w: f64) -> Line {
        let (t, h, er) = (self.t, self.h, self.er);
        let (z0_qs, eps_eff) = hj_z0_eps(w, t, h, er);
        // Wheeler: L when the conductor walls recede by d (central difference).
        let d = 1e-4 * w.min(t).min(h);
        let dl_dn_s = (l_air(w - 2.0 * d, t - 2.0 * d, h + d) - l_air(w + 2.0 * d, t + 2.0 * d, h - d)) / (2.0 * d);
        let dl_dn_g = (l_air(w, t, h + d) - l_air(w, t, h - d)) / (2.0 * d);
        Line {
            w,
            z0_qs,
            eps_eff,
            l_ext: z0_qs * eps_eff.sqrt() / C0,
            c: eps_eff.sqrt() / (z0_qs * C0),
            dl_dn_s,
            dl_dn_g,
            ..self.clone()
        }
    }

    pub fn r_dc_strip(&self) -> f64 {
        self.rho_s / (self.w * self.t)
    }
    /// Effective width the ground return current spreads over (Wheeler).
    pub fn w_eff_ground(&self) -> f64 {
        MU0 / self.dl_dn_g
    }
    fn r_hf_strip(&self, f: f64) -> f64 {
        (std::f64::consts::PI * f * MU0 * self.rho_s).sqrt() / MU0 * self.dl_dn_s
    }
    /// Strip series impedance per metre (resistance + internal reactance).
    pub fn z_strip(&self, f: f64) -> C64 {
        let rdc = self.r_dc_strip();
        let rhf = self.r_hf_strip(f);
        let rr = rdc.hypot(rhf);
        // X_int = R_hf^2 / R: tends to R_hf when R_hf >> R_dc, to a constant L_int at DC.
        c(rr, rhf * rhf / rr)
    }
    /// Ground-return series impedance per metre.
    pub fn z_ground(&self, f: f64) -> C64 {
        slab_zs(self.rho_g, self.t_g, f).scale(1.0 / self.w_eff_ground())
    }

    pub fn at(&self, f: f64) -> LineAt {
        let w = 2.0 * std::f64::consts::PI * f;
        let zi = self.z_strip(f) + self.z_ground(f);
        let r = zi.re;
        let l = self.l_ext + if f > 0.0 { zi.im / w } else { 0.0 };
        let q_fill = self.er * (self.eps_eff - 1.0) / (self.eps_eff * (self.er - 1.0));
        let g = w * self.c * self.tan_d * q_fill;
        let zs = c(r, w * l);
        let yp = c(g, w * self.c);
        LineAt {
            f,
            r,
            l,
            g,
            c: self.c,
            z0: (zs / yp).sqrt(),
            gamma: (zs * yp).sqrt(),
        }
    }

    /// Exact ABCD of a length (m) of the lossy line.
    pub fn abcd(&self, f: f64, len: f64) -> Abcd {
        let a = self.at(f);
        Abcd::line(a.z0, a.gamma.scale(len))
    }

    /// Input impedance of a shorted stub of length len (m).
    pub fn stub_zin(&self, f: f64, len: f64) -> C64 {
        let a = self.at(f);
        a.z0 * a.gamma.scale(len).tanh()
    }

    /// Input impedance of a stub of length len (m) terminated in z_end.
    pub fn stub_zin_term(&self, f: f64, len: f64, z_end: C64) -> C64 {
        let a = self.at(f);
        let t = a.gamma.scale(len).tanh();
        a.z0 * (z_end + a.z0 * t) / (a.z0 + z_end * t)
    }

    /// Shorted stub presenting inductance l_h at f: its length (bisection on Im Zin).
    pub fn stub_for_l(&self, l_h: f64, f: f64) -> Result<Stub> {
        self.stub_for_l_term(l_h, f, r(0.0))
    }

    /// Stub terminated in z_end (e.g. a bypass capacitor) presenting inductance l_h at f.
    pub fn stub_for_l_term(&self, l_h: f64, f: f64, z_end: C64) -> Result<Stub> {
        if !(l_h.is_finite() && l_h > 0.0) {
            bail!("stub inductance {} pH is not a positive number", l_h * 1e12);
        }
        let x = 2.0 * std::f64::consts::PI * f * l_h;
        let a = self.at(f);
        let zin = |len: f64| {
            let t = a.gamma.scale(len).tanh();
            a.z0 * (z_end + a.z0 * t) / (a.z0 + z_end * t)
        };
        let qw = a.wavelength() / 4.0;
        let (mut lo, mut hi) = (0.0, 0.95 * qw);
        if zin(lo).im > x {
            bail!("the stub termination alone is more inductive than {:.0} pH", l_h * 1e12);
        }
        if zin(hi).im < x {
            bail!(
                "a shorted stub cannot present {:.0} pH at {:.1} GHz on this line (needs > 0.95 quarter wave)",
                l_h * 1e12,
                f * 1e-9
            );
        }
        // 60 halvings: the length to 1e-18 of a quarter wave, far below any drawing grid.
        for _ in 0..60 {
            let mid = 0.5 * (lo + hi);
            if zin(mid).im < x {
                lo = mid;
            } else {
                hi = mid;
            }
        }
        let len = 0.5 * (lo + hi);
        let z = zin(len);
        Ok(Stub {
            len,
            zin: z,
            q: z.im / z.re,
        })
    }

    /// Lumped series inductor made of a short piece of this line.
    pub fn series_inductor(&self, l_h: f64, f: f64) -> Result<SeriesL> {
        if !(l_h.is_finite() && l_h > 0.0) {
            bail!("series inductance {} pH is not a positive number", l_h * 1e12);
        }
        let a = self.at(f);
        let len = l_h / a.l;
        if len > a.wavelength() / 10.0 {
            bail!(
                "a lumped series inductor of {:.0} pH needs {:.0} um of this line, more than lambda/10: not lumped",
                l_h * 1e12,
                len * 1e6
            );
        }
        Ok(SeriesL {
            len,
            l: l_h,
            r: a.r * len,
            c_end: a.c * len / 2.0,
            q: 2.0 * std::f64::consts::PI * f * l_h / (a.r * len),
        })
    }

    /// Fit of the per-metre series impedance for the SPICE ladder.
    pub fn fit_series(&self) -> SeriesFit {
        fit_series(self)
    }
}

#[derive(Debug, Clone, Copy)]
pub struct Stub {
    pub len: f64,
    pub zin: C64,
    pub q: f64,
}

#[derive(Debug, Clone, Copy)]
pub struct SeriesL {
    pub len: f64,
    pub l: f64,
    pub r: f64,
    pub c_end: f64,
    pub q: f64,
}

/// Per-metre series branch: R0 + j w L0 + sum_k R_k || L_k, L_k = R_k / (2 pi f_k).
#[derive(Debug, Clone)]
pub struct SeriesFit {
    pub r0: f64,
    pub l0: f64,
    pub cells: Vec<(f64, f64)>, // (R_k, f_k)
    pub max_err_r: f64,
    pub max_err_l: f64,
}

impl SeriesFit {
    pub fn z(&self, f: f64) -> C64 {
        let mut z = c(self.r0, 2.0 * std::f64::consts::PI * f * self.l0);
        for &(rk, fk) in &self.cells {
            let g = (J.scale(f / fk)) / (r(1.0) + J.scale(f / fk));
            z = z + g.scale(rk);
        }
        z
    }
}

fn log_freqs(lo: f64, hi: f64, n: usize) -> Vec<f64> {
    (0..n).map(|i| lo * (hi / lo).powf(i as f64 / (n - 1) as f64)).collect()
}

/// Solve the normal equations A x = b (small dense, Gaussian elimination with pivoting).
fn solve(mut a: Vec<Vec<f64>>, mut b: Vec<f64>) -> Option<Vec<f64>> {
    let n = b.len();
    for col in 0..n {
        let p = (col..n).max_by(|&i, &j| a[i][col].abs().total_cmp(&a[j][col].abs()))?;
        if a[p][col].abs() < 1e-300 {
            return None;
        }
        a.swap(col, p);
        b.swap(col, p);
        for row in col + 1..n {
            let k = a[row][col] / a[col][col];
            for j in col..n {
                a[row][j] -= k * a[col][j];
            }
            b[row] -= k * b[col];
        }
    }
    let mut x = vec![0.0; n];
    for i in (0..n).rev() {
        let s: f64 = (i + 1..n).map(|j| a[i][j] * x[j]).sum();
        x[i] = (b[i] - s) / a[i][i];
    }
    Some(x)
}

fn fit_series(line: &Line) -> SeriesFit {
    let freqs = log_freqs(FIT_F_LO, FIT_F_HI, 41);
    let r0 = line.at(0.0).r; // DC resistance exact by construction
    let target: Vec<(f64, f64, f64)> = freqs
        .iter()
        .map(|&f| {
            let a = line.at(f);
            (f, a.r, a.l)
        })
        .collect();
    let mut poles: Vec<f64> = FIT_POLES_HZ.to_vec();
    loop {
        // Unknowns: L0, R_1..R_K. Rows: relative error of R and of w L.
        let n = 1 + poles.len();
        let mut rows: Vec<(Vec<f64>, f64)> = Vec::new();
        for &(f, rt, lt) in &target {
            let w = 2.0 * std::f64::consts::PI * f;
            let mut re_row = vec![0.0];
            let mut im_row = vec![w / (w * lt)];
            for &fk in &poles {
                let x = f / fk;
                re_row.push(x * x / (1.0 + x * x) / rt);
                im_row.push(x / (1.0 + x * x) / (w * lt));
            }
            rows.push((re_row, (rt - r0) / rt));
            rows.push((im_row, 1.0));
        }
        let mut ata = vec![vec![0.0; n]; n];
        let mut atb = vec![0.0; n];
        for (row, y) in &rows {
            for i in 0..n {
                atb[i] += row[i] * y;
                for j in 0..n {
                    ata[i][j] += row[i] * row[j];
                }
            }
        }
        let x = solve(ata, atb).unwrap_or_else(|| vec![line.l_ext; n]);
        // Drop the most negative resistance and refit, so every element is passive.
        if let Some((worst, _)) = x[1..]
            .iter()
            .enumerate()
            .filter(|(_, v)| **v < 0.0)
            .min_by(|a, b| a.1.total_cmp(b.1))
        {
            if poles.len() > 1 {
                poles.remove(worst);
                continue;
            }
        }
        let mut fit = SeriesFit {
            r0,
            l0: x[0],
            cells: poles.iter().zip(&x[1..]).map(|(&fk, &rk)| (rk.max(0.0), fk)).collect(),
            max_err_r: 0.0,
            max_err_l: 0.0,
        };
        for &(f, rt, lt) in &target {
            let z = fit.z(f);
            fit.max_err_r = fit.max_err_r.max((z.re - rt).abs() / rt);
            fit.max_err_l = fit
                .max_err_l
                .max((z.im / (2.0 * std::f64::consts::PI * f) - lt).abs() / lt);
        }
        return fit;
    }
}

/// Default section count: each section at most lambda/20 at the top of the fit band.
pub fn default_sections(line: &Line, len: f64) -> usize {
    let lam = line.at(FIT_F_HI).wavelength();
    ((len / (lam / 20.0)).ceil() as usize).max(2)
}

/// The ladder's element values per section, so Rust can check what SPICE will see.
#[derive(Debug, Clone)]
pub struct Ladder {
    pub sections: usize,
    pub dx: f64,
    pub fit: SeriesFit,
    pub c: f64,
    pub g30: f64,
}

impl Ladder {
    pub fn new(line: &Line, len: f64, sections: usize) -> Ladder {
        Ladder {
            sections,
            dx: len / sections as f64,
            fit: line.fit_series(),
            c: line.c,
            // G of a capacitor with constant loss tangent rises with f; a SPICE resistor
            // cannot, so it is set exact at 30 GHz (dielectric loss is < 2 % of the total).
            g30: line.at(30e9).g,
        }
    }
    pub fn abcd(&self, f: f64) -> Abcd {
        let w = 2.0 * std::f64::consts::PI * f;
        let half = Abcd::shunt(c(self.g30 * self.dx / 2.0, w * self.c * self.dx / 2.0));
        let sec = half.then(Abcd::series(self.fit.z(f).scale(self.dx))).then(half);
        let mut m = sec;
        for _ in 1..self.sections {
            m = m.then(sec);
        }
        m
    }
    pub fn to_spice(&self, name: &str, line: &Line, len: f64) -> String {
        let mut s = String::new();
        let _ = writeln!(
            s,
            "* {name}: lossy microstrip {} over {} ground, w={:.3}um, l={:.3}um",
            line.metal,
            line.ground,
            line.w * 1e6,
            len * 1e6
        );
        let _ = writeln!(
            s,
            "* written by `ovarray tline`; own closed-form model, no field solver (see src/tline.rs)"
        );
        let _ = writeln!(
            s,
            "* Z0(30GHz)={:.2} ohm, eps_eff={:.3}, {} RLGC sections of {:.2} um",
            line.at(30e9).z0.re,
            line.eps_eff,
            self.sections,
            self.dx * 1e6
        );
        let _ = writeln!(
            s,
            "* series branch R0+L0+sum(Rk||Lk) fitted to R(f), L(f) over 1-100 GHz: max error R {:.2} %, L {:.3} %",
            self.fit.max_err_r * 100.0,
            self.fit.max_err_l * 100.0
        );
        let _ = writeln!(s, "* shunt G fixed at its 30 GHz value (tan_delta {})", line.tan_d);
        let _ = writeln!(s, ".subckt {name} a b gnd");
        let e = |v: f64| format!("{v:.6e}");
        for i in 0..self.sections {
            let n_in = if i == 0 { "a".to_string() } else { format!("n{i}") };
            let n_out = if i + 1 == self.sections {
                "b".to_string()
            } else {
                format!("n{}", i + 1)
            };
            let cap = self.c * self.dx / 2.0;
            let rg = 2.0 / (self.g30 * self.dx);
            let _ = writeln!(s, "C{i}a {n_in} gnd {}", e(cap));
            let _ = writeln!(s, "RG{i}a {n_in} gnd {}", e(rg));
            let _ = writeln!(s, "R{i}_0 {n_in} s{i}_r {}", e(self.fit.r0 * self.dx));
            let mut prev = format!("s{i}_r");
            let nk = self.fit.cells.len();
            let last = if nk == 0 { n_out.clone() } else { format!("s{i}_l") };
            let _ = writeln!(s, "L{i}_0 {prev} {last} {}", e(self.fit.l0 * self.dx));
            prev = last;
            for (k, &(rk, fk)) in self.fit.cells.iter().enumerate() {
                let nxt = if k + 1 == nk {
                    n_out.clone()
                } else {
                    format!("s{i}_{k}")
                };
                let rr = rk * self.dx;
                let _ = writeln!(s, "R{i}_{} {prev} {nxt} {}", k + 1, e(rr));
                let _ = writeln!(
                    s,
                    "L{i}_{} {prev} {nxt} {}",
                    k + 1,
                    e(rr / (2.0 * std::f64::consts::PI * fk))
                );
                prev = nxt;
            }
            let _ = writeln!(s, "C{i}b {n_out} gnd {}", e(cap));
            let _ = writeln!(s, "RG{i}b {n_out} gnd {}", e(rg));
        }
        let _ = writeln!(s, ".ends {name}");
        s
    }
}

/// Write a file through a temporary name, so a failure leaves nothing half-written.
/// Several files, all or none: every one is written beside its target first; only when all
/// are written are they renamed into place (a failure removes what was staged).
pub fn write_all_atomic(files: &[(PathBuf, String)]) -> Result<()> {
    let mut staged: Vec<PathBuf> = Vec::new();
    let mut made: Vec<PathBuf> = Vec::new();
    // every staging name is removed on SIGINT/SIGTERM too (src/cleanup.rs)
    let _guards: Vec<crate::cleanup::Temp> = files.iter().map(|(p, _)| crate::cleanup::Temp::new(&tmp_beside(p))).collect();
    let stage = |staged: &mut Vec<PathBuf>, made: &mut Vec<PathBuf>| -> Result<()> {
        for (path, text) in files {
            if let Some(dir) = path.parent().filter(|d| !d.as_os_str().is_empty()) {
                if !dir.exists() {
                    made.push(dir.to_path_buf());
                }
                std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
            }
            let tmp = tmp_beside(path);
            std::fs::write(&tmp, text).with_context(|| format!("cannot write {}", path.display()))?;
            staged.push(tmp);
        }
        Ok(())
    };
    if let Err(e) = stage(&mut staged, &mut made) {
        for t in &staged {
            let _ = std::fs::remove_file(t);
        }
        for d in made.iter().rev() {
            let _ = std::fs::remove_dir(d); // only if left empty
        }
        return Err(e);
    }
    for (i, ((path, _), tmp)) in files.iter().zip(&staged).enumerate() {
        if let Err(e) = std::fs::rename(tmp, path) {
            for t in &staged[i..] {
                let _ = std::fs::remove_file(t);
            }
            return Err(e).with_context(|| format!("cannot rename to {}", path.display()));
        }
    }
    Ok(())
}

/// `<path>.tmp~`: the staging name beside a target (appended, so a.toml and a.md differ).
fn tmp_beside(path: &Path) -> PathBuf {
    let mut s = path.as_os_str().to_owned();
    s.push(".tmp~");
    PathBuf::from(s)
}

pub fn write_atomic(path: &Path, text: &str) -> Result<()> {
    if let Some(dir) = path.parent().filter(|d| !d.as_os_str().is_empty()) {
        std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
    }
    let guard = crate::cleanup::Temp::new(&tmp_beside(path));
    let tmp = guard.path();
    if let Err(e) = std::fs::write(tmp, text) {
        let _ = std::fs::remove_file(tmp);
        return Err(e).with_context(|| format!("cannot write {}", tmp.display()));
    }
    if let Err(e) = std::fs::rename(tmp, path) {
        let _ = std::fs::remove_file(tmp);
        return Err(e).with_context(|| format!("cannot rename to {}", path.display()));
    }
    Ok(())
}

pub fn touchstone(line: &Line, len: f64) -> String {
    let mut s = String::from("! closed-form lossy microstrip (ovarray tline), 50 ohm\n# GHz S RI R 50\n");
    for k in 1..=100 {
        let f = k as f64 * 1e9;
        let (s11, s12, s21, s22) = line.abcd(f, len).s(50.0);
        let _ = writeln!(
            s,
            "{k} {:.9e} {:.9e} {:.9e} {:.9e} {:.9e} {:.9e} {:.9e} {:.9e}",
            s11.re, s11.im, s21.re, s21.im, s12.re, s12.im, s22.re, s22.im
        );
    }
    s
}

fn check_num(name: &str, v: f64, lo: f64, hi: f64) -> Result<()> {
    if !(v.is_finite() && v > lo && v <= hi) {
        bail!("{name} {v} is out of range ({lo} < {name} <= {hi})");
    }
    Ok(())
}

pub fn run(tech: &Tech, args: Args) -> Result<()> {
    if let Some(n) = &args.name {
        // a SPICE subcircuit and GDS cell name: one word
        if n.is_empty() || !n.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') || n.starts_with(|c: char| c.is_ascii_digit()) {
            bail!("--name {n:?} is not a plain name (letters, digits and _, not starting with a digit)");
        }
    }
    check_num("--freq (GHz)", args.freq, 0.0, 1000.0)?;
    check_num("--length (um)", args.length, 0.0, 1e5)?;
    let line = Line::new(tech, &args.metal, &args.ground, args.width)?;
    let f0 = args.freq * 1e9;
    let len = args.length * 1e-6;
    let a = line.at(f0);
    println!(
        "lossy microstrip: {} strip over {} ground (closed forms, no field solver)",
        line.metal, line.ground
    );
    println!(
        "  w = {:.3} um, t = {:.2} um, h = {:.2} um (ground top to strip bottom), er = {}, tan_delta = {}",
        line.w * 1e6,
        line.t * 1e6,
        line.h * 1e6,
        line.er,
        line.tan_d
    );
    println!(
        "  quasi-static (Hammerstad-Jensen): Z0 = {:.2} ohm, eps_eff = {:.3}",
        line.z0_qs, line.eps_eff
    );
    println!(
        "  R_dc strip = {:.3} ohm/mm (sheet*L/W), ground return width (Wheeler) = {:.1} um, EM limit {:.0} mA",
        line.r_dc_strip() * 1e-3,
        line.w_eff_ground() * 1e6,
        line.jmax_a_per_m * line.w * 1e3
    );
    println!("  f/GHz   R/(ohm/mm)  L/(pH/mm)  C/(fF/mm)  G/(mS/mm)  Re Z0   loss/(dB/mm)  Q");
    let mut fl: Vec<f64> = vec![1.0, 10.0, 30.0, 60.0, 100.0];
    if !fl.contains(&args.freq) {
        fl.push(args.freq);
        fl.sort_by(|a, b| a.total_cmp(b));
    }
    for f in fl {
        let p = line.at(f * 1e9);
        println!(
            "  {:6.1}  {:10.3}  {:9.1}  {:9.1}  {:9.4}  {:6.2}  {:12.3}  {:5.1}",
            f,
            p.r * 1e-3,
            p.l * 1e9,
            p.c * 1e12,
            p.g * 1e0,
            p.z0.re,
            p.alpha_db_per_mm(),
            p.q()
        );
    }
    println!(
        "  at {:.1} GHz: lambda_g = {:.0} um, quarter wave = {:.0} um; a {:.0} um line loses {:.3} dB",
        args.freq,
        a.wavelength() * 1e6,
        a.wavelength() * 0.25e6,
        args.length,
        a.alpha_db_per_mm() * args.length * 1e-3
    );
    if let Some(ph) = args.stub_ph {
        let s = line.stub_for_l(ph * 1e-12, f0)?;
        println!(
            "  shorted stub for {ph:.1} pH at {:.1} GHz: length {:.1} um, Zin = {:.3} + j{:.2} ohm, Q = {:.1}",
            args.freq,
            s.len * 1e6,
            s.zin.re,
            s.zin.im,
            s.q
        );
    }
    if let Some(ph) = args.series_ph {
        let s = line.series_inductor(ph * 1e-12, f0)?;
        println!(
            "  series line inductor {ph:.1} pH: length {:.1} um, R({:.1} GHz) = {:.3} ohm, C to ground {:.2} fF each end, Q = {:.1}",
            s.len * 1e6,
            args.freq,
            s.r,
            s.c_end * 1e15,
            s.q
        );
    }
    if let Some(path) = &args.spice {
        let n = args.sections.unwrap_or_else(|| default_sections(&line, len));
        if n == 0 || n > 10000 {
            bail!("--sections {n} is out of range (1..10000)");
        }
        let name = args.name.clone().unwrap_or_else(|| default_name(&line, len));
        let lad = Ladder::new(&line, len, n);
        write_atomic(path, &lad.to_spice(&name, &line, len))?;
        println!(
            "  SPICE ladder {name}: {n} sections -> {} (fit error R {:.2} %, L {:.3} % over 1-100 GHz)",
            path.display(),
            lad.fit.max_err_r * 100.0,
            lad.fit.max_err_l * 100.0
        );
    }
    if let Some(path) = &args.touchstone {
        write_atomic(path, &touchstone(&line, len))?;
        println!("  closed-form S-parameters -> {}", path.display());
    }
    if let Some(path) = &args.gds {
        let name = args.name.clone().unwrap_or_else(|| default_name(&line, len));
        let d = draw::meander(tech, &line, &name, args.length, args.max_run)?;
        let lib = crate::gds::to_library(&d.cell, &[])?;
        let cdl_path = path.with_extension("cdl");
        let dev = format!("res_{}", line.metal.to_lowercase());
        // both views or neither: the CDL first, the GDS last
        write_atomic(&cdl_path, &draw::cdl(&d, &name, &dev))?;
        crate::gds::write(path, &lib)?;
        println!(
            "  drawn {name}: centreline {:.3} um (model {:.3} um) in {} run(s) of {:.2} um at a {:.0} um pitch \
             (coupling {:.3} <= {}), ports A ({:.2}, {:.2}) B ({:.2}, {:.2}) um -> {}, {}",
            d.drawn_nm as f64 * 1e-3,
            d.model_um,
            d.sections,
            d.run_nm as f64 * 1e-3,
            d.pitch_nm as f64 * 1e-3,
            d.coupling,
            draw::K_MAX,
            d.port_a.0 as f64 * 1e-3,
            d.port_a.1 as f64 * 1e-3,
            d.port_b.0 as f64 * 1e-3,
            d.port_b.1 as f64 * 1e-3,
            path.display(),
            cdl_path.display()
        );
        println!(
            "  its {} square bend(s) add about {:.2} fF each: worth {:.1} um more line ({:.1} % of it) at the model's C",
            2 * (d.sections - 1),
            d.bend_c * 1e15,
            d.bend_len_m * 1e6,
            100.0 * d.bend_len_m / (d.drawn_nm as f64 * 1e-9)
        );
    }
    Ok(())
}

pub fn default_name(line: &Line, len: f64) -> String {
    format!("tl_{}_w{}_l{}", line.metal.to_lowercase(), fmt_um(line.w), fmt_um(len))
}

fn fmt_um(v: f64) -> String {
    format!("{:.2}", v * 1e6)
        .trim_end_matches('0')
        .trim_end_matches('.')
        .replace('.', "p")
}

#[cfg(test)]
mod tests;
