//! Reader for the device bench's sweeps (build/device/<corner>/sweep_<topology>.csv and
//! summary.toml) and the unit's two-port at any density, interpolated in Y.
use crate::tline::cx::{C64, ONE, c, r};
use anyhow::{Context, Result, bail};
use std::path::Path;

pub const HEADER: &str = "topology,corner,nx,vbe_v,ic_ma,jc_ma_per_emitter,ft_ghz,fmax_ghz,mag_db,k,\
s11_re,s11_im,s12_re,s12_im,s21_re,s21_im,s22_re,s22_im,ib_ua,vbe_tc_mv_k,vt_eff_mv,vt_b_mv,vbe_tc_ib_mv_k";
pub const Z0: f64 = 50.0;

#[derive(Debug, Clone)]
pub struct Point {
    pub nx: u32,
    pub vbe: f64,
    pub ic_ma: f64,
    pub jc: f64,
    pub ft_ghz: f64,
    pub fmax_ghz: f64,
    pub mag_db: f64,
    pub k: f64,
    /// Base current of the (CE) device, uA; dVBE/dT at constant IC, mV/K (negative);
    /// isothermal dVBE/dln IC (n VT with the series resistances), mV.
    pub ib_ua: f64,
    pub vbe_tc_mv_k: f64,
    pub vt_eff_mv: f64,
    /// The same two for the base current: isothermal dVBE/dln IB, mV; dVBE/dT at constant
    /// IB, mV/K (negative).
    pub vt_b_mv: f64,
    pub vbe_tc_ib_mv_k: f64,
    /// Y-parameters (S), common emitter (or cascode), unit of nx emitters.
    pub y: [C64; 4],
}

#[derive(Debug, Clone)]
pub struct Sweep {
    pub topology: String,
    pub corner: String,
    pub points: Vec<Point>,
}

#[derive(Debug, Clone)]
pub struct Summary {
    pub vknee_v: f64,
    pub icmax_per_emitter_ma: f64,
    pub bvceo_v: f64,
    pub bvcbo_v: f64,
    /// VCE of the cascode's lower (CE) device in the bench, `[cascode].vce_ce_max_v`.
    pub vce_ce_cascode_v: f64,
}

/// Two-port S (50 ohm) to Y.
pub fn s_to_y(s: [C64; 4]) -> [C64; 4] {
    let [s11, s12, s21, s22] = s;
    let d = (ONE + s11) * (ONE + s22) - s12 * s21;
    let k = 1.0 / Z0;
    [
        (((ONE - s11) * (ONE + s22) + s12 * s21) / d).scale(k),
        (s12.scale(-2.0) / d).scale(k),
        (s21.scale(-2.0) / d).scale(k),
        (((ONE + s11) * (ONE - s22) + s12 * s21) / d).scale(k),
    ]
}

fn num(f: &str, what: &str, line: usize) -> Result<f64> {
    let v = f.trim();
    if v.eq_ignore_ascii_case("nan") {
        return Ok(f64::NAN);
    }
    v.parse::<f64>()
        .with_context(|| format!("line {line}: bad number '{v}' in column {what}"))
}

pub fn read_sweep(path: &Path, topology: &str, corner: &str, nx_range: (u32, u32)) -> Result<Sweep> {
    let text =
        std::fs::read_to_string(path).with_context(|| format!("device sweep {} not readable", path.display()))?;
    parse_sweep(&text, topology, corner, nx_range).with_context(|| format!("device sweep {}", path.display()))
}

pub fn parse_sweep(text: &str, topology: &str, corner: &str, nx_range: (u32, u32)) -> Result<Sweep> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, h)) if h.trim() == HEADER => {}
        _ => bail!("header is not the documented one ({HEADER})"),
    }
    let cols: Vec<&str> = HEADER.split(',').collect();
    let mut points = Vec::new();
    for (n, line) in lines.filter(|(_, l)| !l.trim().is_empty()) {
        let ln = n + 1;
        let f: Vec<&str> = line.split(',').collect();
        if f.len() != cols.len() {
            bail!("line {ln}: {} fields, expected {}", f.len(), cols.len());
        }
        if f[0].trim() != topology || f[1].trim() != corner {
            bail!(
                "line {ln}: row is {}/{}, file should hold {topology}/{corner} only",
                f[0].trim(),
                f[1].trim()
            );
        }
        let v: Vec<f64> = (2..cols.len()).map(|i| num(f[i], cols[i], ln)).collect::<Result<_>>()?;
        let nx = v[0];
        if nx.fract() != 0.0 || nx < nx_range.0 as f64 || nx > nx_range.1 as f64 {
            bail!("line {ln}: nx {nx} outside {}..{}", nx_range.0, nx_range.1);
        }
        for (i, name) in [(1, "vbe_v"), (2, "ic_ma"), (3, "jc_ma_per_emitter")] {
            if !(v[i].is_finite() && v[i] > 0.0) {
                bail!("line {ln}: {name} must be a positive number");
            }
        }
        let s = [c(v[8], v[9]), c(v[10], v[11]), c(v[12], v[13]), c(v[14], v[15])];
        if s.iter().any(|z| !(z.re.is_finite() && z.im.is_finite())) {
            bail!("line {ln}: S-parameters must be finite");
        }
        let pos = |x: f64| x.is_finite() && x > 0.0;
        if !(pos(v[16]) && pos(-v[17]) && pos(v[18]) && pos(v[19]) && pos(-v[20])) {
            bail!("line {ln}: ib_ua, vt_eff_mv and vt_b_mv must be positive, vbe_tc_mv_k and vbe_tc_ib_mv_k negative");
        }
        points.push(Point {
            nx: nx as u32,
            vbe: v[1],
            ic_ma: v[2],
            jc: v[3],
            ft_ghz: v[4],
            fmax_ghz: v[5],
            mag_db: v[6],
            k: v[7],
            ib_ua: v[16],
            vbe_tc_mv_k: v[17],
            vt_eff_mv: v[18],
            vt_b_mv: v[19],
            vbe_tc_ib_mv_k: v[20],
            y: s_to_y(s),
        });
    }
    if points.is_empty() {
        bail!("no data rows");
    }
    points.sort_by(|a, b| (a.nx, a.jc).partial_cmp(&(b.nx, b.jc)).unwrap());
    Ok(Sweep {
        topology: topology.into(),
        corner: corner.into(),
        points,
    })
}

