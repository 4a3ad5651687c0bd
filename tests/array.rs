//! Integration tests of `ovarray array`: view agreement, pin geometry, golden 1x2 views,
//! the PCell cache and the error paths. They run the kit PCells through KLayout on a cold
//! cache (klayout and the kit must be installed, as on CI).

use ovarray::array::{self, Params};
use ovarray::gds::{self, Rect};
use ovarray::tech::Tech;
use std::path::{Path, PathBuf};
use std::process::Command;

fn tech() -> Tech {
    Tech::load(&Tech::default_path()).unwrap()
}

/// A fresh folder under cargo's per-test scratch area.
fn scratch(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("array-{name}"));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// The repo's shared PCell cache (what `make` uses too).
fn cache() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("build/pcells")
}

fn params(nx: u32, rows: u32, cols: u32, ohm: f64, out: &Path) -> Params {
    Params {
        nx,
        rows,
        cols,
        ballast_ohm: ohm,
        rf_cap_ff: None,
        degen: None,
        name: format!("npa_{rows}x{cols}_nx{nx}"),
        out: out.to_path_buf(),
        cache: cache(),
    }
}

fn count_lines(text: &str, prefix: &str) -> usize {
    text.lines().filter(|l| l.starts_with(prefix)).count()
}

#[test]
fn device_counts_agree_between_views() {
    let t = tech();
    for (nx, rows, cols, ohm) in [(1, 2, 3, 2000.0), (3, 1, 2, 150.0)] {
        let out = scratch(&format!("counts{nx}{rows}{cols}"));
        let p = params(nx, rows, cols, ohm, &out.join("v"));
        array::compile(&t, &p).unwrap();
        let stem = out.join("v").join(&p.name);
        let sp = std::fs::read_to_string(stem.with_extension("sp")).unwrap();
        let cdl = std::fs::read_to_string(stem.with_extension("cdl")).unwrap();
        let csv = std::fs::read_to_string(out.join("v").join(format!("{}.place.csv", p.name))).unwrap();
        let lib = gds::load(&stem.with_extension("gds")).unwrap();
        let sum = gds::summarize(&lib, Some(&p.name)).unwrap();
        let n = (rows * cols) as usize;
        assert_eq!(count_lines(&sp, "XQ"), n, "SPICE HBTs");
        assert_eq!(count_lines(&sp, "XR"), n, "SPICE ballasts");
        assert_eq!(count_lines(&cdl, "Q"), n, "CDL HBTs");
        assert_eq!(count_lines(&cdl, "R"), n, "CDL ballasts");
        assert_eq!(csv.lines().count() - 1, n, "placement rows");
        assert_eq!(sum.insts_of("npn13G2"), n, "GDS HBT instances");
        assert_eq!(sum.insts_of("rppd"), n, "GDS rppd instances");
        // Emitter windows over the whole hierarchy: Nx per unit.
        assert_eq!(sum.count(ovarray::array::extra::layer(&t, "EmWind").unwrap()), n * nx as usize, "GDS emitter shapes");
        assert_eq!(sum.count(ovarray::array::extra::layer(&t, "PolyRes").unwrap()), n, "GDS rppd bodies");
        // Every SPICE HBT line carries the unit's Nx; every unit has its own base node.
        for i in 0..n {
            assert!(sp.contains(&format!("XQ{i} C b{i} E SUB npn13G2 Nx={nx}\n")), "unit {i}");
            assert!(cdl.contains(&format!("Q{i} C b{i} E SUB npn13G2 ")), "unit {i}");
        }
        assert!(sp.contains(&format!(".subckt {} C B E SUB\n", p.name)));
        assert!(cdl.contains(&format!(".SUBCKT {} C B E SUB\n", p.name)));
        // Placement order is netlist order, and positions are distinct emitter centres.
        let units = ovarray::place::from_csv(&csv).unwrap();
        for (k, u) in units.iter().enumerate() {
            assert_eq!(u.index, k);
            assert_eq!((u.row as usize) * cols as usize + u.col as usize, k);
            assert_eq!(u.nx, nx);
        }
        let bbox = sum.bbox.unwrap();
        assert!(units.iter().all(|u| bbox.contains_pt(u.x_nm, u.y_nm)));
    }
}

