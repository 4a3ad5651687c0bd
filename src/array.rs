//! `ovarray array`: tile npn13G2 unit cells with per-unit rppd base ballast into a power
//! cell and write its views: GDS, LEF, SPICE, CDL and the placement file. Optionally each
//! unit gets emitter degeneration (`--emitter-ohm`, `--emitter-cap-ff`): an rppd Re and a
//! cap_cmim Ce from its own emitter node `e<i>` to pin E (src/array/degen.rs), and with
//! `--emitter-sense-ohm` an rppd Rs from `e<i>` to the sense pin ES: the sense bus is the
//! average of the units' emitter voltages, which a stage's bias reference rides on so that
//! the emitter drop's common part does not come off the bias under drive.
//!
//! Everything goes into a temporary folder first and is renamed into DIR at the end, so a
//! bad input or a failure leaves no half-written view behind.

pub mod degen;
pub mod extra;
pub mod plan;
pub mod rc;

use crate::gds::{self, Rect};
use crate::lef::{self, LefPinSpec};
use crate::netlist::{self, Netlist};
use crate::pcell::{self, CmimGeom, NpnGeom, RppdGeom, Spec};
use crate::place;
use crate::tech::Tech;
use crate::thermal;
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// Largest array side: beyond 16x16 the collector plate and emitter rails of a 3 mA/emitter
/// array no longer fit a driver-sized block.
pub const MAX_SIDE: u32 = 16;
/// Longest ballast rppd body drawn (um): a longer one is a layout problem, not a ballast.
pub const RPPD_L_MAX_UM: f64 = 100.0;
/// Preferred ballast body width (um): wider than minimum for matching (proc MATRPPD).
pub const RPPD_W_PREF_UM: f64 = 1.0;
/// Longest column of emitter-cap plates per unit (um): beyond it the cap does not belong in
/// the array tile.
pub const CE_COLUMN_MAX_UM: f64 = 1000.0;

#[derive(clap::Args, Debug, Clone)]
#[command(after_help = "Writes into --out: <cell>.gds (kit PCells via KLayout, cached), <cell>.lef, \
<cell>.sp (.subckt <cell> C B E SUB, XQ<i>/XR<i>, base node b<i>), <cell>.cdl (LVS netlist) and \
<cell>.place.csv (unit i = netlist unit i, emitter centre in nm) and <cell>_th.sp (thermal view, \
ovarray thermal). With --rf-cap-ff: RC ballast, pins C B E SUB BB (B: RF through a cap_cmim per \
unit; BB: DC bias through the folded rppd per unit). With --emitter-ohm (either ballast): per unit \
an rppd Re (XRE<i>) from the HBT's own emitter node e<i> to E, and with --emitter-cap-ff a \
cap_cmim Ce (XCE<i>) across it; pins unchanged. With --emitter-sense-ohm also an rppd Rs \
(XRS<i>) from e<i> to the sense pin ES (last pin). Buses are sized for 3 mA per \
emitter (EM rule, proc 2.15). Bad input leaves no files.\n\
Environment: PDK_ROOT (kit), OV_PCELL_CACHE, OV_KLAYOUT (KLayout binary, default klayout).")]
pub struct Args {
    /// Emitters per unit cell (npn13G2 Nx, 1..10; the model scales with Nx only)
    #[arg(long)]
    pub nx: u32,
    /// Units in one row (1D array); or give --rows and --cols
    #[arg(long, conflicts_with_all = ["rows", "cols"])]
    pub units: Option<u32>,
    /// Rows of units (2D array, with --cols)
    #[arg(long, requires = "cols")]
    pub rows: Option<u32>,
    /// Columns of units (2D array, with --rows)
    #[arg(long, requires = "rows")]
    pub cols: Option<u32>,
    /// Base ballast per unit in ohm, drawn as an rppd (the drawn value is reported)
    #[arg(long)]
    pub ballast_ohm: f64,
    /// RC ballast: per-unit RF cap_cmim from pin B to the base, in fF (the ballast rppd then
    /// comes from the bias pin BB, folded into series segments)
    #[arg(long)]
    pub rf_cap_ff: Option<f64>,
    /// Emitter degeneration: per-unit rppd from the unit's emitter e<i> to pin E, in ohm
    /// (body width from EM at Nx x Icmax; the drawn value is reported)
    #[arg(long)]
    pub emitter_ohm: Option<f64>,
    /// Per-unit cap_cmim across the emitter rppd (RF bypass), in fF; needs --emitter-ohm.
    /// Split into equal parallel plates when one would exceed MIM.g
    #[arg(long)]
    pub emitter_cap_ff: Option<f64>,
    /// Emitter sense tap: per-unit rppd from the unit's emitter e<i> to pin ES, in ohm; needs
    /// --emitter-ohm. Pin ES is then the average of the units' emitter voltages
    #[arg(long)]
    pub emitter_sense_ohm: Option<f64>,
    /// Output folder for the views
    #[arg(long)]
    pub out: PathBuf,
    /// Cell name (default npa_<R>x<C>_nx<N>)
    #[arg(long)]
    pub name: Option<String>,
    /// PCell cache folder (default $OV_PCELL_CACHE or build/pcells)
    #[arg(long)]
    pub pcell_cache: Option<PathBuf>,
}

/// Checked inputs.
#[derive(Debug, Clone)]
pub struct Params {
    pub nx: u32,
    pub rows: u32,
    pub cols: u32,
    pub ballast_ohm: f64,
    pub rf_cap_ff: Option<f64>,
    /// Emitter degeneration (checked: positive, cap only with a resistor).
    pub degen: Option<DegenParams>,
    pub name: String,
    pub out: PathBuf,
    pub cache: PathBuf,
}

/// Checked emitter degeneration inputs: Re in ohm, optional Ce in fF, optional sense tap Rs
/// in ohm.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DegenParams {
    pub emitter_ohm: f64,
    pub emitter_cap_ff: Option<f64>,
    pub sense_ohm: Option<f64>,
}

