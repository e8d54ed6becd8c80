// Monitor sign-off configurations and fault patch

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

const LOCKED: &str = "signoff/monitor.limits.toml";
const STAND_IN: &str = "signoff/monitor_ramps.toml";
const RAMP_ROWS: [&str; 9] = [
    "falling_threshold",
    "rising_threshold",
    "hysteresis",
    "falling_threshold_stretch",
    "drift",
    "drift_stretch",
    "fast_fall",
    "fast_rise",
    "fast_edges",
];

fn read(path: &str) -> toml::Value {
    fs::read_to_string(path).unwrap().parse().unwrap_or_else(|error| panic!("{path} does not parse: {error}"))
}

fn named<'a>(value: &'a toml::Value, table: &str, name: &str) -> Option<&'a toml::Value> {
    value.get(table)?.as_array()?.iter().find(|entry| entry.get("name").and_then(|text| text.as_str()) == Some(name))
}

/// The entries of one table list, without the given keys.
fn without(entry: &toml::Value, keys: &[&str]) -> toml::value::Table {
    let mut table = entry.as_table().unwrap().clone();
    for key in keys {
        table.remove(*key);
    }
    table
}

#[test]
fn the_stand_in_copies_the_locked_corners_and_ramp_rows() {
    let locked = read(LOCKED);
    let stand_in = read(STAND_IN);

    // compare the corners
    let corners = |value: &toml::Value| value.get("corner").unwrap().as_array().unwrap().clone();
    assert_eq!(corners(&locked), corners(&stand_in), "the stand-in's corners differ from the locked ones");
    for key in ["kind", "kit"] {
        assert_eq!(locked.get(key), stand_in.get(key), "the stand-in's {key} differs");
    }

    // compare each ramp row, less the added reason
    for row in RAMP_ROWS {
        let original = named(&locked, "spec", row).unwrap_or_else(|| panic!("the locked file has no row {row}"));
        let copy = named(&stand_in, "spec", row).unwrap_or_else(|| panic!("the stand-in has no row {row}"));
        assert_eq!(without(original, &[]), without(copy, &["reason"]), "row {row} differs from the locked one");
        let reason = copy.get("reason").and_then(|text| text.as_str()).unwrap_or("");
        assert!(reason.split_whitespace().count() >= 3, "row {row} needs a reason of several words");
        println!("{row}: equal to the locked row");
    }

    // It holds no other row, so it judges nothing the locked file does not.
    let rows = stand_in.get("spec").unwrap().as_array().unwrap();
    assert_eq!(rows.len(), RAMP_ROWS.len());
}

