//! `ovarray thermal`: the distance-coupled thermal view of a tiled npn13G2 array.
//!
//! Input: the array's netlist (`.subckt <cell> C B E SUB [BB]` with one `XQ<i> c b<i> e sub
//! npn13G2 Nx=<n>` per unit, ballasts, RF caps and, after extraction, parasitic R/C lines) and
//! its placement (`<cell>.place.csv`, emitter centres in nm). Output: `.subckt <cell>_th` with
//! the same pins (C B E SUB, plus BB when the array has an RC ballast) in which
//! every unit is the kit's `npn13G2_5t`, whose fifth pin `t` is the VBIC thermal node (node
//! voltage = junction temperature rise in K, current = heat in W), plus a resistor network
//! between the `t<i>` nodes that adds the mutual heating of the other units.
//!
//! # Model
//! Steady-state thermal impedance matrix `Z` (K/W), `dT = Z * P`:
//! * `Z_ii = Rth_i`, the self thermal resistance the kit model card assigns (the `rth`
//!   expression of `npn13G2_5t`, read from the kit file, `3.26e3 * (4/Nx)^0.9` K/W in the
//!   release in use: 11.35 kK/W at Nx=1, 3.26 kK/W at Nx=4).
//! * `Z_ij = R_m(d_ij) = 1 / (2 pi k_Si(T) max(d_ij, r_near))`: a point heat source on the
//!   surface of a semi-infinite silicon half-space with an isothermal far boundary, evaluated at
//!   the other emitter's centre; clamped inside `r_near` where the source is not a point.
//!   `k_Si(T) = k300 (T/300 K)^a` (Glassbrenner & Slack 1964; k300 = 148 W/m/K, a = -1.3),
//!   evaluated at the ambient temperature. Parameters: `[thermal]` in tech/sg13g2.toml.
//!
//! # Realisation in SPICE
//! Each `npn13G2_5t` already holds `Rth_i` from `t` to ground (inside the VBIC model). The
//! network adds the conductance matrix `G_ext = Z^-1 - diag(1/Rth_i)`, so that the whole
//! (internal + external) network has impedance matrix exactly `Z`: a resistor `-1/G_ext_ij`
//! between `t_i` and `t_j` and `1/sum_j G_ext_ij` from `t_i` to ground. The shunts come out
//! negative: a passive network would let heat leak to the neighbours and lower a unit's own
//! `Z_ii` below the kit's `Rth_i`; the negative shunt restores it. A resistor network rather
//! than controlled sources because the heat a unit dissipates is only visible inside the
//! model (as the current into `t`), so a source would have to re-derive it from terminal
//! voltages and currents. Static (DC) coupling only: no thermal capacitance between units.
//! This is a comparison model for the current-spread bench, not a signed-off block.
//!
//! # Emitter degeneration
//! An array with `--emitter-ohm` has its units on their own emitter nodes `e<i>` with an rppd
//! `XRE<i>` (and cap_cmim `XCE<i>`) to E; those lines are copied unchanged, so the view keeps
//! the electrical feedback of Re. The resistor's own dissipation (I^2 Re, at Icmax 7.2 mW for
//! 50 ohm at Nx=4 against ~18 mW in the HBT at VCE 1.5 V) is **not** a heat source in the
//! network: the kit's rppd model has no thermal node (its self-heating, `sw_et`, is off and
//! local to the resistor), and the body lies on field oxide below the unit's ballast tile
//! (and below its Ce column when there is one), about 10 um or more from the emitter, so its
//! heat reaches the junction through the oxide and the substrate, spread over the resistor's
//! area, not as the point source at the emitter that the model's nodes stand for. The
//! junction rise of a degenerated array is therefore underestimated by up to the Re share of
//! the unit's power; the spread bench reads the view as a comparison model, as above.