impl DegenParams {
    /// One-line errors for a non-positive or non-finite value and for a cap or a sense tap
    /// without a resistor.
    pub fn check(ohm: Option<f64>, cap_ff: Option<f64>, sense_ohm: Option<f64>) -> Result<Option<DegenParams>> {
        let Some(r) = ohm else {
            if let Some(c) = cap_ff {
                bail!("--emitter-cap-ff {c} needs --emitter-ohm (the cap bypasses the emitter resistor)");
            }
            if let Some(s) = sense_ohm {
                bail!("--emitter-sense-ohm {s} needs --emitter-ohm (the tap senses the emitter resistor's drop)");
            }
            return Ok(None);
        };
        if !r.is_finite() || r <= 0.0 {
            bail!("--emitter-ohm {r} is not a positive resistance");
        }
        if let Some(c) = cap_ff {
            if !c.is_finite() || c <= 0.0 {
                bail!("--emitter-cap-ff {c} is not a positive capacitance");
            }
        }
        if let Some(v) = sense_ohm {
            if !v.is_finite() || v <= 0.0 {
                bail!("--emitter-sense-ohm {v} is not a positive resistance");
            }
        }
        Ok(Some(DegenParams {
            emitter_ohm: r,
            emitter_cap_ff: cap_ff,
            sense_ohm,
        }))
    }
}

impl Params {
    pub fn from_args(tech: &Tech, a: &Args) -> Result<Params> {
        let (rows, cols) = match (a.units, a.rows, a.cols) {
            (Some(n), None, None) => (1, n),
            (None, Some(r), Some(c)) => (r, c),
            _ => bail!("give --units N, or --rows R and --cols C"),
        };
        if rows == 0 || cols == 0 {
            bail!("array has 0 units ({rows}x{cols})");
        }
        if rows > MAX_SIDE || cols > MAX_SIDE {
            bail!("array {rows}x{cols} is larger than {MAX_SIDE}x{MAX_SIDE} units");
        }
        let (lo, hi) = (tech.npn.nx_min, tech.npn.nx_max);
        if a.nx < lo || a.nx > hi {
            bail!("--nx {} outside the npn13G2 range {lo}..{hi}", a.nx);
        }
        if !a.ballast_ohm.is_finite() || a.ballast_ohm <= 0.0 {
            bail!("--ballast-ohm {} is not a positive resistance", a.ballast_ohm);
        }
        if let Some(f) = a.rf_cap_ff {
            if !f.is_finite() || f <= 0.0 {
                bail!("--rf-cap-ff {f} is not a positive capacitance");
            }
        }
        let degen = DegenParams::check(a.emitter_ohm, a.emitter_cap_ff, a.emitter_sense_ohm)?;
        let name = a
            .name
            .clone()
            .unwrap_or_else(|| format!("npa_{rows}x{cols}_nx{}", a.nx));
        if name.is_empty()
            || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
            || name.starts_with(|c: char| c.is_ascii_digit())
        {
            bail!("cell name '{name}' must be letters, digits and '_', not starting with a digit");
        }
        Ok(Params {
            nx: a.nx,
            rows,
            cols,
            ballast_ohm: a.ballast_ohm,
            rf_cap_ff: a.rf_cap_ff,
            degen,
            name,
            out: a.out.clone(),
            cache: a.pcell_cache.clone().unwrap_or_else(pcell::default_cache),
        })
    }
}

/// Drawn rppd for a ballast value, valued with the kit PCell's formula
/// R = Rsh * l / (w + dw) + 2 * Rz / w ([rppd] sheet_ohm_sq, width_delta_um, end_res_ohm_um;
/// `tech::Rppd::ohm`).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ballast {
    pub w_nm: i64,
    pub l_nm: i64,
    pub r_ohm: f64,
}

/// Nominal resistance (ohm) of a drawn rppd body, w and l in nm (the kit PCell's value).
pub fn rppd_ohm(tech: &Tech, w_nm: i64, l_nm: i64) -> f64 {
    tech.rppd.ohm(w_nm as f64 / 1000.0, l_nm as f64 / 1000.0)
}

/// Choose w and l (10 nm / 5 nm steps) for `r_ohm`, with w at most `w_max_nm`.
/// Prefer w = 1 um; narrow to the minimum width for large values, widen for small ones.
pub fn ballast(tech: &Tech, r_ohm: f64, w_max_nm: i64) -> Result<Ballast> {
    ballast_upto(tech, r_ohm, w_max_nm, RPPD_L_MAX_UM, RPPD_W_PREF_UM)
}

/// As `ballast`, with the body allowed up to `l_max_um` (RC: the folded total) and the
/// preferred width `w_pref_um` (RC: the minimum, so the fold stays short; the rppd's own
/// mismatch, MATRPPD, is still negligible against the HBT's there).
pub fn ballast_upto(tech: &Tech, r_ohm: f64, w_max_nm: i64, l_max_um: f64, w_pref_um: f64) -> Result<Ballast> {
    let rp = &tech.rppd;
    let l_min = rp.l_min_um;
    let w_min = rp.w_min_um;
    let l_for = |w: f64| rp.l_um_for(r_ohm, w);
    let mut w = w_pref_um;
    if l_for(w) > l_max_um {
        w = w_min;
    }
    if l_for(w) < l_min {
        w = rp.w_um_for(r_ohm, l_min);
    }
    let w_nm = (((w * 1000.0) / 10.0).ceil() as i64 * 10).max((w_min * 1000.0).round() as i64);
    let r_lo = rp.ohm(w_max_nm as f64 / 1000.0, l_min);
    let r_hi = rp.ohm(w_min, l_max_um);
    if w_nm > w_max_nm {
        bail!("ballast {r_ohm} ohm is impossible: an rppd in this unit pitch gives at least {r_lo:.1} ohm");
    }
    let l = l_for(w_nm as f64 / 1000.0);
    if l > l_max_um {
        bail!("ballast {r_ohm} ohm is impossible: an rppd up to {l_max_um} um long gives at most {r_hi:.0} ohm");
    }
    let l_nm = ((l * 1000.0 / 5.0).round() as i64 * 5).max((l_min * 1000.0).round() as i64);
    Ok(Ballast {
        w_nm,
        l_nm,
        r_ohm: rppd_ohm(tech, w_nm, l_nm),
    })
}

