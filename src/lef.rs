//! LEF view via lef21: SIZE from the boundary, each pin on exactly the GDS pin/label shape,
//! OBS from the drawn metal (top cell and kit PCells) minus the pin shapes.
//! lef21 0.2 writes `MACRO name ;`, which LEF (and lef21's own reader) rejects: fixed here.

use crate::gds::Rect;
use anyhow::{Result, anyhow};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};
use std::collections::BTreeMap;

pub struct LefPinSpec {
    pub name: String,
    pub layer: String,
    pub rect: Rect,
    pub direction: LefPinDirection,
    pub use_: LefPinUse,
}

fn d(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn rect_shape(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(d(r.x0), d(r.y0)),
        LefPoint::new(d(r.x1), d(r.y1)),
    ))
}

/// a minus b as up to four rectangles.
pub fn rect_sub(a: &Rect, b: &Rect) -> Vec<Rect> {
    if b.x0 >= a.x1 || b.x1 <= a.x0 || b.y0 >= a.y1 || b.y1 <= a.y0 {
        return vec![*a];
    }
    let mut v = Vec::new();
    if b.y0 > a.y0 {
        v.push(Rect::new(a.x0, a.y0, a.x1, b.y0));
    }
    if b.y1 < a.y1 {
        v.push(Rect::new(a.x0, b.y1, a.x1, a.y1));
    }
    let (y0, y1) = (a.y0.max(b.y0), a.y1.min(b.y1));
    if b.x0 > a.x0 {
        v.push(Rect::new(a.x0, y0, b.x0, y1));
    }
    if b.x1 < a.x1 {
        v.push(Rect::new(b.x1, y0, a.x1, y1));
    }
    v
}

/// `obs`: drawn metal per LEF layer name.
pub fn write(cell: &str, boundary: &Rect, pins: &[LefPinSpec], obs: &BTreeMap<String, Vec<Rect>>) -> Result<String> {
    let mut m = LefMacro::new(cell);
    m.class = Some(LefMacroClass::Block { tp: None });
    m.origin = Some(LefPoint::new(d(boundary.x0), d(boundary.y0)));
    m.size = Some((d(boundary.w()), d(boundary.h())));
    for p in pins {
        let mut pin = LefPin {
            name: p.name.clone(),
            direction: Some(p.direction.clone()),
            use_: Some(p.use_),
            ..Default::default()
        };
        pin.ports.push(LefPort {
            class: None,
            layers: vec![LefLayerGeometries {
                layer_name: p.layer.clone(),
                geometries: vec![rect_shape(&p.rect)],
                vias: vec![],
                except_pg_net: None,
                spacing: None,
                width: None,
            }],
        });
        m.pins.push(pin);
    }
    for (layer, rects) in obs {
        let mut pieces: Vec<Rect> = rects.clone();
        for p in pins.iter().filter(|p| &p.layer == layer) {
            pieces = pieces.iter().flat_map(|r| rect_sub(r, &p.rect)).collect();
        }
        pieces.sort();
        pieces.dedup();
        if pieces.is_empty() {
            continue;
        }
        m.obs.push(LefLayerGeometries {
            layer_name: layer.clone(),
            geometries: pieces.iter().map(rect_shape).collect(),
            vias: vec![],
            except_pg_net: None,
            spacing: None,
            width: None,
        });
    }
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(m);
    let text = lib.to_string().map_err(|e| anyhow!("LEF writer: {e:?}"))?;
    Ok(fix_macro_line(&text))
}

/// lef21 writes `MACRO name ; `: the name line takes no semicolon.
pub fn fix_macro_line(text: &str) -> String {
    text.lines()
        .map(|l| {
            let t = l.trim_start();
            if t.starts_with("MACRO ") && t.trim_end().ends_with(';') {
                let indent = &l[..l.len() - t.len()];
                format!("{indent}{}", t.trim_end().trim_end_matches(';').trim_end())
            } else {
                l.to_string()
            }
        })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n"
}

/// Read a LEF file back with lef21's own parser (tests; a check that the fix is needed and enough).
pub fn read(path: &std::path::Path) -> Result<LefLibrary> {
    LefLibrary::open(path).map_err(|e| anyhow!("LEF parse {}: {e:?}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn macro_line_fixed() {
        assert_eq!(
            fix_macro_line("MACRO x ; \n  CLASS BLOCK ;"),
            "MACRO x\n  CLASS BLOCK ;\n"
        );
    }
    #[test]
    fn sub_rects() {
        let a = Rect::new(0, 0, 10, 10);
        let v = rect_sub(&a, &Rect::new(0, 0, 10, 2));
        assert_eq!(v, vec![Rect::new(0, 2, 10, 10)]);
        let area: i64 = rect_sub(&a, &Rect::new(3, 3, 5, 5)).iter().map(|r| r.w() * r.h()).sum();
        assert_eq!(area, 96);
    }
}