#[test]
fn lef_pins_are_the_gds_label_shapes() {
    let t = tech();
    let out = scratch("pins");
    let p = params(2, 2, 2, 800.0, &out.join("v"));
    array::compile(&t, &p).unwrap();
    let stem = out.join("v").join(&p.name);
    let lib = gds::load(&stem.with_extension("gds")).unwrap();
    let sum = gds::summarize(&lib, Some(&p.name)).unwrap();
    let lef = ovarray::lef::read(&stem.with_extension("lef")).expect("lef21 reads our LEF back");
    assert_eq!(lef.macros.len(), 1);
    let m = &lef.macros[0];
    assert_eq!(m.name, p.name);
    let nm = |d: &lef21::LefDecimal| -> i64 {
        let v = *d * lef21::LefDecimal::new(1000, 0);
        assert!(v.fract().is_zero(), "LEF value {d} not on the nm grid");
        v.trunc().to_string().parse().unwrap()
    };
    let (sw, sh) = m.size.as_ref().unwrap();
    let boundary = Rect::new(0, 0, nm(sw), nm(sh));
    assert_eq!(Some(boundary), sum.top_rects.get(&t.layer("prBoundary").unwrap()).map(|v| v[0]));
    let names: Vec<&str> = m.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, ["C", "B", "E", "SUB"]);
    for pin in &m.pins {
        assert_eq!(pin.ports.len(), 1);
        let lg = &pin.ports[0].layers[0];
        let metal = t.metal(&lg.layer_name).unwrap();
        let lef21::LefGeometry::Shape(lef21::LefShape::Rect(a, b)) = &lg.geometries[0] else {
            panic!("pin {} is not a rectangle", pin.name)
        };
        let r = Rect::new(nm(&a.x), nm(&a.y), nm(&b.x), nm(&b.y));
        assert!(r.on_grid(5), "pin {} off the 5 nm grid", pin.name);
        assert!(boundary.contains(&r), "pin {} outside the boundary", pin.name);
        let pin_shapes = sum.top_rects.get(&metal.pin).cloned().unwrap_or_default();
        assert!(pin_shapes.contains(&r), "pin {} {r:?} is not a GDS pin shape", pin.name);
        let drawn = sum.top_rects.get(&metal.gds).cloned().unwrap_or_default();
        assert!(drawn.iter().any(|d| d.contains(&r)), "pin {} not covered by drawing", pin.name);
        let labels: Vec<_> = sum.labels.iter().filter(|l| l.1 == pin.name).collect();
        assert_eq!(labels.len(), 1, "one label {}", pin.name);
        let (ll, _, x, y) = labels[0];
        assert_eq!(*ll, metal.label, "label {} layer", pin.name);
        assert!(r.contains_pt(*x, *y), "label {} outside its pin shape", pin.name);
    }
}

/// Golden views of a 1x2 array; regenerate with OV_BLESS=1 after a deliberate change.
#[test]
fn golden_1x2_views() {
    let t = tech();
    let out = scratch("golden");
    let p = params(1, 1, 2, 500.0, &out.join("v"));
    array::compile(&t, &p).unwrap();
    let stem = out.join("v").join(&p.name);
    let lib = gds::load(&stem.with_extension("gds")).unwrap();
    let summary = gds::summarize(&lib, Some(&p.name)).unwrap().to_text();
    let golden = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/array");
    let views = [
        ("sp", std::fs::read_to_string(stem.with_extension("sp")).unwrap()),
        ("cdl", std::fs::read_to_string(stem.with_extension("cdl")).unwrap()),
        ("lef", std::fs::read_to_string(stem.with_extension("lef")).unwrap()),
        ("place.csv", std::fs::read_to_string(out.join("v").join(format!("{}.place.csv", p.name))).unwrap()),
        ("gds.txt", summary),
    ];
    let bless = std::env::var_os("OV_BLESS").is_some();
    for (ext, text) in views {
        let g = golden.join(format!("{}.{ext}", p.name));
        if bless {
            std::fs::create_dir_all(&golden).unwrap();
            std::fs::write(&g, &text).unwrap();
            continue;
        }
        let want = std::fs::read_to_string(&g).unwrap_or_else(|_| panic!("missing golden {}", g.display()));
        assert!(want == text, "{} differs from the golden view (OV_BLESS=1 to accept)", g.display());
    }
}