/// Drawn emitter resistor: rppd w/l (nm), nominal ohm (kit PCell formula), the body's
/// MATRPPD mismatch sigma(dR/R) = k / sqrt(w l), and the EM width it was sized from.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EmitterRe {
    pub w_nm: i64,
    pub l_nm: i64,
    pub r_ohm: f64,
    pub sigma: f64,
    pub w_em_nm: i64,
}

/// Re for `r_ohm` in a unit of `nx` emitters: body width for Nx x Icmax at the rppd jmax
/// (tech [rppd] jmax_ma_per_um), at least the rppd minimum; wider when the body would be
/// shorter than the minimum length at that width. At most `w_max_nm` wide (unrotated in the
/// unit pitch) and RPPD_L_MAX_UM long.
pub fn emitter_re(tech: &Tech, r_ohm: f64, nx: u32, w_max_nm: i64) -> Result<EmitterRe> {
    let rp = &tech.rppd;
    let i_unit = nx as f64 * tech.npn.icmax_per_emitter_ma;
    let ceil10 = |um: f64| ((um * 100.0 - 1e-9).ceil() as i64) * 10;
    let w_em_nm = ceil10(i_unit / rp.jmax_ma_per_um).max(ceil10(rp.w_min_um));
    let mut w_nm = w_em_nm;
    let mut why = format!("EM: {i_unit} mA at {} mA/um", rp.jmax_ma_per_um);
    if rp.l_um_for(r_ohm, w_nm as f64 / 1000.0) < rp.l_min_um {
        w_nm = w_nm.max(ceil10(rp.w_um_for(r_ohm, rp.l_min_um)));
        why = format!("{r_ohm} ohm at the {} um minimum length", rp.l_min_um);
    }
    if w_nm > w_max_nm {
        bail!(
            "--emitter-ohm {r_ohm} at Nx={nx} needs an rppd {:.2} um wide ({why}); the unit pitch holds at most {:.2} um",
            w_nm as f64 / 1000.0,
            w_max_nm as f64 / 1000.0
        );
    }
    let w = w_nm as f64 / 1000.0;
    let l = rp.l_um_for(r_ohm, w);
    if l > RPPD_L_MAX_UM {
        bail!(
            "--emitter-ohm {r_ohm} is too large to draw: an rppd {w:.2} um wide (EM) needs {l:.1} um, at most {RPPD_L_MAX_UM} um"
        );
    }
    let l_nm = ((l * 1000.0 / 5.0).round() as i64 * 5).max((rp.l_min_um * 1000.0).round() as i64);
    let lu = l_nm as f64 / 1000.0;
    Ok(EmitterRe {
        w_nm,
        l_nm,
        r_ohm: rppd_ohm(tech, w_nm, l_nm),
        sigma: rp.match_nm / 1000.0 / (w * lu).sqrt(),
        w_em_nm,
    })
}

/// Drawn emitter cap: `plates` equal MIMs of w (x) x l (y) nm in parallel, total nominal fF.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EmitterCe {
    pub w_nm: i64,
    pub l_nm: i64,
    pub plates: u32,
    pub c_ff: f64,
}

/// Ce of `c_ff` in a column at most `w_max_nm` wide: square plate when it fits, else full
/// width and longer; the fewest equal plates each within MIM.g; the column (plates + MIM
/// gaps) at most CE_COLUMN_MAX_UM long. Sides on 10 nm.
pub fn emitter_ce(tech: &Tech, c_ff: f64, w_max_nm: i64) -> Result<EmitterCe> {
    let m = Mim::new(tech)?;
    let (w_min, a_min, a_max) = (m.w_min, m.a_min, m.a_max);
    let w_nm = r10(m.width_um(c_ff, w_max_nm));
    let wu = w_nm as f64 / 1000.0;
    let mut n = 1u32;
    let l_nm = loop {
        let l_nm = r10(m.length_um(c_ff / n as f64, wu));
        if wu * (l_nm as f64 / 1000.0) <= a_max || n >= 1000 {
            break l_nm;
        }
        n += 1;
    };
    let lu = l_nm as f64 / 1000.0;
    if wu < w_min || lu < w_min || wu * lu < a_min {
        bail!("--emitter-cap-ff {c_ff} is below the smallest cap_cmim (MIM.a {w_min} um, MIM.f {a_min} um^2)");
    }
    let column = n as f64 * lu + (n - 1) as f64 * degen::MIM_GAP as f64 / 1000.0;
    if column > CE_COLUMN_MAX_UM {
        bail!(
            "--emitter-cap-ff {c_ff} is too large to draw: {n} plate(s) {wu:.2} x {lu:.2} um in this unit pitch make a {column:.0} um column (at most {CE_COLUMN_MAX_UM} um)"
        );
    }
    Ok(EmitterCe {
        w_nm,
        l_nm,
        plates: n,
        c_ff: n as f64 * cmim_ff(tech, w_nm, l_nm),
    })
}

/// What a compile produced (for the caller's report and for tests).
pub struct Compiled {
    pub name: String,
    pub size_um: (f64, f64),
    pub ballast: Ballast,
    /// RC ballast: the per-unit cap and the number of rppd segments.
    pub rf_cap: Option<(RfCap, u32)>,
    /// Emitter degeneration: the drawn Re and Ce.
    pub degen: Option<(EmitterRe, Option<EmitterCe>)>,
    /// Emitter sense tap: the drawn Rs per unit.
    pub sense: Option<Ballast>,
    /// Block size without the degeneration tile (the same array otherwise), um.
    pub size_plain_um: Option<(f64, f64)>,
    pub pcells_generated: usize,
    pub files: Vec<PathBuf>,
    pub report: Vec<String>,
}

