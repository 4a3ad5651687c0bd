use super::design::*;
use super::device::*;
use super::*;
use crate::tline::cx::{Abcd, c, r};
use clap::Parser;

#[derive(Parser)]
struct T {
    #[command(flatten)]
    a: Args,
}

fn args(extra: &[&str]) -> Args {
    // The hand-probe sweep covers densities down to what a 0.5 dB Psat margin needs once
    // the emitter drop takes its share of the swing; the project default (2.5 dB) would bias
    // ce2 below its lowest point.
    let mut v = vec!["t", "--device", "tests/cases/sizing/device"];
    if !extra.contains(&"--margin-db") {
        v.extend_from_slice(&["--margin-db", "0.5"]);
    }
    v.extend_from_slice(extra);
    T::parse_from(v).a
}

fn tech() -> Tech {
    Tech::load(&Tech::default_path()).unwrap()
}

const GOLDEN: &str = "tests/cases/sizing/expected/sizing.toml";

#[test]
fn golden_table_is_reproduced() {
    // The committed expected table of the hand-probe test sweep; OV_BLESS=1 rewrites it
    // after a deliberate change (then check the diff).
    let s = size(&tech(), &args(&[])).unwrap();
    let got = report::to_toml(&s);
    if std::env::var_os("OV_BLESS").is_some() {
        std::fs::write(GOLDEN, &got).unwrap();
    }
    let want = std::fs::read_to_string(GOLDEN).unwrap();
    assert!(
        got == want,
        "sizing of tests/cases/sizing/device differs from {GOLDEN}; diff them"
    );
}

#[test]
fn sizing_invariants() {
    let s = size(&tech(), &args(&[])).unwrap();
    assert_eq!(s.rivals.len(), 3);
    for r in &s.rivals {
        let name = r.topo.name();
        // Driver at half the output area.
        assert_eq!(r.stages[0].emitters * 2, r.stages[1].emitters, "{name}");
        // Load line: Psat at the device covers limit + margin + output-network loss.
        let need = s.opts.psat_dbm + s.opts.margin_db + r.networks[2].loss_db;
        assert!(r.psat_dev_dbm >= need - 0.05, "{name}: {} < {need}", r.psat_dev_dbm);
        // Peak current per emitter never above the ceiling.
        for st in &r.stages {
            assert!(st.imax_ma <= st.emitters as f64 * s.unit.jmax + 1e-9);
            assert!(
                st.k_stab >= s.opts.k_target - 1e-6,
                "{name} {}: K {}",
                st.name,
                st.k_stab
            );
        }
        // Matched at 30 GHz by construction, with lossy elements.
        assert!(r.s11_db <= -22.0 + 1e-9, "{name}: S11 {}", r.s11_db);
        // The centred matches keep f0 inside the estimated 3-dB band with 3 GHz to spare on
        // each side for the CE rivals; the cascode's emitter networks move its peak below f0
        // (the table says so).
        let inside = r.band.0 < s.opts.f && r.band.1 > s.opts.f;
        if r.topo != Topo::Cascode {
            let margin = (s.opts.f - r.band.0).min(r.band.1 - s.opts.f);
            assert!(margin >= 3e9, "{name}: band {:?}", r.band);
        }
        assert!(inside || r.topo == Topo::Cascode, "{name}: band {:?}", r.band);
        assert_eq!(!inside, r.notes.iter().any(|n| n.contains("misses f0")), "{name}");
        for n in &r.networks {
            assert!(n.loss_db > 0.0 && n.loss_db < 3.0, "{name} {}: {}", n.name, n.loss_db);
        }
        // Quiescent: arrays plus one mirror reference per stage; the core budget is what
        // the references leave of the limit over the trim range.
        let lim = s.opts.iq_limit_ma / (1.0 + s.opts.trim_pct / 100.0);
        let refs: f64 = r.stages.iter().map(|st| st.bias.i_ma).sum();
        assert!((r.iq_total_ma - r.iq_core_ma - refs).abs() < 1e-9 && (r.iq_ref_ma - refs).abs() < 1e-9);
        assert!((r.iq_core_budget_ma + refs - lim).abs() < 1e-9, "{name}");
        if r.topo == Topo::Cascode {
            assert!(r.iq_core_ma > r.iq_core_budget_ma);
            assert!(r.notes.iter().any(|n| n.contains("quiescent budget is exceeded")));
        } else {
            assert!(r.iq_core_ma <= r.iq_core_budget_ma + 1e-9, "{name}");
            assert!(r.iq_total_ma <= lim + 1e-9, "{name}");
        }
        // By default the load line keeps the full swing; the emitter drop is reported.
        let knee = if r.topo == Topo::Cascode { 2.0 * s.summary.vknee_v } else { s.summary.vknee_v };
        assert!((r.vp - (s.opts.vcc - knee - r.e_drop_swing_v)).abs() < 1e-12, "{name}");
        assert_eq!(r.e_drop_swing_v, 0.0, "{name}");
        assert!(r.stages[1].re_drop_sat_mv > 0.0, "{name}");
    }
    // With --drop-in-swing the swing gives up the emitter drop at the saturated DC current.
    let w = size(&tech(), &args(&["--drop-in-swing"])).unwrap();
    for r in &w.rivals {
        let knee = if r.topo == Topo::Cascode { 2.0 * w.summary.vknee_v } else { w.summary.vknee_v };
        assert!((r.vp - (w.opts.vcc - knee - r.e_drop_swing_v)).abs() < 1e-12);
        let d_out = r.stages[1].re_drop_sat_mv * 1e-3;
        assert!(d_out > 0.0 && d_out <= r.e_drop_swing_v + 1e-4, "{}: {d_out} vs {}", r.topo.name(), r.e_drop_swing_v);
    }
    let diff = s.rivals.iter().find(|r| r.topo == Topo::Diff).unwrap();
    assert_eq!(diff.cm.len(), 2);
    assert!(diff.cm.iter().all(|c| c.reject_db >= s.opts.cm_reject_db - 0.01));
}