use crate::place::{self, UnitPlace};
use crate::tech::Tech;
use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(clap::Args, Debug)]
#[command(about = "Write <cell>_th.sp: the array with npn13G2_5t units and distance-coupled thermal nodes")]
pub struct Args {
    /// Array cell name (the .subckt in the netlist)
    #[arg(long)]
    pub cell: String,
    /// Folder holding <cell>.sp and <cell>.place.csv (the out dir of `ovarray array`)
    #[arg(long, default_value = ".")]
    pub dir: PathBuf,
    /// Netlist to convert (default <dir>/<cell>.sp); may be a post-extraction netlist whose
    /// XQ<i> instances carry the unit index of the placement file
    #[arg(long)]
    pub sp: Option<PathBuf>,
    /// Placement file (default <dir>/<cell>.place.csv)
    #[arg(long)]
    pub place: Option<PathBuf>,
    /// Output file (default <dir>/<cell>_th.sp)
    #[arg(long, short)]
    pub out: Option<PathBuf>,
    /// Write the same view without the mutual coupling network (self-heating only)
    #[arg(long)]
    pub no_coupling: bool,
    /// Ambient temperature for k_Si(T), in C (default: the typ corner's)
    #[arg(long)]
    pub temp_c: Option<f64>,
}

/// Coupling model parameters, all from the technology file and the kit model card.
#[derive(Debug, Clone)]
pub struct Model {
    /// `rth(Nx) = coef * (nx_ref/Nx)^exp` K/W, from the kit's npn13G2_5t card.
    pub rth_coef: f64,
    pub rth_nx_ref: f64,
    pub rth_exp: f64,
    /// Silicon thermal conductivity at the ambient temperature, W/m/K.
    pub k_si: f64,
    pub r_near_m: f64,
    pub temp_c: f64,
}

impl Model {
    /// Self thermal resistance the kit model assigns to an Nx-emitter device, K/W.
    pub fn rth_self(&self, nx: u32) -> f64 {
        self.rth_coef * (self.rth_nx_ref / nx as f64).powf(self.rth_exp)
    }

    /// Mutual thermal resistance at centre distance d (m), K/W.
    pub fn r_mutual(&self, d_m: f64) -> f64 {
        1.0 / (2.0 * std::f64::consts::PI * self.k_si * d_m.max(self.r_near_m))
    }

    /// k_Si(T) = k300 (T/300)^a.
    pub fn k_si_at(tech: &Tech, temp_c: f64) -> f64 {
        tech.thermal.k_si_300_w_mk * ((temp_c + 273.15) / 300.0).powf(tech.thermal.k_si_exp)
    }

    /// Model from the technology file and the kit's model card.
    pub fn from_kit(tech: &Tech, temp_c: f64) -> Result<Model> {
        // the kit's corners span -40..85 C; a little beyond is allowed, not NaN or below 0 K
        if !(temp_c.is_finite() && (-60.0..=200.0).contains(&temp_c)) {
            bail!("--temp-c {temp_c} is out of range (-60..200 C)");
        }
        let file = tech.pdk_dir()?.join(&tech.thermal.model_file);
        // The card holds Latin-1 comments (micro sign, degree sign): read bytes, not UTF-8.
        let bytes = std::fs::read(&file).with_context(|| format!("cannot read kit model card {}", file.display()))?;
        let text = String::from_utf8_lossy(&bytes);
        let (coef, nx_ref, exp) = parse_rth(&text, &tech.models.npn_thermal)
            .with_context(|| format!("{}", file.display()))?;
        Ok(Model {
            rth_coef: coef,
            rth_nx_ref: nx_ref,
            rth_exp: exp,
            k_si: Model::k_si_at(tech, temp_c),
            r_near_m: tech.thermal.r_near_um * 1e-6,
            temp_c,
        })
    }

