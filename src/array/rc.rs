//! RC base ballast tile (`ovarray array --rf-cap-ff`): the part of a unit below its HBT.
//!
//! Per unit, all coordinates relative to the HBT origin (as in plan.rs):
//! - DC: the ballast rppd folded into `n` (odd) equal vertical segments, side by side from
//!   the left edge of the unit window, joined by Metal1 jumpers (bottom, top, bottom, ...).
//!   Segment 0's top terminal is the unit base `b<i>` (Metal1 strip up to the PCell base bar,
//!   with a jog along the bar's height when the segment lies left of the bar); the last
//!   segment's bottom terminal drops onto the row's Metal1 bias feed (pin BB).
//! - RF: a cap_cmim PCell below the row's emitter strip, over the rppd (MIM and its plates
//!   are Metal5/TopMetal1, the rppd is poly/Metal1). Bottom plate (Metal5, MINUS) = `b<i>`:
//!   a Metal5 tongue up to a Via1..Via4 stack on the base strip. Top plate (TopMetal1,
//!   PLUS) = B: a TopMetal1 tongue down past the plate to a TopVia1 island and Via4 onto
//!   the row's Metal4 RF bus (pin B), which passes under the TopMetal1/2 side rails.
//!
//! The RF base current sets the B bus and via sizes (EM rule on the RMS current at full
//! drive): I_b,rms = I_unit / (RF_BETA * sqrt 2), I_unit = Nx * Icmax, RF_BETA = |h21| at
//! 30 GHz of npn13G2 at its lowest useful fT (250 GHz / 30 GHz ~ 8).

use super::plan::{ENC_VIA, GAP_FEOL, GRID, TM1_SPACE, TM1_WMIN, fill, snap_up};
use crate::gds::{Layer, Rect};
use crate::pcell::{CmimGeom, NpnGeom, RppdGeom};
use anyhow::{Result, bail};

/// |h21| of the unit at 30 GHz used for the RF base current (see module doc).
pub const RF_BETA: f64 = 8.0;
/// Gap between the bounding boxes (pSD/SalBlock/EXTBlock halo) of neighbouring rppd
/// segments: Sal.b 0.42 (pSD.b and EXTB.b are 0.31).
pub const SEG_GAP: i64 = 420;
/// Metal spacing used around wide plates (Mn.f 0.60 for lines wider than 10 um).
const M_WIDE_SPACE: i64 = 600;
/// Metal1 feed below the rppd: width and gap to the terminals (M1.e 0.22).
const FEED_W: i64 = 500;
const FEED_GAP: i64 = 300;
/// Stacked-via pads: width (two cut columns) and Metal(n) minimum area (Mn.d 0.144 um^2).
const STACK_W: i64 = 700;
/// TopVia1 enclosure by Metal5 (TV1.c) and by TopMetal1 (TV1.d).
const TV1_M5_ENC: i64 = 100;
const TV1_TM1_ENC: i64 = 420;

/// What the RC tile needs besides the HBT.
pub struct RcIn<'a> {
    pub cmim: &'a CmimGeom,
    pub cmim_cell: &'a str,
    /// Number of series rppd segments (odd).
    pub segments: u32,
}

/// Cut layer, size, space (nm) and EM limit per cut (mA).
pub type Via = (Layer, i64, i64, f64);

pub struct Layers {
    pub m1: Layer,
    pub m2: Layer,
    pub m3: Layer,
    pub m4: Layer,
    pub m5: Layer,
    pub tm1: Layer,
    pub vias: [Via; 5], // Via1..Via4, TopVia1
}

/// The drawn RC tile of one unit (HBT-relative).
pub struct Tile {
    /// Origins of the rppd segment instances and of the cap_cmim instance.
    pub rppd_org: Vec<(i64, i64)>,
    pub cmim_org: (i64, i64),
    pub shapes: Vec<(Layer, Rect)>,
    /// Metal1 bias feed band (y0, y1) and its right end over the last segment.
    pub feed_y: (i64, i64),
    pub feed_x1: i64,
    /// Metal4 RF bus band (y0, y1) and its right end past the island.
    pub bus_y: (i64, i64),
    pub bus_x1: i64,
    /// Lowest y of anything in the tile, and the TopMetal1 x extent (rails keep TM1.b).
    pub y_min: i64,
    pub tm1_y_min: i64,
    pub tm1_x: (i64, i64),
    pub x_max: i64,
    /// Cuts per level in the base stack and at the B island (reported).
    pub cuts_stack: usize,
    pub cuts_island: (usize, usize),
    pub i_b_rf_ma: f64,
    /// The Metal1..5 base stack (the emitter lane of a degenerated array keeps clear of it).
    pub stack: Rect,
}

