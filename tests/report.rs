// Prediction tables, gain and delay checks, and fault table

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

mod common;
use common::{reversed, table_row};

// The fault fixture mirrors a project, with built/ in place of build/ because git ignores every build/ folder.
const FAULTS: &str = "tests/cases/report_faults";
const RUN: &str = "tests/cases/report_faults/built/signoff/comparator/report.json";
const PENDING_NONE: &str = "tests/cases/report_pending_none";
const PENDING_TT: &str = "tests/cases/report_pending_tt";
const PENDING_DELAY_TT: &str = "tests/cases/report_pending_delay_tt";
const TT_VALUES: &str = "tests/cases/report_tt_values.csv";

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
    report_from_run(prediction, values, pending, Path::new(RUN), folder)
}

fn report_from_run(prediction: &Path, values: &Path, pending: &Path, run: &Path, folder: &Path) -> Outcome {
    let out = folder.join("prediction.md");
    let output = Command::new(env!("CARGO_BIN_EXE_jolly-pair"))
        .arg("report")
        .arg("--prediction")
        .arg(prediction)
        .arg("--values")
        .arg(values)
        .arg("--run")
        .arg(run)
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

// Write a prediction at tt with one gain row and a worst delay
fn tt_prediction(folder: &Path, gain: f64, delay: f64) -> PathBuf {
    let path = folder.join("prediction.csv");
    let text = format!(
        "# Test case in the form that jolly-pair size writes\n\
         row,corner,condition,value,unit\n\
         gain,tt_3v3_27,vcm=0.9,{gain},dB\n\
         delay,tt_3v3_27,vcm=0.9 rise,1.25,us\n\
         delay,tt_3v3_27,vcm=0.9 fall,{delay},us\n\
         delay,tt_3v3_27,vcm=1.5 rise,1.0,us\n\
         delay,tt_3v3_27,vcm=1.5 fall,3.0,us\n\
         delay,sf_3.6_125,vcm=0.9 fall,9.0,us\n"
    );
    fs::write(&path, text).unwrap();
    path
}

// Cut the section under a heading, up to the next heading
fn section<'a>(text: &'a str, heading: &str) -> &'a str {
    let start = text.find(&format!("## {heading}\n")).unwrap_or_else(|| panic!("no section '{heading}'"));
    let rest = &text[start..];
    rest[3..].find("\n## ").map_or(rest, |end| &rest[..end + 3])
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
        let prediction = tt_prediction(&folder, gain, 4.0);
        let outcome = report(&prediction, Path::new(TT_VALUES), Path::new(PENDING_NONE), &folder);
        assert_eq!(outcome.passed, !misses, "{name}");
        let text = outcome.report.expect("the report is written anyway");
        let row = table_row(section(&text, "Gain"), "| tt_3v3_27 |");
        assert_eq!(row[4], if misses { "miss" } else { "within 3 dB" }, "{name}");
    }
}

#[test]
fn delay_difference_just_past_five_percent_misses_in_both_signs() {
    for (name, delay, difference, misses) in [
        ("above_5_01", 4.2004, "+5.01", true),
        ("above_4_99", 4.1996, "+4.99", false),
        ("below_5_01", 3.7996, "-5.01", true),
        ("below_4_99", 3.8004, "-4.99", false),
    ] {
        println!("predicted worst delay {delay} us against a measured 4 us");
        let folder = scratch(&format!("delay_{name}"));
        let prediction = tt_prediction(&folder, 80.0, delay);
        let outcome = report(&prediction, Path::new(TT_VALUES), Path::new(PENDING_NONE), &folder);
        assert_eq!(outcome.passed, !misses, "{name}");
        if misses {
            assert!(outcome.stderr.contains("delay misses by more than 5% at tt_3v3_27, not listed"), "{name}");
        }
        let text = outcome.report.expect("the report is written anyway");
        let row = table_row(section(&text, "Delay"), "| tt_3v3_27 |");
        assert_eq!(row[1..4], [format!("{delay:.2}").as_str(), "4.00", "us"], "{name}");
        assert_eq!(row[4..6], [difference, if misses { "miss" } else { "within 5%" }], "{name}");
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
        let outcome = report(&prediction, &values, Path::new(PENDING_DELAY_TT), &folder);
        assert!(outcome.passed, "{}", outcome.stderr);
        let text = outcome.report.unwrap();
        let rows = (
            table_row(section(&text, "Gain"), "| tt_3v3_27 |"),
            table_row(section(&text, "Delay"), "| tt_3v3_27 |"),
            table_row(&text, "| offset | tt_3v3_27 |"),
        );
        assert_eq!(rows.0[1..3], ["81.75", "80.25"], "least gain");
        assert_eq!(rows.1[1..6], ["3.50", "3.25", "us", "+7.69", "miss, listed as pending"], "greatest delay");
        assert_eq!(rows.2[2..4], ["2.75", "2.95"], "greatest |mean| + 3 sigma");
        tables.push(rows);
    }
    assert_eq!(tables[0], tables[1]);
}