    /// Steady-state thermal impedance matrix Z (K/W) of the placed units.
    pub fn z_matrix(&self, units: &[UnitPlace]) -> Vec<Vec<f64>> {
        let n = units.len();
        let mut z = vec![vec![0.0; n]; n];
        for i in 0..n {
            for j in 0..n {
                z[i][j] = if i == j {
                    self.rth_self(units[i].nx)
                } else {
                    let dx = (units[i].x_nm - units[j].x_nm) as f64 * 1e-9;
                    let dy = (units[i].y_nm - units[j].y_nm) as f64 * 1e-9;
                    self.r_mutual(dx.hypot(dy))
                };
            }
        }
        z
    }
}

/// Reads `rth = '<f>*selft*<A>*(<B>/Nx)**<C>'` from the named subckt of the kit model card;
/// returns (f*A, B, C). Any other form is an error, not a guess.
pub fn parse_rth(card: &str, subckt: &str) -> Result<(f64, f64, f64)> {
    let mut inside = false;
    for line in card.lines() {
        let l = line.trim().to_ascii_lowercase();
        if l.starts_with(".subckt") {
            inside = l.split_whitespace().nth(1) == Some(&subckt.to_ascii_lowercase());
        } else if l.starts_with(".ends") {
            inside = false;
        } else if inside {
            let body = l.trim_start_matches('+').trim();
            if let Some(rest) = body.strip_prefix("rth") {
                let expr = rest.trim().trim_start_matches('=').trim().trim_matches('\'');
                return parse_rth_expr(expr).with_context(|| format!("rth expression '{expr}' of {subckt} not understood"));
            }
        }
    }
    bail!("no rth parameter in subckt {subckt}")
}

fn parse_rth_expr(expr: &str) -> Result<(f64, f64, f64)> {
    let e = expr.replace(' ', "").replace("**", "^");
    let (mut coef, mut nx_ref, mut exp) = (1.0, 1.0, 0.0);
    let mut seen_nx = false;
    for f in e.split('*') {
        if f == "selft" {
            continue; // self-heating switch, 1 by default
        }
        if let Ok(v) = f.parse::<f64>() {
            coef *= v;
            continue;
        }
        // (B/nx)^C
        let Some((base, pow)) = f.split_once('^') else { bail!("factor '{f}'") };
        let inner = base.strip_prefix('(').and_then(|s| s.strip_suffix(')')).context("bracket")?;
        let Some((b, nx)) = inner.split_once('/') else { bail!("factor '{f}'") };
        if nx != "nx" || seen_nx {
            bail!("factor '{f}'");
        }
        nx_ref = b.parse()?;
        exp = pow.parse()?;
        seen_nx = true;
    }
    if !seen_nx {
        bail!("no (B/Nx)^C factor");
    }
    Ok((coef, nx_ref, exp))
}

/// Conductance matrix to add outside the devices: Z^-1 - diag(1/Rth_i).
pub fn external_conductance(z: &[Vec<f64>]) -> Result<Vec<Vec<f64>>> {
    let mut g = invert_spd(z)?;
    for (i, row) in g.iter_mut().enumerate() {
        row[i] -= 1.0 / z[i][i];
    }
    Ok(g)
}

/// Inverse of a symmetric positive-definite matrix (Cholesky); an error if Z is not SPD,
/// i.e. the coupling model is not physical for this placement.
fn invert_spd(a: &[Vec<f64>]) -> Result<Vec<Vec<f64>>> {
    let n = a.len();
    let mut l = vec![vec![0.0; n]; n];
    for i in 0..n {
        for j in 0..=i {
            let s: f64 = a[i][j] - (0..j).map(|k| l[i][k] * l[j][k]).sum::<f64>();
            if i == j {
                if s <= 0.0 {
                    bail!("thermal impedance matrix is not positive definite (units too close for the coupling model)");
                }
                l[i][i] = s.sqrt();
            } else {
                l[i][j] = s / l[j][j];
            }
        }
    }
    // Solve L L^T X = I column by column.
    let mut inv = vec![vec![0.0; n]; n];
    for c in 0..n {
        let mut y = vec![0.0; n];
        for i in 0..n {
            let rhs = if i == c { 1.0 } else { 0.0 };
            y[i] = (rhs - (0..i).map(|k| l[i][k] * y[k]).sum::<f64>()) / l[i][i];
        }
        for i in (0..n).rev() {
            inv[i][c] = (y[i] - (i + 1..n).map(|k| l[k][i] * inv[k][c]).sum::<f64>()) / l[i][i];
        }
    }
    Ok(inv)
}

