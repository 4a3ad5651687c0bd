//! Layout of one line of the model: the strip as a meander whose centreline length is the
//! model's length, over its own slotted ground, with a short resistor-marked piece at end B so
//! LVS sees the line as an element between its two nodes (the kit's deck extracts
//! `res_topmetal2` where TopMetal2 meets its res marker; that piece's resistance, a few
//! milliohms, is part of the strip the model already counts).
//!
//! - Sections are straight runs joined by square bends; the centreline through a bend counts
//!   to the corner point (the bend's excess capacitance is the error the docs state).
//! - Section pitch: the uncoupled model holds when neighbouring antiparallel sections barely
//!   couple. Coupling k = M/L of two thin strips (equivalent radius w/4) at centre height h'
//!   over a ground plane, centre spacing d: M/L = ln(sqrt(d^2 + 4h'^2)/d) / ln(2h'/(w/4)).
//!   The pitch is the smallest multiple of the ground-bar lattice with k <= K_MAX.
//! - Ground (rule Slt.c: no metal wider than 30 um in both directions): bars of at most
//!   GROUND_BAR_NM parallel to the sections, one centred under each section, separated by
//!   SLIT_NM slits that run with the current, and cross bars under each row of bends, so the
//!   return current only meets a slit where it would cross it anyway. The ground reaches
//!   MARGIN_H dielectric heights beyond every strip edge.
use super::Line;
use crate::gds::{Cell, Layer, Rect};
use crate::tech::Tech;
use anyhow::{Result, bail};

/// Most coupling between neighbouring sections the uncoupled model is allowed.
pub const K_MAX: f64 = 0.03;
/// Ground bar width limit (rule Slt.c is 30 um; 2 um kept for the slit) and slit width.
pub const GROUND_BAR_NM: i64 = 28_000;
pub const SLIT_NM: i64 = 2_000;
/// Ground beyond each strip edge, in dielectric heights.
pub const MARGIN_H: f64 = 3.0;
/// Length of the resistor-marked piece at end B.
pub const RES_MARK_NM: i64 = 2_000;

pub struct Drawn {
    pub cell: Cell,
    /// Centreline length drawn (nm) and the model's (um), sections, straight run, pitch.
    pub drawn_nm: i64,
    pub model_um: f64,
    pub sections: usize,
    pub run_nm: i64,
    pub pitch_nm: i64,
    pub coupling: f64,
    /// Port centres A and B (on the strip's centreline at its two ends).
    pub port_a: (i64, i64),
    pub port_b: (i64, i64),
    pub width_nm: i64,
    /// Estimated excess capacitance of one square bend (F) and the line length it is worth
    /// at the model's capacitance per metre, times the bends drawn (m).
    pub bend_c: f64,
    pub bend_len_m: f64,
}

/// Excess capacitance of a right-angle microstrip bend (Gupta, Garg, Chadha, Microstrip Lines
/// and Slotlines, closed form of Silvester and Benedek's data): per metre of width, in pF/m,
/// (14 er + 12.5) u - (1.83 er - 2.25)/sqrt(u) + 0.02 er/u for u = w/h < 1, else
/// (9.5 er + 1.25) u + 5.2 er + 7.0.
pub fn bend_excess_c(line: &Line) -> f64 {
    let (u, er) = (line.w / line.h, line.er);
    let c_pf_per_m = if u < 1.0 {
        (14.0 * er + 12.5) * u - (1.83 * er - 2.25) / u.sqrt() + 0.02 * er / u
    } else {
        (9.5 * er + 1.25) * u + 5.2 * er + 7.0
    };
    c_pf_per_m * 1e-12 * line.w
}

/// Coupling k = M/L between two strips of width w at centre spacing d (see module doc).
pub fn coupling(line: &Line, d: f64) -> f64 {
    let hc = line.h + line.t / 2.0;
    let m = ((d * d + 4.0 * hc * hc).sqrt() / d).ln();
    let l = (2.0 * hc / (line.w / 4.0)).ln();
    m / l
}

fn snap(v: f64, g: i64) -> i64 {
    ((v / g as f64).round() as i64) * g
}