/// RC ballast views: pins C B E SUB BB, a cap_cmim and the rppd segments per unit, in
/// SPICE, CDL and GDS alike; LEF carries BB; the thermal view keeps the pins.
#[test]
fn rc_views_agree() {
    let t = tech();
    for (nx, rows, cols, ohm, cf) in [(1, 2, 2, 40000.0, 80.0), (4, 1, 3, 25000.0, 250.0)] {
        let out = scratch(&format!("rc{nx}{rows}{cols}"));
        let mut p = params(nx, rows, cols, ohm, &out.join("v"));
        p.rf_cap_ff = Some(cf);
        p.name = format!("{}_rc", p.name);
        let c = array::compile(&t, &p).unwrap();
        let (cap, segs) = c.rf_cap.expect("RC compile reports its cap");
        assert!((cap.c_ff - cf).abs() < 0.01 * cf, "cap {} fF for {cf}", cap.c_ff);
        assert!((c.ballast.r_ohm - ohm).abs() < 0.005 * ohm, "ballast {} for {ohm}", c.ballast.r_ohm);
        assert!(segs % 2 == 1, "odd segment count");
        let dir = out.join("v");
        let rd = |ext: &str| std::fs::read_to_string(dir.join(format!("{}.{ext}", p.name))).unwrap();
        let (sp, cdl, th) = (rd("sp"), rd("cdl"), std::fs::read_to_string(dir.join(format!("{}_th.sp", p.name))).unwrap());
        let n = (rows * cols) as usize;
        assert!(sp.contains(&format!(".subckt {} C B E SUB BB\n", p.name)));
        assert!(cdl.contains(&format!(".SUBCKT {} C B E SUB BB\n", p.name)));
        assert!(th.contains(&format!(".subckt {}_th C B E SUB BB\n", p.name)));
        assert_eq!(count_lines(&sp, "XQ"), n);
        assert_eq!(count_lines(&sp, "XC"), n);
        assert_eq!(count_lines(&sp, "XR"), n * segs as usize);
        assert_eq!(count_lines(&cdl, "C"), n);
        assert_eq!(count_lines(&cdl, "R"), n * segs as usize);
        for i in 0..n {
            assert!(sp.contains(&format!("XC{i} B b{i} cap_cmim w=")), "unit {i}");
            assert!(cdl.contains(&format!("C{i} B b{i} cap_cmim w=")), "unit {i}");
            // The ballast chain runs from BB to b<i>: both ends appear on rppd lines.
            let ends = |net: &str| sp.lines().filter(|l| l.starts_with(&format!("XR{i}")) && l.split_whitespace().any(|w| w == net)).count();
            assert_eq!(ends(&format!("b{i}")), 1, "unit {i}: one segment on the base");
            assert_eq!(ends("BB"), 1, "unit {i}: one segment on BB");
        }
        let lib = gds::load(&dir.join(format!("{}.gds", p.name))).unwrap();
        let sum = gds::summarize(&lib, Some(&p.name)).unwrap();
        assert_eq!(sum.insts_of("npn13G2"), n);
        assert_eq!(sum.insts_of("cmim"), n);
        assert_eq!(sum.insts_of("rppd"), n * segs as usize);
        let lef = ovarray::lef::read(&dir.join(format!("{}.lef", p.name))).unwrap();
        let names: Vec<&str> = lef.macros[0].pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["C", "B", "E", "SUB", "BB"]);
        for pin in ["B", "BB"] {
            assert_eq!(sum.labels.iter().filter(|l| l.1 == pin).count(), 1, "one label {pin}");
        }
    }
}

/// Golden RC 1x2 views (OV_BLESS=1 regenerates).
#[test]
fn golden_1x2_rc_views() {
    let t = tech();
    let out = scratch("golden_rc");
    let mut p = params(1, 1, 2, 40000.0, &out.join("v"));
    p.rf_cap_ff = Some(80.0);
    p.name = "npa_1x2_nx1_rc".into();
    array::compile(&t, &p).unwrap();
    compare_views(&out.join("v"), &p.name);
}

#[test]
fn pcell_cache_avoids_klayout() {
    let t = tech();
    let dir = scratch("cache");
    let mut p = params(4, 1, 1, 300.0, &dir.join("a"));
    p.cache = dir.join("pcells");
    let c1 = array::compile(&t, &p).unwrap();
    assert_eq!(c1.pcells_generated, 2, "cold cache: KLayout makes the HBT and the rppd");
    // A second run with no usable KLayout must still work: it reads the cache only.
    let out = Command::new(env!("CARGO_BIN_EXE_ovarray"))
        .env("OV_KLAYOUT", dir.join("no-such-klayout"))
        .args(["array", "--nx", "4", "--units", "1", "--ballast-ohm", "300"])
        .arg("--out")
        .arg(dir.join("b"))
        .arg("--pcell-cache")
        .arg(&p.cache)
        .output()
        .unwrap();
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let text = String::from_utf8_lossy(&out.stdout);
    assert!(text.contains("pcells: 0 generated"), "{text}");
    let a = std::fs::read(dir.join("a/npa_1x1_nx4.gds")).unwrap();
    let b = std::fs::read(dir.join("b/npa_1x1_nx4.gds")).unwrap();
    assert_eq!(a, b, "a cached rerun gives the same GDS");
    // And a miss with no KLayout fails with one line, proving the first run did start it.
    let out = Command::new(env!("CARGO_BIN_EXE_ovarray"))
        .env("OV_KLAYOUT", dir.join("no-such-klayout"))
        .args(["array", "--nx", "5", "--units", "1", "--ballast-ohm", "300"])
        .arg("--out")
        .arg(dir.join("c"))
        .arg("--pcell-cache")
        .arg(&p.cache)
        .output()
        .unwrap();
    assert!(!out.status.success());
    assert!(!dir.join("c").exists());
}