pub fn run(tech: &Tech, args: Args) -> Result<()> {
    let t0 = Instant::now();
    let p = Params::from_args(tech, &args)?;
    let c = compile(tech, &p)?;
    let ms = t0.elapsed().as_secs_f64() * 1000.0;
    println!(
        "array {}: {}x{} units of npn13G2 Nx={}, size {:.2} x {:.2} um ({:.4} mm^2)",
        c.name,
        p.rows,
        p.cols,
        p.nx,
        c.size_um.0,
        c.size_um.1,
        c.size_um.0 * c.size_um.1 * 1e-6
    );
    match c.rf_cap {
        None => println!(
            "ballast: asked {} ohm, drawn rppd w={:.3} um l={:.3} um = {:.1} ohm nominal",
            p.ballast_ohm,
            c.ballast.w_nm as f64 / 1000.0,
            c.ballast.l_nm as f64 / 1000.0,
            c.ballast.r_ohm
        ),
        Some((cap, n)) => {
            println!(
                "RC ballast: DC from BB through {n} rppd w={:.3} um l={:.3} um in series = {:.1} ohm nominal (asked {} ohm)",
                c.ballast.w_nm as f64 / 1000.0,
                c.ballast.l_nm as f64 / 1000.0,
                c.ballast.r_ohm,
                p.ballast_ohm
            );
            println!(
                "RC ballast: RF from B through cap_cmim w={:.2} um l={:.2} um = {:.1} fF nominal (asked {} fF)",
                cap.w_nm as f64 / 1000.0,
                cap.l_nm as f64 / 1000.0,
                cap.c_ff,
                p.rf_cap_ff.unwrap_or(0.0)
            );
        }
    }
    if let (Some((re, ce)), Some(dp)) = (c.degen, p.degen) {
        let i_unit = p.nx as f64 * tech.npn.icmax_per_emitter_ma;
        println!(
            "emitter degeneration: Re rppd w={:.3} um (EM width {:.2} um for {i_unit} mA at {} mA/um) l={:.3} um = {:.2} ohm nominal (asked {} ohm), \
             body mismatch sigma(dR/R) {:.2} % (MATRPPD {} nm / sqrt(w l)); at Icmax {:.0} mV, {:.2} mW per unit",
            re.w_nm as f64 / 1000.0,
            re.w_em_nm as f64 / 1000.0,
            tech.rppd.jmax_ma_per_um,
            re.l_nm as f64 / 1000.0,
            re.r_ohm,
            dp.emitter_ohm,
            100.0 * re.sigma,
            tech.rppd.match_nm,
            i_unit * re.r_ohm,
            i_unit * i_unit * re.r_ohm * 1e-3
        );
        if let Some(ce) = ce {
            println!(
                "emitter degeneration: Ce {} x cap_cmim w={:.2} um l={:.2} um in parallel = {:.1} fF nominal (asked {} fF)",
                ce.plates,
                ce.w_nm as f64 / 1000.0,
                ce.l_nm as f64 / 1000.0,
                ce.c_ff,
                dp.emitter_cap_ff.unwrap_or(0.0)
            );
        }
        if let (Some(rs), Some(asked)) = (c.sense, dp.sense_ohm) {
            println!(
                "emitter sense tap: Rs rppd w={:.3} um l={:.3} um = {:.1} ohm nominal (asked {asked} ohm) from each e<i> to pin ES",
                rs.w_nm as f64 / 1000.0,
                rs.l_nm as f64 / 1000.0,
                rs.r_ohm
            );
        }
        if let Some((w0, h0)) = c.size_plain_um {
            println!(
                "emitter degeneration: block {:.2} x {:.2} um against {w0:.2} x {h0:.2} um without it (area x{:.2})",
                c.size_um.0,
                c.size_um.1,
                c.size_um.0 * c.size_um.1 / (w0 * h0)
            );
        }
    }
    for l in &c.report {
        println!("{l}");
    }
    println!(
        "pcells: {} generated by KLayout, rest from cache {}",
        c.pcells_generated,
        p.cache.display()
    );
    println!(
        "wrote {} in {}",
        c.files
            .iter()
            .map(|f| f.file_name().unwrap().to_string_lossy().into_owned())
            .collect::<Vec<_>>()
            .join(", "),
        p.out.display()
    );
    println!("compile time {ms:.0} ms");
    Ok(())
}

/// Per-unit RF cap of the RC ballast: drawn MIM w (x) and l (y), nm, and its nominal fF.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RfCap {
    pub w_nm: i64,
    pub l_nm: i64,
    pub c_ff: f64,
}

fn cmim_rule(tech: &Tech, key: &str) -> Result<f64> {
    tech.extra
        .get("cmim_layout")
        .and_then(|t| t.get(key))
        .and_then(|v| v.as_float().or_else(|| v.as_integer().map(|i| i as f64)))
        .with_context(|| format!("technology file has no [cmim_layout].{key}"))
}

/// A cap_cmim's geometry rules ([cmim], [cmim_layout]) and the two steps every MIM the
/// compiler sizes shares (the per-unit RF cap and the emitter bypass).
struct Mim {
    a: f64,
    p: f64,
    w_min: f64,
    a_min: f64,
    a_max: f64,
}

impl Mim {
    fn new(tech: &Tech) -> Result<Mim> {
        Ok(Mim {
            a: tech.cmim.area_ff_um2,
            p: tech.cmim.perim_af_um * 1e-3,
            w_min: cmim_rule(tech, "min_w_um")?,
            a_min: cmim_rule(tech, "min_area_um2")?,
            a_max: cmim_rule(tech, "max_area_um2")?,
        })
    }

    /// Width (um) of a plate of `c_ff`: the square's side, at most `w_max_nm`.
    fn width_um(&self, c_ff: f64, w_max_nm: i64) -> f64 {
        let (a, p) = (self.a, self.p);
        let side = (-4.0 * p + (16.0 * p * p + 4.0 * a * c_ff).sqrt()) / (2.0 * a);
        side.min(w_max_nm as f64 / 1000.0)
    }

    /// Length (um) of a plate of `c_ff` at width `w_um`.
    fn length_um(&self, c_ff: f64, w_um: f64) -> f64 {
        (c_ff - 2.0 * self.p * w_um) / (self.a * w_um + 2.0 * self.p)
    }
}

/// um to nm on the 10 nm grid the MIM sides use.
fn r10(v: f64) -> i64 {
    ((v * 100.0).round() as i64) * 10
}

/// C = area * w * l + perimeter * 2 (w + l) ([cmim], proc 2.10), in fF for nm sizes.
pub fn cmim_ff(tech: &Tech, w_nm: i64, l_nm: i64) -> f64 {
    let (w, l) = (w_nm as f64 / 1000.0, l_nm as f64 / 1000.0);
    tech.cmim.area_ff_um2 * w * l + tech.cmim.perim_af_um * 1e-3 * 2.0 * (w + l)
}

