//! GDS view: a small flat-shape cell model over gds21, the writer for the array top cell
//! and a reader that summarises a written library (what the tests and the thermal helper
//! compare instead of a binary golden file).
//!
//! All coordinates are integer database units of 1 nm; gds21 `db_unit()` (not
//! `user_unit()`, which it reports wrongly) is checked on every library read.

use anyhow::{Context, Result, bail};
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits,
};
use std::collections::BTreeMap;
use std::path::Path;

/// KLayout's PCell context cell: metadata only, never part of a layout.
pub const CONTEXT_CELL: &str = "$$$CONTEXT_INFO$$$";

/// Axis-aligned rectangle in nm, x0 < x1, y0 < y1.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }
    pub fn w(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn h(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn cx(&self) -> i64 {
        (self.x0 + self.x1) / 2
    }
    pub fn cy(&self) -> i64 {
        (self.y0 + self.y1) / 2
    }
    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect {
            x0: self.x0 + dx,
            y0: self.y0 + dy,
            x1: self.x1 + dx,
            y1: self.y1 + dy,
        }
    }
    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect {
            x0: self.x0.min(o.x0),
            y0: self.y0.min(o.y0),
            x1: self.x1.max(o.x1),
            y1: self.y1.max(o.y1),
        }
    }
    pub fn contains(&self, o: &Rect) -> bool {
        o.x0 >= self.x0 && o.x1 <= self.x1 && o.y0 >= self.y0 && o.y1 <= self.y1
    }
    pub fn contains_pt(&self, x: i64, y: i64) -> bool {
        x >= self.x0 && x <= self.x1 && y >= self.y0 && y <= self.y1
    }
    pub fn on_grid(&self, g: i64) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % g == 0)
    }
}

pub type Layer = [i16; 2];

#[derive(Debug, Clone, PartialEq)]
pub struct Text {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// Instance of a cell (unrotated: rotating an npn13G2 swaps le/we in the kit's LVS).
#[derive(Debug, Clone, PartialEq)]
pub struct Inst {
    pub cell: String,
    pub x: i64,
    pub y: i64,
}

/// The top cell as drawn by the compiler.
#[derive(Debug, Clone, Default)]
pub struct Cell {
    pub name: String,
    pub rects: Vec<(Layer, Rect)>,
    pub texts: Vec<Text>,
    pub insts: Vec<Inst>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell {
            name: name.to_string(),
            ..Default::default()
        }
    }
    pub fn rect(&mut self, layer: Layer, r: Rect) {
        self.rects.push((layer, r));
    }
    pub fn text(&mut self, layer: Layer, text: &str, x: i64, y: i64) {
        self.texts.push(Text {
            layer,
            text: text.to_string(),
            x,
            y,
        });
    }
    pub fn inst(&mut self, cell: &str, x: i64, y: i64) {
        self.insts.push(Inst {
            cell: cell.to_string(),
            x,
            y,
        });
    }
}

fn fixed_dates() -> GdsDateTimes {
    // A fixed stamp keeps reruns byte-identical (gds21 would stamp "now").
    let t = chrono::NaiveDate::from_ymd_opt(2025, 1, 1)
        .unwrap()
        .and_hms_opt(0, 0, 0)
        .unwrap();
    GdsDateTimes {
        modified: t,
        accessed: t,
    }
}

fn pt(x: i64, y: i64) -> Result<GdsPoint> {
    let c = |v: i64| i32::try_from(v).context("coordinate out of GDS range");
    Ok(GdsPoint::new(c(x)?, c(y)?))
}

fn boundary(layer: Layer, r: &Rect) -> Result<GdsElement> {
    let xy = vec![
        pt(r.x0, r.y0)?,
        pt(r.x1, r.y0)?,
        pt(r.x1, r.y1)?,
        pt(r.x0, r.y1)?,
        pt(r.x0, r.y0)?,
    ];
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: layer[0],
        datatype: layer[1],
        xy,
        ..Default::default()
    }))
}