#[test]
fn more_power_needs_more_emitters() {
    let base = size(&tech(), &args(&[])).unwrap();
    let big = size(&tech(), &args(&["--margin-db", "4"])).unwrap();
    assert!(big.rivals[0].stages[1].emitters > base.rivals[0].stages[1].emitters);
}

#[test]
fn class_ab_endpoints() {
    let (a, i1, dc) = class_ab(0.5);
    assert!((a - std::f64::consts::PI).abs() < 1e-12 && (i1 - 0.5).abs() < 1e-12 && (dc - 0.5).abs() < 1e-12);
    let (a, i1, dc) = class_ab(0.0);
    assert!((a - std::f64::consts::FRAC_PI_2).abs() < 1e-12);
    assert!((i1 - 0.5).abs() < 1e-12 && (dc - 1.0 / std::f64::consts::PI).abs() < 1e-12);
    // Deeper class AB: more efficient (I1/Idc grows).
    let e = |r: f64| class_ab(r).1 / class_ab(r).2;
    assert!(e(0.1) > e(0.3) && e(0.3) > e(0.5));
}

#[test]
fn s_to_y_of_a_series_resistor() {
    // 50 ohm in series between 50 ohm ports: S11 = 1/3, S21 = 2/3.
    let y = s_to_y([r(1.0 / 3.0), r(2.0 / 3.0), r(2.0 / 3.0), r(1.0 / 3.0)]);
    for (got, want) in y.iter().zip([0.02, -0.02, -0.02, 0.02]) {
        assert!((got.re - want).abs() < 1e-12 && got.im.abs() < 1e-12, "{got:?}");
    }
}

#[test]
fn bad_sweeps_are_one_line_errors() {
    let e = |t: &str| parse_sweep(t, "ce", "typ", (1, 10)).unwrap_err().to_string();
    let row = "ce,typ,1,0.9,1.6,1.6,340,451,17.5,0.23,0.95,-0.19,0.006,0.03,-1.8,0.5,0.98,-0.1,3.2,-0.75,70,50,-1.1";
    assert!(parse_sweep(&format!("{HEADER}\n{row}\n"), "ce", "typ", (1, 10)).is_ok());
    assert!(e("a,b,c\n").contains("header"));
    assert!(e(&format!("{HEADER}\n")).contains("no data rows"));
    assert!(e(&format!("{HEADER}\n{}\n", row.replace("ce,typ,1,", "ce,typ,11,"))).contains("nx 11 outside"));
    assert!(e(&format!("{HEADER}\n{}\n", row.replace("ce,typ", "cascode,typ"))).contains("cascode/typ"));
    assert!(e(&format!("{HEADER}\n{}\n", row.replace("0.9,", "x,"))).contains("bad number"));
    assert!(e(&format!("{HEADER}\n{},1\n", row)).contains("fields"));
    assert!(e(&format!("{HEADER}\n{}\n", row.replace(",-0.75,", ",0.75,"))).contains("negative"));
    for m in [e("a\n"), e(&format!("{HEADER}\n{}\n", row.replace("0.9,", "x,")))] {
        assert!(!m.contains('\n'));
    }
}

