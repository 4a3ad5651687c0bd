use super::*;

fn tech() -> Tech {
    Tech::load(&Tech::default_path()).unwrap()
}

#[test]
fn dc_resistance_is_sheet_times_squares() {
    let t = tech();
    for w in [2.0, 5.0, 10.0, 25.0] {
        let line = Line::new(&t, "TopMetal2", "Metal1", w).unwrap();
        let sheet = t.metal("TopMetal2").unwrap().sheet_ohm_sq;
        let len_m = 1e-3;
        let want = sheet * len_m / (w * 1e-6);
        let got = line.z_strip(0.0).re * len_m;
        assert!((got - want).abs() < 1e-9 * want, "w={w}: {got} vs {want}");
        // The ground adds its return path; the total at DC is never below the strip alone.
        assert!(line.at(0.0).r * len_m >= want);
    }
}

#[test]
fn high_frequency_resistance_rises_as_sqrt_f() {
    let t = tech();
    let line = Line::new(&t, "TopMetal2", "Metal1", 10.0).unwrap();
    // Strip alone: 3 um thick, skin depth 0.3 um at 100 GHz.
    let slope = |f1: f64, f2: f64, rf: &dyn Fn(f64) -> f64| (rf(f2) / rf(f1)).ln() / (f2 / f1).ln();
    let s_strip = slope(100e9, 400e9, &|f| line.z_strip(f).re);
    assert!((s_strip - 0.5).abs() < 0.03, "strip slope {s_strip}");
    // Whole line once the thin Metal1 ground is also many skin depths thick.
    let s_all = slope(2e12, 8e12, &|f| line.at(f).r);
    assert!((s_all - 0.5).abs() < 0.03, "total slope {s_all}");
    // And R(f) is monotonic over the design band.
    let mut last = 0.0;
    for k in 0..=100 {
        let rr = line.at(k as f64 * 1e9).r;
        assert!(rr >= last);
        last = rr;
    }
}

#[test]
fn z0_of_known_geometries() {
    // Air microstrip, w/h = 1, zero thickness: 126.5 ohm (Hammerstad-Jensen value).
    let (z, e) = hj_z0_eps(1.0, 0.0, 1.0, 1.0);
    assert!((z - 126.5).abs() < 0.5, "{z}");
    assert!((e - 1.0).abs() < 1e-12);
    // Alumina (er 9.9), w/h = 1: the textbook ~48.5-49 ohm, eps_eff ~6.7.
    let (z, e) = hj_z0_eps(1.0, 0.0, 1.0, 9.9);
    assert!(z > 48.0 && z < 50.0, "{z}");
    assert!(e > 6.5 && e < 6.9, "{e}");
    // Thickness widens the strip: lower Z0.
    assert!(hj_z0_eps(1.0, 0.3, 1.0, 9.9).0 < z);
    // Our line: 10 um TopMetal2 at ~9.8 um over Metal1 in oxide.
    let line = Line::new(&tech(), "TopMetal2", "Metal1", 10.0).unwrap();
    assert!(line.z0_qs > 50.0 && line.z0_qs < 90.0, "{}", line.z0_qs);
    assert!(line.eps_eff > 2.5 && line.eps_eff < 4.1, "{}", line.eps_eff);
    let a = line.at(30e9);
    assert!(
        a.alpha_db_per_mm() > 0.1 && a.alpha_db_per_mm() < 2.0,
        "{}",
        a.alpha_db_per_mm()
    );
}