/// Options of a thermal view.
#[derive(Debug, Clone)]
pub struct Options {
    pub coupling: bool,
}

/// One device line of the input netlist: `XQ<i> c b e sub npn13G2 Nx=<n> ...`.
struct DeviceLine {
    unit: usize,
    nodes: Vec<String>,
    params: String,
}

fn parse_device(tokens: &[&str], npn: &str) -> Result<Option<DeviceLine>> {
    let name = tokens[0];
    let Some(model_pos) = tokens.iter().position(|t| t.eq_ignore_ascii_case(npn)) else {
        return Ok(None);
    };
    let Some(idx) = name.get(2..).filter(|_| name.len() > 2 && name[..2].eq_ignore_ascii_case("xq")) else {
        bail!("device {name}: an {npn} instance must be named XQ<unit index>");
    };
    let unit: usize = idx.parse().with_context(|| format!("device {name}: unit index not a number"))?;
    if model_pos != 5 {
        bail!("device {name}: expected 4 nodes (c b e sub) before {npn}");
    }
    Ok(Some(DeviceLine {
        unit,
        nodes: tokens[1..5].iter().map(|s| s.to_string()).collect(),
        params: tokens[6..].join(" "),
    }))
}

fn nx_of(params: &str) -> Option<u32> {
    params.split_whitespace().find_map(|p| {
        let (k, v) = p.split_once('=')?;
        k.eq_ignore_ascii_case("nx").then(|| v.parse().ok()).flatten()
    })
}