impl Sweep {
    pub fn nxs(&self) -> Vec<u32> {
        let mut v: Vec<u32> = self.points.iter().map(|p| p.nx).collect();
        v.dedup();
        v
    }
    pub fn of(&self, nx: u32) -> Vec<&Point> {
        self.points.iter().filter(|p| p.nx == nx).collect()
    }
    pub fn jc_range(&self, nx: u32) -> (f64, f64) {
        let p = self.of(nx);
        (
            p.first().map_or(f64::NAN, |p| p.jc),
            p.last().map_or(f64::NAN, |p| p.jc),
        )
    }
    /// The two bracketing points and the weight of the upper one.
    fn bracket(&self, nx: u32, jc: f64) -> Result<(&Point, &Point, f64)> {
        let p = self.of(nx);
        if p.len() < 2 {
            bail!("{} sweep has fewer than two bias points for Nx={nx}", self.topology);
        }
        let (lo, hi) = (p[0].jc, p[p.len() - 1].jc);
        if !(jc >= lo * (1.0 - 1e-9) && jc <= hi * (1.0 + 1e-9)) {
            bail!(
                "{} sweep covers {lo:.3}..{hi:.3} mA/emitter for Nx={nx}; {jc:.3} is outside it",
                self.topology
            );
        }
        let i = p.windows(2).position(|w| jc <= w[1].jc).unwrap_or(p.len() - 2);
        let (a, b) = (p[i], p[i + 1]);
        let t = ((jc - a.jc) / (b.jc - a.jc)).clamp(0.0, 1.0);
        Ok((a, b, t))
    }
    /// Unit Y at a collector density, linear in density (Y varies smoothly; S does not).
    pub fn y_at(&self, nx: u32, jc: f64) -> Result<[C64; 4]> {
        let (a, b, t) = self.bracket(nx, jc)?;
        Ok(std::array::from_fn(|i| a.y[i].scale(1.0 - t) + b.y[i].scale(t)))
    }
    pub fn field_at(&self, nx: u32, jc: f64, get: fn(&Point) -> f64) -> Result<f64> {
        let (a, b, t) = self.bracket(nx, jc)?;
        Ok(get(a) * (1.0 - t) + get(b) * t)
    }
    /// Peak fMAX (or MAG/MSG when fMAX is missing) and its density, per Nx.
    pub fn peak(&self, nx: u32) -> Option<(f64, f64, &'static str)> {
        let p = self.of(nx);
        let by = |get: fn(&Point) -> f64, name: &'static str| {
            p.iter()
                .filter(|q| get(q).is_finite())
                .max_by(|a, b| get(a).total_cmp(&get(b)))
                .map(|q| (get(q), q.jc, name))
        };
        by(|q| q.fmax_ghz, "fmax_ghz").or_else(|| by(|q| q.mag_db, "mag_db"))
    }
}

pub fn read_summary(path: &Path) -> Result<Summary> {
    let text =
        std::fs::read_to_string(path).with_context(|| format!("device summary {} not readable", path.display()))?;
    let v: toml::Table =
        crate::tech::from_toml(&text, path)?;
    let get = |k: &str| -> Result<f64> {
        let x = v
            .get(k)
            .and_then(|x| x.as_float().or_else(|| x.as_integer().map(|i| i as f64)))
            .with_context(|| format!("device summary {}: no number '{k}'", path.display()))?;
        if !(x.is_finite() && x > 0.0) {
            bail!(
                "device summary {}: '{k}' = {x} is not a positive number",
                path.display()
            );
        }
        Ok(x)
    };
    Ok(Summary {
        vknee_v: get("vknee_v")?,
        icmax_per_emitter_ma: get("icmax_per_emitter_ma")?,
        bvceo_v: get("bvceo_v")?,
        bvcbo_v: get("bvcbo_v")?,
        vce_ce_cascode_v: v
            .get("cascode")
            .and_then(|c| c.get("vce_ce_max_v"))
            .and_then(|x| x.as_float())
            .filter(|x| x.is_finite() && *x > 0.0)
            .with_context(|| format!("device summary {}: no positive [cascode].vce_ce_max_v", path.display()))?,
    })
}

/// Rollett K from Y (reference-free form).
pub fn k_factor(y: [C64; 4]) -> f64 {
    let [y11, y12, y21, y22] = y;
    let p = y12 * y21;
    (2.0 * y11.re * y22.re - p.re) / p.abs()
}

/// Y -> Z of a two-port.
pub fn inv2(m: [C64; 4]) -> [C64; 4] {
    let det = m[0] * m[3] - m[1] * m[2];
    [m[3] / det, -(m[1] / det), -(m[2] / det), m[0] / det]
}

pub fn scale(m: [C64; 4], k: f64) -> [C64; 4] {
    m.map(|z| z.scale(k))
}

pub fn add_z(m: [C64; 4], z: [C64; 4]) -> [C64; 4] {
    std::array::from_fn(|i| m[i] + z[i])
}

pub fn zero() -> C64 {
    r(0.0)
}
