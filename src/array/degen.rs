//! Emitter degeneration tile (`ovarray array --emitter-ohm [--emitter-cap-ff]`): per unit an
//! rppd Re and optionally a cap_cmim Ce from the unit's own emitter node `e<i>` to pin E.
//!
//! The tile sits below everything else of the unit (the plain ballast or the RC tile), all
//! coordinates relative to the HBT origin as in plan.rs. From top to bottom:
//! - **Lane** (`e<i>`): Metal2 and Metal3 from the PCell's Metal2 emitter plate straight down,
//!   the plate's own width, through the ballast tile (which uses Metal1, and in RC mode a
//!   Metal1..5 base stack beside the lane and Metal4/5/TopMetal1 elsewhere) to Re's top
//!   terminal. With degeneration the unit's TopVia1s onto the row's old emitter strip are not
//!   drawn and that strip is gone: `e<i>` meets E only through Re and Ce.
//! - **Island** (with Ce): Via3/Via4 on the lane to a Metal4/Metal5 island, TopVia1s to a
//!   TopMetal1 pad, and a TopMetal1 tongue down into the first Ce's top plate (PLUS = `e<i>`).
//! - **Ce**: `plates` equal kit cmim PCells stacked down the unit column, MIMs 1.2 um apart so
//!   the Metal5 bottom plates (MINUS = E) abut; TopMetal1 straps join the top plates. The
//!   Metal5 of the last plate runs on down as a sheet to Re's E stack.
//! - **Re**: kit rppd PCell, unrotated, centred under the emitters, body width from EM
//!   (Nx x Icmax at the rppd jmax). Top terminal (`e<i>`): Metal1 pad with three rows of
//!   Via1/Via2 to the lane. Bottom terminal (E): Metal1 pad with Via1..Via4 to Metal2..5,
//!   TopVia1s onto the row's TopMetal1 emitter strip (pin E through the side rails).
//!
//! - **Sense tap** (with `sense`): a small kit rppd Rs above Re's top terminal, under the
//!   lane (FEOL and Metal1 only, so under the Ce column where there is one): its top terminal
//!   takes Via1s up to the lane (`e<i>`), its bottom terminal a Metal1 strap down into the
//!   row's Metal1 sense bus, which runs across the row between Re's top pad and Rs and is
//!   drawn by the caller (pin ES through a Metal2 trunk on the right).
//!
//! Every cut level carries I_unit = Nx x Icmax (EM rule, proc 2.15); the island and Ce
//! connections are sized for the same current (the RF emitter current of the unit).

use super::plan::{ENC_VIA, GAP_FEOL, GRID, TM1_SPACE, TM1_WMIN, fill, snap_up};
use super::rc::Layers;
use crate::gds::{Layer, Rect};
use crate::pcell::{CmimGeom, NpnGeom, RppdGeom};
use anyhow::{Result, bail};

/// Metal spacing around wide plates (Mn.f 0.60).
const M_WIDE_SPACE: i64 = 600;
/// Gap between stacked MIMs: 2 x MIM.c, so the Metal5 plates (all E) abut.
pub const MIM_GAP: i64 = 1200;
/// TopVia1 enclosure by Metal5 (TV1.c) and by TopMetal1 (TV1.d).
const TV1_M5_ENC: i64 = 100;
const TV1_TM1_ENC: i64 = 420;
/// Height of a pad holding three rows of lower-via cuts (0.19 + 0.22 spacing, 0.05 end cap).
pub const PAD_H: i64 = 3 * 190 + 2 * 220 + 2 * ENC_VIA;
/// Island (Metal4/5) height: two rows of TopVia1 with TV1.c, and three rows of Via3/4.
const ISL_H: i64 = 2 * 420 + 420 + 2 * TV1_M5_ENC;

