//! Floorplan of a tiled npn13G2 array: every shape of the top cell, the unit placement
//! and the pins, computed from the measured kit PCells and the rules below.
//!
//! Tile (one unit, HBT origin at its first emitter):
//! - npn13G2 PCell, unrotated. Neighbouring units in a row share the PCell's own
//!   pSD/Activ substrate ring (pitch = PCell width - ring width).
//! - Base: a Metal1 strip runs down from the PCell base bar, over the ring, to the upper
//!   terminal of the unit's rppd ballast below the HBT; the lower terminals of a row sit on
//!   one Metal1 base feed, joined on the left by a Metal2 trunk (pin B).
//! - Collector: Metal1 extends the collector bar upward; a Via1..Via4 stack and Metal2..5
//!   pads lead to a TopMetal1 collector strip per row, and TopVia2 to a TopMetal2 strip over
//!   it; the TopMetal2 strips run into TopMetal2 rails at both sides and a band along the
//!   top edge (pin C).
//! - Emitter: Via2..Via4 on the PCell's Metal2 emitter plate; Metal5 extends the plate
//!   down, clear of the collector strip, to TopVia1s onto a TopMetal1 emitter strip per
//!   row. Emitter strips run between the collector strips into TopMetal1 rails at both
//!   sides (under the collector rails) and a band along the bottom edge (pin E).
//! - No metal is wider than 29 um in both directions (Slt.c: wider needs slits); a rail
//!   that must be wider is split into stripes.
//! - A contacted ptap ring (Activ + pSD + Cont + Metal1) around everything (pin SUB).
//!
//! EM rule (proc 2.15, 11 years at 105 C, values in tech [beol.*].jmax_ma_per_um and
//! [vias.*].jmax_ma): every conductor is sized for the current at the model limit,
//! I_unit = Nx * icmax (3 mA per emitter), I_row = cols * I_unit, I_total = units * I_unit:
//!   width >= I / jmax for each metal bus, and cuts >= I / jmax_per_cut for each via level.
//! The emitter (TopMetal1) and collector (TopMetal2) strips of a row carry at most I_row
//! (sized for all of it, though they feed rails at both ends), each rail I_total / 2
//! (symmetric), the pin bands I_total across the block width. The Metal5 emitter extension carries I_unit across the
//! emitter plate width. When the rule needs more room the row pitch or the plate grows.

use crate::gds::{Cell, Rect};
use crate::pcell::{NpnGeom, RppdGeom};
use crate::place::UnitPlace;
use crate::tech::Tech;
use anyhow::{Result, bail};

// Layout rules used here (SG13G2 layout rules; named where used).
pub(super) const GRID: i64 = 5;
/// FEOL gap between the HBT ring, the rppd and the ptap ring: EXTB.c 0.31, pSD.b 0.31, with margin.
pub(super) const GAP_FEOL: i64 = 600;
/// Metal enclosure of lower-via cuts on every side (V1.c1 / Vn.c1 endcap 0.05).
pub(super) const ENC_VIA: i64 = 50;
/// Collector/emitter pads on Metal2..Metal5 overhang the emitter plate by this in x.
const PAD_OVERHANG: i64 = 400;
/// Metal2..5 collector pad distance above the emitter plate (Mn.e 0.24, with margin).
const CE_SPACE: i64 = 630;
const C_PAD_H: i64 = 1600;
const TV1_M5_ENC: i64 = 100; // TV1.c
const TV1_TM1_ENC: i64 = 420; // TV1.d
const TV2_ENC: i64 = 500; // TV2.c / TV2.d
pub(super) const TM1_SPACE: i64 = 1640; // TM1.b
pub(super) const TM1_WMIN: i64 = 1640; // TM1.a
const TM2_WMIN: i64 = 2000; // TM2.a
const RING_W: i64 = 620; // ptap ring Activ/Metal1 band
const RING_PSD: i64 = 180; // pSD enclosure of the ring Activ
const RING_CONT_ENC: i64 = 230;
const TRUNK_W: i64 = 600; // Metal2 base trunk
const M1_GAP: i64 = 600; // base feed to ring / trunk clearance
const PIN_BAND: i64 = 2000; // height of the C and E pin bands
const B_PIN_H: i64 = 1000;
/// Slt.c: metal wider than 30 um in both directions needs slits; stay below it.
const SLIT_FREE: i64 = 29_000;
const TM2_SPACE: i64 = 2000; // TM2.b
/// Gap between stripes of a split rail (above TM1.b and TM2.b).
const RAIL_GAP: i64 = 2000;

/// Everything one array needs from the kit PCells.
pub struct Inputs<'a> {
    pub name: &'a str,
    pub nx: u32,
    pub rows: u32,
    pub cols: u32,
    pub npn: &'a NpnGeom,
    pub npn_cell: &'a str,
    pub rppd: &'a RppdGeom,
    pub rppd_cell: &'a str,
    /// RC ballast (cap_cmim from B, folded rppd from BB); None: the plain rppd ballast.
    pub rc: Option<super::rc::RcIn<'a>>,
    /// Emitter degeneration (Re, optional Ce per unit, below everything else of the unit).
    pub degen: Option<super::degen::DegenIn<'a>>,
}