#[test]
fn delay_worst_over_edges_and_vcm_does_not_depend_on_row_order() {
    let mut tables = Vec::new();
    for order in ["forward", "reversed"] {
        println!("delay rows in {order} order");
        let folder = scratch(&format!("delay_worst_{order}"));
        let (prediction, values) = if order == "forward" {
            (
                PathBuf::from("tests/cases/report_delay_prediction.csv"),
                PathBuf::from("tests/cases/report_delay_values.csv"),
            )
        } else {
            (
                reversed("tests/cases/report_delay_prediction.csv", &folder),
                reversed("tests/cases/report_delay_values.csv", &folder),
            )
        };
        let outcome = report(&prediction, &values, Path::new(PENDING_NONE), &folder);
        assert!(outcome.passed, "the crossings must not be compared: {}", outcome.stderr);
        let text = outcome.report.unwrap();
        let delay = section(&text, "Delay");
        let rows = (table_row(delay, "| tt_3v3_27 |"), table_row(delay, "| ss_2v7_m40 |"));
        assert_eq!(rows.0[1..6], ["3.62", "3.50", "us", "+3.57", "within 5%"]);
        assert_eq!(rows.1[1..6], ["2.30", "2.25", "us", "+2.22", "within 5%"]);
        assert!(!delay.contains("sf_"), "a crossing has no delay row beside a measurement");

        // check that the crossings are listed as predictions only
        let only = section(&text, "Predictions only");
        assert_eq!(table_row(only, "| delay | sf_3.6_125 |")[3], "9.00");
        assert_eq!(table_row(only, "| delay | sf_2.7_-40 |")[3], "1.00");
        tables.push(rows);
    }
    assert_eq!(tables[0], tables[1]);
}

#[test]
fn missing_values_file_is_refused() {
    println!("values file that does not exist");
    let folder = scratch("missing_values");
    let absent = folder.join("absent_values.csv");
    let outcome = report(Path::new("tests/cases/report_prediction.csv"), &absent, Path::new(PENDING_NONE), &folder);
    assert_refused(&outcome, &absent.display().to_string());
}

#[test]
fn garbled_values_file_is_refused() {
    println!("values file with a short line");
    let folder = scratch("garbled_values");
    let garbled = "tests/cases/report_garbled_values.csv";
    let outcome =
        report(Path::new("tests/cases/report_prediction.csv"), Path::new(garbled), Path::new(PENDING_NONE), &folder);
    assert_refused(&outcome, garbled);
    assert!(outcome.stderr.contains("line 3 has 4 fields"));
}

#[test]
fn garbled_delay_value_is_refused() {
    println!("values file with a delay that is no number");
    let folder = scratch("garbled_delay");
    let garbled = "tests/cases/report_garbled_delay_values.csv";
    let prediction = tt_prediction(&folder, 81.0, 4.0);
    let outcome = report(&prediction, Path::new(garbled), Path::new(PENDING_NONE), &folder);
    assert_refused(&outcome, garbled);
    assert!(outcome.stderr.contains("line 4: value '4.0 us' is not a finite number"));
}

#[test]
fn empty_values_file_is_refused() {
    println!("values file that is empty");
    let folder = scratch("empty_values");
    let empty = folder.join("empty_values.csv");
    fs::write(&empty, "").unwrap();
    let outcome = report(Path::new("tests/cases/report_prediction.csv"), &empty, Path::new(PENDING_NONE), &folder);
    assert_refused(&outcome, &empty.display().to_string());
}