/// What the degeneration tile needs besides the HBT.
pub struct DegenIn<'a> {
    pub re: &'a RppdGeom,
    pub re_cell: &'a str,
    /// Ce: its PCell geometry, cell name and number of equal plates.
    pub ce: Option<(&'a CmimGeom, &'a str, u32)>,
    /// Sense tap Rs: its PCell geometry and cell name.
    pub sense: Option<(&'a RppdGeom, &'a str)>,
}

/// Height of the row's Metal1 sense bus (it carries only the units' imbalance currents).
pub const SENSE_BUS_H: i64 = 500;

/// Cuts per unit in the tile (reported against the EM rule).
#[derive(Debug, Clone, Copy, Default)]
pub struct Cuts {
    pub re_top_via1: usize,
    pub re_bot_via: usize,
    pub re_bot_tv1: usize,
    pub isl_via: usize,
    pub isl_tv1: usize,
}

/// The drawn tile of one unit (HBT-relative).
pub struct Tile {
    pub re_org: (i64, i64),
    /// Sense tap: Rs origin and the row's sense bus (y0, y1), HBT-relative.
    pub rs_org: Option<(i64, i64)>,
    pub sense_bus: Option<(i64, i64)>,
    pub ce_org: Vec<(i64, i64)>,
    pub shapes: Vec<(Layer, Rect)>,
    /// The row's TopMetal1 emitter strip (y0, y1), drawn by the caller across the block.
    pub e_strip: (i64, i64),
    /// Extents of everything in the tile.
    pub y_min: i64,
    pub x_min: i64,
    pub x_max: i64,
    /// TopMetal1 x extent (MIM counted as TopMetal1 grown by TM1.b - MIM.e): the rails keep TM1.b.
    pub tm1_x: (i64, i64),
    /// The Metal2/3 lane (x0, x1): the caller checks it against the RC base stack.
    pub lane_x: (i64, i64),
    pub lane_y0: i64,
    pub cuts: Cuts,
}

fn floor_g(v: i64) -> i64 {
    v.div_euclid(GRID) * GRID
}

