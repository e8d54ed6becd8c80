// Verilog model in Icarus and Verilator

use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};
use std::process::Command;

mod common;
use common::{fixture_model, inertial_copy, tool_folder, with_delays, FIXTURE_FALL as FALL, FIXTURE_RISE as RISE};

const VALUES: &str = common::FIXTURE_VALUES;
const SCRIPT: &str = "scripts/verilog_test.sh";

// A delay as the script prints it
fn printed(delay: &str) -> String {
    format!("{:.3}", delay.parse::<f64>().unwrap())
}

type Outcome = common::ScriptOutcome;

fn scratch(name: &str) -> PathBuf {
    common::scratch("verilog", name)
}

fn generate(folder: &Path) -> PathBuf {
    fixture_model(folder)
}

fn run_test(model: &Path, expected: &[&str], path: Option<&Path>) -> Outcome {
    let mut command = Command::new(SCRIPT);
    command.arg(model).args(expected);
    common::run_script(command, &format!("{} {}", model.display(), expected.join(" ")), path)
}

// Write a copy of the model with other delays
fn variant(model: &Path, folder: &Path, name: &str, rise: &str, fall: &str) -> PathBuf {
    with_delays(model, &folder.join(format!("{name}.v")), rise, fall)
}

#[test]
fn generated_model_passes_the_truth_table() {
    let folder = scratch("generated");
    let model = generate(&folder);
    let outcome = run_test(&model, &[VALUES], None);
    assert!(outcome.passed, "{}", outcome.stderr);
    assert!(outcome.stdout.contains(&format!(
        "worst delays of {VALUES} are {} ns rising and {} ns falling",
        printed(RISE),
        printed(FALL)
    )));
    assert!(outcome.stdout.contains("PASS: 30 checks"));
}

#[test]
fn swapped_edges_are_caught() {
    let folder = scratch("swapped");
    let model = generate(&folder);
    assert!(run_test(&model, &[RISE, FALL], None).passed, "the unswapped model must pass");
    let outcome = run_test(&model, &[FALL, RISE], None);
    assert!(!outcome.passed);
    assert!(outcome.stdout.contains("FAIL: just before the rise"));
}

#[test]
fn delay_off_by_two_is_caught() {
    let folder = scratch("off_by_two");
    let model = generate(&folder);
    let shifted = |delay: &str, factor: f64, step: f64| format!("{:.3}", delay.parse::<f64>().unwrap() * factor + step);
    for (name, rise, fall) in [
        ("rise_plus_2_ns", shifted(RISE, 1.0, 2.0), FALL.to_string()),
        ("fall_minus_2_ns", RISE.to_string(), shifted(FALL, 1.0, -2.0)),
        ("rise_twice", shifted(RISE, 2.0, 0.0), FALL.to_string()),
        ("fall_half", RISE.to_string(), shifted(FALL, 0.5, 0.0)),
        ("rise_plus_2_ps", shifted(RISE, 1.0, 0.002), FALL.to_string()),
        ("fall_minus_2_ps", RISE.to_string(), shifted(FALL, 1.0, -0.002)),
        ("both_the_worse", FALL.to_string(), FALL.to_string()),
    ] {
        let wrong = variant(&model, &folder, name, &rise, &fall);
        let outcome = run_test(&wrong, &[VALUES], None);
        assert!(!outcome.passed, "{name} must fail");
        assert!(outcome.stderr.contains("the testbench failed"), "{name}");
    }
}

// The fault that the pulse bench must catch, planted in a copy of the generated model
#[test]
fn inertial_model_fails_the_pulse_checks() {
    let folder = scratch("inertial");
    let model = generate(&folder);
    let inertial = inertial_copy(&model, &folder.join("inertial.v"));
    let outcome = run_test(&inertial, &[VALUES], None);
    assert!(!outcome.passed);
    assert!(outcome.stdout.contains("FAIL: just after the leading edge"));
}

#[test]
fn reordered_ports_are_caught() {
    let folder = scratch("reordered");
    let model = generate(&folder);
    let text = fs::read_to_string(&model)
        .unwrap()
        .replace("(vdd, vss, inp, inn, ibias, out)", "(vdd, vss, inn, inp, ibias, out)");
    let wrong = folder.join("reordered.v");
    fs::write(&wrong, text).unwrap();
    assert!(!run_test(&wrong, &[VALUES], None).passed);
}

