//! RC base ballast of a stage (issue 3): per unit, the DC bias comes through a large rppd
//! (`ballast_ohm`, pin BB of the array) and the RF through the unit's own cap_cmim
//! (`rf_cap_ff`, pin B). Sizing from the unit-cell current spread and the unit's input.
//!
//! Spread. Each unit's emitter area has a per-instance mismatch sigma_A (kit: 10 %, any Nx);
//! at a fixed terminal VBE the current scales exactly with the area factor (the area factor
//! scales IS, the base currents and the series resistances alike). Small-signal, with the
//! ballast drop Ib Rb (beta fixed) and self-heating (dT = Rth Vce Ic, VBE falls by phi per K
//! at constant IC):
//!     d(ln Ic) = d(ln A) / (1 + x - g),
//!     x = Ib Rb / VTeff,   g = phi Rth Vce Ic / VTeff,
//! with VTeff = dVBE/d(ln IC) isothermal (n VT plus the series resistances: about 49 mV at
//! 0.6 mA/emitter, not 25.9), phi = -dVBE/dT at constant IC, Rth the kit's self thermal
//! resistance (npn13G2_5t card), all from the device bench at the stage's density.
//! Predicted 3 sigma = 3 sigma_A / (1 + x - g). The ballast solves it for the target:
//! x = 3 sigma_A / target - 1 + g. Mutual heating between units is left out: for a random
//! area pattern it mostly moves all units together; the spread bench measures it.
//!
//! RF cap. Per unit, X_C = cap_ratio x |X_in|, X_in = Im(1 / y11) of one unit (output
//! shorted) at the stage's density and f: small against the unit's input reactance; the
//! matching networks are then designed with the caps (and the ballast's shunt) in the stage.

use super::device::Sweep;
use anyhow::{Result, bail};
use std::f64::consts::PI;

#[derive(Debug, Clone)]
pub struct BallastOpts {
    /// Predicted 3-sigma unit current spread the ballast is sized for, %.
    pub target_pct: f64,
    /// Per-instance emitter-area sigma (tech [hbt_mismatch]).
    pub area_sigma: f64,
    /// X_C of the per-unit RF cap over the unit's |input reactance|.
    pub cap_ratio: f64,
    /// Self thermal resistance Rth(Nx) = coef (nx_ref / Nx)^exp, K/W (kit card).
    pub rth: (f64, f64, f64),
    /// VCE of the ballasted (lower) device of the cascode, V (device bench summary).
    pub vce_cascode: f64,
}

impl BallastOpts {
    pub fn rth(&self, nx: u32) -> f64 {
        self.rth.0 * (self.rth.1 / nx as f64).powf(self.rth.2)
    }
}

#[derive(Debug, Clone)]
pub struct Ballast {
    pub rb_ohm: f64,
    pub c_unit_f: f64,
    pub x: f64,
    pub g: f64,
    pub spread_pct: f64,
    pub spread_bare_pct: f64,
    pub beta: f64,
    pub ib_ua: f64,
    pub ic_ma: f64,
    pub vt_mv: f64,
    pub phi_mv_k: f64,
    pub rth_k_w: f64,
    pub vce_v: f64,
    /// Unit input reactance and the cap's reactance at f, ohm.
    pub x_in_ohm: f64,
    pub x_c_ohm: f64,
}

/// 3-sigma spread in % for area sigma `sa`, ballast term x and thermal loop gain g.
pub fn spread_pct(sa: f64, x: f64, g: f64) -> f64 {
    300.0 * sa / (1.0 + x - g)
}

pub fn size(sweep: &Sweep, nx: u32, jq: f64, vce: f64, f: f64, o: &BallastOpts) -> Result<Ballast> {
    let ib = sweep.field_at(nx, jq, |p| p.ib_ua)? * 1e-6;
    let vt = sweep.field_at(nx, jq, |p| p.vt_eff_mv)? * 1e-3;
    let phi = -sweep.field_at(nx, jq, |p| p.vbe_tc_mv_k)? * 1e-3;
    let ic = nx as f64 * jq * 1e-3;
    let rth = o.rth(nx);
    let g = phi * rth * vce * ic / vt;
    if g >= 1.0 {
        bail!("thermal loop gain {g:.2} >= 1 at {jq:.3} mA/emitter: the unit runs away without ballast");
    }
    let x = (3.0 * o.area_sigma * 100.0 / o.target_pct - 1.0 + g).max(0.0);
    let rb = x * vt / ib;
    // Unit input reactance (output shorted) at the stage's density.
    let y11 = sweep.y_at(nx, jq)?[0];
    let x_in = y11.inv().im;
    if x_in >= 0.0 {
        bail!("unit input at {jq:.3} mA/emitter is not capacitive ({x_in:.1} ohm): no RF cap rule");
    }
    let x_c = o.cap_ratio * x_in.abs();
    let c = 1.0 / (2.0 * PI * f * x_c);
    Ok(Ballast {
        rb_ohm: rb,
        c_unit_f: c,
        x,
        g,
        spread_pct: spread_pct(o.area_sigma, x, g),
        spread_bare_pct: spread_pct(o.area_sigma, 0.0, g),
        beta: ic / ib,
        ib_ua: ib * 1e6,
        ic_ma: ic * 1e3,
        vt_mv: vt * 1e3,
        phi_mv_k: phi * 1e3,
        rth_k_w: rth,
        vce_v: vce,
        x_in_ohm: x_in,
        x_c_ohm: x_c,
    })
}

/// Large-signal cost: the base-bias drop across the ballast when a unit's average collector
/// current rises from `iq_ma` to `idc_ma` under drive (beta held), mV. An upper bound: the
/// drop itself lowers the average current (self-bias toward class B).
pub fn vbe_drop_mv(b: &Ballast, iq_ma: f64, idc_ma: f64) -> f64 {
    ((idc_ma - iq_ma).max(0.0) * 1e-3 / b.beta) * b.rb_ohm * 1e3
}