/// Draw the line: `len_um` of centreline, straight runs at most `max_run_um`.
pub fn meander(tech: &Tech, line: &Line, name: &str, len_um: f64, max_run_um: f64) -> Result<Drawn> {
    if !(len_um.is_finite() && len_um > 0.0 && len_um <= 20_000.0) {
        bail!("line length {len_um} um is outside 0..20000 um");
    }
    if !(max_run_um.is_finite() && max_run_um >= 20.0) {
        bail!("longest straight run {max_run_um} um is below 20 um");
    }
    let w = snap(line.w * 1e9, 10);
    if (w as f64 - line.w * 1e9).abs() > 1.0 {
        bail!("strip width {} um is not on the 10 nm grid", line.w * 1e6);
    }
    let (m, g) = (tech.metal(&line.metal)?, tech.metal(&line.ground)?);
    let (strip, pin, lbl): (Layer, Layer, Layer) = (m.gds, m.pin, m.label);
    let (gnd, gpin, glbl): (Layer, Layer, Layer) = (g.gds, g.pin, g.label);
    let res: Layer = tech.layer(&format!("{}_res", line.metal))?;
    // Ground lattice pitch (a bar plus a slit) and the section pitch on it.
    let q = GROUND_BAR_NM + SLIT_NM;
    if w + 2 * 4_000 > GROUND_BAR_NM {
        bail!("strip width {} um leaves less than 4 um of ground bar on each side", w as f64 * 1e-3);
    }
    let mut pitch = q;
    while coupling(line, pitch as f64 * 1e-9) > K_MAX {
        pitch += q;
    }
    let len = snap(len_um * 1e3, 10);
    let run_max = (max_run_um * 1e3) as i64;
    // Fewest sections whose straight runs fit: n runs + (n - 1) bends-to-bends of one pitch.
    let mut n = 1usize;
    while (len - (n as i64 - 1) * pitch) > n as i64 * run_max {
        n += 1;
    }
    let straight_total = len - (n as i64 - 1) * pitch;
    if straight_total < n as i64 * (w + RES_MARK_NM + 2_000) {
        bail!(
            "{len_um} um does not fold into runs of at most {max_run_um} um at a {} um pitch",
            pitch as f64 * 1e-3
        );
    }
    // Equal runs on the 10 nm grid (rounded up); the first takes what is left, so the
    // centreline is exact and port A lies inside the span of the others.
    let run = (straight_total + 10 * n as i64 - 1) / n as i64 / 10 * 10;
    let first = straight_total - run * (n as i64 - 1);
    let mut cell = Cell::new(name);
    let hw = w / 2;
    // Section i at x = i * pitch runs up (i even) or down (i odd) between the bend rows
    // y = 0 and y = run; section 0 starts at port A, y = run - first.
    let (y_lo, y_hi) = (0i64, run);
    let y_a = y_hi - first;
    let last = n - 1;
    let last_x = last as i64 * pitch;
    let y_b = if n == 1 || last % 2 == 0 { y_hi } else { y_lo };
    for i in 0..n {
        let x = i as i64 * pitch;
        let up = i % 2 == 0;
        let (mut lo, mut hi) = if i == 0 { (y_a, y_hi) } else { (y_lo, y_hi) };
        // into the bends by half a width (square corners), never past a port
        if i > 0 {
            if up { lo -= hw } else { hi += hw }
        }
        if i < last {
            if up { hi += hw } else { lo -= hw }
        }
        cell.rect(strip, Rect::new(x - hw, lo, x + hw, hi));
        if i < last {
            let yb = if up { y_hi } else { y_lo };
            cell.rect(strip, Rect::new(x - hw, yb - hw, x + pitch + hw, yb + hw));
        }
    }
    // End B: pin on its last micrometre, the resistor-marked piece just before it.
    let into = if y_b == y_hi { -1 } else { 1 }; // direction from end B into the line
    let span = |from: i64, len: i64| {
        let (a, b) = (y_b + into * from, y_b + into * (from + len));
        Rect::new(last_x - hw, a.min(b), last_x + hw, a.max(b))
    };
    let pb = span(0, 1_000);
    cell.rect(res, span(1_000, RES_MARK_NM));
    let pa = Rect::new(-hw, y_a, hw, y_a + 1_000);
    cell.rect(pin, pa);
    cell.text(lbl, "A", 0, pa.cy());
    cell.rect(pin, pb);
    cell.text(lbl, "B", last_x, pb.cy());
    // Ground: bars under each section and between, cross bars under the bend rows, margin.
    let margin = snap(MARGIN_H * line.h * 1e9, 1_000).max(q);
    let gx0 = -hw - margin;
    let gx1 = last_x + hw + margin;
    let gy0 = y_lo - hw - margin;
    let gy1 = y_hi + hw + margin;
    // bar centres on the lattice x = k q, covering gx0..gx1
    let hb = GROUND_BAR_NM / 2;
    let k0 = (gx0 + hb).div_euclid(q);
    let k1 = (gx1 - hb).div_euclid(q) + 1;
    let xs: Vec<i64> = (k0..=k1).map(|k| k * q).collect();
    let (bx0, bx1) = (xs[0] - hb, xs[xs.len() - 1] + hb);
    // cross bars (full width) at the bend rows and the two margins; vertical bars between
    // (a straight line starts at y_lo: its one run is the whole length)
    let mut rows = cross_rows(gy0, gy1, &[y_lo, y_hi], hb, SLIT_NM);
    // bands that touch or overlap (a short run) merge; none may exceed one bar
    rows.sort();
    let mut merged: Vec<(i64, i64)> = Vec::new();
    for r in rows {
        match merged.last_mut() {
            Some(m) if r.0 < m.1 + SLIT_NM => m.1 = m.1.max(r.1),
            _ => merged.push(r),
        }
    }
    let rows = merged;
    if let Some(r) = rows.iter().find(|r| r.1 - r.0 > GROUND_BAR_NM) {
        bail!(
            "runs of {} um are too short for the slotted ground (a {} um band): fold with longer runs",
            run as f64 * 1e-3,
            (r.1 - r.0) as f64 * 1e-3
        );
    }
    for (y0, y1) in &rows {
        cell.rect(gnd, Rect::new(bx0, *y0, bx1, *y1));
    }
    for pair in rows.windows(2) {
        let (ya, yb) = (pair[0].1, pair[1].0);
        if yb - ya <= 0 {
            continue;
        }
        for x in &xs {
            cell.rect(gnd, Rect::new(x - hb, ya, x + hb, yb));
        }
    }
    let gp = Rect::new(bx0, rows[0].0, bx0 + 2_000, rows[0].0 + 2_000);
    cell.rect(gpin, gp);
    cell.text(glbl, "GND", gp.cx(), gp.cy());
    Ok(Drawn {
        cell,
        drawn_nm: first + run * last as i64 + last as i64 * pitch,
        model_um: len_um,
        sections: n,
        run_nm: run,
        pitch_nm: pitch,
        coupling: coupling(line, pitch as f64 * 1e-9),
        port_a: (0, y_a),
        port_b: (last_x, y_b),
        width_nm: w,
        bend_c: bend_excess_c(line),
        bend_len_m: 2.0 * last as f64 * bend_excess_c(line) / line.c,
    })
}

