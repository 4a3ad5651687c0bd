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
    // The hand-probe sweep covers densities down to what the 1.5 dB Psat margin needs; the
    // project default (2.5 dB) would bias ce2 below its lowest point.
    let mut v = vec!["t", "--device", "tests/cases/sizing/device"];
    if !extra.contains(&"--margin-db") {
        v.extend_from_slice(&["--margin-db", "1.5"]);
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
    // after a deliberate change (review the diff).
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
        assert!(r.s11_db <= -15.0 + 1e-9, "{name}: S11 {}", r.s11_db);
        // The gain tilt keeps f0 inside the estimated 3-dB band.
        assert!(r.band.0 < s.opts.f && r.band.1 > s.opts.f, "{name}: band {:?}", r.band);
        for n in &r.networks {
            assert!(n.loss_db > 0.0 && n.loss_db < 3.0, "{name} {}: {}", n.name, n.loss_db);
        }
        if r.topo == Topo::Cascode {
            assert!(r.iq_total_ma > r.iq_core_budget_ma);
            assert!(r.notes.iter().any(|n| n.contains("quiescent budget is exceeded")));
        } else {
            assert!(r.iq_total_ma <= r.iq_core_budget_ma + 1e-9, "{name}");
        }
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
fn rc_ballast_meets_its_target() {
    // Without the compliance cap (a drop far above any stage's need) the ballast meets its target.
    let s = size(&tech(), &args(&["--ballast-drop-max-mv", "1000"])).unwrap();
    let b0 = &s.opts.bal;
    for r in &s.rivals {
        for st in &r.stages {
            let b = &st.bal;
            assert!(!b.capped);
            assert!((b.spread_pct - b.target_pct).abs() < 1e-9, "{}: {}", r.topo.name(), b.spread_pct);
            assert!(b.target_pct >= b0.target_pct && b.target_pct >= b0.floor_margin * b.spread_floor_pct - 1e-9);
            assert!(b.spread_bare_pct > b.spread_pct && b.spread_pct > b.spread_floor_pct, "ballast between none and the floor");
            assert!((b.rb_ohm * b.ib_ua * 1e-6 / (b.vt_mv * 1e-3) - b.x).abs() < 1e-9);
            assert!((b.x_c_ohm / b.x_in_ohm.abs() - b0.cap_ratio).abs() < 1e-12);
            let xc = 1.0 / (2.0 * std::f64::consts::PI * s.opts.f * b.c_unit_f);
            assert!((xc - b.x_c_ohm).abs() < 1e-9 * xc);
            assert!(b.g > 0.0 && b.g < 1.0 && b.beta > 50.0);
        }
    }
    // A looser floor margin allows more ballast; the formula inverts; constant beta gives
    // the textbook 1 / (1 + x - g).
    let t = size(&tech(), &args(&["--spread-floor-margin", "1.1", "--ballast-drop-max-mv", "1000"])).unwrap();
    assert!(t.rivals[0].stages[1].bal.rb_ohm > s.rivals[0].stages[1].bal.rb_ohm);
    assert!((ballast::spread_pct(0.1, ballast::factor(2.0, 1.0, 0.5, 0.5)) - 12.0).abs() < 1e-12);
    let f = ballast::factor(3.0, 1.3, 0.2, 0.35);
    assert!((ballast::x_for(f, 1.3, 0.2, 0.35).unwrap() - 3.0).abs() < 1e-9);
    assert!(ballast::x_for(0.1, 1.3, 0.2, 0.35).is_none(), "below the floor");
}

#[test]
fn rc_ballast_compliance_cap() {
    // A tight drop cap sets the ballast: drop = Ib Rb = cap, the predicted spread rises above
    // the target, the stage says it is capped, and the table notes it.
    let free = size(&tech(), &args(&["--ballast-drop-max-mv", "1000"])).unwrap();
    let s = size(&tech(), &args(&["--ballast-drop-max-mv", "40"])).unwrap();
    for (r, rf) in s.rivals.iter().zip(&free.rivals) {
        for (st, sf) in r.stages.iter().zip(&rf.stages) {
            let b = &st.bal;
            assert!(b.capped, "{} {}", r.topo.name(), st.name);
            assert!((b.drop_mv - 40.0).abs() < 1e-6);
            assert!((b.rb_ohm * b.ib_ua * 1e-3 - 40.0).abs() < 1e-6, "drop = Ib Rb");
            assert!(b.rb_ohm < sf.bal.rb_ohm && b.spread_pct > b.target_pct);
        }
    }
    let text = report::to_toml(&s);
    assert!(text.contains("ballast_capped = true") && text.contains("capped by the bias compliance"));
    let msg = size(&tech(), &args(&["--ballast-drop-max-mv", "0"])).err().unwrap();
    assert!(format!("{msg:#}").contains("--ballast-drop-max-mv"));
}

#[test]
fn lossless_series_cap_leaves_k() {
    // Rollett K depends on Re z11 only through the port resistances: a lossless series C
    // (and no ballast shunt) must not change it.
    let sw = device::read_sweep(
        std::path::Path::new("tests/cases/sizing/device/typ/sweep_ce.csv"),
        "ce",
        "typ",
        (1, 10),
    )
    .unwrap();
    let y = sw.y_at(10, 1.0).unwrap();
    let e = embed_rc(y, 1, f64::INFINITY, 200e-15, 0.0, 30e9);
    assert!((k_factor(y) - k_factor(e)).abs() < 1e-9, "{} vs {}", k_factor(y), k_factor(e));
}
