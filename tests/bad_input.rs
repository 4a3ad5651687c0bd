//! Bad input never harms a user's files. Every case runs the compiler's command line in a
//! scratch folder holding a user's file and, where a case needs them, the inputs it reads; it
//! must exit 2 with one line on stderr that starts with "error:" and says what was wrong, and
//! the folder's file tree (names, sizes, contents) must be unchanged afterwards: nothing
//! written, nothing half-written, nothing removed. The table of cases (exit code, message,
//! tree check) is printed with `cargo test --test bad_input -- --nocapture`.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

fn scratch(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("bad-{name}"));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn repo(p: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(p)
}

/// Every file under `root`: its contents (folders as a marker).
fn tree(root: &Path) -> BTreeMap<String, Vec<u8>> {
    let mut out = BTreeMap::new();
    let mut stack = vec![root.to_path_buf()];
    while let Some(d) = stack.pop() {
        for e in std::fs::read_dir(&d).unwrap().filter_map(|e| e.ok()) {
            let p = e.path();
            let rel = p.strip_prefix(root).unwrap().to_string_lossy().into_owned();
            if p.is_dir() {
                out.insert(rel + "/", Vec::new());
                stack.push(p);
            } else {
                out.insert(rel, std::fs::read(&p).unwrap_or_default());
            }
        }
    }
    out
}

/// A technology file with one line replaced (the case's bad value).
fn tech_with(dir: &Path, name: &str, from: &str, to: &str) -> PathBuf {
    let text = std::fs::read_to_string(repo("tech/sg13g2.toml")).unwrap();
    let line = text.lines().find(|l| l.trim_start().starts_with(from)).unwrap_or_else(|| panic!("no line {from}"));
    let p = dir.join(name);
    std::fs::write(&p, text.replacen(line, to, 1)).unwrap();
    p
}

