// Prediction table and gain check

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

mod common;
use common::{reversed, table_row};

const RUN: &str = "tests/cases/report_run.json";
const PENDING_NONE: &str = "tests/cases/report_pending_none";
const PENDING_TT: &str = "tests/cases/report_pending_tt";
const GAIN_VALUES: &str = "tests/cases/report_gain_values.csv";

struct Outcome {
    passed: bool,
    stdout: String,
    stderr: String,
    report: Option<String>,
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("report").join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn report(prediction: &Path, values: &Path, pending: &Path, folder: &Path) -> Outcome {
    let out = folder.join("prediction.md");
    let output = Command::new(env!("CARGO_BIN_EXE_jolly-pair"))
        .arg("report")
        .arg("--prediction")
        .arg(prediction)
        .arg("--values")
        .arg(values)
        .arg("--run")
        .arg(RUN)
        .arg("--pending")
        .arg(pending)
        .arg("--out")
        .arg(&out)
        .arg("--verilog")
        .arg(folder.join("comparator.v"))
        .arg("--datasheet")
        .arg(folder.join("datasheet.md"))
        .output()
        .expect("the jolly-pair binary runs");
    let outcome = Outcome {
        passed: output.status.success(),
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
        report: fs::read_to_string(&out).ok(),
    };
    println!("{}: exit {}", prediction.display(), if outcome.passed { "zero" } else { "non-zero" });
    print!("{}", outcome.stdout);
    eprint!("{}", outcome.stderr);
    outcome
}

// Write a prediction with one gain row at tt
fn gain_prediction(folder: &Path, gain: f64) -> PathBuf {
    let path = folder.join("prediction.csv");
    let text = format!(
        "# Test case in the form that jolly-pair size writes\nrow,corner,condition,value,unit\ngain,tt_3v3_27,vcm=0.9,{gain},dB\n"
    );
    fs::write(&path, text).unwrap();
    path
}

fn assert_refused(outcome: &Outcome, named: &str) {
    assert!(!outcome.passed, "a bad input must fail");
    assert!(outcome.stderr.contains(named), "the error must name {named}: {}", outcome.stderr);
    assert!(outcome.report.is_none(), "no report may be written from a bad input");
}

#[test]
fn gain_difference_just_past_three_db_misses_in_both_signs() {
    for (name, gain, misses) in [
        ("above_3_01", 83.01, true),
        ("above_2_99", 82.99, false),
        ("below_3_01", 76.99, true),
        ("below_2_99", 77.01, false),
    ] {
        println!("predicted gain {gain} dB against a measured 80 dB");
        let folder = scratch(name);
        let prediction = gain_prediction(&folder, gain);
        let outcome = report(&prediction, Path::new(GAIN_VALUES), Path::new(PENDING_NONE), &folder);
        assert_eq!(outcome.passed, !misses, "{name}");
        let row = table_row(outcome.report.as_deref().expect("the report is written anyway"), "| tt_3v3_27 |");
        assert_eq!(row[4], if misses { "miss" } else { "within 3 dB" }, "{name}");
    }
}

#[test]
fn worst_does_not_depend_on_row_order() {
    let mut tables = Vec::new();
    for order in ["forward", "reversed"] {
        println!("rows in {order} order");
        let folder = scratch(&format!("worst_{order}"));
        let (prediction, values) = if order == "forward" {
            (
                PathBuf::from("tests/cases/report_worst_prediction.csv"),
                PathBuf::from("tests/cases/report_worst_values.csv"),
            )
        } else {
            (
                reversed("tests/cases/report_worst_prediction.csv", &folder),
                reversed("tests/cases/report_worst_values.csv", &folder),
            )
        };
        let outcome = report(&prediction, &values, Path::new(PENDING_NONE), &folder);
        assert!(outcome.passed);
        let text = outcome.report.unwrap();
        let rows = (
            table_row(&text, "| tt_3v3_27 |"),
            table_row(&text, "| delay | tt_3v3_27 |"),
            table_row(&text, "| offset | tt_3v3_27 |"),
        );
        assert_eq!(rows.0[1..3], ["81.75", "80.25"], "least gain");
        assert_eq!(rows.1[2..4], ["3.50", "3.25"], "greatest delay");
        assert_eq!(rows.2[2..4], ["2.75", "2.95"], "greatest |mean| + 3 sigma");
        tables.push(rows);
    }
    assert_eq!(tables[0], tables[1]);
}

#[test]
fn missing_values_file_is_refused() {
    let folder = scratch("missing_values");
    let absent = folder.join("absent_values.csv");
    let outcome = report(Path::new("tests/cases/report_prediction.csv"), &absent, Path::new(PENDING_NONE), &folder);
    assert_refused(&outcome, &absent.display().to_string());
}

#[test]
fn garbled_values_file_is_refused() {
    let folder = scratch("garbled_values");
    let garbled = "tests/cases/report_garbled_values.csv";
    let outcome =
        report(Path::new("tests/cases/report_prediction.csv"), Path::new(garbled), Path::new(PENDING_NONE), &folder);
    assert_refused(&outcome, garbled);
    assert!(outcome.stderr.contains("line 3 has 4 fields"));
}

#[test]
fn empty_values_file_is_refused() {
    let folder = scratch("empty_values");
    let empty = folder.join("empty_values.csv");
    fs::write(&empty, "").unwrap();
    let outcome = report(Path::new("tests/cases/report_prediction.csv"), &empty, Path::new(PENDING_NONE), &folder);
    assert_refused(&outcome, &empty.display().to_string());
}

#[test]
fn missing_prediction_file_is_refused() {
    let folder = scratch("missing_prediction");
    let absent = folder.join("absent_prediction.csv");
    let outcome =
        report(&absent, Path::new("tests/fixtures/values_first_benches.csv"), Path::new(PENDING_NONE), &folder);
    assert_refused(&outcome, &absent.display().to_string());
}

#[test]
fn garbled_prediction_file_is_refused() {
    let folder = scratch("garbled_prediction");
    let garbled = "tests/cases/report_garbled_prediction.csv";
    let outcome = report(Path::new(garbled), Path::new(GAIN_VALUES), Path::new(PENDING_NONE), &folder);
    assert_refused(&outcome, garbled);
    assert!(outcome.stderr.contains("not a finite number"));
}

#[test]
fn prediction_without_gain_at_a_measured_corner_is_refused() {
    let folder = scratch("no_gain");
    let prediction = "tests/cases/report_prediction_no_gain.csv";
    let outcome = report(
        Path::new(prediction),
        Path::new("tests/fixtures/values_first_benches.csv"),
        Path::new(PENDING_NONE),
        &folder,
    );
    assert_refused(&outcome, prediction);
    assert!(outcome.stderr.contains("no gain row at ss_2v7_m40"));
}

#[test]
fn unlisted_miss_fails() {
    let folder = scratch("unlisted");
    let prediction = gain_prediction(&folder, 84.0);
    let outcome = report(&prediction, Path::new(GAIN_VALUES), Path::new(PENDING_NONE), &folder);
    assert!(!outcome.passed);
    assert!(outcome.stderr.contains("tt_3v3_27, not listed"));
    assert!(outcome.report.is_some(), "the report is written anyway");
}

#[test]
fn listed_miss_passes() {
    let folder = scratch("listed");
    let prediction = gain_prediction(&folder, 84.0);
    let outcome = report(&prediction, Path::new(GAIN_VALUES), Path::new(PENDING_TT), &folder);
    assert!(outcome.passed);
    let row = table_row(&outcome.report.unwrap(), "| tt_3v3_27 |");
    assert_eq!(row[4], "miss, listed as pending");
}

#[test]
fn stale_listed_row_fails() {
    let folder = scratch("stale");
    let prediction = gain_prediction(&folder, 81.0);
    let outcome = report(&prediction, Path::new(GAIN_VALUES), Path::new(PENDING_TT), &folder);
    assert!(!outcome.passed);
    assert!(outcome.stderr.contains("jolly-pair:prediction: rows for tt_3v3_27, where gain does not miss"));
    assert!(outcome.report.is_some(), "the report is written anyway");
}

#[test]
fn committed_fixture_writes_the_gain_table() {
    let folder = scratch("end_to_end");
    let outcome = report(
        Path::new("tests/cases/report_prediction.csv"),
        Path::new("tests/fixtures/values_first_benches.csv"),
        Path::new(PENDING_NONE),
        &folder,
    );
    assert!(outcome.passed, "{}", outcome.stderr);
    let text = outcome.report.unwrap();
    assert!(text.starts_with("<!-- Generated by jolly-pair report"));
    assert!(text.contains("`signoff run signoff/comparator.toml`") && text.contains("verdict PASS"));

    // check the gain table
    for (corner, predicted, measured, difference) in [
        ("tt_3v3_27", "80.60", "80.79", "-0.19"),
        ("ss_2v7_m40", "78.90", "79.11", "-0.21"),
        ("ff_3v6_125", "82.00", "81.84", "+0.16"),
    ] {
        let row = table_row(&text, &format!("| {corner} |"));
        assert_eq!(row[1..5], [predicted, measured, difference, "within 3 dB"], "{corner}");
    }

    // check the other rows and the predictions only
    assert_eq!(table_row(&text, "| delay | ff_3v6_125 |")[2..4], ["3.60", "3.83"]);
    assert_eq!(table_row(&text, "| offset | ss_2v7_m40 |")[2..4], ["2.65", "3.09"]);
    assert_eq!(table_row(&text, "| cmrr | ss_2v7_m40 |")[2..4], ["76.40", "78.56"]);
    assert_eq!(table_row(&text, "| delay_bias_halved | ff_3v6_125 |")[3], "6.10");
}