/// Horizontal ground bands from y0 to y1: one centred on each bend row (height 2 hb) and
/// bands of at most 2 hb in the margins below and above, slits of `slit` between bands that
/// do not touch (vertical bars fill the gaps between consecutive bands).
fn cross_rows(y0: i64, y1: i64, bends: &[i64], hb: i64, slit: i64) -> Vec<(i64, i64)> {
    let mut rows: Vec<(i64, i64)> = Vec::new();
    let lo_bend = bends.iter().copied().min().unwrap_or(0);
    let hi_bend = bends.iter().copied().max().unwrap_or(0);
    // below: stack bands downward from the lowest bend row
    let mut top = lo_bend - hb - slit;
    let mut below = Vec::new();
    while top > y0 {
        let bot = (top - 2 * hb).max(y0);
        below.push((bot, top));
        top = bot - slit;
    }
    below.reverse();
    rows.extend(below);
    let mut bends_sorted: Vec<i64> = bends.to_vec();
    bends_sorted.sort();
    bends_sorted.dedup();
    for b in &bends_sorted {
        rows.push((b - hb, b + hb));
    }
    let mut bot = hi_bend + hb + slit;
    while bot < y1 {
        let top = (bot + 2 * hb).min(y1);
        rows.push((bot, top));
        bot = top + slit;
    }
    rows
}