/// The thermal view as text. `netlist` holds `.subckt <cell> C B E SUB ... .ends`; every
/// npn13G2 instance `XQ<i>` must match placement unit i (same Nx). Other lines are copied.
pub fn thermal_view(tech: &Tech, model: &Model, cell: &str, units: &[UnitPlace], netlist: &str, opts: &Options) -> Result<String> {
    let npn = &tech.models.npn;
    // Join continuation lines so a device split over '+' lines is seen whole.
    let mut lines: Vec<String> = Vec::new();
    for raw in netlist.lines() {
        let t = raw.trim_end();
        if let Some(rest) = t.trim_start().strip_prefix('+') {
            match lines.last_mut() {
                Some(prev) => {
                    prev.push(' ');
                    prev.push_str(rest.trim());
                }
                None => bail!("netlist starts with a continuation line"),
            }
        } else {
            lines.push(t.to_string());
        }
    }
    let start = lines
        .iter()
        .position(|l| {
            let mut w = l.split_whitespace();
            w.next().is_some_and(|k| k.eq_ignore_ascii_case(".subckt")) && w.next().is_some_and(|n| n.eq_ignore_ascii_case(cell))
        })
        .with_context(|| format!("netlist has no .subckt {cell}"))?;
    let end = start
        + lines[start..]
            .iter()
            .position(|l| l.trim_start().to_ascii_lowercase().starts_with(".ends"))
            .with_context(|| format!(".subckt {cell} has no .ends"))?;
    let pins: Vec<&str> = lines[start].split_whitespace().skip(2).collect();

    let by_index: BTreeMap<usize, &UnitPlace> = units.iter().map(|u| (u.index, u)).collect();
    if by_index.len() != units.len() {
        bail!("placement file repeats a unit index");
    }
    let mut body = Vec::new();
    let mut seen = BTreeMap::new();
    for l in &lines[start + 1..end] {
        let tokens: Vec<&str> = l.split_whitespace().collect();
        if tokens.is_empty() || tokens[0].starts_with('*') {
            body.push(l.clone());
            continue;
        }
        match parse_device(&tokens, npn)? {
            None => body.push(l.clone()),
            Some(d) => {
                let u = by_index.get(&d.unit).with_context(|| format!("device XQ{} has no unit {} in the placement file", d.unit, d.unit))?;
                let nx = nx_of(&d.params).unwrap_or(1);
                if nx != u.nx {
                    bail!("device XQ{}: Nx={nx} in the netlist, nx={} in the placement file", d.unit, u.nx);
                }
                if seen.insert(d.unit, ()).is_some() {
                    bail!("netlist repeats device XQ{}", d.unit);
                }
                body.push(format!("{} {} t{} {} {}", tokens[0], d.nodes.join(" "), d.unit, tech.models.npn_thermal, d.params));
            }
        }
    }
    if seen.len() != units.len() {
        let missing: Vec<String> = by_index.keys().filter(|k| !seen.contains_key(k)).map(|k| k.to_string()).collect();
        bail!("placement units without an XQ device in the netlist: {}", missing.join(", "));
    }

    // Units in placement order (the order of rows/columns of Z).
    let order: Vec<UnitPlace> = by_index.values().map(|u| (*u).clone()).collect();
    let z = model.z_matrix(&order);
    let mut s = String::new();
    s.push_str(&format!("* {cell}_th: thermal view of {cell}, written by ovarray thermal\n"));
    s.push_str(&format!(
        "* units: {} {}; node t<i> = temperature rise of unit i (K); self Rth from the kit card: {:.4e}*({}/Nx)^{} K/W\n",
        order.len(),
        tech.models.npn_thermal,
        model.rth_coef,
        model.rth_nx_ref,
        model.rth_exp
    ));
    if opts.coupling {
        s.push_str(&format!(
            "* mutual: R_m(d) = 1/(2 pi k_Si max(d, {:.3} um)), k_Si = {:.2} W/m/K at {} C; network = inv(Z) - diag(1/Rth)\n",
            model.r_near_m * 1e6,
            model.k_si,
            model.temp_c
        ));
    } else {
        s.push_str("* mutual coupling: none (--no-coupling), self-heating only\n");
    }
    s.push_str(&format!(".subckt {cell}_th {}\n", pins.join(" ")));
    for l in body {
        s.push_str(&l);
        s.push('\n');
    }
    if opts.coupling && order.len() > 1 {
        let g = external_conductance(&z)?;
        let n = order.len();
        s.push_str("* mutual thermal coupling network (ohm = K/W)\n");
        for i in 0..n {
            for j in i + 1..n {
                let gij = -g[i][j];
                if gij != 0.0 {
                    s.push_str(&format!("RTM{}_{} t{} t{} {:.6e}\n", order[i].index, order[j].index, order[i].index, order[j].index, 1.0 / gij));
                }
            }
        }
        for i in 0..n {
            let gi: f64 = g[i].iter().sum();
            if gi != 0.0 {
                s.push_str(&format!("RTG{} t{} 0 {:.6e}\n", order[i].index, order[i].index, 1.0 / gi));
            }
        }
    }
    s.push_str(&format!(".ends {cell}_th\n"));
    Ok(s)
}

/// Writes the thermal view of an array (for `ovarray array` and `ovarray thermal`): temp name,
/// then rename, so a failure leaves no half-written file.
pub fn write_thermal(tech: &Tech, cell: &str, units: &[UnitPlace], netlist: &str, opts: &Options, temp_c: f64, out: &Path) -> Result<()> {
    let model = Model::from_kit(tech, temp_c)?;
    let text = thermal_view(tech, &model, cell, units, netlist, opts)?;
    let guard = crate::cleanup::Temp::new(&out.with_extension("sp.tmp"));
    let tmp = guard.path();
    if let Err(e) = std::fs::write(tmp, text).and_then(|_| std::fs::rename(tmp, out)) {
        let _ = std::fs::remove_file(tmp);
        return Err(e).with_context(|| format!("cannot write {}", out.display()));
    }
    Ok(())
}