#[test]
fn missing_iverilog_fails() {
    let folder = scratch("no_iverilog");
    let model = generate(&folder);

    // Make PATH a folder of links to every tool the script needs but Icarus, because Icarus may share a folder such as /usr/bin with them.
    let bin = tool_folder(&folder, &["bash", "dirname", "awk", "mktemp", "rm", "grep", "tee"]);
    let outcome = run_test(&model, &[VALUES], Some(&bin));
    assert!(!outcome.passed);
    assert!(outcome.stderr.contains("iverilog is not on PATH"));
}

#[test]
fn missing_model_fails() {
    let folder = scratch("no_model");
    let absent = folder.join("absent.v");
    let outcome = run_test(&absent, &[VALUES], None);
    assert!(!outcome.passed);
    assert!(outcome.stderr.contains(&format!("{} is missing or empty", absent.display())));
}

#[test]
fn script_takes_the_worst_delay_in_either_order() {
    let folder = scratch("order");
    let model = generate(&folder);
    let text = fs::read_to_string(VALUES).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let header = lines.iter().position(|line| line.starts_with("row,")).unwrap();
    let mut out: Vec<&str> = lines[..=header].to_vec();
    out.extend(lines[header + 1..].iter().rev());
    let reversed = folder.join("reversed.csv");
    fs::write(&reversed, out.join("\n") + "\n").unwrap();
    for values in [Path::new(VALUES), reversed.as_path()] {
        let outcome = run_test(&model, &[values.to_str().unwrap()], None);
        assert!(outcome.passed, "{}", outcome.stderr);
        assert!(outcome.stdout.contains(&format!(
            "worst delays of {} are {} ns rising and {} ns falling",
            values.display(),
            printed(RISE),
            printed(FALL)
        )));
    }
}

#[test]
fn script_refuses_missing_or_garbled_values() {
    let folder = scratch("bad_values");
    let model = generate(&folder);
    let absent = folder.join("absent.csv");
    let outcome = run_test(&model, &[absent.to_str().unwrap()], None);
    assert!(!outcome.passed && outcome.stderr.contains(&format!("{} is missing or empty", absent.display())));

    let header = "row,where,value,unit,netlist";
    let edges = "rise_delay,tt_3v3_27 vcm=0.9,1.2,us,layout\nfall_delay,tt_3v3_27 vcm=0.9,3.1,us,layout\n";
    let delays = "delay,tt_3v3_27 vcm=0.9,1.2,us,layout\ndelay,tt_3v3_27 vcm=0.9,3.1,us,layout\n";
    for (name, text, cause) in [
        ("no_header", format!("{delays}{edges}"), "line 1: expected the header"),
        ("no_delay", format!("{header}\n{edges}"), "has no delay row"),
        ("no_rise", format!("{header}\n{delays}fall_delay,tt_3v3_27 vcm=0.9,3.1,us,layout\n"), "has no rise_delay row"),
        ("no_fall", format!("{header}\n{delays}rise_delay,tt_3v3_27 vcm=0.9,1.2,us,layout\n"), "has no fall_delay row"),
        ("not_a_number", format!("{header}\n{delays}{}", edges.replace("3.1,", "slow,")), "fall_delay slow is not a number"),
        ("wrong_unit", format!("{header}\n{delays}{}", edges.replace("1.2,us", "1200,ns")), "rise_delay is in ns, not us"),
        ("short_line", format!("{header}\n{delays}{edges}rise_delay,1.2,us\n"), "has too few fields"),
        (
            "stale_edges",
            format!("{header}\n{delays}{}", edges.replace("3.1,", "3.0,")),
            "gives the worse edge as 3000.000 ns, but the delay row's worst as 3100.000 ns",
        ),
    ] {
        let values = folder.join(format!("{name}.csv"));
        fs::write(&values, text).unwrap();
        let outcome = run_test(&model, &[values.to_str().unwrap()], None);
        assert!(!outcome.passed, "{name}");
        assert!(outcome.stderr.contains(&values.display().to_string()) && outcome.stderr.contains(cause), "{name}");
    }
}

struct Lint {
    passed: bool,
    errors: usize,
    warnings: Vec<String>,
    stderr: String,
}