/// Bad inputs: one-line error, non-zero exit, and no output folder or file left behind.
#[test]
fn bad_inputs_fail_cleanly() {
    let dir = scratch("errors");
    let cases: &[(&[&str], &[(&str, &str)], &str)] = &[
        (&["--nx", "1", "--units", "0"], &[], "0 units"),
        (&["--nx", "1", "--rows", "2", "--cols", "0"], &[], "0 units"),
        (&["--nx", "11", "--units", "2"], &[], "--nx 11"),
        (&["--nx", "0", "--units", "2"], &[], "--nx 0"),
        (&["--nx", "1", "--rows", "17", "--cols", "17"], &[], "larger than 16x16"),
        (&["--nx", "1", "--rows", "1", "--cols", "17"], &[], "larger than 16x16"),
        (&["--nx", "1", "--units", "2", "--ballast-ohm", "5"], &[], "impossible"),
        (&["--nx", "1", "--units", "2", "--ballast-ohm", "1e7"], &[], "impossible"),
        (&["--nx", "1", "--units", "2", "--ballast-ohm=-3"], &[], "not a positive"),
        (&["--nx", "1", "--units", "2"], &[("PDK_ROOT", "/no/such/pdk")], "not found under PDK_ROOT"),
        (&["--nx", "1", "--units", "2", "--rf-cap-ff", "0"], &[], "not a positive capacitance"),
        (&["--nx", "1", "--units", "2", "--rf-cap-ff", "0.5"], &[], "below the smallest cap_cmim"),
        (&["--nx", "1", "--units", "2", "--rf-cap-ff", "5000"], &[], "needs a cap_cmim"),
    ];
    for (k, (args, env, want)) in cases.iter().enumerate() {
        let out_dir = dir.join(format!("case{k}"));
        let mut cmd = Command::new(env!("CARGO_BIN_EXE_ovarray"));
        cmd.arg("array").args(*args).arg("--out").arg(&out_dir).arg("--pcell-cache").arg(cache());
        if !args.iter().any(|a| a.starts_with("--ballast-ohm")) {
            cmd.args(["--ballast-ohm", "1000"]);
        }
        for (key, v) in *env {
            cmd.env(key, v);
        }
        let out = cmd.output().unwrap();
        let err = String::from_utf8_lossy(&out.stderr);
        assert!(!out.status.success(), "case {args:?} should fail");
        assert_eq!(err.trim_end().lines().count(), 1, "case {args:?}: one line, got:\n{err}");
        assert!(err.starts_with("error: ") && err.contains(want), "case {args:?}: {err}");
        assert!(!out_dir.exists(), "case {args:?} left {}", out_dir.display());
    }
    // Nothing half-written beside the outputs either (temporary folders are removed).
    let left: Vec<_> = std::fs::read_dir(&dir).unwrap().collect();
    assert!(left.is_empty(), "left behind: {left:?}");
}

/// Views of `p` against tests/cases/array/<name>.* (OV_BLESS=1 regenerates).
fn check_golden(t: &Tech, p: &Params) {
    array::compile(t, p).unwrap();
    compare_views(&p.out, &p.name);
}