/// Lay out the tile. `e_plate`: the PCell's Metal2 emitter plate; `y_top`: lowest y of any
/// shape of the unit above (every layer); `tm1_top`: lowest TopMetal1 above; `h_e_need`:
/// the row's emitter strip height (EM of I_row, TM1.a); `i_unit`: Nx x Icmax (mA).
#[allow(clippy::too_many_arguments)]
pub fn tile(
    g: &NpnGeom,
    d: &DegenIn,
    pitch_x: i64,
    e_plate: Rect,
    y_top: i64,
    tm1_top: i64,
    h_e_need: i64,
    i_unit: f64,
    ly: &Layers,
) -> Result<Tile> {
    let [via1, via2, via3, via4, tv1] = ly.vias;
    let need = |j: f64| (i_unit / j).ceil() as usize;
    let mut shapes = Vec::new();
    let mut c = Cuts::default();
    let wx0 = g.bbox.x0 + g.ring_w / 2;
    let lane = (e_plate.x0, e_plate.x1);
    let xc = e_plate.cx();
    let rp = d.re;

    // ---- island and Ce (top of the tile) ----
    let mut ce_org = Vec::new();
    let mut below_ce: Option<(i64, i64, i64)> = None; // (lowest plate M5 y0, lowest MIM y0, lowest top plate y0)
    let mut tm1_x = (i64::MAX, i64::MIN);
    let mut ext = (i64::MAX, i64::MIN, i64::MAX); // x_min, x_max, y_min
    fn grow(r: Rect, e: &mut (i64, i64, i64)) {
        e.0 = e.0.min(r.x0);
        e.1 = e.1.max(r.x1);
        e.2 = e.2.min(r.y0);
    }
    if let Some((cm, _, plates)) = d.ce {
        let isl_y1 = floor_g((y_top - M_WIDE_SPACE).min(tm1_top - TM1_SPACE - (TV1_TM1_ENC - TV1_M5_ENC)));
        let isl = Rect::new(lane.0, isl_y1 - ISL_H, lane.1, isl_y1);
        shapes.push((ly.m4, isl));
        shapes.push((ly.m5, isl));
        let v34 = fill(isl, via3.1, via3.2, ENC_VIA, 3);
        for v in &v34 {
            shapes.push((via3.0, *v));
            shapes.push((via4.0, *v));
        }
        let t1 = fill(isl, tv1.1, tv1.2, TV1_M5_ENC, 3);
        for v in &t1 {
            shapes.push((tv1.0, *v));
        }
        c.isl_via = v34.len();
        c.isl_tv1 = t1.len();
        if v34.len() < need(via3.3) || t1.len() < need(tv1.3) {
            bail!(
                "emitter cap island holds {} Via3/4 and {} TopVia1 cuts, EM needs {} and {} for {i_unit} mA",
                v34.len(),
                t1.len(),
                need(via3.3),
                need(tv1.3)
            );
        }
        let pad = isl.grow(TV1_TM1_ENC - TV1_M5_ENC);
        shapes.push((ly.tm1, pad));
        grow(pad, &mut ext);
        // Plates down the column, left-aligned in the unit window like the RC cap.
        let cx = snap_up(wx0 + M_WIDE_SPACE / 2 - cm.m5.x0, GRID);
        let plate = cm.m5.shift(cx, 0);
        if plate.x1 > wx0 + pitch_x - M_WIDE_SPACE / 2 {
            bail!(
                "emitter cap_cmim {} um wide does not fit the unit pitch {} um",
                cm.mim.w() as f64 / 1000.0,
                pitch_x as f64 / 1000.0
            );
        }
        let tp = cm.tm1.shift(cx, 0);
        let tx = (pad.x0.max(tp.x0), pad.x1.min(tp.x1));
        if tx.1 - tx.0 < TM1_WMIN {
            bail!("internal: emitter cap top plate and island pad overlap by {} nm (< TM1.a)", tx.1 - tx.0);
        }
        let mut cy = floor_g(isl.y0 - M_WIDE_SPACE - cm.m5.y1);
        let mut prev_tp: Option<Rect> = None;
        for _ in 0..plates {
            let tpk = cm.tm1.shift(cx, cy);
            let mim = cm.mim.shift(cx, cy);
            // Tongue from the pad (first plate) or strap from the plate above.
            let y_hi = prev_tp.map_or(pad.y0 + 200, |p| p.y0 + 200);
            shapes.push((ly.tm1, Rect::new(tx.0, tpk.y1 - 200, tx.1, y_hi)));
            grow(cm.bbox.shift(cx, cy), &mut ext);
            tm1_x = (tm1_x.0.min(mim.x0 - (TM1_SPACE - 600)), tm1_x.1.max(mim.x1 + (TM1_SPACE - 600)));
            ce_org.push((cx, cy));
            below_ce = Some((cm.m5.y0 + cy, mim.y0, tpk.y0));
            prev_tp = Some(tpk);
            cy -= cm.mim.h() + MIM_GAP;
        }
        tm1_x = (tm1_x.0.min(pad.x0), tm1_x.1.max(pad.x1));
    }

    // ---- Re: unrotated, centred under the emitters ----
    let rx = xc - rp.body.w() / 2 - rp.body.x0;
    let (th, tl) = (rp.term_hi, rp.term_lo);
    // E TopVia1 block on the bottom terminal's Metal5 pad, its top 0.1 um below the terminal top.
    let pad_w = tl.w();
    let tv_cols = ((pad_w - 2 * TV1_M5_ENC + tv1.2) / (tv1.1 + tv1.2)).max(0);
    let tv_rows = if tv_cols == 0 { 0 } else { (need(tv1.3) as i64 + tv_cols - 1) / tv_cols };
    if tv_cols == 0 || tv_rows > 3 {
        bail!("internal: Re bottom terminal too narrow for {} TopVia1 cuts", need(tv1.3));
    }
    let tv_h = tv_rows * (tv1.1 + tv1.2) - tv1.2;
    // Constraints on the origin y (ry), relative to the PCell's own coordinates.
    let mut ry = y_top - GAP_FEOL - rp.bbox.y1; // FEOL halo below everything above
    ry = ry.min(y_top - M_WIDE_SPACE - (th.y0 + PAD_H)); // Metal1 pad below the feed
    // E strip top (= E TopVia1 top + TV1.d) TM1.b below the TopMetal1 above, MIM.e below a MIM.
    let strip_top_rel = tl.y1 - TV1_M5_ENC + TV1_TM1_ENC;
    let mut tm1_lim = tm1_top - TM1_SPACE;
    if let Some((m5_y0, mim_y0, tp_y0)) = below_ce {
        tm1_lim = tm1_lim.min(tp_y0 - TM1_SPACE).min(mim_y0 - 600);
        // Re's e<i> pad (Metal1..3) may sit under the last plate's Metal5 margin, not higher.
        ry = ry.min(m5_y0 - (th.y0 + PAD_H));
    }
    ry = ry.min(tm1_lim - strip_top_rel);
    let mut ry = floor_g(ry);
    // Sense tap above Re's top pad: the bus M_WIDE_SPACE over the pad, Rs over the bus and
    // GAP_FEOL over Re's FEOL; all of it below the unit above (FEOL halo, Metal1 spacing).
    // Where that does not fit (no Ce column to sit under) Re moves down.
    let rs_place = |ry: i64| -> Option<(i64, i64, i64)> {
        let (sg, _) = d.sense?;
        let bus_y0 = ry + th.y0 + PAD_H + M_WIDE_SPACE;
        let bus_y1 = bus_y0 + SENSE_BUS_H;
        let rsy = snap_up((ry + rp.bbox.y1 + GAP_FEOL - sg.bbox.y0).max(bus_y1 - sg.term_lo.y0), GRID);
        Some((bus_y0, bus_y1, rsy))
    };
    if let (Some((sg, _)), Some((_, _, rsy))) = (d.sense, rs_place(ry)) {
        let over = (rsy + sg.bbox.y1 - (y_top - GAP_FEOL)).max(rsy + sg.term_hi.y1 - (y_top - M_WIDE_SPACE));
        if over > 0 {
            ry = floor_g(ry - over);
        }
    }
    let ry = ry;
    let re_org = (rx, ry);
    let th = th.shift(rx, ry);
    let tl = tl.shift(rx, ry);
    grow(rp.bbox.shift(rx, ry), &mut ext);

    // Top terminal: Metal1 pad, Via1/Via2 where the lane crosses it; lane Metal2/3 down to it.
    let top_pad = Rect::new(th.x0, th.y0, th.x1, th.y0 + PAD_H);
    shapes.push((ly.m1, top_pad));
    let cross = Rect::new(top_pad.x0.max(lane.0), top_pad.y0, top_pad.x1.min(lane.1), top_pad.y1);
    if cross.w() < 2 * ENC_VIA + via1.1 {
        bail!("internal: emitter lane misses Re's top terminal");
    }
    let v12 = fill(cross, via1.1, via1.2, ENC_VIA, 3);
    for v in &v12 {
        shapes.push((via1.0, *v));
        shapes.push((via2.0, *v));
    }
    c.re_top_via1 = v12.len();
    let lane_y0 = top_pad.y0;

    // Sense tap: Rs centred under the lane, Via1s from its top terminal up to the lane, a
    // Metal1 strap from its bottom terminal down into the row's bus.
    let (mut rs_org, mut sense_bus) = (None, None);
    if let (Some((sg, _)), Some((bus_y0, bus_y1, rsy))) = (d.sense, rs_place(ry)) {
        let rsx = xc - sg.body.w() / 2 - sg.body.x0;
        let rsx = rsx.div_euclid(GRID) * GRID;
        let hi = sg.term_hi.shift(rsx, rsy);
        let lo = sg.term_lo.shift(rsx, rsy);
        let over_lane = Rect::new(hi.x0.max(lane.0), hi.y0, hi.x1.min(lane.1), hi.y1);
        let vs = fill(over_lane, via1.1, via1.2, ENC_VIA, 2);
        if vs.is_empty() {
            bail!("internal: the sense tap's top terminal holds no Via1 under the emitter lane");
        }
        for v in vs {
            shapes.push((via1.0, v));
        }
        shapes.push((ly.m1, Rect::new(lo.x0, bus_y0, lo.x1, lo.y1)));
        grow(sg.bbox.shift(rsx, rsy), &mut ext);
        rs_org = Some((rsx, rsy));
        sense_bus = Some((bus_y0, bus_y1));
    }
    shapes.push((ly.m2, Rect::new(lane.0, lane_y0, lane.1, e_plate.y1)));
    shapes.push((ly.m3, Rect::new(lane.0, lane_y0, lane.1, e_plate.y1)));

    // Bottom terminal: Metal1..5 pad with Via1..Via4, TopVia1s onto the E strip.
    let bot_pad = Rect::new(tl.x0, tl.y1 - PAD_H, tl.x1, tl.y1);
    for l in [ly.m1, ly.m2, ly.m3, ly.m4] {
        shapes.push((l, bot_pad));
    }
    let vb = fill(bot_pad, via1.1, via1.2, ENC_VIA, 3);
    for l in [via1.0, via2.0, via3.0, via4.0] {
        for v in &vb {
            shapes.push((l, *v));
        }
    }
    c.re_bot_via = vb.len();
    let tv_region = Rect::new(
        bot_pad.x0 + TV1_M5_ENC,
        tl.y1 - TV1_M5_ENC - tv_h,
        bot_pad.x1 - TV1_M5_ENC,
        tl.y1 - TV1_M5_ENC,
    );
    let tvs = fill(tv_region, tv1.1, tv1.2, 0, 3);
    for v in &tvs {
        shapes.push((tv1.0, *v));
    }
    c.re_bot_tv1 = tvs.len();
    let m5_e = Rect::new(bot_pad.x0, bot_pad.y0.min(tv_region.y0 - TV1_M5_ENC), bot_pad.x1, bot_pad.y1);
    shapes.push((ly.m5, m5_e));
    grow(m5_e, &mut ext);
    // Ce's Metal5 (E) runs down as a sheet over Re to the bottom pad.
    if let (Some((cm, _, _)), Some(&(cx, cy))) = (d.ce, ce_org.last()) {
        let plate = cm.m5.shift(cx, cy);
        shapes.push((ly.m5, Rect::new(plate.x0, m5_e.y1 - 200, plate.x1, plate.y0 + 200)));
    }
    for (what, n, j) in [
        ("Re top terminal Via1/Via2", c.re_top_via1, via1.3),
        ("Re bottom terminal Via1..Via4", c.re_bot_via, via1.3),
        ("Re bottom terminal TopVia1", c.re_bot_tv1, tv1.3),
    ] {
        if n < need(j) {
            bail!("{what}: {n} cuts per unit, EM rule needs {} for {i_unit} mA", need(j));
        }
    }

    // The row's emitter strip: covers the TopVia1s (TV1.d), at least its EM height.
    let s_top = tv_region.y1 + TV1_TM1_ENC;
    let s_bot = (tv_region.y0 - TV1_TM1_ENC).min(s_top - h_e_need);
    let e_strip = (floor_g(s_bot), snap_up(s_top, GRID));
    ext.2 = ext.2.min(e_strip.0);
    tm1_x = (tm1_x.0.min(bot_pad.x0), tm1_x.1.max(bot_pad.x1));
    Ok(Tile {
        re_org,
        rs_org,
        sense_bus,
        ce_org,
        shapes,
        e_strip,
        y_min: ext.2,
        x_min: ext.0,
        x_max: ext.1,
        tm1_x,
        lane_x: lane,
        lane_y0,
        cuts: c,
    })
}