/// MIM of `c_ff` at most `w_max_nm` wide: square when it fits, else full width and longer.
/// Sides on 10 nm; MIM.a/f/g from [cmim_layout].
pub fn rf_cap(tech: &Tech, c_ff: f64, w_max_nm: i64) -> Result<RfCap> {
    let m = Mim::new(tech)?;
    let (w_min, a_min, a_max) = (m.w_min, m.a_min, m.a_max);
    let w = m.width_um(c_ff, w_max_nm);
    let (w_nm, l_nm) = (r10(w), r10(m.length_um(c_ff, w)));
    let (wu, lu) = (w_nm as f64 / 1000.0, l_nm as f64 / 1000.0);
    if wu < w_min || lu < w_min || wu * lu < a_min {
        bail!("--rf-cap-ff {c_ff} is below the smallest cap_cmim (MIM.a {w_min} um, MIM.f {a_min} um^2)");
    }
    if wu * lu > a_max || lu > RPPD_L_MAX_UM {
        bail!(
            "--rf-cap-ff {c_ff} needs a cap_cmim {wu:.2} x {lu:.2} um in this unit pitch (at most {a_max} um^2 and {RPPD_L_MAX_UM} um long)"
        );
    }
    Ok(RfCap {
        w_nm,
        l_nm,
        c_ff: cmim_ff(tech, w_nm, l_nm),
    })
}

/// Fold the ballast into `n` (odd) equal segments: the fewest whose body is not longer
/// than the MIM beside it (the rppd then hides under the cap), at most as many as the pitch
/// holds (segment bbox = w + 2 x 0.2 um halo, rc::SEG_GAP apart). Returns (n, segment l, R).
pub fn fold(tech: &Tech, b: &Ballast, cap_l_nm: i64, pitch_x: i64) -> Result<(u32, i64, f64)> {
    let sp = b.w_nm + 400 + rc::SEG_GAP;
    let mut n_max = (pitch_x / sp).max(1);
    if n_max % 2 == 0 {
        n_max -= 1;
    }
    let w = b.w_nm as f64 / 1000.0;
    let l_min = (tech.rppd.l_min_um * 1000.0).round() as i64;
    let seg_l = |n: i64| -> i64 {
        let l = tech.rppd.l_um_for(b.r_ohm / n as f64, w);
        ((l * 1000.0 / 5.0).round() as i64) * 5
    };
    let mut n = 1;
    while n < n_max && seg_l(n) > cap_l_nm {
        n += 2;
    }
    while n > 1 && seg_l(n) < l_min {
        n -= 2;
    }
    let l = seg_l(n).max(l_min);
    Ok((n as u32, l, n as f64 * rppd_ohm(tech, b.w_nm, l)))
}

