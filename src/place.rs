//! Placement of unit cells in a tiled array: the one record every view shares
//! (GDS, netlists, LEF pins, thermal coupling). Written by `ovarray array` as
//! `<cell>.place.csv` so the thermal and bench flows read positions, not layout.

use anyhow::{Context, Result, bail};
use std::path::Path;

/// One unit cell: its index in netlist order, grid position and the centre of its
/// emitter stripe(s) in database units (1 nm).
#[derive(Debug, Clone, PartialEq)]
pub struct UnitPlace {
    pub index: usize,
    pub row: u32,
    pub col: u32,
    pub x_nm: i64,
    pub y_nm: i64,
    pub nx: u32,
}

pub const CSV_HEADER: &str = "index,row,col,x_nm,y_nm,nx";

pub fn to_csv(units: &[UnitPlace]) -> String {
    let mut s = String::from(CSV_HEADER);
    s.push('\n');
    for u in units {
        s.push_str(&format!("{},{},{},{},{},{}\n", u.index, u.row, u.col, u.x_nm, u.y_nm, u.nx));
    }
    s
}

pub fn from_csv(text: &str) -> Result<Vec<UnitPlace>> {
    let mut lines = text.lines();
    if lines.next().map(str::trim) != Some(CSV_HEADER) {
        bail!("placement file: header is not '{CSV_HEADER}'");
    }
    let mut out = Vec::new();
    for (n, line) in lines.enumerate().filter(|(_, l)| !l.trim().is_empty()) {
        let f: Vec<&str> = line.split(',').map(str::trim).collect();
        if f.len() != 6 {
            bail!("placement file line {}: expected 6 fields", n + 2);
        }
        let p = |i: usize| -> Result<i64> {
            f[i].parse::<i64>().with_context(|| format!("placement file line {}: bad number '{}'", n + 2, f[i]))
        };
        out.push(UnitPlace {
            index: p(0)? as usize,
            row: p(1)? as u32,
            col: p(2)? as u32,
            x_nm: p(3)?,
            y_nm: p(4)?,
            nx: p(5)? as u32,
        });
    }
    if out.is_empty() {
        bail!("placement file holds no units");
    }
    Ok(out)
}

pub fn read(path: &Path) -> Result<Vec<UnitPlace>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    from_csv(&text).with_context(|| path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn roundtrip() {
        let u = vec![UnitPlace { index: 0, row: 0, col: 1, x_nm: 1500, y_nm: -20, nx: 4 }];
        assert_eq!(from_csv(&to_csv(&u)).unwrap(), u);
        assert!(from_csv("index,row\n").is_err());
    }
}