#[derive(Debug, Clone)]
pub struct Pin {
    pub name: String,
    pub metal: String,
    pub rect: Rect,
}

pub struct Plan {
    pub top: Cell,
    pub units: Vec<UnitPlace>,
    pub pins: Vec<Pin>,
    pub boundary: Rect,
    pub pitch_x: i64,
    pub pitch_y: i64,
    /// Human-readable sizing lines (bus widths against the EM rule).
    pub report: Vec<String>,
}

pub(super) fn snap_up(v: i64, g: i64) -> i64 {
    (v + g - 1).div_euclid(g) * g
}

/// Width in nm for current `i_ma` at `jmax` mA/um, on the grid.
fn em_width(i_ma: f64, jmax: f64) -> i64 {
    snap_up((i_ma / jmax * 1000.0).ceil() as i64, GRID)
}

/// Fill `region` with square cuts of `size` at `space`, `enc` from the region edge, at most
/// `max_rows` rows (3: more rows and columns would need the larger b1 spacing), centred.
/// One routine for every via field the compiler draws (plan, RC tile, degeneration tile).
pub(crate) fn fill(region: Rect, size: i64, space: i64, enc: i64, max_rows: i64) -> Vec<Rect> {
    let pitch = size + space;
    let (w, h) = (region.w() - 2 * enc, region.h() - 2 * enc);
    if w < size || h < size {
        return vec![];
    }
    let cols = (w + space) / pitch;
    let rows = ((h + space) / pitch).min(max_rows);
    let ox = ((w - (cols * pitch - space)) / 2 / GRID) * GRID;
    let oy = ((h - (rows * pitch - space)) / 2 / GRID) * GRID;
    let mut v = Vec::new();
    for r in 0..rows {
        for c in 0..cols {
            let x = region.x0 + enc + ox + c * pitch;
            let y = region.y0 + enc + oy + r * pitch;
            v.push(Rect::new(x, y, x + size, y + size));
        }
    }
    v
}