#[test]
fn the_monitor_configuration_includes_the_lock_and_has_no_layout() {
    let config = read("signoff/monitor.toml");
    assert_eq!(config.get("include").and_then(|text| text.as_str()), Some(LOCKED));
    let library = config.get("library").unwrap();
    assert_eq!(library.get("layout").and_then(|text| text.as_str()), Some(""));
    for bench in ["slow", "temperature", "fast", "supply"] {
        assert!(named(&config, "bench", bench).is_some(), "signoff/monitor.toml lists no bench {bench}");
    }

    // The stand-in plants the fault on the schematic item of the hysteresis row.
    let stand_in = read(STAND_IN);
    let fault = named(&stand_in, "fault", "hysteresis_switch_off").expect("the stand-in plants the switch fault");
    assert_eq!(fault.get("fails").and_then(|text| text.as_str()), Some("spec:hysteresis/schematic"));
    let fault = named(&stand_in, "fault", "ok_pulldown_long").expect("the stand-in plants the pull-down fault");
    assert_eq!(fault.get("fails").and_then(|text| text.as_str()), Some("spec:fast_fall/schematic"));
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("jolly-pair-monitor-patch-{}-{name}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn make_patch(schematic: &Path, out: &Path) -> std::process::Output {
    Command::new("python3")
        .args(["tests/faults/make_monitor_patch.py", "--schematic"])
        .arg(schematic)
        .arg("--out")
        .arg(out)
        .output()
        .expect("python3 runs")
}

#[test]
fn the_committed_patch_is_what_the_script_writes() {
    let folder = scratch("committed");
    let out = folder.join("patch");
    let run = make_patch(Path::new("cells/monitor.sch"), &out);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let written = fs::read_to_string(&out).unwrap();
    let committed = fs::read_to_string("tests/faults/hysteresis_switch_off.patch").unwrap();
    assert_eq!(written, committed, "rerun tests/faults/make_monitor_patch.py");
    assert!(written.starts_with("Deliberate test bug"));
}

#[test]
fn the_patch_ties_only_the_switch_gate_to_vss() {
    let folder = scratch("applied");
    fs::create_dir_all(folder.join("cells")).unwrap();
    for file in ["monitor.sch", "comparator.sym", "comparator.spice"] {
        fs::copy(Path::new("cells").join(file), folder.join("cells").join(file)).unwrap();
    }
    let patch = fs::canonicalize("tests/faults/hysteresis_switch_off.patch").unwrap();
    let applied = Command::new("patch").arg("-p1").arg("-i").arg(&patch).current_dir(&folder).output().expect("patch runs");
    assert!(applied.status.success(), "{}", String::from_utf8_lossy(&applied.stdout));

    // netlist the patched copy and the clean schematic
    let netlist = |schematic: &Path, out: &Path| {
        let run = Command::new("scripts/monitor_netlist.sh").arg(schematic).arg(out).output().expect("the script runs");
        assert!(run.status.success(), "{}{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
        fs::read_to_string(out).unwrap()
    };
    let faulty = netlist(&folder.join("cells/monitor.sch"), &folder.join("cells/monitor.spice"));
    let clean = fs::read_to_string("cells/monitor.spice").unwrap();

    // Only the switch's line differs, and its gate is on vss.
    let body = |text: &str| text.lines().filter(|line| !line.starts_with('*')).map(str::to_string).collect::<Vec<_>>();
    let (faulty_lines, clean_lines) = (body(&faulty), body(&clean));
    assert_eq!(faulty_lines.len(), clean_lines.len());
    let changed: Vec<(&String, &String)> =
        clean_lines.iter().zip(&faulty_lines).filter(|(clean, faulty)| clean != faulty).collect();
    println!("changed lines: {changed:?}");
    assert_eq!(changed.len(), 1);
    let words: Vec<&str> = changed[0].1.split_whitespace().collect();
    assert_eq!(words[0], "XMswitch");
    assert_eq!(words[2], "vss", "the switch's gate must be on vss");
    assert_eq!(changed[0].0.split_whitespace().nth(2), Some("okb"));
}

#[test]
fn the_patch_script_refuses_a_schematic_it_cannot_read() {
    let folder = scratch("refused");
    let clean = fs::read_to_string("cells/monitor.sch").unwrap();
    let cases = [
        ("no_switch.sch", clean.replace("name=Mswitch", "name=Mother")),
        ("rotated.sch", clean.replacen("600 1400 0 0 {name=Mswitch", "600 1400 1 0 {name=Mswitch", 1)),
        ("gate_on_vss.sch", clean.replace("N 580 1400 540 1400 {lab=okb}", "N 580 1400 540 1400 {lab=vss}")),
    ];
    for (name, text) in cases {
        assert_ne!(text, clean, "case {name} must change the schematic");
        let path = folder.join(name);
        fs::write(&path, text).unwrap();
        let run = make_patch(&path, &folder.join("patch"));
        println!("{name}: {}", String::from_utf8_lossy(&run.stderr).trim());
        assert!(!run.status.success(), "{name} must be refused");
    }
    let run = make_patch(&folder.join("missing.sch"), &folder.join("patch"));
    assert!(!run.status.success(), "a missing schematic must be refused");
}

#[test]
fn the_crossing_study_copies_the_locked_rows_and_corners() {
    let locked = read(LOCKED);
    let crossings = read("signoff/monitor_crossings.toml");

    // Each row equals the locked one, less its corner list and the added reason.
    let rows = crossings.get("spec").unwrap().as_array().unwrap();
    assert!(!rows.is_empty());
    for copy in rows {
        let name = copy.get("name").and_then(|text| text.as_str()).unwrap();
        let original = named(&locked, "spec", name).unwrap_or_else(|| panic!("the locked file has no row {name}"));
        assert_eq!(without(original, &["corners"]), without(copy, &["reason"]), "row {name} differs from the locked one");
        println!("crossing row {name}: equal to the locked row");
    }

    // The CI corners are the locked ones.
    for corner in locked.get("corner").unwrap().as_array().unwrap() {
        let name = corner.get("name").and_then(|text| text.as_str()).unwrap();
        assert_eq!(named(&crossings, "corner", name), Some(corner), "corner {name} differs from the locked one");
    }
}