/// Golden views of degenerated 1x2 arrays: plain ballast with Re, RC ballast with Re and Ce.
#[test]
fn golden_1x2_degen_views() {
    let t = tech();
    let out = scratch("golden_degen");
    let mut p = params(1, 1, 2, 500.0, &out.join("plain"));
    p.degen = Some(array::DegenParams { emitter_ohm: 50.0, emitter_cap_ff: None, sense_ohm: None });
    p.name = "npa_1x2_nx1_degen".into();
    check_golden(&t, &p);
    let mut p = params(1, 1, 2, 40000.0, &out.join("rc"));
    p.rf_cap_ff = Some(80.0);
    p.degen = Some(array::DegenParams { emitter_ohm: 50.0, emitter_cap_ff: Some(300.0), sense_ohm: None });
    p.name = "npa_1x2_nx1_rc_degen".into();
    check_golden(&t, &p);
    // With the emitter sense tap (pin ES).
    let mut p = params(1, 1, 2, 40000.0, &out.join("rc_sense"));
    p.rf_cap_ff = Some(80.0);
    p.degen = Some(array::DegenParams { emitter_ohm: 50.0, emitter_cap_ff: Some(300.0), sense_ohm: Some(150.0) });
    p.name = "npa_1x2_nx1_rc_degen_sense".into();
    check_golden(&t, &p);
}