struct Case {
    what: &'static str,
    args: Vec<String>,
    env: Vec<(&'static str, String)>,
    want: &'static str,
}

fn case(what: &'static str, args: &[&str], want: &'static str) -> Case {
    Case { what, args: args.iter().map(|s| s.to_string()).collect(), env: vec![], want }
}

#[test]
fn every_bad_input_is_one_line_and_writes_nothing() {
    let dir = scratch("cli");
    let d = dir.to_string_lossy().into_owned();
    // the user's files the cases must leave alone
    std::fs::write(dir.join("notes.txt"), "a user's file\n").unwrap();
    std::fs::write(dir.join("a_file"), "not a folder\n").unwrap();
    let grid0 = tech_with(&dir, "grid0.toml", "grid_nm", "grid_nm = 0");
    let dbu0 = tech_with(&dir, "dbu0.toml", "dbu_nm", "dbu_nm = 0");
    let jmax0 = tech_with(&dir, "jmax0.toml", "jmax_ma_per_um", "jmax_ma_per_um = 0");
    let icneg = tech_with(&dir, "icneg.toml", "icmax_per_emitter_ma", "icmax_per_emitter_ma = -3");
    let nokit = tech_with(&dir, "nokit.toml", "name = \"ihp-sg13g2\"", "name = \"nokit\"");
    let broken = dir.join("broken.toml");
    std::fs::write(&broken, "[kit]\nname = \"ihp-sg13g2\n").unwrap();
    let (g, b, j, i, n, m) = (
        grid0.to_string_lossy().into_owned(),
        dbu0.to_string_lossy().into_owned(),
        jmax0.to_string_lossy().into_owned(),
        icneg.to_string_lossy().into_owned(),
        nokit.to_string_lossy().into_owned(),
        broken.to_string_lossy().into_owned(),
    );
    let dev = repo("tests/cases/sizing/device").to_string_lossy().into_owned();
    let spec = repo("spec/spec.toml").to_string_lossy().into_owned();
    let arr = |extra: &[&str]| -> Vec<String> {
        let mut v: Vec<String> = ["array", "--nx", "4", "--units", "2", "--ballast-ohm", "300"].iter().map(|s| s.to_string()).collect();
        v.extend(extra.iter().map(|s| s.to_string()));
        v
    };
    let mut cases = vec![
        case("array: Nx 0", &["array", "--nx", "0", "--units", "2", "--ballast-ohm", "300", "--out", &format!("{d}/o")], "--nx 0"),
        case("array: Nx 11", &["array", "--nx", "11", "--units", "2", "--ballast-ohm", "300", "--out", &format!("{d}/o")], "--nx 11"),
        case("array: 17 x 17 units", &["array", "--nx", "1", "--rows", "17", "--cols", "17", "--ballast-ohm", "300", "--out", &format!("{d}/o")], "larger than 16x16"),
        case("array: a required option missing", &["array", "--nx", "4", "--units", "2", "--out", &format!("{d}/o")], "--ballast-ohm"),
        case("array: NaN ohms", &["array", "--nx", "1", "--units", "2", "--ballast-ohm", "NaN", "--out", &format!("{d}/o")], "ballast"),
        case("array: --out is an existing file", &["array", "--nx", "4", "--units", "1", "--ballast-ohm", "300", "--out", &format!("{d}/a_file")], "is a file"),
        case("array: missing technology file", &["--tech", &format!("{d}/none.toml"), "array", "--nx", "4", "--units", "1", "--ballast-ohm", "300", "--out", &format!("{d}/o")], "none.toml"),
        case("array: tech grid_nm = 0", &["--tech", &g, "array", "--nx", "4", "--units", "1", "--ballast-ohm", "300", "--out", &format!("{d}/o")], "grid_nm"),
        case("array: tech dbu_nm = 0", &["--tech", &b, "array", "--nx", "4", "--units", "1", "--ballast-ohm", "300", "--out", &format!("{d}/o")], "dbu_nm"),
        case("array: tech jmax_ma_per_um = 0", &["--tech", &j, "array", "--nx", "4", "--units", "1", "--ballast-ohm", "300", "--out", &format!("{d}/o")], "jmax_ma_per_um"),
        case("array: tech icmax_per_emitter_ma = -3", &["--tech", &i, "array", "--nx", "4", "--units", "1", "--ballast-ohm", "300", "--out", &format!("{d}/o")], "icmax_per_emitter_ma"),
        case("array: malformed technology file", &["--tech", &m, "array", "--nx", "4", "--units", "1", "--ballast-ohm", "300", "--out", &format!("{d}/o")], "broken.toml:2:"),
        case("array: technology file names the kit nokit", &["--tech", &n, "array", "--nx", "4", "--units", "1", "--ballast-ohm", "300", "--out", &format!("{d}/o")], "kit nokit not found"),
        case("size: --figures not writable", &["size", "--spec", &spec, "--device", &dev, "--margin-db", "0.5", "--out", &format!("{d}/sz"), "--figures", &format!("{d}/a_file/f.json")], "a_file"),
        case("size: no device data (default folder)", &["size", "--spec", &spec, "--device", &format!("{d}/build/device"), "--out", &format!("{d}/sz")], "--device sizing/inputs"),
        case("thermal: --temp-c NaN", &["thermal", "--cell", "x", "--dir", &d, "--temp-c", "NaN"], "temp"),
        case("thermal: --temp-c -300", &["thermal", "--cell", "x", "--dir", &d, "--temp-c=-300"], "temp"),
        case("tline: --name with a space", &["tline", "--spice", &format!("{d}/x.sp"), "--name", "a b"], "--name"),
        case("tline: width 0", &["tline", "--width", "0", "--spice", &format!("{d}/x.sp")], "width"),
    ];
    let mut c = case("array: PDK_ROOT without the kit", &[], "not found under PDK_ROOT");
    c.args = arr(&["--out", &format!("{d}/o")]);
    c.env = vec![("PDK_ROOT", format!("{d}/no-kits"))];
    cases.push(c);
    // a destination nothing can be written to, whoever runs the test (a read-only folder
    // does not bind root): under /proc
    let mut c = case("array: --out where nothing can be written (/proc)", &[], "/proc/ovarray-bad-input");
    c.args = arr(&["--out", "/proc/ovarray-bad-input/o"]);
    cases.push(c);

    let before = tree(&dir);
    let mut bad = Vec::new();
    println!("| case | exit | message | file tree |");
    println!("|---|---|---|---|");
    for c in &cases {
        let mut cmd = Command::new(env!("CARGO_BIN_EXE_ovarray"));
        cmd.current_dir(&dir).args(&c.args).env("OV_PCELL_CACHE", repo("build/pcells"));
        for (k, v) in &c.env {
            cmd.env(k, v);
        }
        let out = cmd.output().unwrap();
        let err = String::from_utf8_lossy(&out.stderr).trim_end().to_string();
        let after = tree(&dir);
        let same = after == before;
        let ok = out.status.code() == Some(2)
            && err.lines().count() == 1
            && err.starts_with("error: ")
            && err.contains(c.want)
            && same;
        println!(
            "| {} | {} | {} | {} |",
            c.what,
            out.status.code().map(|x| x.to_string()).unwrap_or("signal".into()),
            err.replace('|', "\\|"),
            if same { "unchanged" } else { "CHANGED" }
        );
        if !ok {
            bad.push(format!("{}: exit {:?}, stderr {err:?}, tree {}", c.what, out.status.code(), if same { "unchanged" } else { "changed" }));
        }
        // restore the tree for the next case so one failure does not mask another
        if !same {
            for k in after.keys().filter(|k| !before.contains_key(*k)) {
                let p = dir.join(k.trim_end_matches('/'));
                let _ = std::fs::remove_dir_all(&p);
                let _ = std::fs::remove_file(&p);
            }
        }
    }
    assert!(bad.is_empty(), "bad inputs not refused cleanly:\n{}", bad.join("\n"));
}