/// LVS netlist of the drawn line: the resistor-marked piece between A and B (the kit's
/// res_topmetal2, w x l of the marker); the ground is a pin of its own.
pub fn cdl(d: &Drawn, name: &str, device: &str) -> String {
    format!(
        "* {name}: LVS view of a drawn line (ovarray tline --gds): {} um of centreline in {} run(s), \
         the resistor-marked piece at end B\n.SUBCKT {name} A B GND\nR0 A B {device} w={}u l={}u\n.ENDS {name}\n",
        d.drawn_nm as f64 * 1e-3,
        d.sections,
        crate::pcell::um_str(d.width_nm).trim_end_matches('u'),
        crate::pcell::um_str(RES_MARK_NM).trim_end_matches('u')
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    fn setup(w: f64) -> (Tech, Line) {
        let t = Tech::load(&Tech::default_path()).unwrap();
        let l = Line::new(&t, "TopMetal2", "Metal1", w).unwrap();
        (t, l)
    }

    /// Centreline of the drawn strip: the sum of each strip rectangle's length along its own
    /// direction, minus the half-width extensions into the bends (two per bend row piece).
    #[test]
    fn centreline_is_the_model_length_and_ground_is_slotted() {
        let (t, l) = setup(12.0);
        for (len, run) in [(612.1, 300.0), (373.6, 150.0), (100.0, 150.0), (1000.0, 120.0), (45.0, 300.0)] {
            let d = meander(&t, &l, "x", len, run).unwrap();
            assert_eq!(d.drawn_nm, (len * 1e3).round() as i64, "{len} um");
            assert!(d.run_nm <= (run * 1e3) as i64, "{len} um: run {}", d.run_nm);
            assert!(d.coupling <= K_MAX);
            let strip = t.metal("TopMetal2").unwrap().gds;
            let gnd = t.metal("Metal1").unwrap().gds;
            let s: Vec<Rect> = d.cell.rects.iter().filter(|(ly, _)| *ly == strip).map(|(_, r)| *r).collect();
            // rectangles: runs (w wide) and bend pieces (w tall) overlap by w x w per corner
            let w = d.width_nm;
            let total: i64 = s.iter().map(|r| r.w().max(r.h())).sum();
            let corners = 2 * (d.sections as i64 - 1);
            assert_eq!(total - corners * w, d.drawn_nm, "{len} um: strip pieces");
            // Slt.c: no ground rectangle wider than a bar in both directions
            let g: Vec<Rect> = d.cell.rects.iter().filter(|(ly, _)| *ly == gnd).map(|(_, r)| *r).collect();
            assert!(g.iter().all(|r| r.w().min(r.h()) <= GROUND_BAR_NM), "{len} um: wide ground");
            // the ground reaches MARGIN_H heights beyond every strip edge
            let gb = g.iter().fold(g[0], |a, r| a.union(r));
            let sb = s.iter().fold(s[0], |a, r| a.union(r));
            let m = (MARGIN_H * l.h * 1e9) as i64 - 1_000;
            assert!(gb.x0 <= sb.x0 - m && gb.x1 >= sb.x1 + m && gb.y0 <= sb.y0 - m && gb.y1 >= sb.y1 + m);
        }
    }

    #[test]
    fn bad_input_is_refused() {
        let (t, l) = setup(12.0);
        assert!(meander(&t, &l, "x", 0.0, 150.0).is_err());
        assert!(meander(&t, &l, "x", f64::NAN, 150.0).is_err());
        assert!(meander(&t, &l, "x", 100.0, 5.0).is_err());
        // too short to hold the marker and a pin
        assert!(meander(&t, &l, "x", 3.0, 150.0).is_err());
        let (t2, wide) = setup(25.0);
        assert!(meander(&t2, &wide, "x", 300.0, 150.0).is_err(), "no ground bar margin at 25 um");
    }

    #[test]
    fn bend_excess_is_about_a_femtofarad() {
        let (_, l) = setup(12.0);
        let c = bend_excess_c(&l);
        assert!(c > 0.5e-15 && c < 1.5e-15, "{c}");
    }
}