/// Degeneration views agree: every HBT on its own e<i>; one Re and `plates` Ce per unit in
/// SPICE, CDL and GDS; pins unchanged in LEF; the thermal view carries Re and Ce.
#[test]
fn degen_views_agree() {
    let t = tech();
    // (nx, rows, cols, ballast, rf cap, Re, Ce, sense tap): plain, plain with cap, RC with two
    // plates, and the sense tap on a plain 2x2 (no Ce column to sit under) and an RC 2x2.
    type Case = (u32, u32, u32, f64, Option<f64>, f64, Option<f64>, Option<f64>);
    let cases: [Case; 5] = [
        (1, 2, 2, 2000.0, None, 60.0, None, None),
        (4, 1, 2, 150.0, None, 30.0, Some(600.0), None),
        (4, 1, 2, 30000.0, Some(200.0), 100.0, Some(9000.0), None),
        (1, 2, 2, 2000.0, None, 60.0, None, Some(180.0)),
        (4, 2, 2, 300.0, Some(140.0), 50.0, Some(2400.0), Some(150.0)),
    ];
    for (k, (nx, rows, cols, rb, cf, re, ce, rs)) in cases.into_iter().enumerate() {
        let out = scratch(&format!("degen{k}"));
        let mut p = params(nx, rows, cols, rb, &out.join("v"));
        p.rf_cap_ff = cf;
        p.degen = Some(array::DegenParams { emitter_ohm: re, emitter_cap_ff: ce, sense_ohm: rs });
        p.name = format!("dg{k}");
        let c = array::compile(&t, &p).unwrap();
        let (dre, dce) = c.degen.expect("degen compile reports Re");
        assert!((dre.r_ohm - re).abs() < 0.01 * re, "Re {} for {re}", dre.r_ohm);
        // EM: the body carries Nx x Icmax at the rppd jmax.
        let i_unit = nx as f64 * t.npn.icmax_per_emitter_ma;
        assert!(dre.w_nm as f64 / 1000.0 * t.rppd.jmax_ma_per_um >= i_unit - 1e-9, "{dre:?}");
        assert!(dre.sigma > 0.0 && dre.sigma < 0.02);
        let plates = dce.map_or(0, |c| c.plates) as usize;
        if let (Some(want), Some(got)) = (ce, dce) {
            assert!((got.c_ff - want).abs() < 0.01 * want, "Ce {} for {want}", got.c_ff);
            assert!(got.w_nm as f64 * got.l_nm as f64 / 1e6 <= 5625.0, "MIM.g");
        }
        let (w0, h0) = c.size_plain_um.unwrap();
        assert!(c.size_um.1 > h0 && c.size_um.0 >= w0, "the tile adds rows of its own");
        let dir = out.join("v");
        let rd = |f: String| std::fs::read_to_string(dir.join(f)).unwrap();
        let (sp, cdl, th) = (rd(format!("dg{k}.sp")), rd(format!("dg{k}.cdl")), rd(format!("dg{k}_th.sp")));
        let n = (rows * cols) as usize;
        for i in 0..n {
            assert!(sp.contains(&format!("XQ{i} C b{i} e{i} SUB npn13G2 Nx={nx}\n")), "unit {i}");
            assert!(cdl.contains(&format!("Q{i} C b{i} e{i} SUB npn13G2 ")), "unit {i}");
            let re_sp = format!("XRE{i} e{i} E SUB rppd w={} l={} m=1 b=0\n", ovarray::netlist::metres(dre.w_nm), ovarray::netlist::metres(dre.l_nm));
            assert!(sp.contains(&re_sp), "unit {i}: {re_sp}");
            assert!(cdl.contains(&format!("RE{i} e{i} E SUB rppd w=")), "unit {i}");
            assert!(th.contains(&format!("XQ{i} C b{i} e{i} SUB t{i} npn13G2_5t")) && th.contains(&format!("XRE{i} e{i} E SUB")));
            if let Some(c) = dce {
                assert!(sp.contains(&format!("XCE{i} e{i} E cap_cmim w={} l={} m={}\n", ovarray::netlist::metres(c.w_nm), ovarray::netlist::metres(c.l_nm), c.plates)));
                assert_eq!(cdl.lines().filter(|l| l.starts_with(&format!("CE{i}")) && l.contains(&format!(" e{i} E cap_cmim "))).count(), plates);
            }
            if let Some(s) = c.sense {
                let rs_sp = format!("XRS{i} e{i} ES SUB rppd w={} l={} m=1 b=0\n", ovarray::netlist::metres(s.w_nm), ovarray::netlist::metres(s.l_nm));
                assert!(sp.contains(&rs_sp) && th.contains(&rs_sp), "unit {i}: {rs_sp}");
                assert!(cdl.contains(&format!("RS{i} e{i} ES SUB rppd w=")), "unit {i}");
            }
            // e<i> touches only the HBT, Re, Ce and the sense tap.
            let on_e = sp.lines().filter(|l| l.split_whitespace().any(|w| w == format!("e{i}"))).count();
            assert_eq!(on_e, 2 + dce.is_some() as usize + rs.is_some() as usize, "unit {i}");
        }
        match (rs, c.sense) {
            (Some(want), Some(got)) => assert!((got.r_ohm - want).abs() < 0.01 * want, "Rs {} for {want}", got.r_ohm),
            (None, None) => {}
            other => panic!("sense tap asked/drawn: {other:?}"),
        }
        // No HBT on E directly.
        assert!(!sp.lines().any(|l| l.starts_with("XQ") && l.split_whitespace().nth(3) == Some("E")));
        assert_eq!(count_lines(&sp, "XRE"), n);
        assert_eq!(count_lines(&sp, "XCE"), if dce.is_some() { n } else { 0 });
        assert_eq!(count_lines(&cdl, "RE"), n);
        assert_eq!(count_lines(&cdl, "CE"), n * plates);
        let lib = gds::load(&dir.join(format!("dg{k}.gds"))).unwrap();
        let sum = gds::summarize(&lib, Some(&p.name)).unwrap();
        assert_eq!(sum.insts_of("npn13G2"), n);
        let segs = c.rf_cap.map_or(1, |(_, s)| s as usize);
        let taps = rs.is_some() as usize;
        assert_eq!(count_lines(&sp, "XRS"), n * taps);
        assert_eq!(count_lines(&cdl, "RS"), n * taps);
        assert_eq!(sum.insts_of("rppd"), n * (segs + 1 + taps), "ballast segments + Re + Rs");
        assert_eq!(sum.insts_of("cmim"), n * (plates + cf.is_some() as usize), "RF caps + Ce plates");
        assert_eq!(sum.count(ovarray::array::extra::layer(&t, "PolyRes").unwrap()), n * (segs + 1 + taps));
        let lef = ovarray::lef::read(&dir.join(format!("dg{k}.lef"))).unwrap();
        let names: Vec<&str> = lef.macros[0].pins.iter().map(|p| p.name.as_str()).collect();
        let mut want: Vec<&str> = if cf.is_some() { vec!["C", "B", "E", "SUB", "BB"] } else { vec!["C", "B", "E", "SUB"] };
        if rs.is_some() {
            want.push("ES");
        }
        assert_eq!(names, want);
        let subckt = sp.lines().find(|l| l.starts_with(".subckt")).unwrap();
        assert_eq!(subckt.split_whitespace().skip(2).collect::<Vec<_>>(), want, "SPICE pins = LEF pins");
        // The placement file is the one of the same array without degeneration: one row per unit.
        let units = ovarray::place::from_csv(&rd(format!("dg{k}.place.csv"))).unwrap();
        assert_eq!(units.len(), n);
    }
}