#[test]
fn values_without_delay_at_a_corner_are_refused() {
    println!("values file with gain but no delay at tt");
    let folder = scratch("no_measured_delay");
    let values = "tests/cases/report_gain_values.csv";
    let prediction = tt_prediction(&folder, 81.0, 4.0);
    let outcome = report(&prediction, Path::new(values), Path::new(PENDING_NONE), &folder);
    assert_refused(&outcome, values);
    assert!(outcome.stderr.contains("has no delay row at tt_3v3_27"));
}

#[test]
fn missing_prediction_file_is_refused() {
    println!("prediction file that does not exist");
    let folder = scratch("missing_prediction");
    let absent = folder.join("absent_prediction.csv");
    let outcome =
        report(&absent, Path::new("tests/fixtures/values_first_benches.csv"), Path::new(PENDING_NONE), &folder);
    assert_refused(&outcome, &absent.display().to_string());
}

#[test]
fn garbled_prediction_file_is_refused() {
    println!("prediction file with a NaN");
    let folder = scratch("garbled_prediction");
    let garbled = "tests/cases/report_garbled_prediction.csv";
    let outcome = report(Path::new(garbled), Path::new(TT_VALUES), Path::new(PENDING_NONE), &folder);
    assert_refused(&outcome, garbled);
    assert!(outcome.stderr.contains("not a finite number"));
}

