// Monitor sign-off configurations and fault patch

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

const LOCKED: &str = "signoff/monitor.limits.toml";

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
fn the_monitor_configuration_includes_the_lock_and_has_no_layout() {
    let config = read("signoff/monitor.toml");
    let locked = read(LOCKED);

    // check the include, the library and the benches
    assert_eq!(config.get("include").and_then(|text| text.as_str()), Some(LOCKED));
    let library = config.get("library").unwrap();
    assert_eq!(library.get("layout").and_then(|text| text.as_str()), Some(""));
    for bench in ["slow", "temperature", "fast", "supply"] {
        assert!(named(&config, "bench", bench).is_some(), "signoff/monitor.toml lists no bench {bench}");
        println!("bench {bench}: listed");
    }

    // check each fault's patch and the schematic item it must fail
    let faults = [
        ("hysteresis_switch_off", "tests/faults/hysteresis_switch_off.patch", "hysteresis", "slow"),
        ("ok_pulldown_long", "tests/faults/ok_pulldown_long.patch", "fast_fall", "fast"),
    ];
    let listed = config.get("fault").and_then(|list| list.as_array()).map_or(0, Vec::len);
    assert_eq!(listed, faults.len(), "signoff/monitor.toml must plant exactly the two monitor faults");
    for (name, patch, row, bench) in faults {
        let fault = named(&config, "fault", name).unwrap_or_else(|| panic!("monitor.toml plants no fault {name}"));
        let field = |key: &str| fault.get(key).and_then(|text| text.as_str());
        assert_eq!(field("patch"), Some(patch), "fault {name} plants another patch");
        assert_eq!(field("build"), Some("make monitor-netlist"), "fault {name} must rebuild the netlist");
        let fails = format!("spec:{row}/schematic");
        assert_eq!(field("fails"), Some(fails.as_str()), "fault {name} must fail the schematic item of {row}");
        let text = fs::read_to_string(patch).unwrap_or_else(|error| panic!("{patch} cannot be read: {error}"));
        assert!(text.starts_with("Deliberate test bug"), "{patch} must open with its notice");

        // The row must be locked and measured by a listed bench, or the fault could never be judged.
        let locked_row = named(&locked, "spec", row).unwrap_or_else(|| panic!("the locked file has no row {row}"));
        let figure = locked_row.get("figure").and_then(|text| text.as_str()).unwrap();
        assert!(figure.starts_with(&format!("{bench}.")), "row {row} reads {figure}, not the {bench} bench");
        println!("fault {name}: {patch} must fail {fails}");
    }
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

    // Each row equals the locked one, less its corner list and either file's reason.
    let rows = crossings.get("spec").unwrap().as_array().unwrap();
    assert!(!rows.is_empty());
    for copy in rows {
        let name = copy.get("name").and_then(|text| text.as_str()).unwrap();
        let original = named(&locked, "spec", name).unwrap_or_else(|| panic!("the locked file has no row {name}"));
        let (original, copy) = (without(original, &["corners", "reason"]), without(copy, &["reason"]));
        assert_eq!(original, copy, "row {name} differs from the locked one");
        println!("crossing row {name}: equal to the locked row");
    }

    // The CI corners are the locked ones.
    for corner in locked.get("corner").unwrap().as_array().unwrap() {
        let name = corner.get("name").and_then(|text| text.as_str()).unwrap();
        assert_eq!(named(&crossings, "corner", name), Some(corner), "corner {name} differs from the locked one");
    }
}