/// Build every view of the array described by `p`.
pub fn compile(tech: &Tech, p: &Params) -> Result<Compiled> {
    tech.pdk_dir()?;
    let npn_spec = Spec::npn(tech, p.nx);
    let npn = pcell::fetch(tech, &p.cache, &npn_spec)?;
    let npn_geom = NpnGeom::measure(tech, &npn.cell, p.nx)?;
    // The rppd (with its pSD/SalBlock halo, 0.2 um a side) must leave a FEOL gap in the pitch.
    let pitch_x = npn_geom.bbox.w() - npn_geom.ring_w;
    let w_max = ((pitch_x - 400 - 600) / 10) * 10;
    // RC: the ballast may fill every segment the pitch holds (each up to RPPD_L_MAX_UM).
    let l_max = match p.rf_cap_ff {
        Some(_) => {
            let n = (pitch_x / ((tech.rppd.w_min_um * 1000.0) as i64 + 400 + rc::SEG_GAP)).max(1);
            (n - (1 - n % 2)).max(1) as f64 * RPPD_L_MAX_UM
        }
        None => RPPD_L_MAX_UM,
    };
    let w_pref = if p.rf_cap_ff.is_some() { tech.rppd.w_min_um } else { RPPD_W_PREF_UM };
    let mut b = ballast_upto(tech, p.ballast_ohm, w_max, l_max, w_pref)?;
    // RC: the cap first (its length sets how far the ballast folds), then the segments.
    let mut rc_net = None;
    let mut cmim = None;
    if let Some(f) = p.rf_cap_ff {
        let m5 = (cmim_rule(tech, "m5_enc_um")? * 1000.0).round() as i64;
        let cap = rf_cap(tech, f, ((pitch_x - 3 * m5) / 10) * 10)?;
        let (n, l_seg, r) = fold(tech, &b, cap.l_nm, pitch_x)?;
        b = Ballast {
            w_nm: b.w_nm,
            l_nm: l_seg,
            r_ohm: r,
        };
        let spec = Spec::cmim(tech, cap.w_nm, cap.l_nm)?;
        let f = pcell::fetch(tech, &p.cache, &spec)?;
        let geom = CmimGeom::measure(tech, &f.cell)?;
        if geom.mim.w() != cap.w_nm || geom.mim.h() != cap.l_nm {
            bail!(
                "cap_cmim PCell drew {}x{} nm, asked {}x{}",
                geom.mim.w(),
                geom.mim.h(),
                cap.w_nm,
                cap.l_nm
            );
        }
        rc_net = Some((cap, n));
        cmim = Some((spec.name(), f, geom));
    }
    let rppd_spec = Spec::rppd(tech, b.w_nm, b.l_nm);
    let rppd = pcell::fetch(tech, &p.cache, &rppd_spec)?;
    let rppd_geom = RppdGeom::measure(tech, &rppd.cell)?;
    if rppd_geom.body.w() != b.w_nm || rppd_geom.body.h() != b.l_nm {
        bail!(
            "rppd PCell drew {}x{} nm, asked {}x{}",
            rppd_geom.body.w(),
            rppd_geom.body.h(),
            b.w_nm,
            b.l_nm
        );
    }
    let (npn_cell, rppd_cell) = (npn_spec.name(), rppd_spec.name());
    // Emitter degeneration: Re (unrotated, within the pitch like the ballast) and Ce.
    let mut dg_fetched = Vec::new();
    let mut dg = None;
    if let Some(dp) = p.degen {
        let re = emitter_re(tech, dp.emitter_ohm, p.nx, w_max)?;
        let spec = Spec::rppd(tech, re.w_nm, re.l_nm);
        let f = pcell::fetch(tech, &p.cache, &spec)?;
        let geom = RppdGeom::measure(tech, &f.cell)?;
        if geom.body.w() != re.w_nm || geom.body.h() != re.l_nm {
            bail!("rppd PCell drew {}x{} nm, asked {}x{}", geom.body.w(), geom.body.h(), re.w_nm, re.l_nm);
        }
        let re_part = (re, spec.name(), geom);
        dg_fetched.push((spec.name(), f));
        let mut ce_part = None;
        if let Some(cf) = dp.emitter_cap_ff {
            let m5 = (cmim_rule(tech, "m5_enc_um")? * 1000.0).round() as i64;
            let ce = emitter_ce(tech, cf, ((pitch_x - 3 * m5) / 10) * 10)?;
            let spec = Spec::cmim(tech, ce.w_nm, ce.l_nm)?;
            let f = pcell::fetch(tech, &p.cache, &spec)?;
            let geom = CmimGeom::measure(tech, &f.cell)?;
            if geom.mim.w() != ce.w_nm || geom.mim.h() != ce.l_nm {
                bail!("cap_cmim PCell drew {}x{} nm, asked {}x{}", geom.mim.w(), geom.mim.h(), ce.w_nm, ce.l_nm);
            }
            ce_part = Some((ce, spec.name(), geom));
            dg_fetched.push((spec.name(), f));
        }
        // Sense tap: a small rppd (it carries only the units' imbalance, no EM width needed).
        let mut rs_part = None;
        if let Some(rs_ohm) = dp.sense_ohm {
            let rs = ballast(tech, rs_ohm, w_max)
                .with_context(|| format!("--emitter-sense-ohm {rs_ohm}"))?;
            let spec = Spec::rppd(tech, rs.w_nm, rs.l_nm);
            let f = pcell::fetch(tech, &p.cache, &spec)?;
            let geom = RppdGeom::measure(tech, &f.cell)?;
            if geom.body.w() != rs.w_nm || geom.body.h() != rs.l_nm {
                bail!("rppd PCell drew {}x{} nm, asked {}x{}", geom.body.w(), geom.body.h(), rs.w_nm, rs.l_nm);
            }
            rs_part = Some((rs, spec.name(), geom));
            dg_fetched.push((spec.name(), f));
        }
        dg = Some((re_part, ce_part, rs_part));
    }
    let inputs = plan::Inputs {
        name: &p.name,
        nx: p.nx,
        rows: p.rows,
        cols: p.cols,
        npn: &npn_geom,
        npn_cell: &npn_cell,
        rppd: &rppd_geom,
        rppd_cell: &rppd_cell,
        rc: match (&cmim, &rc_net) {
            (Some((name, _, geom)), Some((_, n))) => Some(rc::RcIn {
                cmim: geom,
                cmim_cell: name,
                segments: *n,
            }),
            _ => None,
        },
        degen: dg.as_ref().map(|((_, re_cell, re_geom), ce, rs)| degen::DegenIn {
            re: re_geom,
            re_cell,
            ce: ce.as_ref().map(|(c, cell, geom)| (geom, cell.as_str(), c.plates)),
            sense: rs.as_ref().map(|(_, cell, geom)| (geom, cell.as_str())),
        }),
    };
    let pl = plan::plan(tech, &inputs)?;
    // The same array without the tile, for the size report.
    let size_plain_um = if dg.is_some() {
        let bare = plan::plan(tech, &plan::Inputs { degen: None, ..inputs })?;
        Some((bare.boundary.w() as f64 / 1000.0, bare.boundary.h() as f64 / 1000.0))
    } else {
        None
    };

    // Views, in memory first.
    let mut leaves = vec![npn.cell.clone(), rppd.cell.clone()];
    let mut leaf_names = vec![(npn_cell.clone(), npn.cell.clone()), (rppd_cell.clone(), rppd.cell.clone())];
    if let Some((name, f, _)) = &cmim {
        leaves.push(f.cell.clone());
        leaf_names.push((name.clone(), f.cell.clone()));
    }
    // Degeneration leaves (a variant already there, e.g. Re = ballast rppd, is not repeated).
    for (name, f) in &dg_fetched {
        if !leaf_names.iter().any(|(n, _)| n == name) {
            leaves.push(f.cell.clone());
            leaf_names.push((name.clone(), f.cell.clone()));
        }
    }
    let lib = gds::to_library(&pl.top, &leaves)?;
    let nl = Netlist {
        cell: &p.name,
        nx: p.nx,
        rows: p.rows,
        cols: p.cols,
        units: &pl.units,
        rppd_w_nm: b.w_nm,
        rppd_l_nm: b.l_nm,
        r_drawn_ohm: b.r_ohm,
        rc: rc_net.map(|(cap, n)| netlist::Rc {
            cap_w_nm: cap.w_nm,
            cap_l_nm: cap.l_nm,
            cap_ff: cap.c_ff,
            segments: n,
        }),
        degen: dg.as_ref().map(|((re, _, _), ce, rs)| netlist::Degen {
            re_w_nm: re.w_nm,
            re_l_nm: re.l_nm,
            re_ohm: re.r_ohm,
            re_sigma: re.sigma,
            ce: ce.as_ref().map(|(c, _, _)| netlist::DegenCap {
                w_nm: c.w_nm,
                l_nm: c.l_nm,
                plates: c.plates,
                c_ff: c.c_ff,
            }),
            sense: rs.as_ref().map(|(b, _, _)| *b),
        }),
    };
    let sp = netlist::spice(tech, &nl);
    let cdl = netlist::cdl(tech, &nl);
    let csv = place::to_csv(&pl.units);
    let leaf_refs: Vec<(&String, &gds21::GdsStruct)> = leaf_names.iter().map(|(n, c)| (n, c)).collect();
    let lef_text = lef::write(
        &p.name,
        &pl.boundary,
        &lef_pins(&pl.pins),
        &obstructions(tech, &pl, &leaf_refs)?,
    )?;

    let names = ["gds", "sp", "cdl", "lef", "place.csv"]
        .iter()
        .map(|e| format!("{}.{e}", p.name))
        .chain(std::iter::once(format!("{}_th.sp", p.name)))
        .collect::<Vec<_>>();
    let temp_c = tech.corner("typ")?.temp_c;
    let files = write_atomically(&p.out, &names, |dir| {
        gds::write(&dir.join(&names[0]), &lib)?;
        std::fs::write(dir.join(&names[1]), &sp)?;
        std::fs::write(dir.join(&names[2]), &cdl)?;
        std::fs::write(dir.join(&names[3]), &lef_text)?;
        std::fs::write(dir.join(&names[4]), &csv)?;
        // Thermal view (ovarray thermal): every unit npn13G2_5t, distance-coupled; same pins.
        thermal::write_thermal(
            tech,
            &p.name,
            &pl.units,
            &sp,
            &thermal::Options { coupling: true },
            temp_c,
            &dir.join(&names[5]),
        )?;
        Ok(())
    })?;
    Ok(Compiled {
        name: p.name.clone(),
        size_um: (pl.boundary.w() as f64 / 1000.0, pl.boundary.h() as f64 / 1000.0),
        ballast: b,
        rf_cap: rc_net.map(|(c, n)| (c, n)),
        degen: dg.as_ref().map(|((re, _, _), ce, _)| (*re, ce.as_ref().map(|(c, _, _)| *c))),
        sense: dg.as_ref().and_then(|(_, _, rs)| rs.as_ref().map(|(b, _, _)| *b)),
        size_plain_um,
        pcells_generated: npn.generated as usize
            + rppd.generated as usize
            + cmim.as_ref().map_or(0, |(_, f, _)| f.generated as usize)
            + dg_fetched.iter().map(|(_, f)| f.generated as usize).sum::<usize>(),
        files,
        report: pl.report,
    })
}