#[test]
fn prediction_without_gain_at_a_measured_corner_is_refused() {
    println!("prediction without gain at ss");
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
fn prediction_without_delay_at_a_measured_corner_is_refused() {
    println!("prediction with a delay at a crossing only");
    let folder = scratch("no_predicted_delay");
    let prediction = "tests/cases/report_prediction_no_delay.csv";
    let outcome = report(Path::new(prediction), Path::new(TT_VALUES), Path::new(PENDING_NONE), &folder);
    assert_refused(&outcome, prediction);
    assert!(outcome.stderr.contains("has no delay row at tt_3v3_27"));
}

#[test]
fn unlisted_miss_fails() {
    println!("gain miss at tt, not listed");
    let folder = scratch("unlisted");
    let prediction = tt_prediction(&folder, 84.0, 4.0);
    let outcome = report(&prediction, Path::new(TT_VALUES), Path::new(PENDING_NONE), &folder);
    assert!(!outcome.passed);
    assert!(outcome.stderr.contains("gain misses by more than 3 dB at tt_3v3_27, not listed"));
    assert!(outcome.report.is_some(), "the report is written anyway");
}

#[test]
fn listed_miss_passes() {
    println!("gain miss at tt, listed");
    let folder = scratch("listed");
    let prediction = tt_prediction(&folder, 84.0, 4.0);
    let outcome = report(&prediction, Path::new(TT_VALUES), Path::new(PENDING_TT), &folder);
    assert!(outcome.passed, "{}", outcome.stderr);
    let text = outcome.report.unwrap();
    assert_eq!(table_row(section(&text, "Gain"), "| tt_3v3_27 |")[4], "miss, listed as pending");
}

#[test]
fn stale_listed_row_fails() {
    println!("gain row listed at tt without a miss");
    let folder = scratch("stale");
    let prediction = tt_prediction(&folder, 81.0, 4.0);
    let outcome = report(&prediction, Path::new(TT_VALUES), Path::new(PENDING_TT), &folder);
    assert!(!outcome.passed);
    assert!(outcome.stderr.contains("jolly-pair:prediction: rows for tt_3v3_27, where gain does not miss"));
    assert!(outcome.report.is_some(), "the report is written anyway");
}

#[test]
fn listed_delay_miss_passes() {
    println!("delay miss at tt, listed as a delay row");
    let folder = scratch("listed_delay");
    let prediction = tt_prediction(&folder, 81.0, 4.5);
    let outcome = report(&prediction, Path::new(TT_VALUES), Path::new(PENDING_DELAY_TT), &folder);
    assert!(outcome.passed, "{}", outcome.stderr);
    let text = outcome.report.unwrap();
    assert_eq!(table_row(section(&text, "Delay"), "| tt_3v3_27 |")[4..6], ["+12.50", "miss, listed as pending"]);
    assert_eq!(table_row(section(&text, "Gain"), "| tt_3v3_27 |")[4], "within 3 dB");
}

#[test]
fn delay_miss_listed_as_a_gain_row_fails() {
    println!("delay miss at tt, listed as a gain row only");
    let folder = scratch("delay_listed_as_gain");
    let prediction = tt_prediction(&folder, 81.0, 4.5);
    let outcome = report(&prediction, Path::new(TT_VALUES), Path::new(PENDING_TT), &folder);
    assert!(!outcome.passed);
    assert!(outcome.stderr.contains("delay misses by more than 5% at tt_3v3_27, not listed"));
    assert!(outcome.stderr.contains("where gain does not miss"));
}

#[test]
fn stale_delay_row_fails() {
    println!("delay row listed at tt without a miss");
    let folder = scratch("stale_delay");
    let prediction = tt_prediction(&folder, 81.0, 4.0);
    let outcome = report(&prediction, Path::new(TT_VALUES), Path::new(PENDING_DELAY_TT), &folder);
    assert!(!outcome.passed);
    assert!(outcome.stderr.contains("jolly-pair:prediction:delay: rows for tt_3v3_27, where delay does not miss"));
    assert!(outcome.report.is_some(), "the report is written anyway");
}

#[test]
fn committed_fixture_writes_the_gain_and_delay_tables() {
    println!("three corners from the committed fixtures, delay misses at tt and ff listed");
    let folder = scratch("end_to_end");
    let outcome = report(
        Path::new("tests/cases/report_prediction.csv"),
        Path::new("tests/fixtures/values_first_benches.csv"),
        Path::new("tests/cases/report_pending_delay_tt_ff"),
        &folder,
    );
    assert!(outcome.passed, "{}", outcome.stderr);
    let text = outcome.report.unwrap();
    assert!(text.starts_with("<!-- Generated by jolly-pair report"));
    assert!(text.contains("`signoff run signoff/comparator.toml`") && text.contains("verdict FAIL"));

    // check the gain table
    for (corner, predicted, measured, difference) in [
        ("tt_3v3_27", "80.60", "80.79", "-0.19"),
        ("ss_2v7_m40", "78.90", "79.11", "-0.21"),
        ("ff_3v6_125", "82.00", "81.84", "+0.16"),
    ] {
        let row = table_row(section(&text, "Gain"), &format!("| {corner} |"));
        assert_eq!(row[1..5], [predicted, measured, difference, "within 3 dB"], "{corner}");
    }

    // check the delay table
    for (corner, predicted, measured, difference, check) in [
        ("tt_3v3_27", "3.00", "3.19", "-6.09", "miss, listed as pending"),
        ("ss_2v7_m40", "2.30", "2.38", "-3.52", "within 5%"),
        ("ff_3v6_125", "3.60", "3.83", "-5.99", "miss, listed as pending"),
    ] {
        let row = table_row(section(&text, "Delay"), &format!("| {corner} |"));
        assert_eq!(row[1..6], [predicted, measured, "us", difference, check], "{corner}");
    }

    // check the other rows and the predictions only
    assert!(!section(&text, "Other rows").contains("| delay |"), "delay has its own table");
    assert_eq!(table_row(&text, "| offset | ss_2v7_m40 |")[2..4], ["2.65", "3.09"]);
    assert_eq!(table_row(&text, "| cmrr | ss_2v7_m40 |")[2..4], ["76.40", "78.56"]);
    assert_eq!(table_row(&text, "| delay_bias_halved | ff_3v6_125 |")[3], "6.10");
}

#[test]
fn fault_table_reads_each_fault_run() {
    let prediction = format!("{FAULTS}/prediction.csv");
    let mut tables = Vec::new();
    for order in ["forward", "reversed"] {
        println!("fault predictions in {order} order");
        let folder = scratch(&format!("faults_{order}"));
        let prediction = if order == "forward" { PathBuf::from(&prediction) } else { reversed(&prediction, &folder) };
        let outcome = report(&prediction, Path::new(TT_VALUES), Path::new(PENDING_NONE), &folder);
        assert!(outcome.passed, "{}", outcome.stderr);
        let text = outcome.report.unwrap();
        let faults = section(&text, "Planted faults").to_string();
        assert!(faults.contains(&format!("`{FAULTS}/signoff/comparator.toml`")));

        // check each row against the fixture
        for expected in [
            [
                "tail_cascode_removed",
                "spec:cmrr",
                "50.25 dB at ss_2v7_m40",
                "55.25 dB",
                "ss_2v7_m40 sample 7",
                "caught",
            ],
            [
                "load_pmos_narrow",
                "spec:offset",
                "13.50 mV at ff_3v6_125",
                "-12.50 mV",
                "ff_3v6_125 vcm=0.9, 3sigma of 30 samples",
                "caught",
            ],
            [
                "second_stage_bias_halved",
                "spec:delay",
                "4.75 us at ff_3v6_125",
                "4.50 us",
                "ff_3v6_125 cload=1e-12 ibias=1.5e-07 vcm=0.9",
                "not caught, listed as pending",
            ],
            [
                "guard_ring_deleted",
                "command `make check-layout`",
                "not predicted",
                "the command exited with 2 and printed 'guard ring missing around'",
                "",
                "caught",
            ],
            ["input_pair_swapped", "spec:offset", "not predicted", "planted only at a release", "", "not planted"],
        ] {
            let row = table_row(&faults, &format!("| {} |", expected[0]));
            assert_eq!(row, expected, "{}", expected[0]);
        }
        let failed = table_row(&faults, "| tail_cascode_gate_on_ibias |");
        assert_eq!(failed[1..3], ["spec:mt_margin", "not predicted"]);
        assert!(failed[3].starts_with("the fault's build failed"), "signoff's text is shown: {}", failed[3]);
        assert_eq!(failed[5], "build failed");
        tables.push(faults);
    }
    assert_eq!(tables[0], tables[1]);
}

// Run the report on a copy of the fault project with one fault run replaced, or removed when no file is given
fn with_fault_run(name: &str, fault: &str, replacement: Option<&str>) -> (Outcome, PathBuf) {
    let folder = scratch(name);
    let project = folder.join("project");
    common::copy_tree(Path::new(FAULTS), &project);
    let fault_run = project.join(format!("built/signoff/comparator/faults/{fault}/run/report.json"));
    match replacement {
        Some(file) => {
            fs::copy(format!("{FAULTS}/{file}"), &fault_run).unwrap();
        }
        None => fs::remove_file(&fault_run).unwrap(),
    }
    let run = project.join("built/signoff/comparator/report.json");
    let outcome = report_from_run(&project.join("prediction.csv"), Path::new(TT_VALUES), Path::new(PENDING_NONE), &run, &folder);
    (outcome, fault_run)
}

#[test]
fn garbled_fault_text_is_refused() {
    println!("fault run whose delay text runs the unit into the number");
    let (outcome, fault_run) = with_fault_run("garbled_fault", "second_stage_bias_halved", Some("garbled_fault_run.json"));
    assert_refused(&outcome, &fault_run.display().to_string());
    assert!(outcome.stderr.contains("cannot read a figure from '4.5us (at most 5)"));
}

#[test]
fn missing_fault_run_report_is_refused() {
    println!("fault run of load_pmos_narrow without its report.json");
    let (outcome, fault_run) = with_fault_run("missing_fault_run", "load_pmos_narrow", None);
    assert_refused(&outcome, &fault_run.display().to_string());
    assert!(outcome.stderr.contains("the fault run of load_pmos_narrow cannot be read"));
}

#[test]
fn fault_run_that_disagrees_with_the_catch_is_refused() {
    println!("fault run of tail_cascode_removed left from another run");
    let (outcome, fault_run) = with_fault_run("stale_fault_run", "tail_cascode_removed", Some("stale_fault_run.json"));
    assert_refused(&outcome, &fault_run.display().to_string());
    assert!(outcome.stderr.contains("says tail_cascode_removed was caught at '55.25 dB"));
}

#[test]
fn run_outside_a_build_folder_is_refused() {
    println!("report.json that lies two folders below the project");
    let folder = scratch("run_outside");
    let run = "tests/cases/report_run.json";
    let prediction = tt_prediction(&folder, 81.0, 4.0);
    let outcome = report_from_run(&prediction, Path::new(TT_VALUES), Path::new(PENDING_NONE), Path::new(run), &folder);
    assert_refused(&outcome, run);
    assert!(outcome.stderr.contains("does not lie in build/signoff/NAME of a project"));
}