#[test]
fn bad_arguments_are_refused() {
    let t = tech();
    let msg = |x: &[&str]| size(&t, &args(x)).err().map(|e| format!("{e:#}")).unwrap_or_default();
    assert!(msg(&["--corner", "nonesuch"]).contains("unknown corner"));
    assert!(msg(&["--corner", "slow"]).contains("no device data for corner 'slow'"));
    // a missing device folder names the committed snapshot
    assert!(msg(&["--corner", "slow"]).contains("--device sizing/inputs"));
    assert!(msg(&["--jmax-derate", "1.5"]).contains("out of range"));
    assert!(msg(&["--freq=-3"]).contains("out of range"));
    let m = size(
        &t,
        &T::parse_from(["t", "--device", "tests/cases/sizing/bad/bad_header"]).a,
    )
    .err()
    .unwrap();
    assert!(format!("{m:#}").contains("header"));
}

#[test]
fn lossless_pi_network_matches() {
    // Ideal elements: the network between 50 ohm and 12 ohm (with 8 mS of device
    // capacitance at B to resonate) presents exactly 50 ohm.
    let w = 2.0 * std::f64::consts::PI * 30e9;
    let rb = 12.0;
    let bdev = 0.008; // device susceptance at B; the network must present -bdev
    let (_, els) = super::design::ideal_network_for_test("t", 50.0, 0.0, rb, -bdev, w);
    let mut m = Abcd::series(r(0.0));
    for (_, kind, v, _) in &els {
        m = m.then(match kind {
            Kind::ShuntL => Abcd::shunt(c(0.0, -1.0 / (w * v))),
            Kind::ShuntC => Abcd::shunt(c(0.0, w * v)),
            Kind::SeriesC => Abcd::series(c(0.0, -1.0 / (w * v))),
            Kind::SeriesL => Abcd::series(c(0.0, w * v)),
        });
    }
    // Load at B: the device, conj of what the network presents: 1/rb + j bdev.
    let zl = c(1.0 / rb, bdev).inv();
    let zin = m.zin(zl);
    assert!((zin - r(50.0)).abs() < 1e-9, "{zin:?}");
}

#[test]
fn spread_factor_with_emitter_term() {
    // xe = 0 is the former base-ballast factor (1 + yb - x) / ((1 + yb)(1 - g) + x gb), yb = r x.
    for &(x, r_, g, gb) in &[(0.0, 1.3, 0.2, 0.35), (2.0, 1.28, 0.18, 0.31), (10.0, 1.06, 0.05, 0.08)] {
        let yb = r_ * x;
        let old = (1.0 + yb - x) / ((1.0 + yb) * (1.0 - g) + x * gb);
        assert!((ballast::factor(x, 0.0, r_, g, gb) - old).abs() < 1e-12);
    }
    // Constant beta: the textbook 1 / (1 + x + xe - g).
    assert!((ballast::factor(2.0, 1.5, 1.0, 0.5, 0.5) - 1.0 / (1.0 + 2.0 + 1.5 - 0.5)).abs() < 1e-12);
    // No floor in xe: F xe -> 1 + (r - 1) x as xe grows (F ~ 1/xe with no base term).
    for &xe in &[1e3, 1e5] {
        assert!((ballast::factor(0.0, xe, 1.3, 0.2, 0.35) * xe - 1.0).abs() < 2.0 / xe);
    }
    // The base term alone has a floor (r > 1); a modest xe goes below it.
    let floor = (1.3 - 1.0) / ((1.0 - 0.2) * 1.3 + 0.35);
    assert!(ballast::factor(1e6, 0.0, 1.3, 0.2, 0.35) > floor - 1e-6);
    assert!(ballast::factor(0.0, 5.0, 1.3, 0.2, 0.35) < floor);
    assert!((ballast::spread_pct(0.1, 0.2) - 6.0).abs() < 1e-12);
}