fn lef_pins(pins: &[plan::Pin]) -> Vec<LefPinSpec> {
    use lef21::{LefPinDirection as D, LefPinUse as U};
    pins.iter()
        .map(|p| {
            let (direction, use_) = match p.name.as_str() {
                "C" => (D::Output { tristate: false }, U::Analog),
                "B" | "BB" => (D::Input, U::Analog),
                _ => (D::Inout, U::Ground),
            };
            LefPinSpec {
                name: p.name.clone(),
                layer: p.metal.clone(),
                rect: p.rect,
                direction,
                use_,
            }
        })
        .collect()
}

/// Metal of the top cell and of the placed PCells, per LEF layer name.
fn obstructions(
    tech: &Tech,
    pl: &plan::Plan,
    leaves: &[(&String, &gds21::GdsStruct)],
) -> Result<BTreeMap<String, Vec<Rect>>> {
    let mut obs: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    for (name, m) in &tech.beol.metals {
        let v = obs.entry(name.clone()).or_default();
        v.extend(pl.top.rects.iter().filter(|(l, _)| *l == m.gds).map(|(_, r)| *r));
        for i in &pl.top.insts {
            for (cell, st) in leaves {
                if &i.cell == *cell {
                    v.extend(gds::layer_boxes(st, m.gds).iter().map(|r| r.shift(i.x, i.y)));
                }
            }
        }
    }
    obs.retain(|_, v| !v.is_empty());
    Ok(obs)
}