// Lint the model in Verilator
fn lint(model: &Path, path: Option<&Path>) -> Lint {
    let mut command = Command::new("verilator");
    command.args(["--lint-only", "--timing", "--sched-zero-delay", "-Wno-fatal"]).arg(model).current_dir(model.parent().unwrap());
    if let Some(path) = path {
        command.env("PATH", path);
    }
    let output = match command.output() {
        Ok(output) => output,
        Err(error) => {
            let stderr = match error.kind() {
                ErrorKind::NotFound => "verilator is not on PATH".to_string(),
                _ => format!("verilator did not start: {error}"),
            };
            println!("{}: lint not run, {stderr}", model.display());
            return Lint { passed: false, errors: 0, warnings: Vec::new(), stderr };
        }
    };
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    print!("{}", String::from_utf8_lossy(&output.stdout));
    eprint!("{stderr}");

    // sort the messages
    let warnings: Vec<String> = stderr
        .lines()
        .filter_map(|line| line.strip_prefix("%Warning"))
        .map(|rest| rest.split(':').next().unwrap_or("").trim_start_matches('-').to_string())
        .collect();
    let errors = stderr.lines().filter(|line| line.starts_with("%Error")).count();

    let passed = output.status.success() && errors == 0 && warnings.is_empty();
    println!(
        "{}: verilator exit {}, {errors} errors, warnings {warnings:?}, lint {}",
        model.display(),
        output.status.code().map_or("by signal".to_string(), |code| code.to_string()),
        if passed { "passed" } else { "failed" }
    );
    Lint { passed, errors, warnings, stderr }
}

#[test]
fn generated_model_passes_verilator() {
    let folder = scratch("verilator");
    let model = generate(&folder);
    let text = fs::read_to_string(&model).unwrap();
    assert!(text.contains("    input real inp;\n") && text.contains("    input real inn;\n"));
    assert!(!text.contains("wire real"));
    let outcome = lint(&model, None);
    assert!(outcome.passed, "{}", outcome.stderr);
    assert_eq!((outcome.errors, outcome.warnings), (0, Vec::<String>::new()));
}

#[test]
fn wire_real_port_is_refused() {
    let folder = scratch("wire_real");
    let model = generate(&folder);
    let text = fs::read_to_string(&model).unwrap();
    for port in ["inp", "inn"] {
        let changed = text.replace(&format!("input real {port};"), &format!("input wire real {port};"));
        assert_ne!(changed, text, "the model declares {port} as input real");
        let wrong = folder.join(format!("wire_real_{port}.v"));
        fs::write(&wrong, changed).unwrap();
        let outcome = lint(&wrong, None);
        assert!(!outcome.passed, "wire real {port} must fail");
        assert!(outcome.stderr.contains(&format!("Net '{port}' data type must be 4-state integral")), "{port}");
    }
}

// The model's one delay varies and is zero on a power loss, which Verilator accepts with --sched-zero-delay only.
#[test]
fn zero_delay_warning_shows_without_the_schedule_option() {
    let folder = scratch("lint_zero_delay");
    let model = generate(&folder);
    let output = Command::new("verilator")
        .args(["--lint-only", "--timing", "-Wno-fatal"])
        .arg(&model)
        .current_dir(&folder)
        .output()
        .expect("verilator runs");
    let stderr = String::from_utf8_lossy(&output.stderr);
    eprint!("{stderr}");
    let warnings: Vec<&str> = stderr.lines().filter(|line| line.starts_with("%Warning")).collect();
    assert_eq!(warnings.len(), 1, "{warnings:?}");
    assert!(warnings[0].starts_with("%Warning-ZERODLY"), "{warnings:?}");
}

#[test]
fn other_warning_fails_lint() {
    let folder = scratch("lint_width");
    let model = generate(&folder);
    let text = fs::read_to_string(&model).unwrap();
    let changed = text.replace("reg delayed;", "reg [1:0] delayed;");
    assert_ne!(changed, text, "the model declares delayed");
    let wide = folder.join("wide.v");
    fs::write(&wide, changed).unwrap();
    let outcome = lint(&wide, None);
    assert!(!outcome.passed);
    assert_eq!(outcome.errors, 0);
    assert!(outcome.warnings.iter().any(|warning| warning.starts_with("WIDTH")), "{:?}", outcome.warnings);
}

#[test]
fn missing_verilator_fails() {
    let folder = scratch("no_verilator");
    let model = generate(&folder);
    let bin = folder.join("bin");
    fs::create_dir_all(&bin).unwrap();
    let outcome = lint(&model, Some(&bin));
    assert!(!outcome.passed);
    assert_eq!(outcome.stderr, "verilator is not on PATH");
}

#[test]
fn missing_or_garbled_model_fails_lint() {
    let folder = scratch("lint_bad_model");
    let model = generate(&folder);
    let text = fs::read_to_string(&model).unwrap();
    let absent = folder.join("absent.v");
    let empty = folder.join("empty.v");
    fs::write(&empty, "").unwrap();
    let truncated = folder.join("truncated.v");
    fs::write(&truncated, text.replace("endmodule", "")).unwrap();
    for wrong in [absent, empty, truncated] {
        let outcome = lint(&wrong, None);
        assert!(!outcome.passed, "{} must fail", wrong.display());
        assert!(outcome.stderr.contains("%Error"), "{}", wrong.display());
    }
}