/// Lay out the RC tile. `e_m5`: the unit's Metal5 emitter extension; `e_strip`: the row's
/// TopMetal1 emitter strip (y0, y1); `i_unit`: collector current at Icmax (mA).
#[allow(clippy::too_many_arguments)]
pub fn tile(
    g: &NpnGeom,
    rp: &RppdGeom,
    rc: &RcIn,
    pitch_x: i64,
    e_plate: Rect,
    e_m5: Rect,
    e_strip: (i64, i64),
    i_unit: f64,
    ly: &Layers,
) -> Result<Tile> {
    let n = rc.segments as i64;
    if n < 1 || n % 2 == 0 {
        bail!("internal: {n} ballast segments (must be odd)");
    }
    let cm = rc.cmim;
    let [via1, via2, via3, via4, tv1] = ly.vias;
    let i_b = i_unit / (RF_BETA * std::f64::consts::SQRT_2);
    let mut shapes = Vec::new();

    // Unit window: the pitch, centred on the shared ring between neighbours.
    let wx0 = g.bbox.x0 + g.ring_w / 2;
    let sp = rp.bbox.w() + SEG_GAP;
    if n * sp > pitch_x {
        bail!(
            "{n} ballast segments of {} nm do not fit the unit pitch {pitch_x} nm",
            rp.bbox.w()
        );
    }
    // ---- folded rppd: segments from the window's left edge, tops GAP_FEOL below the HBT ----
    let fx0 = snap_up(wx0 + SEG_GAP / 2, GRID);
    let r_org_y = g.bbox.y0 - GAP_FEOL - rp.bbox.y1;
    let rppd_org: Vec<(i64, i64)> = (0..n).map(|k| (fx0 + k * sp - rp.bbox.x0, r_org_y)).collect();
    let hi: Vec<Rect> = rppd_org.iter().map(|&(x, y)| rp.term_hi.shift(x, y)).collect();
    let lo: Vec<Rect> = rppd_org.iter().map(|&(x, y)| rp.term_lo.shift(x, y)).collect();
    for k in 0..(n - 1) as usize {
        let (a, b) = if k % 2 == 0 { (lo[k], lo[k + 1]) } else { (hi[k], hi[k + 1]) };
        shapes.push((ly.m1, Rect::new(a.x0, a.y0, b.x1, a.y1)));
    }
    // Bias feed below the bottom terminals; the last segment drops onto it.
    let last = lo[(n - 1) as usize];
    let feed_y1 = lo.iter().map(|r| r.y0).min().unwrap() - FEED_GAP;
    let feed_y = (feed_y1 - FEED_W, feed_y1);
    shapes.push((ly.m1, Rect::new(last.x0, feed_y.0, last.x1, last.y1)));

    // ---- base: Metal1 strip from segment 0's top terminal to the PCell base bar ----
    let xs = hi[0].cx();
    let sw = (hi[0].w().min(1000) / (2 * GRID)) * 2 * GRID;
    // Base stack (Metal1..Metal5) on the strip, clear of the emitter plate and its Metal5
    // extension above.
    let n_cut = ((i_b / via1.3).ceil() as i64).max(2);
    let rows = (n_cut + 1) / 2;
    let stack_h = snap_up(rows * (via1.1 + via1.2) - via1.2 + 2 * ENC_VIA, GRID).max(snap_up(144_000 / STACK_W + 1, GRID));
    let stack_y1 = (e_m5.y0.min(e_plate.y0) - M_WIDE_SPACE) / GRID * GRID;
    let stack = Rect::new(xs - STACK_W / 2, stack_y1 - stack_h, xs + STACK_W / 2, stack_y1);
    let strip = Rect::new(xs - sw / 2, hi[0].y0.min(stack.y0), xs + sw / 2, g.b_bar.y1);
    shapes.push((ly.m1, strip));
    // A segment left (right) of the bar: jog along the bar's own height to reach it.
    if strip.x0 < g.b_bar.x0 {
        shapes.push((ly.m1, Rect::new(strip.x0, g.b_bar.y0, g.b_bar.x0 + sw, g.b_bar.y1)));
    }
    if strip.x1 > g.b_bar.x1 {
        shapes.push((ly.m1, Rect::new(g.b_bar.x1 - sw, g.b_bar.y0, strip.x1, g.b_bar.y1)));
    }
    for l in [ly.m1, ly.m2, ly.m3, ly.m4, ly.m5] {
        shapes.push((l, stack));
    }
    let stack_cuts = fill(stack, via1.1, via1.2, ENC_VIA, i64::MAX);
    if (stack_cuts.len() as i64) < n_cut {
        bail!("internal: base stack holds {} cuts, needs {n_cut}", stack_cuts.len());
    }
    for v in [via1, via2, via3, via4] {
        for c in &stack_cuts {
            shapes.push((v.0, *c));
        }
    }

    // ---- cap_cmim: left-aligned in the window (its bottom plate reaches the stack) ----
    // TopMetal1 plate TM1.b below the emitter strip; Metal5 plate at most as high as the
    // stack top (clear of the emitter's Metal5); a Metal5 tongue joins plate and stack.
    let plate_x0 = wx0 + M_WIDE_SPACE / 2;
    let cx = snap_up(plate_x0 - cm.m5.x0, GRID);
    let top_by_tm1 = e_strip.0 - TM1_SPACE - cm.tm1.y1;
    let top_by_m5 = e_m5.y0.min(e_plate.y0) - M_WIDE_SPACE - cm.m5.y1;
    let cy = (top_by_tm1.min(top_by_m5)).div_euclid(GRID) * GRID;
    let plate = cm.m5.shift(cx, cy);
    let mim = cm.mim.shift(cx, cy);
    let tplate = cm.tm1.shift(cx, cy);
    if plate.w() + M_WIDE_SPACE > pitch_x {
        bail!(
            "cap_cmim {} um wide does not fit the unit pitch {} um",
            mim.w() as f64 / 1000.0,
            pitch_x as f64 / 1000.0
        );
    }
    if stack.x0 < plate.x0 || stack.x1 > plate.x1 {
        bail!("internal: base stack outside the cap's bottom plate");
    }
    // Metal5 tongue: bottom plate up to the stack.
    if plate.y1 < stack.y0 {
        shapes.push((ly.m5, Rect::new(stack.x0, plate.y1 - GRID * 20, stack.x1, stack.y0 + GRID * 20)));
    }
    // ---- B island below the bottom plate: TopVia1 + Via4 onto the Metal4 bus ----
    let n_v4 = ((i_b / via4.3).ceil() as i64).max(1);
    let n_tv1 = ((i_b / tv1.3).ceil() as i64).max(1);
    let w_v4 = n_v4 * (via4.1 + via4.2) - via4.2 + 2 * ENC_VIA;
    let w_tv1 = n_tv1 * (tv1.1 + tv1.2) - tv1.2 + 2 * TV1_M5_ENC;
    let isl_w = snap_up(w_v4.max(w_tv1).max(620), 2 * GRID);
    let isl_h = 620;
    let ix = mim.cx() / GRID * GRID;
    let isl_y1 = plate.y0 - M_WIDE_SPACE;
    let island = Rect::new(ix - isl_w / 2, isl_y1 - isl_h, ix + isl_w / 2, isl_y1);
    shapes.push((ly.m5, island));
    let tv1_row = Rect::new(island.x0 + TV1_M5_ENC, island.y0 + TV1_M5_ENC, island.x1 - TV1_M5_ENC, island.y1 - TV1_M5_ENC);
    let tv1_cuts = fill(tv1_row, tv1.1, tv1.2, 0, i64::MAX);
    let v4_cuts = fill(island, via4.1, via4.2, ENC_VIA, i64::MAX);
    if (tv1_cuts.len() as i64) < n_tv1 || (v4_cuts.len() as i64) < n_v4 {
        bail!("internal: B island holds too few cuts");
    }
    for c in &tv1_cuts {
        shapes.push((tv1.0, *c));
    }
    for c in &v4_cuts {
        shapes.push((via4.0, *c));
    }
    // TopMetal1 pad over the island and tongue up into the top plate (TM1.a 1.64 wide).
    let pad_w = snap_up((isl_w - 2 * TV1_M5_ENC + 2 * TV1_TM1_ENC).max(TM1_WMIN), 2 * GRID);
    let pad = Rect::new(ix - pad_w / 2, island.cy() - pad_w / 2, ix + pad_w / 2, island.cy() + pad_w / 2);
    let pad = Rect::new(pad.x0, pad.y0 / GRID * GRID, pad.x1, snap_up(pad.y1, GRID));
    shapes.push((ly.tm1, Rect::new(pad.x0, pad.y0, pad.x1, tplate.y0 + 1000)));
    // Metal4 bus band: covers the Via4s and carries the row's RF base current (set by the caller).
    let bus_y = (island.y0, island.y1);
    let bus_x1 = island.x1;

    let y_min = [feed_y.0, pad.y0, island.y0, r_org_y + rp.bbox.y0, cy + cm.bbox.y0]
        .into_iter()
        .min()
        .unwrap();
    let tm1_x = (
        pad.x0.min(tplate.x0).min(mim.x0 - cm_tm1_gap()),
        pad.x1.max(tplate.x1).max(mim.x1 + cm_tm1_gap()),
    );
    let x_max = [plate.x1, last.x1, rppd_org[(n - 1) as usize].0 + rp.bbox.x1, cx + cm.bbox.x1]
        .into_iter()
        .max()
        .unwrap();
    Ok(Tile {
        rppd_org,
        cmim_org: (cx, cy),
        shapes,
        feed_y,
        feed_x1: last.x1,
        bus_y,
        bus_x1,
        y_min,
        tm1_y_min: pad.y0,
        tm1_x,
        x_max,
        cuts_stack: stack_cuts.len(),
        cuts_island: (tv1_cuts.len(), v4_cuts.len()),
        i_b_rf_ma: i_b,
        stack,
    })
}

/// An unrelated TopMetal1 shape may come to MIM.e (0.60) of the MIM; the rails keep TM1.b
/// (1.64) from every TopMetal1 extent, so the MIM counts as TopMetal1 grown by TM1.b - MIM.e.
fn cm_tm1_gap() -> i64 {
    TM1_SPACE - 600
}
