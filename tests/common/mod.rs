// Shared test helpers

// Each test crate uses only some of these helpers.
#![allow(dead_code)]

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

// Copy a CSV with its data rows in reverse order
pub fn reversed(source: &str, folder: &Path) -> PathBuf {
    let text = fs::read_to_string(source).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let header = lines.iter().position(|line| line.starts_with("row,")).unwrap();
    let mut out: Vec<&str> = lines[..=header].to_vec();
    out.extend(lines[header + 1..].iter().rev());
    let path = folder.join(Path::new(source).file_name().unwrap());
    fs::write(&path, out.join("\n") + "\n").unwrap();
    path
}

pub fn table_row(text: &str, start: &str) -> Vec<String> {
    let line = text
        .lines()
        .find(|line| line.starts_with(start))
        .unwrap_or_else(|| panic!("no table row starts with '{start}'"));
    line.trim_matches('|').split('|').map(|cell| cell.trim().to_string()).collect()
}

// Copy a fixture project into a scratch folder
pub fn copy_tree(source: &Path, target: &Path) {
    fs::create_dir_all(target).unwrap();
    for entry in fs::read_dir(source).unwrap() {
        let entry = entry.unwrap();
        let to = target.join(entry.file_name());
        if entry.path().is_dir() {
            copy_tree(&entry.path(), &to);
        } else {
            fs::copy(entry.path(), &to).unwrap();
        }
    }
}

// Write the views of a design value into a folder with the symbol at the given path
pub fn views_with_symbol(design: &Path, folder: &Path, symbol: &Path) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_jolly-pair"))
        .arg("views")
        .arg("--design")
        .arg(design)
        .arg("--netlist")
        .arg(folder.join("comparator.spice"))
        .arg("--symbol")
        .arg(symbol)
        .arg("--gds")
        .arg(folder.join("comparator.gds"))
        .arg("--lef")
        .arg(folder.join("comparator.lef"))
        .output()
        .expect("the jolly-pair binary runs");
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned())
}

// The comparator's fixture run, and its worst delay of each edge in ns
pub const FIXTURE_RUN: &str = "tests/fixtures/comparator_run/built/signoff/comparator/report.json";
pub const FIXTURE_VALUES: &str = "tests/fixtures/comparator_run/built/signoff/comparator/spec/values.csv";
pub const FIXTURE_RISE: &str = "1605.57";
pub const FIXTURE_FALL: &str = "4191.38";

// Write the Verilog model from the fixture run
pub fn fixture_model(folder: &Path) -> PathBuf {
    let model = folder.join("comparator.v");
    let output = Command::new(env!("CARGO_BIN_EXE_jolly-pair"))
        .arg("report")
        .args(["--prediction", "tests/fixtures/comparator_run/prediction.csv", "--values", FIXTURE_VALUES])
        .args(["--run", FIXTURE_RUN, "--pending", "tests/cases/report_pending_delay_ss"])
        .args(["--out".as_ref(), folder.join("prediction.md").as_os_str()])
        .args(["--datasheet".as_ref(), folder.join("datasheet.md").as_os_str()])
        .args(["--verilog".as_ref(), model.as_os_str()])
        .output()
        .expect("the jolly-pair binary runs");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    println!("generated {}", model.display());
    model
}

// Write a copy of the fixture's model with other delays
pub fn with_delays(model: &Path, path: &Path, rise: &str, fall: &str) -> PathBuf {
    let text = fs::read_to_string(model).unwrap();
    let changed = text
        .replace(&format!("RISE_NS = {FIXTURE_RISE};"), &format!("RISE_NS = {rise};"))
        .replace(&format!("FALL_NS = {FIXTURE_FALL};"), &format!("FALL_NS = {fall};"));
    assert_ne!(changed, text, "the model holds the fixture's delays");
    fs::write(path, changed).unwrap();
    println!("wrote {} with a rise of {rise} ns and a fall of {fall} ns", path.display());
    path.to_path_buf()
}

// Plant the inertial-delay fault in a copy of a model
pub fn inertial_copy(model: &Path, path: &Path) -> PathBuf {
    let status = Command::new("patch")
        .args(["-s", "-o"])
        .arg(path)
        .arg(model)
        .arg("tests/faults/model_inertial_delay.patch")
        .status()
        .expect("patch runs");
    assert!(status.success(), "the fault patch applies to the generated model");
    path.to_path_buf()
}

// Make a folder of links to the given tools, to stand in for PATH
pub fn tool_folder(folder: &Path, tools: &[&str]) -> PathBuf {
    let bin = folder.join("bin");
    fs::create_dir_all(&bin).unwrap();
    for tool in tools {
        let found = Command::new("which").arg(tool).output().unwrap();
        let target = String::from_utf8_lossy(&found.stdout).trim().to_string();
        assert!(!target.is_empty(), "{tool} is on PATH");
        std::os::unix::fs::symlink(&target, bin.join(tool)).unwrap();
    }
    bin
}

// What a script printed, and whether it passed
pub struct ScriptOutcome {
    pub passed: bool,
    pub stdout: String,
    pub stderr: String,
}

// Make an empty scratch folder for one test
pub fn scratch(group: &str, name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(group).join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

// Run a script, with a folder of tools as its PATH when one is given, and echo what it printed
pub fn run_script(mut command: Command, label: &str, path: Option<&Path>) -> ScriptOutcome {
    if let Some(path) = path {
        command.env("PATH", path);
    }
    let output = command.output().expect("the script runs");
    let outcome = ScriptOutcome {
        passed: output.status.success(),
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
    };
    println!("{label}: exit {}", if outcome.passed { "zero" } else { "non-zero" });
    print!("{}", outcome.stdout);
    eprint!("{}", outcome.stderr);
    outcome
}
