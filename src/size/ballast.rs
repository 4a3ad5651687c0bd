//! RC base ballast of a stage (issue 3): per unit, the DC bias comes through a large rppd
//! (`ballast_ohm`, pin BB of the array) and the RF through the unit's own cap_cmim
//! (`rf_cap_ff`, pin B). Sizing from the unit-cell current spread and the unit's input.
//!
//! Spread. Each unit's emitter area has a per-instance mismatch sigma_A (kit: 10 %, any Nx);
//! at a fixed terminal VBE and temperature both IC and IB scale exactly with the area factor
//! (it scales IS, the base currents and the series resistances alike). Small-signal, with the
//! ballast drop IB Rb and self-heating (dT = Rth Vce IC):
//!     d(ln IC) = F d(ln A),
//!     F = (1 + yb - x) / ((1 + yb)(1 - g) + x gb),
//!     x  = IB Rb / VTc,  yb = IB Rb / VTb,
//!     g  = phic Rth Vce IC / VTc,  gb = phib Rth Vce IC / VTb,
//! VTc = dVBE/dln IC and VTb = dVBE/dln IB (isothermal, with the series resistances), phic
//! and phib = -dVBE/dT at constant IC and at constant IB, Rth the kit's self thermal
//! resistance (npn13G2_5t card), all from the device bench at the stage's density. With a
//! constant beta (VTb = VTc, phib = phic) this is the textbook 1 / (1 + x - g). It is not
//! constant here: at 0.6 mA/emitter IB is steeper in VBE than IC (VTb 37 mV against VTc
//! 49 mV: beta falls with density), so a large base ballast only holds IB, and a larger unit
//! then runs at a lower density with a higher beta: F cannot fall below the floor
//!     F_inf = (r - 1) / ((1 - g) r + gb),  r = VTc / VTb   (Rb -> infinity).
//! Predicted 3 sigma = 300 sigma_A F %. The ballast is sized for max(target, floor_margin x
//! floor): closer to the floor each point of spread costs several times more ballast (and
//! base-bias drop at Psat). Mutual heating between units and the rppd's own mismatch are
//! left out (the Monte Carlo check, ovflow/sizing/ballast.py, has both).
//!
//! Bias compliance. The ballast's quiescent drop IB Rb = x VTc lifts the bias node BB above
//! the unit's VBE, and BB is driven by the trim DAC from VCC, which stays a current source only
//! up to its compliance. The slow corner (lower beta, hot) multiplies the drop, so the ballast
//! is capped at a typ drop of `drop_max_mv`; a capped ballast predicts more spread than the
//! target, and the table says so (a spec miss is reported, never hidden by the sizing).
//!
//! RF cap. Per unit, X_C = cap_ratio x |X_in|, X_in = Im(1 / y11) of one unit (output
//! shorted) at the stage's density and f: small against the unit's input reactance; the
//! matching networks are then designed with the caps (and the ballast's shunt) in the stage.

use super::device::Sweep;
use anyhow::{Context, Result, bail};
use std::f64::consts::PI;

#[derive(Debug, Clone)]
pub struct BallastOpts {
    /// Predicted 3-sigma unit current spread the ballast is sized for, %.
    pub target_pct: f64,
    /// ...unless the base ballast's floor is near: then floor_margin x floor.
    pub floor_margin: f64,
    /// Per-instance emitter-area sigma (tech [hbt_mismatch]).
    pub area_sigma: f64,
    /// X_C of the per-unit RF cap over the unit's |input reactance|.
    pub cap_ratio: f64,
    /// Self thermal resistance Rth(Nx) = coef (nx_ref / Nx)^exp, K/W (kit card).
    pub rth: (f64, f64, f64),
    /// VCE of the ballasted (lower) device of the cascode, V (device bench summary).
    pub vce_cascode: f64,
    /// Largest quiescent DC drop across a unit's ballast at typ, mV (bias compliance).
    pub drop_max_mv: f64,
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
    /// Spread with an unbounded ballast (the floor) and the target actually used, %.
    pub spread_floor_pct: f64,
    pub target_pct: f64,
    pub yb: f64,
    pub gb: f64,
    pub vtb_mv: f64,
    pub phib_mv_k: f64,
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
    /// Quiescent DC drop across the ballast, mV, and whether the compliance cap set it.
    pub drop_mv: f64,
    pub capped: bool,
}

