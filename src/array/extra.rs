//! Technology facts the compiler appended to tech/sg13g2.toml in its own tables,
//! `[layers_extra]` (layers read from the kit PCells) and `[vias.*]` (cut size, spacing and
//! EM limit per cut, proc 2.15), read from `Tech::extra`.

use crate::tech::Tech;
use anyhow::{Context, Result};
use serde::Deserialize;

/// A layer by name: the shared `[layers]`/`[beol]` tables first, then `[layers_extra]`.
pub fn layer(tech: &Tech, name: &str) -> Result<[i16; 2]> {
    if let Ok(l) = tech.layer(name) {
        return Ok(l);
    }
    let v = tech
        .extra
        .get("layers_extra")
        .and_then(|t| t.get(name))
        .with_context(|| format!("unknown layer '{name}' (not in [layers] or [layers_extra])"))?;
    v.clone().try_into().with_context(|| format!("[layers_extra].{name} is not [layer, datatype]"))
}

#[derive(Debug, Clone, Deserialize)]
pub struct Via {
    pub size_um: f64,
    pub space_um: f64,
    pub jmax_ma: f64,
}

pub fn via(tech: &Tech, name: &str) -> Result<Via> {
    let v = tech
        .extra
        .get("vias")
        .and_then(|t| t.get(name))
        .with_context(|| format!("no [vias.{name}] in the technology file"))?;
    v.clone().try_into().with_context(|| format!("[vias.{name}] malformed"))
}