/// Build the library: the leaf structs (kit PCells, already renamed) and the top cell.
pub fn to_library(top: &Cell, leaves: &[GdsStruct]) -> Result<GdsLibrary> {
    let mut lib = GdsLibrary::new(top.name.clone());
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.dates = fixed_dates();
    for s in leaves {
        let mut s = s.clone();
        s.dates = fixed_dates();
        lib.structs.push(s);
    }
    let mut st = GdsStruct::new(top.name.clone());
    st.dates = fixed_dates();
    for i in &top.insts {
        st.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: i.cell.clone(),
            xy: pt(i.x, i.y)?,
            ..Default::default()
        }));
    }
    for (l, r) in &top.rects {
        st.elems.push(boundary(*l, r)?);
    }
    for t in &top.texts {
        st.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: t.text.clone(),
            layer: t.layer[0],
            texttype: t.layer[1],
            xy: pt(t.x, t.y)?,
            ..Default::default()
        }));
    }
    lib.structs.push(st);
    Ok(lib)
}

pub fn write(path: &Path, lib: &GdsLibrary) -> Result<()> {
    lib.save(path)
        .map_err(|e| anyhow::anyhow!("{e:?}"))
        .with_context(|| format!("cannot write {}", path.display()))
}

/// Load a GDS file, check its database unit is 1 nm, drop KLayout's context cell.
pub fn load(path: &Path) -> Result<GdsLibrary> {
    let mut lib = GdsLibrary::load(path)
        .map_err(|e| anyhow::anyhow!("{e:?}"))
        .with_context(|| format!("cannot read GDS {}", path.display()))?;
    let dbu = lib.units.db_unit();
    if (dbu - 1e-9).abs() > 1e-15 {
        bail!("GDS {}: database unit {dbu} m, expected 1 nm", path.display());
    }
    lib.structs.retain(|s| s.name != CONTEXT_CELL);
    Ok(lib)
}

/// Bounding box of a boundary element (rectangles and polygons alike).
pub fn elem_bbox(b: &GdsBoundary) -> Rect {
    let xs = b.xy.iter().map(|p| p.x as i64);
    let ys = b.xy.iter().map(|p| p.y as i64);
    Rect::new(
        xs.clone().min().unwrap_or(0),
        ys.clone().min().unwrap_or(0),
        xs.max().unwrap_or(0),
        ys.max().unwrap_or(0),
    )
}

/// Shapes of one struct on one layer (bounding boxes), not descending into references.
pub fn layer_boxes(s: &GdsStruct, layer: Layer) -> Vec<Rect> {
    s.elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsBoundary(b) if b.layer == layer[0] && b.datatype == layer[1] => Some(elem_bbox(b)),
            GdsElement::GdsBox(b) if b.layer == layer[0] && b.boxtype == layer[1] => {
                let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
                Some(Rect::new(
                    *xs.iter().min()?,
                    *ys.iter().min()?,
                    *xs.iter().max()?,
                    *ys.iter().max()?,
                ))
            }
            _ => None,
        })
        .collect()
}

/// What a written array contains, counted from the GDS itself.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Summary {
    pub top: String,
    /// Instances placed in the top cell, per referenced cell name.
    pub insts: BTreeMap<String, usize>,
    /// Shapes per (layer, datatype) over the flattened hierarchy.
    pub shapes: BTreeMap<Layer, usize>,
    /// Top-cell labels: (layer, text, x, y).
    pub labels: Vec<(Layer, String, i64, i64)>,
    /// Top-cell shapes (bounding boxes) per layer, for pin checks.
    pub top_rects: BTreeMap<Layer, Vec<Rect>>,
    pub bbox: Option<Rect>,
}

impl Summary {
    pub fn count(&self, layer: Layer) -> usize {
        self.shapes.get(&layer).copied().unwrap_or(0)
    }
    /// Instances of cells whose name starts with `prefix`.
    pub fn insts_of(&self, prefix: &str) -> usize {
        self.insts
            .iter()
            .filter(|(k, _)| k.starts_with(prefix))
            .map(|(_, v)| *v)
            .sum()
    }
    /// Text form for golden comparison.
    pub fn to_text(&self) -> String {
        let mut s = format!("top {}\n", self.top);
        if let Some(b) = self.bbox {
            s += &format!("bbox {} {} {} {}\n", b.x0, b.y0, b.x1, b.y1);
        }
        for (k, v) in &self.insts {
            s += &format!("inst {k} {v}\n");
        }
        for (k, v) in &self.shapes {
            s += &format!("shapes {}/{} {v}\n", k[0], k[1]);
        }
        let mut labels = self.labels.clone();
        labels.sort_by(|a, b| a.1.cmp(&b.1));
        for (l, t, x, y) in &labels {
            s += &format!("label {}/{} {t} {x} {y}\n", l[0], l[1]);
        }
        s
    }
}