#[test]
fn ladder_matches_closed_form() {
    let t = tech();
    for (w, len_um) in [(10.0, 500.0), (4.0, 150.0), (20.0, 1400.0)] {
        let line = Line::new(&t, "TopMetal2", "Metal1", w).unwrap();
        let len = len_um * 1e-6;
        let lad = Ladder::new(&line, len, default_sections(&line, len));
        assert!(lad.fit.max_err_r < 0.02, "R fit {}", lad.fit.max_err_r);
        assert!(lad.fit.max_err_l < 0.03, "L fit {}", lad.fit.max_err_l);
        for k in 1..=100 {
            let f = k as f64 * 1e9;
            let (e11, _, e21, _) = line.abcd(f, len).s(50.0);
            let (l11, _, l21, _) = lad.abcd(f).s(50.0);
            assert!(
                (e21 - l21).abs() < 0.02,
                "w={w} l={len_um} f={k} GHz: S21 {e21:?} vs {l21:?}"
            );
            assert!(
                (e11 - l11).abs() < 0.02,
                "w={w} l={len_um} f={k} GHz: S11 {e11:?} vs {l11:?}"
            );
        }
        // Shorted stub reactance at 30 GHz (where the sizing uses it) within 2 %.
        let zl = lad.abcd(30e9).zin(r(0.0));
        let ze = line.stub_zin(30e9, len);
        if ze.abs() < 300.0 {
            assert!((zl.im - ze.im).abs() < 0.02 * ze.im.abs(), "stub {zl:?} vs {ze:?}");
        }
    }
}

#[test]
fn shorted_stub_and_series_inductor() {
    let line = Line::new(&tech(), "TopMetal2", "Metal1", 10.0).unwrap();
    let f = 30e9;
    let s = line.stub_for_l(150e-12, f).unwrap();
    let x = 2.0 * std::f64::consts::PI * f * 150e-12;
    assert!((s.zin.im - x).abs() < 1e-6 * x);
    assert!(s.len > 0.0 && s.len < line.at(f).wavelength() / 4.0);
    assert!(s.q > 5.0 && s.q < 100.0, "{}", s.q);
    // Short stub ~ lumped: length close to L / L'.
    assert!((s.len - 150e-12 / line.at(f).l).abs() < 0.15 * s.len);
    assert!(
        line.stub_for_l(50e-9, f)
            .unwrap_err()
            .to_string()
            .contains("cannot present")
    );
    let si = line.series_inductor(100e-12, f).unwrap();
    assert!((si.len * line.at(f).l - 100e-12).abs() < 1e-18);
    assert!(si.r > 0.0 && si.c_end > 0.0);
}

#[test]
fn bad_geometry_is_one_clear_error() {
    let t = tech();
    let e = |m: &str, g: &str, w: f64| Line::new(&t, m, g, w).unwrap_err().to_string();
    assert!(e("TopMetal2", "Metal1", 1.0).contains("below the TopMetal2 minimum"));
    assert!(e("TopMetal2", "Metal1", 40.0).contains("Slt.c"));
    assert!(e("Metal1", "TopMetal2", 5.0).contains("is not below"));
    assert!(e("TopMetal2", "Metal9", 5.0).contains("unknown metal"));
    assert!(e("TopMetal2", "Metal1", f64::NAN).contains("not a positive number"));
}

#[test]
fn case_bands() {
    let text = std::fs::read_to_string("tests/cases/tline/cases.toml").unwrap();
    let t: toml::Table = toml::from_str(&text).unwrap();
    let tech = tech();
    let band = |v: &toml::Value| -> (f64, f64) {
        let a = v.as_array().unwrap();
        (a[0].as_float().unwrap(), a[1].as_float().unwrap())
    };
    let cases = t["case"].as_array().unwrap();
    assert!(cases.len() >= 3);
    for c in cases {
        let w = c["width_um"].as_float().unwrap();
        let line = Line::new(&tech, c["metal"].as_str().unwrap(), c["ground"].as_str().unwrap(), w).unwrap();
        let a = line.at(30e9);
        for (name, v, key) in [
            ("Z0", a.z0.re, "z0"),
            ("eps_eff", line.eps_eff, "eps_eff"),
            ("loss", a.alpha_db_per_mm(), "loss_db_mm_30ghz"),
        ] {
            let (lo, hi) = band(&c[key]);
            assert!(
                v >= lo && v <= hi,
                "w={w} {}: {name} {v} outside {lo}..{hi}",
                c["metal"]
            );
        }
    }
}