/// Write files into a temporary folder beside/inside `out` and move them into `out` only
/// when all are complete.
fn write_atomically(out: &Path, names: &[String], f: impl FnOnce(&Path) -> Result<()>) -> Result<Vec<PathBuf>> {
    // refused before anything is written: the views would otherwise be made and then left
    // behind in the temporary folder when the final rename fails
    if out.exists() && !out.is_dir() {
        bail!("--out {} is a file, not a folder", out.display());
    }
    let existed = out.is_dir();
    let tmp = if existed {
        out.join(format!(".ovarray-tmp-{}", std::process::id()))
    } else {
        let parent = out
            .parent()
            .filter(|p| !p.as_os_str().is_empty())
            .unwrap_or(Path::new("."));
        std::fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
        let base = out
            .file_name()
            .context("--out has no folder name")?
            .to_string_lossy()
            .into_owned();
        parent.join(format!(".{base}.ovarray-tmp-{}", std::process::id()))
    };
    let _ = std::fs::remove_dir_all(&tmp);
    // removed on SIGINT/SIGTERM too (src/cleanup.rs)
    let _guard = crate::cleanup::Temp::new(&tmp);
    std::fs::create_dir_all(&tmp).with_context(|| format!("cannot create {}", tmp.display()))?;
    if let Err(e) = f(&tmp) {
        let _ = std::fs::remove_dir_all(&tmp);
        return Err(e);
    }
    let moved = if existed {
        names
            .iter()
            .try_for_each(|n| std::fs::rename(tmp.join(n), out.join(n)).with_context(|| format!("cannot write {}", out.join(n).display())))
            .and_then(|_| std::fs::remove_dir_all(&tmp).map_err(Into::into))
    } else {
        std::fs::rename(&tmp, out).with_context(|| format!("cannot create {}", out.display()))
    };
    if let Err(e) = moved {
        let _ = std::fs::remove_dir_all(&tmp);
        return Err(e);
    }
    Ok(names.iter().map(|n| out.join(n)).collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn ballast_choice() {
        let t = Tech::load(&Tech::default_path()).unwrap();
        let b = ballast(&t, 500.0, 4800).unwrap();
        assert_eq!(b.w_nm, 1000);
        assert!((b.r_ohm - 500.0).abs() < 2.0, "{b:?}");
        let b = ballast(&t, 60.0, 4800).unwrap();
        assert!(b.w_nm > 1000 && b.l_nm >= 500 && (b.r_ohm - 60.0).abs() < 3.0, "{b:?}");
        assert!(ballast(&t, 10.0, 4800).unwrap_err().to_string().contains("impossible"));
        assert!(ballast(&t, 1e6, 4800).unwrap_err().to_string().contains("impossible"));
        let b = ballast(&t, 40000.0, 4800).unwrap();
        assert_eq!(b.w_nm, 500);
    }

    /// The kit rppd PCell's own values (the `rppd r=` label KLayout draws from CbResCalc,
    /// b = 0), the compiler's value must agree to < 0.05 %.
    #[test]
    fn rppd_matches_kit_pcell() {
        let t = Tech::load(&Tech::default_path()).unwrap();
        let kit = [
            (1000, 38190, 9940.179),
            (500, 14585, 7634.269),
            (500, 500, 396.917),
            (500, 2000, 1167.668),
            (1000, 2000, 586.899),
            (2000, 10000, 1331.112),
            (2000, 100000, 12996.117),
            (500, 100000, 51523.399),
            (1500, 7300, 1306.959),
            (750, 50000, 17289.101),
        ];
        for (w, l, r_kit) in kit {
            let r = rppd_ohm(&t, w, l);
            assert!(((r - r_kit) / r_kit).abs() < 5e-4, "w {w} l {l} nm: {r:.3} ohm, kit PCell {r_kit}");
        }
    }

    /// Emitter Re: EM width (Nx x Icmax at jmax), kit-formula value, MATRPPD sigma, and the
    /// widening when the body would be shorter than the minimum length.
    #[test]
    fn emitter_re_sizing() {
        let t = Tech::load(&Tech::default_path()).unwrap();
        let re = emitter_re(&t, 50.0, 4, 10350).unwrap();
        assert_eq!((re.w_nm, re.w_em_nm), (10000, 10000));
        assert_eq!(re.l_nm, 1655);
        assert!((re.r_ohm - 50.0).abs() < 0.05 && re.r_ohm == rppd_ohm(&t, 10000, 1655), "{re:?}");
        assert!((re.sigma - 0.015 / (10.0f64 * 1.655).sqrt()).abs() < 1e-12);
        // 50 ohm at Nx=1: the EM width (2.5 um) would need a body below 0.5 um: wider.
        let re = emitter_re(&t, 50.0, 1, 4800).unwrap();
        assert_eq!((re.w_em_nm, re.l_nm), (2500, 500));
        assert!(re.w_nm > 2500 && (re.r_ohm - 50.0).abs() < 0.2, "{re:?}");
        assert!(emitter_re(&t, 12.0, 1, 4800).unwrap_err().to_string().contains("pitch holds at most"));
        assert!(emitter_re(&t, 50.0, 6, 14050).unwrap_err().to_string().contains("EM: 18 mA"));
        assert!(emitter_re(&t, 2e4, 4, 10350).unwrap_err().to_string().contains("too large to draw"));
    }

    /// Emitter Ce: one plate up to MIM.g, then equal parallel plates; the value holds.
    #[test]
    fn emitter_ce_plates() {
        let t = Tech::load(&Tech::default_path()).unwrap();
        let c = emitter_ce(&t, 2000.0, 9550).unwrap();
        assert_eq!((c.w_nm, c.plates), (9550, 1));
        assert!((c.c_ff - 2000.0).abs() < 2.0, "{c:?}");
        let c = emitter_ce(&t, 9000.0, 9550).unwrap();
        assert_eq!(c.plates, 2);
        assert!(c.w_nm as f64 * c.l_nm as f64 / 1e6 <= 5625.0 && (c.c_ff - 9000.0).abs() < 5.0, "{c:?}");
        // Small caps are square.
        let c = emitter_ce(&t, 100.0, 9550).unwrap();
        assert_eq!(c.w_nm, c.l_nm);
        assert!(emitter_ce(&t, 0.5, 9550).is_err());
        assert!(emitter_ce(&t, 7000.0, 4000).unwrap_err().to_string().contains("too large to draw"));
    }

    /// Length and width for a resistance invert the formula; the chosen ballast and its
    /// folded segments come back to the asked value within the 5 nm length grid.
    #[test]
    fn rppd_inverse_round_trips() {
        let t = Tech::load(&Tech::default_path()).unwrap();
        let rp = &t.rppd;
        for w in [0.5, 0.75, 1.0, 2.0, 4.8] {
            for l in [0.5, 2.0, 14.585, 38.19, 100.0] {
                let r = rp.ohm(w, l);
                assert!((rp.l_um_for(r, w) - l).abs() < 1e-9, "l for w {w} l {l}");
                assert!((rp.w_um_for(r, l) - w).abs() < 1e-9, "w for w {w} l {l}");
            }
        }
        for r in [60.0, 80.0, 149.0, 500.0, 2000.0, 9999.0, 10000.0, 25000.0, 40000.0] {
            let b = ballast(&t, r, 4800).unwrap();
            assert_eq!(b.r_ohm, rppd_ohm(&t, b.w_nm, b.l_nm));
            let w = b.w_nm as f64 / 1000.0;
            let l_exact = rp.l_um_for(r, w) * 1000.0;
            assert!(b.l_nm >= 500 && (b.l_nm as f64 - l_exact).abs() <= 2.5 + 1e-6, "{r} ohm: {b:?}, exact l {l_exact:.2} nm");
            // Half a 5 nm step of body at this width is the most the value can be off.
            let half_step = rp.sheet_ohm_sq * 0.0025 / (w + rp.width_delta_um);
            assert!((b.r_ohm - r).abs() <= half_step + 1e-9, "{r} ohm: {b:?}");
        }
        // RC: 54067 ohm in 7 segments of w 0.5 um (the ce2 driver's ballast).
        let b = ballast_upto(&t, 54067.0, 9000, 700.0, rp.w_min_um).unwrap();
        let (n, l_seg, r) = fold(&t, &b, 9640, 11350).unwrap();
        assert_eq!(n, 7);
        assert!((rp.l_um_for(b.r_ohm / 7.0, 0.5) * 1000.0 - l_seg as f64).abs() <= 2.5 + 1e-6);
        assert!((r - 54067.0).abs() <= 7.0 * 260.0 * 0.0025 / 0.506 + 2.0, "{r}");
        assert_eq!(r, 7.0 * rppd_ohm(&t, 500, l_seg));
    }
}