#[test]
fn emitter_ballast_meets_its_target() {
    let s = size(&tech(), &args(&[])).unwrap();
    let o = &s.opts;
    let b0 = &o.bal;
    let mut n_free = 0;
    for r in &s.rivals {
        for st in &r.stages {
            let name = format!("{} {}", r.topo.name(), st.name);
            let b = &st.bal;
            // Re for the target, or capped by the swing share (then more spread, said so).
            if b.re_capped {
                assert!(b.spread_area_pct > b0.target_pct, "{name}");
            } else {
                assert!((b.spread_area_pct - b0.target_pct).abs() < 1e-6, "{name}: {}", b.spread_area_pct);
                n_free += 1;
            }
            assert!(b.spread_bare_pct > b.spread_area_pct);
            assert!((b.spread_pct - b.spread_area_pct.hypot(b.spread_re_pct)).abs() < 1e-12);
            assert!(b.spread_re_pct > 0.0 && b.spread_re_pct < b.spread_area_pct);
            // Definitions: xe, x, drops.
            assert!((b.xe - b.ic_ma * 1e-3 * b.re_ohm / (b.vt_mv * 1e-3)).abs() < 1e-9);
            assert!((b.x - b.ib_ua * 1e-6 * b.rb_ohm / (b.vt_mv * 1e-3)).abs() < 1e-9);
            assert!((b.re_drop_mv - b.ic_ma * b.re_ohm).abs() < 1e-9);
            assert!((st.re_drop_sat_mv - st.idc_sat_ma / st.cells as f64 * b.re_ohm).abs() < 1e-9);
            // Rb = rb_over_xc |X_C|; the RF cap rule unchanged.
            assert!((b.rb_ohm - b0.rb_over_xc * b.x_c_ohm).abs() < 1e-9);
            assert!((b.x_c_ohm / b.x_in_ohm.abs() - b0.cap_ratio).abs() < 1e-12);
            // Re's rppd: at least the EM width, MATRPPD sigma, and it draws Re.
            let rp = &tech().rppd;
            assert!(b.re_w_um >= s.unit.nx as f64 * b0.icmax_ma / rp.jmax_ma_per_um - 1e-9);
            assert!(b.re_l_um >= rp.l_min_um - 1e-9);
            assert!((rp.ohm(b.re_w_um, b.re_l_um) - b.re_ohm).abs() < 1e-6 * b.re_ohm);
            assert!((b.re_sigma_pct - 100.0 * rp.match_nm * 1e-3 / (b.re_w_um * b.re_l_um).sqrt()).abs() < 1e-12);
            // Mirror reference: Nx_ref by the rule, its resistors scaled by Nx / Nx_ref.
            let bi = &st.bias;
            assert_eq!(bi.nx, design::ref_nx(o, st.jq), "{name}");
            assert!((bi.i_ma - bi.nx as f64 * st.jq).abs() < 1e-12);
            let k = s.unit.nx as f64 / bi.nx as f64;
            assert!((bi.re_ohm - b.re_ohm * k).abs() < 1e-9 && (bi.rb_ohm - b.rb_ohm * k).abs() < 1e-9);
            assert!((bi.i_ma * 1e-3 * bi.re_ohm - b.ic_ma * 1e-3 * b.re_ohm).abs() < 1e-12, "same emitter drop");
            // Sense tap: Rs = ratio x Re; the bias follows Re_ref / (Re_ref + Rs / n) of the
            // common drop (n units on the bus, both halves of a differential stage); one unit's
            // deviation sees Re || (Rs + Re_ref || (Rs + Re) / (n - 1)), less than Re.
            let sn = bi.sense.expect("default sense ratio draws a tap");
            let n = (st.cells * r.topo.halves()) as f64;
            assert!((sn.rs_ohm - o.sense_ratio * b.re_ohm).abs() < 1e-9, "{name}");
            assert!((sn.comp - bi.re_ohm / (bi.re_ohm + sn.rs_ohm / n)).abs() < 1e-12, "{name}");
            let zb = 1.0 / (1.0 / bi.re_ohm + (n - 1.0) / (sn.rs_ohm + b.re_ohm));
            let rd = 1.0 / (1.0 / b.re_ohm + 1.0 / (sn.rs_ohm + zb));
            assert!((sn.re_diff_ohm - rd).abs() < 1e-9 && rd < b.re_ohm && sn.comp < 1.0, "{name}");
        }
    }
    // No tap at ratio 0; a smaller ratio follows more of the drop and degenerates less.
    let z = size(&tech(), &args(&["--sense-ratio", "0"])).unwrap();
    assert!(z.rivals.iter().all(|r| r.stages.iter().all(|st| st.bias.sense.is_none())));
    let h = size(&tech(), &args(&["--sense-ratio", "1.5"])).unwrap();
    let (a0, a1) = (s.rivals[0].stages[1].bias.sense.unwrap(), h.rivals[0].stages[1].bias.sense.unwrap());
    assert!(a1.comp > a0.comp && a1.re_diff_ohm < a0.re_diff_ohm);
    assert!(n_free > 0, "no stage met the target: the test exercises only the cap");
    // A higher target needs less Re; a tighter swing share caps it.
    let t = size(&tech(), &args(&["--spread-target-pct", "11"])).unwrap();
    assert!(t.rivals[0].stages[1].bal.re_ohm < s.rivals[0].stages[1].bal.re_ohm);
    let c = size(&tech(), &args(&["--emitter-drop-max-pct", "5"])).unwrap();
    for r in &c.rivals {
        let st = &r.stages[1];
        assert!(st.bal.re_capped, "{}", r.topo.name());
        let cap = 0.05 * (c.opts.vcc - r.vknee_eff) * 1e3;
        assert!((st.re_drop_sat_mv - cap).abs() < 1e-6 * cap, "{}: {} vs {cap}", r.topo.name(), st.re_drop_sat_mv);
    }
}