pub fn plan(tech: &Tech, inp: &Inputs) -> Result<Plan> {
    let g = inp.npn;
    let rp = inp.rppd;
    let um = |v: f64| (v * 1000.0).round() as i64;
    let lay = |n: &str| super::extra::layer(tech, n);
    let (m1, m2, m3, m4, m5) = (
        lay("Metal1")?,
        lay("Metal2")?,
        lay("Metal3")?,
        lay("Metal4")?,
        lay("Metal5")?,
    );
    let (tm1, tm2) = (lay("TopMetal1")?, lay("TopMetal2")?);
    let v_names = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"];
    let mut vias = Vec::new();
    for n in v_names {
        let v = super::extra::via(tech, n)?;
        vias.push((lay(n)?, um(v.size_um), um(v.space_um), v.jmax_ma));
    }
    let [via1, via2, via3, via4, tv1, tv2] = [vias[0], vias[1], vias[2], vias[3], vias[4], vias[5]];

    // Currents at the model limit.
    let i_unit = inp.nx as f64 * tech.npn.icmax_per_emitter_ma;
    let i_row = inp.cols as f64 * i_unit;
    let i_total = (inp.rows * inp.cols) as f64 * i_unit;
    let j_tm1 = tech.metal("TopMetal1")?.jmax_ma_per_um;
    let j_tm2 = tech.metal("TopMetal2")?.jmax_ma_per_um;
    let j_m5 = tech.metal("Metal5")?.jmax_ma_per_um;

    // ---- unit-relative geometry (HBT origin) ----
    let e = g.e_m2;
    let pad_x = (e.x0 - PAD_OVERHANG, e.x1 + PAD_OVERHANG);
    let c_y0 = e.y1 + CE_SPACE;
    let c_pad = Rect::new(pad_x.0, c_y0, pad_x.1, c_y0 + C_PAD_H);
    let c_m1 = Rect::new(g.c_bar.x0, g.c_bar.y0, g.c_bar.x1, c_pad.y1);
    let c_tv1 = Rect::new(
        pad_x.0 + TV1_TM1_ENC + 30,
        c_pad.y0 + 120,
        pad_x.1 - TV1_TM1_ENC - 30,
        c_pad.y1 - 220,
    );
    let c_tm1 = Rect::new(pad_x.0, c_tv1.y0 - TV1_TM1_ENC, pad_x.1, c_tv1.y1 + TV1_TM1_ENC);
    let e_tv1_top = c_tm1.y0 - TM1_SPACE - TV1_TM1_ENC;
    let e_tv1 = Rect::new(
        pad_x.0 + TV1_M5_ENC,
        e_tv1_top - (2 * tv1.1 + tv1.2),
        pad_x.1 - TV1_M5_ENC,
        e_tv1_top,
    );
    let e_m5 = Rect::new(pad_x.0, e_tv1.y0 - TV1_M5_ENC, pad_x.1, e.y1);
    let e_pad = Rect::new(pad_x.0, e.y0, pad_x.1, e.y1);
    if c_tm1.y1 > g.bbox.y1 {
        bail!("collector stack does not fit inside the npn13G2 cell height");
    }
    // Metal5 emitter extension: I_unit flows down through the pad width.
    if (e_m5.w() as f64) / 1000.0 * j_m5 < i_unit {
        bail!(
            "Metal5 emitter extension {} um too narrow for {i_unit} mA",
            e_m5.w() as f64 / 1000.0
        );
    }

    // Cuts per unit, checked against the EM rule.
    let cuts = |what: &str, v: &[Rect], j: f64| -> Result<()> {
        let need = (i_unit / j).ceil() as usize;
        if v.len() < need {
            bail!(
                "{what}: {} cuts per unit, EM rule needs {need} for {i_unit} mA",
                v.len()
            );
        }
        Ok(())
    };
    let c_v1 = fill(
        Rect::new(c_m1.x0, c_pad.y0, c_m1.x1, c_pad.y1),
        via1.1,
        via1.2,
        ENC_VIA,
        3,
    );
    let c_vn = fill(c_pad, via2.1, via2.2, ENC_VIA, 3);
    let e_vn = fill(e, via2.1, via2.2, ENC_VIA, 3);
    let c_t1 = fill(c_tv1, tv1.1, tv1.2, 0, 3);
    let e_t1 = fill(e_tv1, tv1.1, tv1.2, 0, 3);
    cuts("collector Via1", &c_v1, via1.3)?;
    cuts("collector Via2..4", &c_vn, via2.3)?;
    cuts("emitter Via2..4", &e_vn, via2.3)?;
    cuts("collector TopVia1", &c_t1, tv1.3)?;
    cuts("emitter TopVia1", &e_t1, tv1.3)?;
    let n_tv2 = (i_unit / tv2.3).ceil() as i64;
    let tv2_pitch = tv2.1 + tv2.2;
    let tv2_span = n_tv2 * tv2_pitch - tv2.2;
    if tv2_span > c_tm1.w() - 2 * TV2_ENC {
        bail!("collector TopVia2: {n_tv2} cuts do not fit the unit");
    }
    let xc = e.cx();
    let tv2_y = (c_tv1.y0 + c_tv1.y1) / 2 - tv2.1 / 2;
    let tv2_y = (tv2_y / GRID) * GRID;
    let tv2_x0 = ((xc - tv2_span / 2) / GRID) * GRID;
    let c_t2: Vec<Rect> = (0..n_tv2)
        .map(|k| {
            Rect::new(
                tv2_x0 + k * tv2_pitch,
                tv2_y,
                tv2_x0 + k * tv2_pitch + tv2.1,
                tv2_y + tv2.1,
            )
        })
        .collect();

    // Ballast: rppd centred under the emitters, its top GAP_FEOL below the HBT.
    let rw = rp.body.w();
    let r_org_x = xc - rw / 2 - rp.body.x0;
    let r_org_y = g.bbox.y0 - GAP_FEOL - rp.bbox.y1;
    let r_hi = rp.term_hi.shift(r_org_x, r_org_y);
    let r_lo = rp.term_lo.shift(r_org_x, r_org_y);
    let strip_w = (r_hi.w().min(1000) / (2 * GRID)) * 2 * GRID;
    let b_strip = Rect::new(xc - strip_w / 2, r_hi.y0, xc + strip_w / 2, g.b_bar.y1);

    // ---- pitches ----
    let pitch_x = g.bbox.w() - g.ring_w;
    if rp.bbox.w() + GAP_FEOL > pitch_x {
        bail!(
            "ballast rppd ({} nm wide) does not fit the unit pitch {pitch_x} nm",
            rp.bbox.w()
        );
    }
    let mut pitch_y = g.bbox.h() + GAP_FEOL + rp.bbox.h() + GAP_FEOL;
    // Emitter strip (TopMetal1) below this row's collector strip: tall enough for I_row and
    // for the emitter TopVia1s, and at most SLIT_FREE (Slt.c) tall.
    let e_top_rel = c_tm1.y0 - TM1_SPACE;
    let h_e_need = em_width(i_row, j_tm1)
        .max(TM1_WMIN)
        .max(e_top_rel - (e_tv1.y0 - TV1_TM1_ENC));
    // Collector strip on TopMetal2 over the TopMetal1 one, carrying I_row to the rails.
    let h_c_need = em_width(i_row, j_tm2).max(TM2_WMIN).max(c_tm1.h());
    if h_e_need > SLIT_FREE || h_c_need > SLIT_FREE {
        bail!(
            "row current {i_row} mA needs a bus wider than {} um (slit-free limit, Slt.c): use fewer columns or emitters",
            SLIT_FREE / 1000
        );
    }
    // RC ballast: the tile below the HBT (emitter strip just its EM height, then the MIM).
    let j_m4 = tech.metal("Metal4")?.jmax_ma_per_um;
    let layers = super::rc::Layers {
        m1,
        m2,
        m3,
        m4,
        m5,
        tm1,
        vias: [via1, via2, via3, via4, tv1],
    };
    let rct = match &inp.rc {
        Some(rc) => {
            let mut t = super::rc::tile(g, rp, rc, pitch_x, e, e_m5, (e_top_rel - h_e_need, e_top_rel), i_unit, &layers)?;
            // Metal4 RF bus of the row: the island's Via4s and the row's RF base current.
            let h_bus = em_width(inp.cols as f64 * t.i_b_rf_ma, j_m4).max(t.bus_y.1 - t.bus_y.0);
            t.bus_y.0 = t.bus_y.1 - h_bus;
            t.y_min = t.y_min.min(t.bus_y.0);
            Some(t)
        }
        None => None,
    };
    // Emitter degeneration: its tile below the lowest shape of the unit so far.
    let dgt = match &inp.degen {
        Some(d) => {
            let (y_top, tm1_top) = match &rct {
                Some(t) => (t.y_min, t.tm1_y_min),
                None => ((r_org_y + rp.bbox.y0).min(r_lo.y0), c_tm1.y0),
            };
            let t = super::degen::tile(g, d, pitch_x, e, y_top, tm1_top, h_e_need, i_unit, &layers)?;
            if let Some(rt) = &rct {
                // The emitter lane (Metal2/3) passes the RC base stack (Metal1..5) at Mn.f.
                if t.lane_x.0 < rt.stack.x1 + 600 && rt.stack.x0 < t.lane_x.1 + 600 {
                    bail!("internal: emitter lane {:?} too close to the RC base stack {:?}", t.lane_x, rt.stack);
                }
            }
            Some(t)
        }
        None => None,
    };
    if let Some(d) = &dgt {
        // Next row's HBT (and its TopMetal1 collector strip) TM1.b below the tile's lowest shape.
        pitch_y = g.bbox.y1 - d.y_min + TM1_SPACE;
    } else if let Some(t) = &rct {
        // Next row's HBT (and its TopMetal1 collector strip) TM1.b below the lowest shape.
        pitch_y = g.bbox.y1 - t.y_min + TM1_SPACE;
    } else {
        let h_e_avail = pitch_y - c_tm1.h() - 2 * TM1_SPACE;
        if h_e_avail < h_e_need {
            pitch_y += snap_up(h_e_need - h_e_avail, GRID);
        }
    }
    pitch_y = pitch_y.max(h_c_need + TM2_SPACE);
    let c_tm2_y0 = snap_up(c_tm1.cy() - h_c_need / 2, GRID).min(c_tm1.y0);
    let c_tm2 = Rect::new(c_tm1.x0, c_tm2_y0, c_tm1.x1, (c_tm2_y0 + h_c_need).max(c_tm1.y1));

    // ---- draw units ----
    let mut top = Cell::new(inp.name);
    let mut units = Vec::new();
    let (nr, nc) = (inp.rows as i64, inp.cols as i64);
    let org = |r: i64, c: i64| (c * pitch_x, -r * pitch_y);
    for r in 0..nr {
        for c in 0..nc {
            let (ox, oy) = org(r, c);
            let s = |rect: &Rect| rect.shift(ox, oy);
            top.inst(inp.npn_cell, ox, oy);
            if let (Some(t), Some(rc)) = (&rct, &inp.rc) {
                for &(x, y) in &t.rppd_org {
                    top.inst(inp.rppd_cell, ox + x, oy + y);
                }
                top.inst(rc.cmim_cell, ox + t.cmim_org.0, oy + t.cmim_org.1);
                for (l, r) in &t.shapes {
                    top.rect(*l, s(r));
                }
            } else {
                top.inst(inp.rppd_cell, ox + r_org_x, oy + r_org_y);
                // base
                top.rect(m1, s(&b_strip));
            }
            // collector stack
            top.rect(m1, s(&c_m1));
            for l in [m2, m3, m4, m5] {
                top.rect(l, s(&c_pad));
            }
            for v in &c_v1 {
                top.rect(via1.0, s(v));
            }
            for l in [via2.0, via3.0, via4.0] {
                for v in &c_vn {
                    top.rect(l, s(v));
                }
            }
            for v in &c_t1 {
                top.rect(tv1.0, s(v));
            }
            for v in &c_t2 {
                top.rect(tv2.0, s(v));
            }
            // emitter stack
            for l in [m3, m4] {
                top.rect(l, s(&e_pad));
            }
            top.rect(m5, s(&e_m5));
            for l in [via2.0, via3.0, via4.0] {
                for v in &e_vn {
                    top.rect(l, s(v));
                }
            }
            // With degeneration the emitter reaches E only through Re/Ce: no TopVia1 here.
            if dgt.is_none() {
                for v in &e_t1 {
                    top.rect(tv1.0, s(v));
                }
            }
            if let (Some(t), Some(d)) = (&dgt, &inp.degen) {
                top.inst(d.re_cell, ox + t.re_org.0, oy + t.re_org.1);
                if let (Some((_, cell)), Some((x, y))) = (d.sense, t.rs_org) {
                    top.inst(cell, ox + x, oy + y);
                }
                if let Some((_, cell, _)) = d.ce {
                    for &(x, y) in &t.ce_org {
                        top.inst(cell, ox + x, oy + y);
                    }
                }
                for (l, r) in &t.shapes {
                    top.rect(*l, s(r));
                }
            }
            let emit_x: i64 = g.emitters.iter().map(|r| r.cx()).sum::<i64>() / g.emitters.len() as i64;
            let emit_y: i64 = g.emitters.iter().map(|r| r.cy()).sum::<i64>() / g.emitters.len() as i64;
            units.push(UnitPlace {
                index: (r * nc + c) as usize,
                row: r as u32,
                col: c as u32,
                x_nm: ox + emit_x,
                y_nm: oy + emit_y,
                nx: inp.nx,
            });
        }
        // Row: collector strip (TopMetal1) and base feed (Metal1).
        let (_, oy) = org(r, 0);
        let (last_x, _) = org(r, nc - 1);
        top.rect(
            tm1,
            Rect::new(c_tm1.x0, oy + c_tm1.y0, last_x + c_tm1.x1, oy + c_tm1.y1),
        );
    }

    // ---- core extents ----
    let (lx, _) = org(0, nc - 1);
    let (_, by) = org(nr - 1, 0);
    let (mut core, mut pads_x) = match &rct {
        Some(t) => (
            Rect::new(g.bbox.x0, by + t.y_min, lx + g.bbox.x1.max(t.x_max), g.bbox.y1),
            (pad_x.0.min(t.tm1_x.0), lx + pad_x.1.max(t.tm1_x.1)),
        ),
        None => (
            Rect::new(
                g.bbox.x0,
                by + r_org_y + rp.bbox.y0,
                lx + g.bbox.x1.max(r_org_x + rp.bbox.x1),
                g.bbox.y1,
            ),
            (pad_x.0, lx + pad_x.1),
        ),
    };

    if let Some(d) = &dgt {
        core = Rect::new(core.x0.min(d.x_min), by + d.y_min, core.x1.max(lx + d.x_max), core.y1);
        pads_x = (pads_x.0.min(d.tm1_x.0), pads_x.1.max(lx + d.tm1_x.1));
    }

    // Rails at both sides: TopMetal1 (emitter) and TopMetal2 (collector) in the same zone,
    // each carrying I_total / 2, split into stripes of at most SLIT_FREE.
    let w_rail = em_width(i_total / 2.0, j_tm1)
        .max(em_width(i_total / 2.0, j_tm2))
        .max(TM2_WMIN);
    let n_stripes = (w_rail + SLIT_FREE - 1) / SLIT_FREE;
    let w_stripe = snap_up((w_rail + n_stripes - 1) / n_stripes, GRID).max(TM2_WMIN);
    let zone_w = n_stripes * w_stripe + (n_stripes - 1) * RAIL_GAP;

    // Base trunk on the left, then the ring; rails and pin bands may push the edge out.
    // RC: that trunk (Metal2) is the bias pin BB's; the RF pin B has a Metal4 trunk left of it.
    let (feed_band, b_trunk) = match &rct {
        Some(t) => {
            let i_b_total = (inp.rows * inp.cols) as f64 * t.i_b_rf_ma;
            let w = em_width(i_b_total, j_m4).max(TRUNK_W);
            if w > SLIT_FREE {
                bail!(
                    "RF base current {i_b_total:.0} mA needs a Metal4 trunk wider than {} um: use fewer units",
                    SLIT_FREE / 1000
                );
            }
            let x1 = core.x0 - M1_GAP - TRUNK_W - M1_GAP;
            (t.feed_y, Some(Rect::new(x1 - w, by + t.bus_y.0, x1, t.bus_y.1)))
        }
        None => ((r_lo.y0, r_lo.y1), None),
    };
    let trunk = Rect::new(core.x0 - M1_GAP - TRUNK_W, by + feed_band.0, core.x0 - M1_GAP, feed_band.1);
    let left_x0 = b_trunk.map_or(trunk.x0, |b| b.x0);
    // Sense tap: every row's Metal1 bus runs right into a Metal2 trunk beside the core (pin ES).
    let sense = match (&dgt, inp.degen.as_ref().and_then(|d| d.sense)) {
        (Some(t), Some((sg, _))) => match (t.sense_bus, t.rs_org) {
            (Some(bus), Some(rs)) => Some((bus, rs.0 + sg.term_lo.x0)),
            _ => bail!("internal: the degeneration tile drew no sense tap"),
        },
        _ => None,
    };
    let es_trunk = sense.map(|(bus, _)| {
        let (_, oy_top) = org(0, 0);
        let x0 = core.x1 + M1_GAP;
        Rect::new(x0, by + bus.0, x0 + TRUNK_W, oy_top + bus.1)
    });
    let right_x1 = es_trunk.map_or(core.x1 + GAP_FEOL, |t| t.x1 + M1_GAP);
    let mut bnd = Rect::new(
        (left_x0 - M1_GAP - RING_W - RING_PSD).min(pads_x.0 - TM1_SPACE - zone_w),
        core.y0 - GAP_FEOL - 2 * RING_PSD - RING_W,
        (right_x1 + 2 * RING_PSD + RING_W).max(pads_x.1 + TM1_SPACE + zone_w),
        core.y1 + GAP_FEOL + 2 * RING_PSD + RING_W,
    );
    // The pin bands (E at the bottom, C at the top) carry I_total across the block width.
    let w_band_need = em_width(i_total, j_tm1).max(em_width(i_total, j_tm2));
    if bnd.w() < w_band_need {
        let extra = snap_up(w_band_need - bnd.w(), 2 * GRID) / 2;
        bnd = Rect::new(bnd.x0 - extra, bnd.y0, bnd.x1 + extra, bnd.y1);
    }
    // The bottom row's emitter strip runs down to the bottom edge: room for its EM width.
    let e_bottom_top = by + e_top_rel;
    if dgt.is_some() {
        // Degeneration: the bottom row's emitter strip runs down into the E band.
    } else if let Some(t) = &rct {
        // RC: the bottom row's strip ends above its MIM; the E band keeps TM1.b from the
        // lowest TopMetal1 of the row (the B island pad).
        let need = by + t.tm1_y_min - TM1_SPACE - PIN_BAND;
        if bnd.y0 > need {
            bnd = Rect::new(bnd.x0, need, bnd.x1, bnd.y1);
        }
    } else if e_bottom_top - bnd.y0 < h_e_need {
        bnd = Rect::new(bnd.x0, e_bottom_top - h_e_need, bnd.x1, bnd.y1);
    }
    let zone_l = (pads_x.0 - TM1_SPACE - zone_w, pads_x.0 - TM1_SPACE);
    let zone_r = (pads_x.1 + TM1_SPACE, pads_x.1 + TM1_SPACE + zone_w);

    // ---- base feed, trunk, pin B ----
    for r in 0..nr {
        let (_, oy) = org(r, 0);
        let (last_x, _) = org(r, nc - 1);
        let feed_x1 = rct.as_ref().map_or(r_lo.x1, |t| t.feed_x1);
        let feed = Rect::new(trunk.x0, oy + feed_band.0, last_x + feed_x1, oy + feed_band.1);
        top.rect(m1, feed);
        for v in fill(
            Rect::new(trunk.x0, feed.y0, trunk.x1, feed.y1),
            via1.1,
            via1.2,
            ENC_VIA,
            1,
        ) {
            top.rect(via1.0, v);
        }
    }
    top.rect(m2, trunk);
    let (_, oy0) = org(0, 0);
    let b_y = oy0 + (feed_band.0 + feed_band.1) / 2;
    let b_pin = Rect::new(bnd.x0, b_y - B_PIN_H / 2, trunk.x1, b_y + B_PIN_H / 2);
    top.rect(m2, b_pin);
    // RC: the Metal4 RF bus of every row, its trunk and pin B; the Metal2 pin above is BB.
    let mut rf_pin = None;
    if let (Some(t), Some(bt)) = (&rct, b_trunk) {
        for r in 0..nr {
            let (_, oy) = org(r, 0);
            let (last_x, _) = org(r, nc - 1);
            top.rect(m4, Rect::new(bt.x0, oy + t.bus_y.0, last_x + t.bus_x1, oy + t.bus_y.1));
        }
        top.rect(m4, bt);
        let y = oy0 + t.bus_y.1 - B_PIN_H / 2;
        let p = Rect::new(bnd.x0, y - B_PIN_H / 2, bt.x1, y + B_PIN_H / 2);
        top.rect(m4, p);
        rf_pin = Some(p);
    }

    // ---- sense tap: row buses (Metal1), the trunk (Metal2), pin ES ----
    let mut es_pin = None;
    if let (Some((bus, strap_x0)), Some(tr)) = (sense, es_trunk) {
        for r in 0..nr {
            let (ox, oy) = org(r, 0);
            let row_bus = Rect::new(ox + strap_x0, oy + bus.0, tr.x1, oy + bus.1);
            top.rect(m1, row_bus);
            for v in fill(Rect::new(tr.x0, row_bus.y0, tr.x1, row_bus.y1), via1.1, via1.2, ENC_VIA, 2) {
                top.rect(via1.0, v);
            }
        }
        top.rect(m2, tr);
        let (_, oy) = org(0, 0);
        let y = oy + (bus.0 + bus.1) / 2;
        let p = Rect::new(tr.x0, y - B_PIN_H / 2, bnd.x1, y + B_PIN_H / 2);
        top.rect(m2, p);
        es_pin = Some(p);
    }

    // ---- emitter (TopMetal1): strips below the collector strips, rails, bottom band ----
    let e_pin = Rect::new(bnd.x0, bnd.y0, bnd.x1, bnd.y0 + PIN_BAND);
    top.rect(tm1, e_pin);
    let mut h_e_min = i64::MAX;
    for r in 0..nr {
        let (_, oy) = org(r, 0);
        if let Some(d) = &dgt {
            // Degeneration: the row's strip is the tile's, below Re; the last row's joins the band.
            let y0 = if r == nr - 1 { bnd.y0 } else { oy + d.e_strip.0 };
            h_e_min = h_e_min.min(d.e_strip.1 - d.e_strip.0);
            top.rect(tm1, Rect::new(bnd.x0, y0, bnd.x1, oy + d.e_strip.1));
            continue;
        }
        let top_y = oy + e_top_rel;
        // Down to the spacing limit above the next collector strip, or to the bottom edge.
        let (lim, gap_to_next) = if r == nr - 1 {
            (bnd.y0, PIN_BAND + TM1_SPACE)
        } else {
            (oy - pitch_y + c_tm1.y1 + TM1_SPACE, TM1_SPACE)
        };
        let avail = top_y - lim;
        let y0 = if rct.is_some() {
            // RC: the MIM sits below; the strip is its EM height.
            top_y - h_e_need
        } else if avail <= SLIT_FREE {
            lim
        } else {
            top_y - SLIT_FREE.min(avail - gap_to_next)
        };
        h_e_min = h_e_min.min(top_y - y0);
        if top_y - y0 < h_e_need {
            bail!("internal: emitter strip of row {r} below its EM width");
        }
        top.rect(tm1, Rect::new(bnd.x0, y0, bnd.x1, top_y));
    }
    // ---- collector (TopMetal2): strips over the TopMetal1 collector strips, rails, top band ----
    let c_pin = Rect::new(bnd.x0, bnd.y1 - PIN_BAND, bnd.x1, bnd.y1);
    top.rect(tm2, c_pin);
    for r in 0..nr {
        let (_, oy) = org(r, 0);
        let mut st = Rect::new(bnd.x0, oy + c_tm2.y0, bnd.x1, oy + c_tm2.y1);
        if r == 0 && c_pin.y0 - st.y1 < TM2_SPACE {
            st = Rect::new(st.x0, st.y0, st.x1, c_pin.y0);
        }
        top.rect(tm2, st);
    }
    let e_rail_top = oy0 + e_top_rel;
    let c_rail_bot = by + c_tm2.y0;
    for zone in [zone_l, zone_r] {
        for k in 0..n_stripes {
            let x0 = zone.0 + k * (w_stripe + RAIL_GAP);
            top.rect(tm1, Rect::new(x0, bnd.y0, x0 + w_stripe, e_rail_top));
            top.rect(tm2, Rect::new(x0, c_rail_bot, x0 + w_stripe, bnd.y1));
        }
    }

    // ---- substrate ring ----
    let activ = lay("Activ")?;
    let psd = lay("pSD")?;
    let cont = lay("Cont")?;
    let cv = super::extra::via(tech, "Cont")?;
    let (cs, csp) = (um(cv.size_um), um(cv.space_um) + 20);
    // Activ/Metal1 band inset by the pSD enclosure; the pSD band's outer edge is the boundary.
    let ra = bnd.grow(-RING_PSD);
    let sides = [
        Rect::new(ra.x0, ra.y0, ra.x1, ra.y0 + RING_W),
        Rect::new(ra.x0, ra.y1 - RING_W, ra.x1, ra.y1),
        Rect::new(ra.x0, ra.y0 + RING_W, ra.x0 + RING_W, ra.y1 - RING_W),
        Rect::new(ra.x1 - RING_W, ra.y0 + RING_W, ra.x1, ra.y1 - RING_W),
    ];
    for (k, sd) in sides.iter().enumerate() {
        top.rect(activ, *sd);
        top.rect(m1, *sd);
        top.rect(psd, sd.grow(RING_PSD));
        // One row of contacts along the band's centre line.
        let row = if k < 2 {
            Rect::new(
                sd.x0 + RING_CONT_ENC,
                sd.cy() - cs / 2,
                sd.x1 - RING_CONT_ENC,
                sd.cy() + cs / 2,
            )
        } else {
            Rect::new(sd.cx() - cs / 2, sd.y0 + csp, sd.cx() + cs / 2, sd.y1 - csp)
        };
        for v in fill(row, cs, csp, 0, i64::MAX) {
            top.rect(cont, v);
        }
    }
    let sub_pin = sides[0];
    // The ring Activ must enclose contacts by Cnt.c; its pSD edge is inside the boundary,
    // so the boundary itself is the ring's outer edge.
    if bnd.x0 > left_x0 - M1_GAP - RING_W - RING_PSD {
        bail!("internal: ring overlaps the base trunk");
    }

    // ---- pins, labels, boundary ----
    let mut pins = Vec::new();
    let pin_list: Vec<(&str, &str, Rect)> = match rf_pin {
        // RC: B is the RF pin (Metal4, to the caps), BB the ballast bias (the Metal2 pin).
        Some(rf) => vec![
            ("C", "TopMetal2", c_pin),
            ("B", "Metal4", rf),
            ("E", "TopMetal1", e_pin),
            ("SUB", "Metal1", sub_pin),
            ("BB", "Metal2", b_pin),
        ],
        None => vec![
            ("C", "TopMetal2", c_pin),
            ("B", "Metal2", b_pin),
            ("E", "TopMetal1", e_pin),
            ("SUB", "Metal1", sub_pin),
        ],
    };
    let mut pin_list = pin_list;
    if let Some(p) = es_pin {
        pin_list.push((crate::netlist::PIN_SENSE, "Metal2", p));
    }
    for (name, metal, rect) in pin_list {
        let mt = tech.metal(metal)?;
        top.rect(mt.pin, rect);
        top.text(mt.label, name, rect.cx() / GRID * GRID, rect.cy() / GRID * GRID);
        pins.push(Pin {
            name: name.into(),
            metal: metal.into(),
            rect,
        });
    }
    top.rect(lay("prBoundary")?, bnd);

    // Shift so the boundary's lower-left corner is the origin (GDS = LEF coordinates).
    let (dx, dy) = (-bnd.x0, -bnd.y0);
    for (_, r) in top.rects.iter_mut() {
        *r = r.shift(dx, dy);
    }
    for t in top.texts.iter_mut() {
        t.x += dx;
        t.y += dy;
    }
    for i in top.insts.iter_mut() {
        i.x += dx;
        i.y += dy;
    }
    for u in units.iter_mut() {
        u.x_nm += dx;
        u.y_nm += dy;
    }
    for p in pins.iter_mut() {
        p.rect = p.rect.shift(dx, dy);
    }
    let boundary = bnd.shift(dx, dy);
    for (l, r) in &top.rects {
        if !r.on_grid(GRID) {
            bail!("internal: shape {r:?} on layer {l:?} is off the {GRID} nm grid");
        }
    }

    let umf = |v: i64| v as f64 / 1000.0;
    let mut report = vec![
        format!(
            "EM rule: width >= I/jmax at Icmax {} mA/emitter: I_unit {i_unit} mA, I_row {i_row} mA, I_total {i_total} mA",
            tech.npn.icmax_per_emitter_ma
        ),
        format!(
            "pitch {:.3} x {:.3} um (x: shared HBT ring; y: HBT + rppd + buses)",
            umf(pitch_x),
            umf(pitch_y)
        ),
        format!(
            "emitter strip per row: TopMetal1 >= {:.2} um tall (needs {:.2}: I_row at {j_tm1} mA/um, TopVia1 cover)",
            umf(h_e_min),
            umf(h_e_need)
        ),
        format!(
            "collector strip per row: TopMetal2 {:.2} um tall (needs {:.2}: I_row at {j_tm2} mA/um)",
            umf(c_tm2.h()),
            umf(h_c_need)
        ),
        format!(
            "rails: 2 x {n_stripes} stripe(s) of {:.2} um on TopMetal1 (E) and TopMetal2 (C) (need {:.2} um for I_total/2)",
            umf(w_stripe),
            umf(w_rail)
        ),
        format!(
            "pin bands E (TopMetal1, bottom) and C (TopMetal2, top): {:.2} um wide (need {:.2} for I_total)",
            umf(bnd.w()),
            umf(w_band_need)
        ),
        format!(
            "cuts per unit: C Via1 {}, C Via2-4 {}, E Via2-4 {}, C TopVia1 {}, E TopVia1 {}, C TopVia2 {} (EM per cut, proc 2.15)",
            c_v1.len(),
            c_vn.len(),
            e_vn.len(),
            c_t1.len(),
            e_t1.len(),
            c_t2.len()
        ),
    ];
    if let (Some(t), Some(bt)) = (&rct, b_trunk) {
        report.push(format!(
            "RC: RF base current {:.2} mA rms per unit at Icmax (|h21| {} at 30 GHz): Metal4 B bus {:.2} um per row, trunk {:.2} um; \
             cuts per unit: base stack Via1-4 {}, B island TopVia1 {} Via4 {}",
            t.i_b_rf_ma,
            super::rc::RF_BETA,
            umf(t.bus_y.1 - t.bus_y.0),
            umf(bt.w()),
            t.cuts_stack,
            t.cuts_island.0,
            t.cuts_island.1
        ));
    }
    if let Some(d) = &dgt {
        let c = d.cuts;
        report.push(format!(
            "degeneration: e<i> lane Metal2+Metal3 {:.2} um wide (EM needs {:.2} um total at 2 mA/um); cuts per unit: \
             Re top Via1/Via2 {}, Re bottom Via1-4 {}, Re bottom TopVia1 {}{} (need {} lower, {} TopVia1)",
            umf(d.lane_x.1 - d.lane_x.0),
            i_unit / 2.0,
            c.re_top_via1,
            c.re_bot_via,
            c.re_bot_tv1,
            if c.isl_via > 0 { format!(", Ce island Via3/4 {} TopVia1 {}", c.isl_via, c.isl_tv1) } else { String::new() },
            (i_unit / via1.3).ceil(),
            (i_unit / tv1.3).ceil()
        ));
    }
    Ok(Plan {
        top,
        units,
        pins,
        boundary,
        pitch_x,
        pitch_y,
        report,
    })
}
