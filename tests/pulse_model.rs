// Pulse replay of the Verilog model

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

mod common;
use common::{fixture_model, inertial_copy, tool_folder, with_delays};

const SCRIPT: &str = "benches/pulse_model.sh";
const INPUT: &str = "tests/cases/pulse_model_input.txt";

type Outcome = common::ScriptOutcome;

fn scratch(name: &str) -> PathBuf {
    common::scratch("pulse_model", name)
}

// Write the model from the fixture run, with the given delays
fn model(folder: &Path, rise: &str, fall: &str) -> PathBuf {
    let generated = fixture_model(folder);
    with_delays(&generated, &folder.join("delayed.v"), rise, fall)
}

// Run the replay in a run folder that holds the given input
fn replay(folder: &Path, model: &Path, input: Option<&str>, path: Option<&Path>) -> Outcome {
    let run = folder.join("run");
    fs::create_dir_all(&run).unwrap();
    if let Some(text) = input {
        fs::write(run.join("pulse_input.txt"), text).unwrap();
    }
    let mut command = Command::new(SCRIPT);
    command.arg(model).env("SIGNOFF_DIR", &run);
    common::run_script(command, &format!("{} in {}", model.display(), run.display()), path)
}

fn input() -> String {
    fs::read_to_string(INPUT).unwrap()
}

// The input steps to 100 mV at 2 us and back at 2.8 us, to 10 mV at 10 us, to -100 mV at 16 us and back at 18 us.
// With 1000 ns rising and 3000 ns falling, out rises at 3000 ns, falls at 2800 + 3000 = 5800 ns, rises at 11000 ns
// and falls at 19000 ns. The last rise would come at 18000 + 1000 = 19000 ns, no later than the fall before it,
// so it is held 1 ns after that fall.
#[test]
fn model_passes_both_pulses() {
    let folder = scratch("transport");
    let model = model(&folder, "1000", "3000");
    let outcome = replay(&folder, &model, Some(&input()), None);
    assert!(outcome.passed, "{}", outcome.stderr);
    let edges: Vec<&str> = outcome.stdout.lines().filter(|line| line.contains(" ns of the replay")).collect();
    assert_eq!(
        edges,
        [
            "pulse_model_tb: out is 1 at 3000.000 ns of the replay",
            "pulse_model_tb: out is 0 at 5800.000 ns of the replay",
            "pulse_model_tb: out is 1 at 11000.000 ns of the replay",
            "pulse_model_tb: out is 0 at 19000.000 ns of the replay",
            "pulse_model_tb: out is 1 at 19001.000 ns of the replay",
        ]
    );
    assert!(outcome.stdout.contains("model_edges = 5\n"));
}

// An inertial delay of 1000 ns rising and 3000 ns falling drops the 0.8 us pulse and the 2 us one, so out only
// rises at 10 us + 1000 ns. The fault patch plants exactly that in the generated model.
#[test]
fn inertial_model_drops_both_pulses() {
    let folder = scratch("inertial");
    let transport = model(&folder, "1000", "3000");
    let inertial = inertial_copy(&transport, &folder.join("inertial.v"));
    let outcome = replay(&folder, &inertial, Some(&input()), None);
    assert!(outcome.passed, "{}", outcome.stderr);
    assert!(outcome.stdout.contains("pulse_model_tb: out is 1 at 11000.000 ns of the replay"));
    assert!(outcome.stdout.contains("model_edges = 1\n"));
}

#[test]
fn missing_input_fails() {
    let folder = scratch("no_input");
    let model = model(&folder, "1000", "3000");
    let outcome = replay(&folder, &model, None, None);
    assert!(!outcome.passed);
    assert!(outcome.stderr.contains("pulse_input.txt is missing or empty"));
    assert!(!outcome.stdout.contains("model_edges"));
}

#[test]
fn garbled_input_fails() {
    let folder = scratch("garbled");
    let model = model(&folder, "1000", "3000");
    let text = input();
    for (name, changed, cause) in [
        ("word", text.replacen("1.0000000000e-05", "ten microseconds", 1), "cannot be read"),
        ("late_start", text.replacen(" 0.0000000000e+00 ", " 1.0000000000e-09 ", 1), "does not start with a sample at time 0"),
        ("backwards", text.replacen("1.6000000000e-05", "1.0000000000e-06", 1), "goes back in time"),
    ] {
        assert_ne!(changed, text, "{name} changes the input");
        let outcome = replay(&folder, &model, Some(&changed), None);
        assert!(!outcome.passed, "{name} must fail");
        assert!(outcome.stdout.contains(cause), "{name}");
        assert!(!outcome.stdout.contains("model_edges"), "{name}");
    }
}

#[test]
fn missing_model_fails() {
    let folder = scratch("no_model");
    let absent = folder.join("absent.v");
    let outcome = replay(&folder, &absent, Some(&input()), None);
    assert!(!outcome.passed);
    assert!(outcome.stderr.contains(&format!("{} is missing or empty", absent.display())));
}

#[test]
fn unsettled_model_fails() {
    let folder = scratch("unsettled");
    let model = model(&folder, "1000", "300000");
    let outcome = replay(&folder, &model, Some(&input()), None);
    assert!(!outcome.passed);
    assert!(outcome.stdout.contains("not settled"));
}

#[test]
fn missing_iverilog_fails() {
    let folder = scratch("no_iverilog");
    let model = model(&folder, "1000", "3000");

    // Make PATH a folder of links to every tool the script needs but Icarus, because Icarus may share a folder with them.
    let bin = tool_folder(&folder, &["bash", "dirname", "cat", "grep"]);
    let outcome = replay(&folder, &model, Some(&input()), Some(&bin));
    assert!(!outcome.passed);
    assert!(outcome.stderr.contains("iverilog is not on PATH"));
}