/// The spread factor F = d(ln IC)/d(ln A) for ballast term x (see the module doc).
pub fn factor(x: f64, r: f64, g: f64, gb: f64) -> f64 {
    (1.0 + (r - 1.0) * x) / ((1.0 - g) * (1.0 + r * x) + gb * x)
}

/// 3-sigma spread in % for area sigma `sa` and spread factor `f`.
pub fn spread_pct(sa: f64, f: f64) -> f64 {
    300.0 * sa * f
}

/// The x that gives factor `f` (None if f is at or below the floor).
pub fn x_for(f: f64, r: f64, g: f64, gb: f64) -> Option<f64> {
    let den = f * ((1.0 - g) * r + gb) - (r - 1.0);
    if den <= 0.0 {
        return None;
    }
    Some(((1.0 - f * (1.0 - g)) / den).max(0.0))
}

pub fn size(sweep: &Sweep, nx: u32, jq: f64, vce: f64, f: f64, o: &BallastOpts) -> Result<Ballast> {
    let at = |get: fn(&super::device::Point) -> f64| sweep.field_at(nx, jq, get);
    let ib = at(|p| p.ib_ua)? * 1e-6;
    let vt = at(|p| p.vt_eff_mv)? * 1e-3;
    let vtb = at(|p| p.vt_b_mv)? * 1e-3;
    let phi = -at(|p| p.vbe_tc_mv_k)? * 1e-3;
    let phib = -at(|p| p.vbe_tc_ib_mv_k)? * 1e-3;
    let ic = nx as f64 * jq * 1e-3;
    let rth = o.rth(nx);
    let theta = rth * vce * ic;
    let (g, gb, r) = (phi * theta / vt, phib * theta / vtb, vt / vtb);
    if g >= 1.0 {
        bail!("thermal loop gain {g:.2} >= 1 at {jq:.3} mA/emitter: the unit runs away without ballast");
    }
    let sa = o.area_sigma;
    let f_inf = if r > 1.0 { (r - 1.0) / ((1.0 - g) * r + gb) } else { 0.0 };
    let floor = spread_pct(sa, f_inf);
    let target = o.target_pct.max(o.floor_margin * floor);
    let x_spread = x_for(target / (300.0 * sa), r, g, gb)
        .with_context(|| format!("spread target {target:.2} % at or below the base ballast's floor {floor:.2} %"))?;
    // drop = IB Rb = x VTc: the compliance cap in the same terms
    let x_cap = o.drop_max_mv * 1e-3 / vt;
    let capped = x_spread > x_cap;
    let x = x_spread.min(x_cap);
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
        spread_pct: spread_pct(sa, factor(x, r, g, gb)),
        spread_bare_pct: spread_pct(sa, factor(0.0, r, g, gb)),
        spread_floor_pct: floor,
        target_pct: target,
        yb: x * r,
        gb,
        vtb_mv: vtb * 1e3,
        phib_mv_k: phib * 1e3,
        beta: ic / ib,
        ib_ua: ib * 1e6,
        ic_ma: ic * 1e3,
        vt_mv: vt * 1e3,
        phi_mv_k: phi * 1e3,
        rth_k_w: rth,
        vce_v: vce,
        x_in_ohm: x_in,
        x_c_ohm: x_c,
        drop_mv: x * vt * 1e3,
        capped,
    })
}

/// Large-signal cost: the base-bias drop across the ballast when a unit's average collector
/// current rises from `iq_ma` to `idc_ma` under drive (beta held), mV. An upper bound: the
/// drop itself lowers the average current (self-bias toward class B).
pub fn vbe_drop_mv(b: &Ballast, iq_ma: f64, idc_ma: f64) -> f64 {
    ((idc_ma - iq_ma).max(0.0) * 1e-3 / b.beta) * b.rb_ohm * 1e3
}