/// Bad degeneration inputs: one-line error, non-zero exit, no files.
#[test]
fn bad_degen_inputs_fail_cleanly() {
    let dir = scratch("degen_errors");
    let cases: &[(&[&str], &str)] = &[
        (&["--emitter-ohm", "0"], "not a positive resistance"),
        (&["--emitter-ohm=-5"], "not a positive resistance"),
        (&["--emitter-ohm", "nan"], "not a positive resistance"),
        (&["--emitter-cap-ff", "500"], "needs --emitter-ohm"),
        (&["--emitter-ohm", "50", "--emitter-cap-ff", "0"], "not a positive capacitance"),
        (&["--emitter-ohm", "50", "--emitter-cap-ff=-300"], "not a positive capacitance"),
        (&["--emitter-ohm", "50", "--emitter-cap-ff", "0.5"], "below the smallest cap_cmim"),
        (&["--emitter-ohm", "50", "--emitter-cap-ff", "7000"], "too large to draw"),
        (&["--emitter-ohm", "1e6"], "too large to draw"),
        (&["--emitter-ohm", "12"], "the unit pitch holds at most"),
        (&["--emitter-sense-ohm", "150"], "needs --emitter-ohm"),
        (&["--emitter-ohm", "50", "--emitter-sense-ohm", "0"], "not a positive resistance"),
        (&["--emitter-ohm", "50", "--emitter-sense-ohm", "inf"], "not a positive resistance"),
        (&["--emitter-ohm", "50", "--emitter-sense-ohm", "1e9"], "--emitter-sense-ohm"),
    ];
    for (k, (extra, want)) in cases.iter().enumerate() {
        let out_dir = dir.join(format!("case{k}"));
        let out = Command::new(env!("CARGO_BIN_EXE_ovarray"))
            .args(["array", "--nx", "1", "--units", "2", "--ballast-ohm", "1000"])
            .args(*extra)
            .arg("--out")
            .arg(&out_dir)
            .arg("--pcell-cache")
            .arg(cache())
            .output()
            .unwrap();
        let err = String::from_utf8_lossy(&out.stderr);
        assert!(!out.status.success(), "case {extra:?} should fail");
        assert_eq!(err.trim_end().lines().count(), 1, "case {extra:?}: one line, got:\n{err}");
        assert!(err.starts_with("error: ") && err.contains(want), "case {extra:?}: {err}");
        assert!(!out_dir.exists(), "case {extra:?} left {}", out_dir.display());
    }
    // Nx=5 and up (here 6): the EM width of Re exceeds what the unit pitch holds (unrotated).
    let out = Command::new(env!("CARGO_BIN_EXE_ovarray"))
        .args(["array", "--nx", "6", "--units", "1", "--ballast-ohm", "100", "--emitter-ohm", "50"])
        .arg("--out")
        .arg(dir.join("nx6"))
        .arg("--pcell-cache")
        .arg(cache())
        .output()
        .unwrap();
    assert!(!out.status.success() && String::from_utf8_lossy(&out.stderr).contains("EM: 18 mA"));
    assert!(!dir.join("nx6").exists());
    let left: Vec<_> = std::fs::read_dir(&dir).unwrap().collect();
    assert!(left.is_empty(), "left behind: {left:?}");
}

/// Compare every view of cell `name` in `dir` with tests/cases/array (OV_BLESS=1 rewrites them).
fn compare_views(dir: &Path, name: &str) {
    let lib = gds::load(&dir.join(format!("{name}.gds"))).unwrap();
    let summary = gds::summarize(&lib, Some(name)).unwrap().to_text();
    let golden = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/array");
    let rd = |f: String| std::fs::read_to_string(dir.join(f)).unwrap();
    let views = [
        ("sp", rd(format!("{name}.sp"))),
        ("cdl", rd(format!("{name}.cdl"))),
        ("lef", rd(format!("{name}.lef"))),
        ("place.csv", rd(format!("{name}.place.csv"))),
        ("gds.txt", summary),
    ];
    let bless = std::env::var_os("OV_BLESS").is_some();
    for (ext, text) in views {
        let g = golden.join(format!("{name}.{ext}"));
        if bless {
            std::fs::write(&g, &text).unwrap();
            continue;
        }
        let want = std::fs::read_to_string(&g).unwrap_or_else(|_| panic!("missing golden {}", g.display()));
        assert!(want == text, "{} differs from the golden view (OV_BLESS=1 to accept)", g.display());
    }
}