/// Summarise the top cell `top` of a library (the single top if `top` is None).
pub fn summarize(lib: &GdsLibrary, top: Option<&str>) -> Result<Summary> {
    let by_name: BTreeMap<&str, &GdsStruct> = lib.structs.iter().map(|s| (s.name.as_str(), s)).collect();
    let top_name = match top {
        Some(t) => t.to_string(),
        None => {
            let referenced: std::collections::BTreeSet<&str> = lib
                .structs
                .iter()
                .flat_map(|s| s.elems.iter())
                .filter_map(|e| match e {
                    GdsElement::GdsStructRef(r) => Some(r.name.as_str()),
                    GdsElement::GdsArrayRef(r) => Some(r.name.as_str()),
                    _ => None,
                })
                .collect();
            let tops: Vec<&str> = by_name.keys().copied().filter(|n| !referenced.contains(n)).collect();
            if tops.len() != 1 {
                bail!("GDS has {} top cells ({}), name one", tops.len(), tops.join(", "));
            }
            tops[0].to_string()
        }
    };
    let st = by_name
        .get(top_name.as_str())
        .with_context(|| format!("no cell {top_name} in GDS"))?;
    let mut sum = Summary {
        top: top_name.clone(),
        ..Default::default()
    };
    // Flattened shape counts: shapes of a cell times the number of its placements.
    fn walk(
        s: &GdsStruct,
        by_name: &BTreeMap<&str, &GdsStruct>,
        mult: usize,
        depth: usize,
        out: &mut BTreeMap<Layer, usize>,
    ) -> Result<()> {
        if depth > 32 {
            bail!("GDS hierarchy deeper than 32 levels (recursive reference?)");
        }
        for e in &s.elems {
            match e {
                GdsElement::GdsBoundary(b) => *out.entry([b.layer, b.datatype]).or_default() += mult,
                GdsElement::GdsBox(b) => *out.entry([b.layer, b.boxtype]).or_default() += mult,
                GdsElement::GdsPath(p) => *out.entry([p.layer, p.datatype]).or_default() += mult,
                GdsElement::GdsStructRef(r) => {
                    let c = by_name
                        .get(r.name.as_str())
                        .with_context(|| format!("reference to missing cell {}", r.name))?;
                    walk(c, by_name, mult, depth + 1, out)?;
                }
                GdsElement::GdsArrayRef(r) => {
                    let c = by_name
                        .get(r.name.as_str())
                        .with_context(|| format!("reference to missing cell {}", r.name))?;
                    walk(c, by_name, mult * (r.cols as usize) * (r.rows as usize), depth + 1, out)?;
                }
                _ => {}
            }
        }
        Ok(())
    }
    walk(st, &by_name, 1, 0, &mut sum.shapes)?;
    for e in &st.elems {
        match e {
            GdsElement::GdsStructRef(r) => *sum.insts.entry(r.name.clone()).or_default() += 1,
            GdsElement::GdsArrayRef(r) => *sum.insts.entry(r.name.clone()).or_default() += (r.cols * r.rows) as usize,
            GdsElement::GdsTextElem(t) => {
                sum.labels
                    .push(([t.layer, t.texttype], t.string.clone(), t.xy.x as i64, t.xy.y as i64))
            }
            GdsElement::GdsBoundary(b) => {
                let r = elem_bbox(b);
                sum.top_rects.entry([b.layer, b.datatype]).or_default().push(r);
                sum.bbox = Some(sum.bbox.map_or(r, |bb| bb.union(&r)));
            }
            _ => {}
        }
    }
    Ok(sum)
}
