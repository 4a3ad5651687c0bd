//! Technology facts, read from the same TOML file the Python scripts read
//! (tech/sg13g2.toml). Generators take a `Tech`; none hard-codes a layer or model name.

use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Deserialize)]
pub struct Tech {
    pub kit: Kit,
    pub models: Models,
    pub corners: BTreeMap<String, Corner>,
    pub mc: Mc,
    #[serde(rename = "npn13G2")]
    pub npn: Npn,
    pub rppd: Rppd,
    pub cmim: Cmim,
    pub beol: Beol,
    pub layers: BTreeMap<String, [i16; 2]>,
    pub thermal: ThermalTech,
    /// Tables appended later (each with its source); read by the module that needs them.
    #[serde(flatten)]
    pub extra: BTreeMap<String, toml::Value>,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Kit {
    pub name: String,
    pub pdk_env: String,
    pub spiceinit: String,
    pub klayout_path: String,
    pub klayout_tech: String,
    pub pcell_lib: String,
    pub drc_runner: String,
    pub lvs_runner: String,
    pub dbu_nm: i64,
    pub grid_nm: i64,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Models {
    pub hbt_lib: String,
    pub mos_lib: String,
    pub res_lib: String,
    pub cap_lib: String,
    pub npn: String,
    pub npn_thermal: String,
    pub rppd: String,
    pub cmim: String,
    pub nmos_lv: String,
    pub pmos_lv: String,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Corner {
    pub hbt: String,
    pub mos: String,
    pub res: String,
    pub cap: String,
    pub temp_c: f64,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Mc {
    pub hbt: String,
    pub mos: String,
    pub res: String,
    pub cap: String,
    pub seed: u64,
    pub runs_long: u32,
    pub runs_short: u32,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Npn {
    pub nx_min: u32,
    pub nx_max: u32,
    pub le_um: f64,
    pub we_um: f64,
    pub icmax_per_emitter_ma: f64,
    pub bvceo_v: f64,
    pub bvceo_min_v: f64,
    pub bvcbo_v: f64,
    pub bvcbo_min_v: f64,
    pub bvebo_v: f64,
    pub bvebo_min_v: f64,
    pub soa_vce_max_v: f64,
    pub soa_vbc_max_v: f64,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Rppd {
    pub sheet_ohm_sq: f64,
    pub sheet_min_ohm_sq: f64,
    pub sheet_max_ohm_sq: f64,
    pub end_res_ohm_um: f64,
    pub width_delta_um: f64,
    pub tc1_ppm_k: f64,
    pub match_nm: f64,
    pub jmax_ma_per_um: f64,
    pub w_min_um: f64,
    pub l_min_um: f64,
}

/// The kit PCell's resistance of an unbent rppd (b = 0), from the [rppd] constants:
/// R = Rsh l / (w + dw) + 2 Rz / w (w, l in um; CbResCalc in the kit's utility_functions.py).
impl Rppd {
    /// Resistance (ohm) of a body `w_um` wide and `l_um` long.
    pub fn ohm(&self, w_um: f64, l_um: f64) -> f64 {
        self.sheet_ohm_sq * l_um / (w_um + self.width_delta_um) + 2.0 * self.end_res_ohm_um / w_um
    }

    /// Body length (um) that gives `r_ohm` at width `w_um` (negative when the heads alone
    /// exceed `r_ohm`).
    pub fn l_um_for(&self, r_ohm: f64, w_um: f64) -> f64 {
        (r_ohm - 2.0 * self.end_res_ohm_um / w_um) * (w_um + self.width_delta_um) / self.sheet_ohm_sq
    }

    /// Width (um) that gives `r_ohm` at length `l_um`: the positive root of
    /// R w^2 + (R dw - Rsh l - 2 Rz) w - 2 Rz dw = 0 (the kit's CbResCalc('w')).
    pub fn w_um_for(&self, r_ohm: f64, l_um: f64) -> f64 {
        let (rs, rz, dw) = (self.sheet_ohm_sq, self.end_res_ohm_um, self.width_delta_um);
        let b = r_ohm * dw - rs * l_um - 2.0 * rz;
        (-b + (b * b + 8.0 * r_ohm * rz * dw).sqrt()) / (2.0 * r_ohm)
    }
}

/// Thermal-coupling facts ([thermal] table); the model lives in src/thermal.rs.
#[derive(Debug, Clone, Deserialize)]
pub struct ThermalTech {
    pub k_si_300_w_mk: f64,
    pub k_si_exp: f64,
    pub r_near_um: f64,
    pub model_file: String,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Cmim {
    pub area_ff_um2: f64,
    pub perim_af_um: f64,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Beol {
    pub er_ox: f64,
    pub sub_er: f64,
    pub sub_rho_ohm_cm: f64,
    #[serde(flatten)]
    pub metals: BTreeMap<String, Metal>,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Metal {
    pub gds: [i16; 2],
    pub pin: [i16; 2],
    pub label: [i16; 2],
    pub thickness_um: f64,
    pub sheet_ohm_sq: f64,
    pub height_um: f64,
    pub wmin_um: f64,
    pub smin_um: f64,
    pub jmax_ma_per_um: f64,
}

/// Parse a TOML file; an error is one line, `file:line:column: message`.
pub fn from_toml<T: serde::de::DeserializeOwned>(text: &str, path: &Path) -> Result<T> {
    toml::from_str(text).map_err(|e| {
        let msg = e.message().split_whitespace().collect::<Vec<_>>().join(" ");
        match e.span() {
            Some(s) => {
                let before = &text[..s.start.min(text.len())];
                let line = before.matches('\n').count() + 1;
                let col = before.len() - before.rfind('\n').map(|i| i + 1).unwrap_or(0) + 1;
                anyhow::anyhow!("{}:{line}:{col}: malformed TOML: {msg}", path.display())
            }
            None => anyhow::anyhow!("{}: malformed TOML: {msg}", path.display()),
        }
    })
}

impl Tech {
    pub fn load(path: &Path) -> Result<Tech> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("technology file {} not readable", path.display()))?;
        let t: Tech = from_toml(&text, path)?;
        t.check().with_context(|| format!("technology file {}", path.display()))?;
        Ok(t)
    }

    /// The facts every generator divides by or sizes with must be positive numbers (a zero
    /// grid or current density would otherwise give views that look like the real ones).
    fn check(&self) -> Result<()> {
        let pos = |name: &str, v: f64| -> Result<()> {
            if !(v.is_finite() && v > 0.0) {
                bail!("{name} = {v} must be a positive number");
            }
            Ok(())
        };
        pos("[kit] dbu_nm", self.kit.dbu_nm as f64)?;
        pos("[kit] grid_nm", self.kit.grid_nm as f64)?;
        if self.kit.grid_nm % self.kit.dbu_nm != 0 {
            bail!("[kit] grid_nm {} is not a multiple of dbu_nm {}", self.kit.grid_nm, self.kit.dbu_nm);
        }
        pos("[npn13G2] icmax_per_emitter_ma", self.npn.icmax_per_emitter_ma)?;
        pos("[npn13G2] le_um", self.npn.le_um)?;
        pos("[npn13G2] we_um", self.npn.we_um)?;
        if self.npn.nx_min == 0 || self.npn.nx_min > self.npn.nx_max {
            bail!("[npn13G2] nx_min {} .. nx_max {} is not a range", self.npn.nx_min, self.npn.nx_max);
        }
        pos("[npn13G2] bvceo_v", self.npn.bvceo_v)?;
        pos("[npn13G2] bvcbo_v", self.npn.bvcbo_v)?;
        pos("[npn13G2] bvebo_v", self.npn.bvebo_v)?;
        pos("[rppd] sheet_ohm_sq", self.rppd.sheet_ohm_sq)?;
        pos("[rppd] sheet_min_ohm_sq", self.rppd.sheet_min_ohm_sq)?;
        pos("[rppd] sheet_max_ohm_sq", self.rppd.sheet_max_ohm_sq)?;
        pos("[rppd] match_nm", self.rppd.match_nm)?;
        pos("[rppd] jmax_ma_per_um", self.rppd.jmax_ma_per_um)?;
        pos("[rppd] w_min_um", self.rppd.w_min_um)?;
        pos("[rppd] l_min_um", self.rppd.l_min_um)?;
        if !(self.rppd.end_res_ohm_um.is_finite() && self.rppd.end_res_ohm_um >= 0.0) {
            bail!("[rppd] end_res_ohm_um = {} must be zero or positive", self.rppd.end_res_ohm_um);
        }
        pos("[cmim] area_ff_um2", self.cmim.area_ff_um2)?;
        pos("[thermal] k_si_300_w_mk", self.thermal.k_si_300_w_mk)?;
        pos("[thermal] r_near_um", self.thermal.r_near_um)?;
        pos("[beol] sub_er", self.beol.sub_er)?;
        pos("[beol] sub_rho_ohm_cm", self.beol.sub_rho_ohm_cm)?;
        pos("[beol] er_ox", self.beol.er_ox)?;
        for (name, m) in &self.beol.metals {
            pos(&format!("[beol.{name}] thickness_um"), m.thickness_um)?;
            pos(&format!("[beol.{name}] sheet_ohm_sq"), m.sheet_ohm_sq)?;
            pos(&format!("[beol.{name}] wmin_um"), m.wmin_um)?;
            pos(&format!("[beol.{name}] smin_um"), m.smin_um)?;
            pos(&format!("[beol.{name}] jmax_ma_per_um"), m.jmax_ma_per_um)?;
        }
        if self.corners.is_empty() {
            bail!("no [corners]");
        }
        Ok(())
    }

    /// Default location: $OV_TECH, else tech/sg13g2.toml beside the crate.
    pub fn default_path() -> PathBuf {
        std::env::var_os("OV_TECH")
            .map(PathBuf::from)
            .unwrap_or_else(|| Path::new(env!("CARGO_MANIFEST_DIR")).join("tech/sg13g2.toml"))
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        match self.corners.get(name) {
            Some(c) => Ok(c),
            None => bail!(
                "unknown corner '{}' (known: {})",
                name,
                self.corners.keys().cloned().collect::<Vec<_>>().join(", ")
            ),
        }
    }

    pub fn metal(&self, name: &str) -> Result<&Metal> {
        self.beol.metals.get(name).with_context(|| format!("unknown metal '{name}'"))
    }

    pub fn layer(&self, name: &str) -> Result<[i16; 2]> {
        if let Some(m) = self.beol.metals.get(name) {
            return Ok(m.gds);
        }
        self.layers.get(name).copied().with_context(|| format!("unknown layer '{name}'"))
    }

    /// The kit folder; a one-line error when it is missing.
    pub fn pdk_dir(&self) -> Result<PathBuf> {
        let root = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| "/opt/pdk".into());
        let dir = root.join(&self.kit.name);
        if !dir.join("libs.tech").is_dir() {
            bail!("kit {} not found under PDK_ROOT={}", self.kit.name, root.display());
        }
        Ok(dir)
    }

    /// ngspice `.lib` lines and `.temp` for a corner.
    pub fn corner_libs(&self, name: &str) -> Result<String> {
        let c = self.corner(name)?;
        let m = &self.models;
        Ok(format!(
            ".lib {} {}\n.lib {} {}\n.lib {} {}\n.lib {} {}\n.temp {}\n",
            m.hbt_lib, c.hbt, m.mos_lib, c.mos, m.res_lib, c.res, m.cap_lib, c.cap, c.temp_c
        ))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn loads_repo_tech() {
        let t = Tech::load(&Tech::default_path()).unwrap();
        assert_eq!(t.models.npn, "npn13G2");
        assert_eq!(t.metal("Metal1").unwrap().gds, [8, 0]);
        assert!(t.corners.contains_key("typ"));
        assert!(t.corner("nonesuch").unwrap_err().to_string().contains("unknown corner"));
    }
}