/// SIGTERM while KLayout makes a PCell: the compiler ends KLayout (its own process group),
/// removes the cache's temporaries and the output's staging folder, and ends by SIGTERM.
/// The stand-in KLayout records its pid and waits until it is ended.
#[test]
fn sigterm_during_pcell_generation_leaves_nothing() {
    use std::os::unix::fs::PermissionsExt;
    let dir = scratch("sigterm");
    let cache = dir.join("pcells");
    let mark = dir.join("klayout.pid");
    let fake = dir.join("klayout");
    std::fs::write(&fake, format!("#!/bin/sh\necho $$ > {}.tmp\nmv {}.tmp {}\nexec tail -f /dev/null\n",
        mark.display(), mark.display(), mark.display())).unwrap();
    std::fs::set_permissions(&fake, std::fs::Permissions::from_mode(0o755)).unwrap();
    let mut child = Command::new(env!("CARGO_BIN_EXE_ovarray"))
        .env("OV_KLAYOUT", &fake)
        .args(["array", "--nx", "4", "--units", "2", "--ballast-ohm", "300"])
        .arg("--out")
        .arg(dir.join("out"))
        .arg("--pcell-cache")
        .arg(&cache)
        .stdout(std::process::Stdio::null())
        .stderr(std::process::Stdio::null())
        .spawn()
        .unwrap();
    // the stand-in has started (a bounded number of polls)
    let mut polls = 0;
    while !mark.is_file() {
        polls += 1;
        assert!(polls < 20_000, "the stand-in KLayout never started");
        std::thread::sleep(std::time::Duration::from_millis(5));
    }
    let kpid: i32 = std::fs::read_to_string(&mark).unwrap().trim().parse().unwrap();
    unsafe { libc::kill(child.id() as i32, libc::SIGTERM) };
    let status = child.wait().unwrap();
    use std::os::unix::process::ExitStatusExt;
    assert_eq!(status.signal(), Some(libc::SIGTERM), "ended by SIGTERM itself: {status:?}");
    // the stand-in is ended (reparented once the compiler exits; a bounded number of polls)
    let mut polls = 0;
    while unsafe { libc::kill(kpid, 0) } == 0 {
        polls += 1;
        assert!(polls < 20_000, "KLayout (pid {kpid}) still runs after the compiler ended");
        std::thread::sleep(std::time::Duration::from_millis(5));
    }
    let left: Vec<String> = std::fs::read_dir(&cache)
        .map(|r| r.filter_map(|e| e.ok()).map(|e| e.file_name().to_string_lossy().into_owned()).collect())
        .unwrap_or_default();
    assert!(left.iter().all(|n| !n.starts_with('.')), "temporaries left in the cache: {left:?}");
    assert!(!dir.join("out").exists(), "an output folder was left");
    let staged: Vec<String> = std::fs::read_dir(&dir)
        .unwrap()
        .filter_map(|e| e.ok())
        .map(|e| e.file_name().to_string_lossy().into_owned())
        .filter(|n| n.contains("ovarray-tmp"))
        .collect();
    assert!(staged.is_empty(), "staging folders left: {staged:?}");
}

/// The kit is the technology file's: a shell's $PDK naming another kit (`nokit`) changes
/// nothing (the compiler sets $PDK for KLayout itself), while a technology file naming a kit
/// that is not installed is refused in one line with nothing written.
#[test]
fn the_kit_comes_from_the_technology_file() {
    let dir = scratch("nokit");
    let run = |tech: Option<&Path>, pdk: &str, out: &Path| {
        let mut cmd = Command::new(env!("CARGO_BIN_EXE_ovarray"));
        if let Some(t) = tech {
            cmd.arg("--tech").arg(t);
        }
        cmd.env("PDK", pdk)
            .args(["array", "--nx", "4", "--units", "1", "--ballast-ohm", "300", "--out"])
            .arg(out)
            .arg("--pcell-cache")
            .arg(dir.join("pcells"))
            .output()
            .unwrap()
    };
    let ok = run(None, "nokit", &dir.join("a"));
    assert!(ok.status.success(), "PDK=nokit: {}", String::from_utf8_lossy(&ok.stderr));
    assert!(dir.join("a/npa_1x1_nx4.gds").is_file());
    let text = std::fs::read_to_string(Tech::default_path()).unwrap();
    let bad = dir.join("nokit.toml");
    std::fs::write(&bad, text.replacen("name = \"ihp-sg13g2\"", "name = \"nokit\"", 1)).unwrap();
    let before: Vec<_> = std::fs::read_dir(&dir).unwrap().filter_map(|e| e.ok()).map(|e| e.file_name()).collect();
    let out = run(Some(&bad), "ihp-sg13g2", &dir.join("b"));
    let err = String::from_utf8_lossy(&out.stderr);
    assert_eq!(out.status.code(), Some(2), "{err}");
    assert_eq!(err.trim_end().lines().count(), 1, "{err}");
    assert!(err.starts_with("error: ") && err.contains("kit nokit not found"), "{err}");
    let after: Vec<_> = std::fs::read_dir(&dir).unwrap().filter_map(|e| e.ok()).map(|e| e.file_name()).collect();
    assert_eq!(before.len(), after.len(), "files written: {after:?}");
}