#[test]
fn emitter_bypass_rule() {
    // |Re || (ESR + 1/(j w Ce))| = z exactly, ESR = X / Q; none needed when Re <= z.
    let (f, q) = (30e9, 20.0);
    for &(re, z) in &[(100.0, 6.0), (50.0, 3.0), (20.0, 15.0)] {
        let ce = ballast::bypass_cap(re, z, q, f).unwrap();
        let x = 1.0 / (2.0 * std::f64::consts::PI * f * ce);
        let ze = ballast::par(re, c(x / q, -x));
        assert!((ze.abs() - z).abs() < 1e-9 * z, "{re} {z}: {}", ze.abs());
        // The smallest such cap: 1 % less capacitance is above the limit.
        let x2 = x / 0.99;
        assert!(ballast::par(re, c(x2 / q, -x2)).abs() > z);
    }
    assert!(ballast::bypass_cap(5.0, 6.0, q, f).is_none());
    // In the sizing: every stage at its limit, limit = ratio / gm.
    let s = size(&tech(), &args(&[])).unwrap();
    for r in &s.rivals {
        for st in &r.stages {
            let b = &st.bal;
            assert!((b.ze_limit_ohm - s.opts.bal.ze_gm_ratio * b.vt_mv / b.ic_ma).abs() < 1e-9);
            assert!(b.ce_f > 0.0 && (b.ze_ohm - b.ze_limit_ohm).abs() < 1e-9 * b.ze_limit_ohm);
            assert!((b.pole_hz - 1.0 / (2.0 * std::f64::consts::PI * b.re_ohm * b.ce_f)).abs() < 1e-6 * b.pole_hz);
        }
    }
}

