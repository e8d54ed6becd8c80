// Verilog model in Icarus and Verilator

use std::fs;
use std::io::ErrorKind;
use std::os::unix::fs::symlink;
use std::path::{Path, PathBuf};
use std::process::Command;

const VALUES: &str = "tests/cases/datasheet_values.csv";
const SCRIPT: &str = "scripts/verilog_test.sh";

struct Outcome {
    passed: bool,
    stdout: String,
    stderr: String,
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("verilog").join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

// Write the model from the fixture run
fn generate(folder: &Path) -> PathBuf {
    let model = folder.join("comparator.v");
    let output = Command::new(env!("CARGO_BIN_EXE_jolly-pair"))
        .arg("report")
        .args(["--prediction", "tests/cases/datasheet_prediction.csv", "--values", VALUES])
        .args(["--run", "tests/cases/datasheet_project/built/signoff/comparator/report.json"])
        .args(["--pending", "tests/cases/report_pending_none"])
        .args(["--out".as_ref(), folder.join("prediction.md").as_os_str()])
        .args(["--datasheet".as_ref(), folder.join("datasheet.md").as_os_str()])
        .args(["--verilog".as_ref(), model.as_os_str()])
        .output()
        .expect("the jolly-pair binary runs");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    println!("generated {}", model.display());
    model
}

fn run_test(model: &Path, expected: &[&str], path: Option<&Path>) -> Outcome {
    let mut command = Command::new(SCRIPT);
    command.arg(model).args(expected);
    if let Some(path) = path {
        command.env("PATH", path);
    }
    let output = command.output().expect("the script runs");
    let outcome = Outcome {
        passed: output.status.success(),
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
    };
    println!("{} {}: exit {}", model.display(), expected.join(" "), if outcome.passed { "zero" } else { "non-zero" });
    print!("{}", outcome.stdout);
    eprint!("{}", outcome.stderr);
    outcome
}

// Write a copy of the model with other delays
fn variant(model: &Path, folder: &Path, name: &str, rise: &str, fall: &str) -> PathBuf {
    let text = fs::read_to_string(model).unwrap();
    let changed = text
        .replace("RISE_NS = 3169.66;", &format!("RISE_NS = {rise};"))
        .replace("FALL_NS = 3169.66;", &format!("FALL_NS = {fall};"));
    assert_ne!(changed, text, "the model holds the fixture's delay");
    let path = folder.join(format!("{name}.v"));
    fs::write(&path, changed).unwrap();
    path
}

#[test]
fn generated_model_passes_the_truth_table() {
    let folder = scratch("generated");
    let model = generate(&folder);
    let outcome = run_test(&model, &[VALUES], None);
    assert!(outcome.passed, "{}", outcome.stderr);
    assert!(outcome.stdout.contains("worst delay of tests/cases/datasheet_values.csv is 3169.660 ns"));
    assert!(outcome.stdout.contains("PASS: 14 checks"));
}

#[test]
fn swapped_edges_are_caught() {
    let folder = scratch("swapped");
    let model = generate(&folder);
    let unequal = variant(&model, &folder, "unequal", "1397.7", "3169.66");
    assert!(run_test(&unequal, &["1397.7", "3169.66"], None).passed, "the unswapped model must pass");
    let outcome = run_test(&unequal, &["3169.66", "1397.7"], None);
    assert!(!outcome.passed);
    assert!(outcome.stdout.contains("FAIL: just before the rise"));
}

#[test]
fn delay_off_by_two_is_caught() {
    let folder = scratch("off_by_two");
    let model = generate(&folder);
    for (name, delay) in [
        ("plus_2_ns", "3171.66"),
        ("minus_2_ns", "3167.66"),
        ("twice", "6339.32"),
        ("half", "1584.83"),
        ("plus_2_ps", "3169.662"),
        ("minus_2_ps", "3169.658"),
    ] {
        let wrong = variant(&model, &folder, name, delay, delay);
        let outcome = run_test(&wrong, &[VALUES], None);
        assert!(!outcome.passed, "{name} must fail");
        assert!(outcome.stderr.contains("the testbench failed"), "{name}");
    }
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
    let bin = folder.join("bin");
    fs::create_dir_all(&bin).unwrap();
    for tool in ["bash", "dirname", "awk", "mktemp", "rm", "grep", "tee"] {
        let found = Command::new("which").arg(tool).output().unwrap();
        let target = String::from_utf8_lossy(&found.stdout).trim().to_string();
        assert!(!target.is_empty(), "{tool} is on PATH");
        symlink(&target, bin.join(tool)).unwrap();
    }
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
        assert!(outcome.stdout.contains(&format!("worst delay of {} is 3169.660 ns", values.display())));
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
    for (name, text, cause) in [
        ("no_header", "delay,tt_3v3_27 vcm=0.9,3.1,us,layout\n".to_string(), "line 1: expected the header"),
        ("no_delay", format!("{header}\ngain,tt_3v3_27 vcm=0.9,80,dB,layout\n"), "has no delay row"),
        ("not_a_number", format!("{header}\ndelay,tt_3v3_27 vcm=0.9,fast,us,layout\n"), "delay fast is not a number"),
        ("wrong_unit", format!("{header}\ndelay,tt_3v3_27 vcm=0.9,3100,ns,layout\n"), "delay is in ns, not us"),
        ("short_line", format!("{header}\ndelay,3.1,us\n"), "line 2 has too few fields"),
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

fn delay_of(text: &str, name: &str) -> Option<f64> {
    let start = format!("localparam real {name} = ");
    text.lines().find_map(|line| line.trim().strip_prefix(start.as_str())?.strip_suffix(';')?.parse().ok())
}

// Lint the model in Verilator
fn lint(model: &Path, path: Option<&Path>) -> Lint {
    let mut command = Command::new("verilator");
    command.args(["--lint-only", "--timing", "-Wno-fatal"]).arg(model).current_dir(model.parent().unwrap());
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

    // Verilator takes the first delay for both edges and warns RISEFALLDLY. Waive that warning alone, and only
    // while both delays of the model are equal, because then nothing is lost. Passing -Wno-RISEFALLDLY instead
    // would also let through a model whose fall delay Verilator ignores.
    let text = fs::read_to_string(model).unwrap_or_default();
    let equal = matches!(
        (delay_of(&text, "RISE_NS"), delay_of(&text, "FALL_NS")),
        (Some(rise), Some(fall)) if rise == fall
    );
    let unexpected: Vec<&String> =
        warnings.iter().filter(|warning| !(equal && warning.as_str() == "RISEFALLDLY")).collect();
    let passed = output.status.success() && errors == 0 && unexpected.is_empty();
    println!(
        "{}: verilator exit {}, {errors} errors, warnings {warnings:?}, unexpected {unexpected:?}, lint {}",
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
    assert_eq!((outcome.errors, outcome.warnings), (0, vec!["RISEFALLDLY".to_string()]));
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

#[test]
fn unequal_delays_are_not_waived() {
    let folder = scratch("lint_unequal");
    let model = generate(&folder);
    for (name, rise, fall) in [
        ("rise_faster", "1397.7", "3169.66"),
        ("fall_faster", "3169.66", "1397.7"),
        ("rise_1_ps_slower", "3169.661", "3169.66"),
        ("fall_1_ps_slower", "3169.66", "3169.661"),
    ] {
        let unequal = variant(&model, &folder, name, rise, fall);
        let outcome = lint(&unequal, None);
        assert!(!outcome.passed, "{name} must fail");
        assert_eq!((outcome.errors, outcome.warnings), (0, vec!["RISEFALLDLY".to_string()]), "{name}");
    }
}

#[test]
fn other_warning_fails_lint() {
    let folder = scratch("lint_width");
    let model = generate(&folder);
    let text = fs::read_to_string(&model).unwrap();
    let changed = text.replace("wire decided;", "wire [1:0] decided;");
    assert_ne!(changed, text, "the model declares decided");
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