pub fn run(tech: &Tech, args: Args) -> Result<()> {
    let sp = args.sp.clone().unwrap_or_else(|| args.dir.join(format!("{}.sp", args.cell)));
    let place_path = args.place.clone().unwrap_or_else(|| args.dir.join(format!("{}.place.csv", args.cell)));
    let out = args.out.clone().unwrap_or_else(|| args.dir.join(format!("{}_th.sp", args.cell)));
    let temp_c = match args.temp_c {
        Some(t) => t,
        None => tech.corner("typ")?.temp_c,
    };
    // the ambient is checked before any file is read
    Model::from_kit(tech, temp_c)?;
    let units = place::read(&place_path)?;
    let netlist = std::fs::read_to_string(&sp).with_context(|| format!("cannot read {}", sp.display()))?;
    write_thermal(tech, &args.cell, &units, &netlist, &Options { coupling: !args.no_coupling }, temp_c, &out)
        .with_context(|| format!("{}", sp.display()))?;
    println!("wrote {}", out.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::load(&Tech::default_path()).unwrap()
    }

    fn model() -> Model {
        Model::from_kit(&tech(), 27.0).unwrap()
    }

    fn row(n: usize, pitch_nm: i64) -> Vec<UnitPlace> {
        (0..n).map(|i| UnitPlace { index: i, row: 0, col: i as u32, x_nm: i as i64 * pitch_nm, y_nm: 0, nx: 1 }).collect()
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/thermal").join(name)
    }

    #[test]
    fn rth_from_kit_card() {
        let m = model();
        // The kit card's rth = 3.26e3*(4/Nx)^0.9 (ngspice measures 27.9 K at 2.45 mW for Nx=1).
        assert!((m.rth_self(4) - 3260.0).abs() < 1e-6);
        assert!((m.rth_self(1) - 3260.0 * 4f64.powf(0.9)).abs() < 1e-6);
        assert!(parse_rth_expr("1*selft*3.26E+03*(4/nx)^0.9").is_ok());
        assert!(parse_rth_expr("3.26e3*exp(nx)").is_err());
    }

    #[test]
    fn coupling_symmetric() {
        let units: Vec<UnitPlace> = (0..6)
            .map(|i| UnitPlace { index: i, row: (i / 3) as u32, col: (i % 3) as u32, x_nm: (i % 3) as i64 * 4000, y_nm: (i / 3) as i64 * 9000, nx: 1 + (i % 2) as u32 })
            .collect();
        let z = model().z_matrix(&units);
        let g = external_conductance(&z).unwrap();
        for i in 0..6 {
            for j in 0..6 {
                assert_eq!(z[i][j], z[j][i]);
                assert!((g[i][j] - g[j][i]).abs() <= 1e-12 * g[i][j].abs().max(1e-12));
            }
        }
    }

    #[test]
    fn coupling_decreases_with_distance() {
        let m = model();
        let mut prev = f64::INFINITY;
        for d_um in [1.5, 2.0, 5.0, 10.0, 50.0] {
            let r = m.r_mutual(d_um * 1e-6);
            assert!(r < prev && r > 0.0);
            prev = r;
        }
        // Clamped inside the near-field radius, and below any self Rth.
        assert_eq!(m.r_mutual(0.1e-6), m.r_mutual(m.r_near_m));
        assert!(m.r_mutual(0.0) < m.rth_self(10));
        // The network reproduces Z: (G_ext + diag(1/Rth))^-1 = Z, checked as G_total * Z = I.
        let units = row(4, 3000);
        let z = m.z_matrix(&units);
        let g = external_conductance(&z).unwrap();
        for i in 0..4 {
            for j in 0..4 {
                let gt = |k: usize| g[i][k] + if i == k { 1.0 / z[i][i] } else { 0.0 };
                let p: f64 = (0..4).map(|k| gt(k) * z[k][j]).sum();
                assert!((p - if i == j { 1.0 } else { 0.0 }).abs() < 1e-9);
            }
        }
    }

    #[test]
    fn one_unit_has_no_coupling() {
        let t = tech();
        let net = ".subckt a1 C B E SUB\nXQ0 C b0 E SUB npn13G2 Nx=2\nXR0 B b0 SUB rppd w=1e-6 l=4e-6 m=1 b=0\n.ends a1\n";
        let units = vec![UnitPlace { index: 0, row: 0, col: 0, x_nm: 0, y_nm: 0, nx: 2 }];
        let v = thermal_view(&t, &model(), "a1", &units, net, &Options { coupling: true }).unwrap();
        assert!(!v.contains("RTM") && !v.contains("RTG"));
        assert!(v.contains("XQ0 C b0 E SUB t0 npn13G2_5t Nx=2"));
    }

    #[test]
    fn rc_ballast_pins_carried() {
        // RC ballast (`ovarray array --rf-cap-ff`): cmim from B to b<i>, rppd from BB to b<i>.
        let t = tech();
        let net = ".subckt a2 C B E SUB BB\nXQ0 C b0 E SUB npn13G2 Nx=4\nXC0 B b0 cap_cmim w=5e-6 l=5e-6 m=1\n\
                   XR0 BB b0 SUB rppd w=1e-6 l=20e-6 m=1 b=0\nXQ1 C b1 E SUB npn13G2 Nx=4\n\
                   XC1 B b1 cap_cmim w=5e-6 l=5e-6 m=1\nXR1 BB b1 SUB rppd w=1e-6 l=20e-6 m=1 b=0\n.ends a2\n";
        let units: Vec<UnitPlace> = (0..2).map(|i| UnitPlace { index: i, row: 0, col: i as u32, x_nm: i as i64 * 11350, y_nm: 0, nx: 4 }).collect();
        let v = thermal_view(&t, &model(), "a2", &units, net, &Options { coupling: true }).unwrap();
        assert!(v.contains(".subckt a2_th C B E SUB BB\n"), "{v}");
        assert!(v.contains("XC1 B b1 cap_cmim") && v.contains("XR0 BB b0 SUB rppd"));
        assert!(v.contains("XQ1 C b1 E SUB t1 npn13G2_5t Nx=4") && v.contains("RTM0_1 t0 t1"));
    }

    #[test]
    fn golden_1x2() {
        let t = tech();
        let net = std::fs::read_to_string(case("arr1x2.sp")).unwrap();
        let units = place::read(&case("arr1x2.place.csv")).unwrap();
        let v = thermal_view(&t, &model(), "arr1x2", &units, &net, &Options { coupling: true }).unwrap();
        let golden = std::fs::read_to_string(case("arr1x2_th.golden.sp")).unwrap();
        assert_eq!(v, golden, "thermal view differs from tests/cases/thermal/arr1x2_th.golden.sp");
        let nc = thermal_view(&t, &model(), "arr1x2", &units, &net, &Options { coupling: false }).unwrap();
        assert!(!nc.contains("RTM"));
    }

    #[test]
    fn bad_input_is_an_error() {
        let t = tech();
        let units = row(2, 3000);
        let net = ".subckt a C B E SUB\nXQ0 C b0 E SUB npn13G2 Nx=1\n.ends\n";
        let e = thermal_view(&t, &model(), "a", &units, net, &Options { coupling: true }).unwrap_err();
        assert!(e.to_string().contains("without an XQ device"), "{e}");
        let net2 = ".subckt a C B E SUB\nXQ0 C b0 E SUB npn13G2 Nx=3\nXQ1 C b1 E SUB npn13G2 Nx=1\n.ends\n";
        assert!(thermal_view(&t, &model(), "a", &units, net2, &Options { coupling: true }).is_err());
        assert!(thermal_view(&t, &model(), "b", &units, net2, &Options { coupling: true }).is_err());
    }
}