#[test]
fn emitter_embedding() {
    let sw = test_sweep_ce();
    let y = device::scale(sw.y_at(10, 1.0).unwrap(), 3.0);
    let zb = c(4.0, -30.0);
    let ze = c(0.5, -6.0);
    // Ze = 0: only the base branch, in z11 (the former embedding without its ballast shunt).
    let mut z = inv2(y);
    z[0] = z[0] + zb.scale(1.0 / 3.0);
    let want = inv2(z);
    let got = embed(y, 3, zb, r(0.0));
    for (a, b) in got.iter().zip(&want) {
        assert!((*a - *b).abs() < 1e-12 * b.abs().max(1e-6), "{a:?} {b:?}");
    }
    // Ze adds Ze / cells to all four Z-parameters.
    let z0 = inv2(embed(y, 3, zb, r(0.0)));
    let z1 = inv2(embed(y, 3, zb, ze));
    for i in 0..4 {
        assert!(((z1[i] - z0[i]) - ze.scale(1.0 / 3.0)).abs() < 1e-9, "{i}");
    }
    // Zero networks leave the array.
    let same = embed(y, 3, r(0.0), r(0.0));
    for (a, b) in same.iter().zip(&y) {
        assert!((*a - *b).abs() < 1e-12 * b.abs(), "{a:?} {b:?}");
    }
    // In the sizing, the stage two-port is the array with its units' networks and r_stab;
    // stage_y_at(f0) reproduces it.
    let s = size(&tech(), &args(&[])).unwrap();
    for rv in &s.rivals {
        for st in &rv.stages {
            let yf = stage_y_at(st, s.opts.f, s.opts.f);
            for (a, b) in yf.iter().zip(&st.y) {
                assert!((*a - *b).abs() < 1e-9 * b.abs(), "{} {}", rv.topo.name(), st.name);
            }
            let e = embed(st.y_bare, st.cells, st.bal.zb_unit(s.opts.f), st.bal.ze_unit(s.opts.f));
            assert!((k_factor(e) - st.k_embedded).abs() < 1e-9);
        }
    }
}

#[test]
fn base_stubs_feed_the_bias() {
    // The base-side stubs end on the bias node's bypass MIM, like the collector feeds.
    let s = size(&tech(), &args(&[])).unwrap();
    for r in &s.rivals {
        let mut fed = 0;
        for n in &r.networks {
            for e in &n.elements {
                if let Phys::Stub { bypass, .. } = &e.phys {
                    let base = matches!(e.role.as_str(), "in_shunt_b" | "mid_shunt_b");
                    let coll = matches!(e.role.as_str(), "mid_shunt_a" | "out_shunt_a");
                    assert_eq!(*bypass, base || coll, "{} {}", r.topo.name(), e.role);
                    fed += base as u32;
                }
            }
        }
        assert_eq!(fed, 2, "{}: both bases fed through a stub", r.topo.name());
    }
    let text = report::to_toml(&s);
    assert!(text.contains("role = \"in_shunt_b\"") && text.contains("stub_end = \"bias bypass cap_cmim\""));
}

#[test]
fn bad_bias_options_are_refused() {
    let t = tech();
    for (opt, v) in [
        ("--rb-over-xc", "0"),
        ("--ze-gm-ratio", "-1"),
        ("--emitter-drop-max-pct", "0"),
        ("--spread-target-pct", "nan"),
        ("--sense-ratio", "-1"),
        ("--sense-ratio", "inf"),
    ] {
        let kv = format!("{opt}={v}");
        let m = size(&t, &args(&[kv.as_str()])).err().map(|e| format!("{e:#}")).unwrap_or_default();
        assert!(m.contains(opt) && m.contains("out of range") && !m.contains('\n'), "{opt}: {m}");
    }
    let m = size(&t, &args(&["--unit-nx", "3"])).err().map(|e| format!("{e:#}")).unwrap_or_default();
    assert!(m.contains("--unit-nx 3") && !m.contains('\n'), "{m}");
}

#[test]
fn lossless_series_cap_leaves_k() {
    // Rollett K depends on Re z11 only through the port resistances: a lossless series C
    // (Rb infinite, no emitter network) must not change it.
    let sw = test_sweep_ce();
    let y = sw.y_at(10, 1.0).unwrap();
    let e = embed(y, 1, ballast::par(f64::INFINITY, c(0.0, -1.0 / (2.0 * std::f64::consts::PI * 30e9 * 200e-15))), r(0.0));
    assert!((k_factor(y) - k_factor(e)).abs() < 1e-9, "{} vs {}", k_factor(y), k_factor(e));
}

/// The hand-probe test sweep's CE table (tests/cases/sizing/device).
fn test_sweep_ce() -> device::Sweep {
    device::read_sweep(
        std::path::Path::new("tests/cases/sizing/device/typ/sweep_ce.csv"),
        "ce",
        "typ",
        (1, 10),
    )
    .unwrap()
}
