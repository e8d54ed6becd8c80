// Monitor prediction table and datasheet

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use serde_json::Value;

mod common;
use common::{copy_tree, table_row};

const FIXTURES: &str = "tests/fixtures/monitor_run";
const HAND_RAMPS: &str = "tests/cases/monitor_report_ramps";
const PREDICTION: &str = "tests/cases/monitor_report_prediction.csv";
const LIMITS: &str = "signoff/monitor.limits.toml";

// which input file of a case a check edits
type Locate = fn(&Case) -> PathBuf;
type JsonEdit = fn(&mut Value);
type TextEdit = fn(&str) -> String;

/// Scratch copies of the inputs, which a test may edit before the report reads them.
struct Case {
    folder: PathBuf,
    prediction: PathBuf,
    run: PathBuf,
    ramps: PathBuf,
    limits: PathBuf,
}

struct Outcome {
    passed: bool,
    stderr: String,
    prediction: Option<String>,
    datasheet: Option<String>,
}

/// A case from the fixture runs, or with the typed-out ramp run case in place of the fixture's.
fn staged(name: &str, hand_ramps: bool) -> Case {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("monitor_report").join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    let run = folder.join("monitor");
    let ramps = folder.join("monitor-ramps");
    copy_tree(&Path::new(FIXTURES).join("monitor"), &run);
    let ramps_source = if hand_ramps { PathBuf::from(HAND_RAMPS) } else { Path::new(FIXTURES).join("monitor-slow") };
    copy_tree(&ramps_source, &ramps);
    let prediction = folder.join("prediction.csv");
    fs::copy(PREDICTION, &prediction).unwrap();
    let limits = folder.join("monitor.limits.toml");
    fs::copy(LIMITS, &limits).unwrap();
    Case { folder, prediction, run, ramps, limits }
}

fn report(case: &Case) -> Outcome {
    let out = case.folder.join("monitor_prediction.md");
    let datasheet = case.folder.join("monitor_datasheet.md");
    let _ = fs::remove_file(&out);
    let _ = fs::remove_file(&datasheet);
    let output = Command::new(env!("CARGO_BIN_EXE_jolly-pair"))
        .args(["monitor", "report", "--prediction"])
        .arg(&case.prediction)
        .arg("--run")
        .arg(&case.run)
        .arg("--ramps")
        .arg(&case.ramps)
        .arg("--limits")
        .arg(&case.limits)
        .arg("--out")
        .arg(&out)
        .arg("--datasheet")
        .arg(&datasheet)
        .output()
        .expect("the jolly-pair binary runs");
    let outcome = Outcome {
        passed: output.status.success(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
        prediction: fs::read_to_string(&out).ok(),
        datasheet: fs::read_to_string(&datasheet).ok(),
    };
    println!("{}: exit {}", case.folder.display(), if outcome.passed { "zero" } else { "non-zero" });
    print!("{}", String::from_utf8_lossy(&output.stdout));
    eprint!("{}", outcome.stderr);
    outcome
}

fn written(outcome: &Outcome) -> (&str, &str) {
    assert!(outcome.passed, "the report must pass: {}", outcome.stderr);
    (outcome.prediction.as_deref().unwrap(), outcome.datasheet.as_deref().unwrap())
}

fn assert_refused(outcome: &Outcome, named: &str) {
    assert!(!outcome.passed, "a bad input must fail");
    assert!(outcome.stderr.contains(named), "the error must name {named}: {}", outcome.stderr);
    assert!(outcome.prediction.is_none() && outcome.datasheet.is_none(), "no document may be written from a bad input");
}

// Cut the section under a heading, up to the next heading
fn section<'a>(text: &'a str, heading: &str) -> &'a str {
    let start = text.find(&format!("## {heading}\n")).unwrap_or_else(|| panic!("no section '{heading}'"));
    let rest = &text[start..];
    rest[3..].find("\n## ").map_or(rest, |end| &rest[..end + 3])
}

fn edit(path: &Path, change: impl Fn(&str) -> String) {
    let text = fs::read_to_string(path).unwrap();
    let changed = change(&text);
    assert_ne!(text, changed, "the edit of {} must change it", path.display());
    fs::write(path, changed).unwrap();
}

fn edit_json(path: &Path, change: impl Fn(&mut Value)) {
    let mut json: Value = serde_json::from_str(&fs::read_to_string(path).unwrap()).unwrap();
    change(&mut json);
    fs::write(path, serde_json::to_string_pretty(&json).unwrap()).unwrap();
}

fn values(run: &Path) -> PathBuf {
    run.join("spec").join("values.csv")
}

fn report_json(run: &Path) -> PathBuf {
    run.join("report.json")
}

// Drop the lines that start with a prefix
fn without(text: &str, prefix: &str) -> String {
    text.lines().filter(|line| !line.starts_with(prefix)).map(|line| format!("{line}\n")).collect()
}

/// The mean and the sample standard deviation, n - 1 in the denominator, as signoff takes them.
fn mean_and_sigma(samples: &[f64]) -> (f64, f64) {
    let mean = samples.iter().sum::<f64>() / samples.len() as f64;
    let squares: f64 = samples.iter().map(|sample| (sample - mean).powi(2)).sum();
    (mean, (squares / (samples.len() - 1) as f64).sqrt())
}

#[test]
fn fixture_runs_give_both_documents() {
    let case = staged("fixture", false);
    let outcome = report(&case);
    let (prediction, datasheet) = written(&outcome);
    assert!(prediction.starts_with("<!-- Generated by `jolly-pair monitor report`"), "the notice comes first");
    assert!(datasheet.starts_with("<!-- Generated by `jolly-pair monitor report`"), "the notice comes first");

    // the runs are named with their folders, verdicts and the commit
    for (run, verdict) in [(&case.run, "verdict OPEN"), (&case.ramps, "verdict PARTIAL")] {
        let named = format!("`{}` (run ", run.display());
        assert!(prediction.contains(&named) && prediction.contains(verdict), "the prediction table names {}", run.display());
    }
    assert!(prediction.contains("written on commit ") || prediction.contains("a tree that git could not name"));
    assert!(datasheet.contains("written on commit ") || datasheet.contains("a tree that git could not name"));

    // thresholds from the pair of values at each corner
    let row = table_row(section(prediction, "Thresholds"), "| falling | tt_3v3_27 |");
    println!("falling at tt: {row:?}");
    assert_eq!(row[2..].to_vec(), ["2.9005", "2.8996", "+0.87", "24.17", "28.57", "-4.40", "-15.4", "30"]);
    let row = table_row(section(datasheet, "Thresholds"), "| rising | ss_2v7_m40 |");
    println!("rising at ss: {row:?}");
    assert_eq!(row[2..7].to_vec(), ["3.0037", "31.37", "2.9723", "3.0350", "30"]);

    // the hysteresis of every sample
    let row = table_row(section(prediction, "Hysteresis"), "| tt_3v3_27 |");
    println!("hysteresis at tt: {row:?}");
    assert_eq!(row[1..].to_vec(), ["99.61", "99.79", "103.46", "107.70", "30", "-3.85", "no"]);
    let row = table_row(section(datasheet, "Hysteresis"), "| ff_3v6_125 |");
    assert_eq!(row[1..].to_vec(), ["98.91", "102.28", "107.08", "30", "at least 60, at most 140"]);

    // supply from the other run
    let row = table_row(section(prediction, "Supply current"), "| ff_3v6_125 |");
    println!("supply at ff: {row:?}");
    assert_eq!(row[1..].to_vec(), ["temp=125 vdd=3.6", "4.500", "4.547", "-0.047", "-1.0"]);
    let row = table_row(section(datasheet, "Electrical characteristics"), "| Supply current at 3.6 V and 125 C with ok high");
    assert_eq!(row[2..6].to_vec(), ["4.5467", "uA", "ff_3v6_125 temp=125 vdd=3.6", "met on the schematic"]);
    assert_eq!(row[6], format!("`{}`", case.run.display()));
    let row = table_row(section(datasheet, "Electrical characteristics"), "| Falling threshold within 1%");
    assert_eq!(row[5], "missed on the schematic (stretch)");

    // Predictions that signoff does not measure are listed apart.
    let only = section(prediction, "Predictions only");
    assert!(only.contains("| switch | tt_3v3_27 | ron over r_low | 0.00386 | ratio |"), "{only}");
}

#[test]
fn three_sigma_matches_the_fixture_samples() {
    // The 30 falling thresholds of the fixture run at tt, read from each sample's log.
    let samples: Vec<f64> = fs::read_to_string(Path::new(FIXTURES).join("slow_tt_falling_samples.txt"))
        .unwrap()
        .lines()
        .map(|line| line.strip_prefix("falling_v = ").unwrap().parse().unwrap())
        .collect();
    assert_eq!(samples.len(), 30);
    let (mean, sigma) = mean_and_sigma(&samples);
    println!("30 samples at tt: mean {mean:.6} V, 3 sigma {:.4} mV", 3.0 * sigma * 1e3);

    let case = staged("fixture_samples", false);
    let outcome = report(&case);
    let (prediction, datasheet) = written(&outcome);
    let row = table_row(section(prediction, "Thresholds"), "| falling | tt_3v3_27 |");
    assert_eq!(row[3], format!("{mean:.4}"));
    assert_eq!(row[6], format!("{:.2}", 3.0 * sigma * 1e3));
    let row = table_row(section(datasheet, "Thresholds"), "| falling | tt_3v3_27 |");
    assert_eq!(row[2..6].to_vec(), [format!("{mean:.4}"), format!("{:.2}", 3.0 * sigma * 1e3), format!("{:.4}", mean - 3.0 * sigma), format!("{:.4}", mean + 3.0 * sigma)]);
}

#[test]
fn three_sigma_by_hand_on_three_samples() {
    // falling at tt from 2.89, 2.90 and 2.92 V: mean 2.903333 V, deviations -13.33, -3.33 and 16.67 mV,
    // squares summing to 466.67 uV2, over n - 1 = 2 gives sigma 15.275 mV and 3 sigma 45.83 mV
    let case = staged("by_hand", true);
    let outcome = report(&case);
    let (prediction, datasheet) = written(&outcome);
    let row = table_row(section(prediction, "Thresholds"), "| falling | tt_3v3_27 |");
    println!("falling at tt: {row:?}");
    assert_eq!(row[3..9].to_vec(), ["2.9033", "-2.83", "24.17", "45.83", "-21.66", "-47.3"]);
    assert_eq!(row[9], "3");

    // falling at ff from 2.88, 2.90 and 2.94 V: sigma = sqrt(1866.7 uV2 / 2) = 30.55 mV, so 3 sigma 91.65 mV
    let row = table_row(section(datasheet, "Thresholds"), "| falling | ff_3v6_125 |");
    println!("falling at ff: {row:?}");
    assert_eq!(row[2..7].to_vec(), ["2.9067", "91.65", "2.8150", "2.9983", "3"]);
    let row = table_row(section(datasheet, "Electrical characteristics"), "| Falling threshold, 2.90 V within 2%");
    assert_eq!(row[5], "missed on the schematic", "the hand run misses the row at ff");

    // the hand figures above, by the test's own arithmetic in either order of the samples
    let mut samples = [2.88, 2.90, 2.94];
    let (mean, sigma) = mean_and_sigma(&samples);
    assert!((mean - 2.906667).abs() < 1e-6 && (3.0 * sigma - 0.091652).abs() < 1e-6);
    samples.reverse();
    assert_eq!(mean_and_sigma(&samples), (mean, sigma), "the order of the samples does not matter");
}

#[test]
fn least_and_greatest_in_both_orders() {
    let forward = staged("forward", true);
    let backward = staged("backward", true);

    // reverse the data rows of both runs
    for run in [&backward.run, &backward.ramps] {
        edit(&values(run), |text| {
            let lines: Vec<&str> = text.lines().collect();
            let header = lines.iter().position(|line| line.starts_with("row,")).unwrap();
            let mut out: Vec<&str> = lines[..=header].to_vec();
            out.extend(lines[header + 1..].iter().rev());
            out.join("\n") + "\n"
        });
    }
    let first = report(&forward);
    let second = report(&backward);
    let (forward_prediction, forward_sheet) = written(&first);
    let (backward_prediction, backward_sheet) = written(&second);

    // the greatest lies last at tt and first at ss, and the least in the middle at both
    for (prediction, datasheet) in [(forward_prediction, forward_sheet), (backward_prediction, backward_sheet)] {
        for corner in ["tt_3v3_27", "ss_2v7_m40"] {
            let row = table_row(section(datasheet, "Hysteresis"), &format!("| {corner} |"));
            println!("hysteresis at {corner}: {row:?}");
            assert_eq!(row[1..5].to_vec(), ["98.20", "101.53", "104.90", "3"]);
        }
        let row = table_row(section(prediction, "Hysteresis"), "| ff_3v6_125 |");
        assert_eq!(row[2..5].to_vec(), ["99.00", "99.50", "100.00"]);
        assert_eq!(row[7], "yes", "99.15 mV lies within 99.00 to 100.00 mV");

        // ss gives the upper value of each threshold first, tt the lower
        for corner in ["tt_3v3_27", "ss_2v7_m40"] {
            let row = table_row(section(datasheet, "Thresholds"), &format!("| rising | {corner} |"));
            assert_eq!(row[2..6].to_vec(), ["3.0100", "30.00", "2.9800", "3.0400"], "{corner}");
        }
        let row = table_row(section(datasheet, "Thresholds"), "| falling | ss_2v7_m40 |");
        assert_eq!(row[2..6].to_vec(), ["2.9000", "15.00", "2.8850", "2.9150"]);
    }
    // The folders differ in name only, so the tables are compared with the folder's name taken out.
    let tables = |text: &str| {
        text.lines().filter(|line| line.starts_with('|')).map(|line| line.replace("backward", "forward")).collect::<Vec<_>>()
    };
    assert_eq!(tables(forward_sheet), tables(backward_sheet), "the datasheet's tables do not depend on the order of the values");
    assert_eq!(tables(forward_prediction), tables(backward_prediction), "nor do the prediction tables");
}

#[test]
fn prediction_just_past_the_range_of_the_samples() {
    // The hand run's samples at ff span 99.00 to 100.00 mV, and both ends count as within.
    for (predicted, within) in [("98.99", "no"), ("99.00", "yes"), ("100.00", "yes"), ("100.01", "no")] {
        let case = staged(&format!("range_{predicted}"), true);
        edit(&case.prediction, |text| text.replacen("hysteresis,ff_3v6_125,nominal,99.15,mV", &format!("hysteresis,ff_3v6_125,nominal,{predicted},mV"), 1));
        let outcome = report(&case);
        let (prediction, _) = written(&outcome);
        let row = table_row(section(prediction, "Hysteresis"), "| ff_3v6_125 |");
        println!("predicted {predicted} mV: {row:?}");
        assert_eq!(row[7], within, "predicted {predicted} mV");
    }
}

#[test]
fn drift_fast_ramp_and_faults_of_a_full_run() {
    let case = staged("full", true);
    let outcome = report(&case);
    let (prediction, datasheet) = written(&outcome);

    // drift beside its prediction
    let row = table_row(section(prediction, "Drift"), "| ss_2v7_m40 |");
    println!("drift at ss: {row:?}");
    assert_eq!(row[1..].to_vec(), ["-40 C to 125 C", "0.07", "6.8", "mV", "-6.73"]);

    // fast-ramp rows at every corner
    let fast = section(datasheet, "Fast ramp");
    let row = table_row(fast, "| On the fast ramp, time from vdd falling through 2.90 V until ok is below the instantaneous vdd/2 | ss_2v7_m40 |");
    assert_eq!(row[3..].to_vec(), ["2.6", "us", "at most 5"]);
    let row = table_row(fast, "| On the fast ramp, crossings of ok through the instantaneous vdd/2 while vdd is above 1 V | ff_3v6_125 |");
    assert_eq!(row[3..].to_vec(), ["2", "edges", "at least 2, at most 2"]);
    assert!(!datasheet.contains("not measured"), "every row is measured in this case:\n{datasheet}");

    // the fault's figure from the run's report.json
    let row = table_row(section(datasheet, "Planted faults"), "| hysteresis_switch_off |");
    println!("fault: {row:?}");
    assert_eq!(row[1..6].to_vec(), ["monitor-ramps", "caught", "spec:hysteresis/schematic", "12.5 mV", "tt_3v3_27 sample 2"]);
    assert!(section(datasheet, "Planted faults").contains("planted no fault (signoff notes \"no [[fault]] is listed for this run\")"));
}

#[test]
fn rows_absent_from_the_runs_are_not_measured() {
    let case = staged("absent", false);
    let outcome = report(&case);
    let (prediction, datasheet) = written(&outcome);

    // The fixture runs have no fast or temperature bench, so those rows give the reason and no figure.
    for about in [
        "On the fast ramp, time from vdd falling through 2.90 V until ok is below the instantaneous vdd/2",
        "Falling threshold's greatest minus least value from -40 C to 125 C",
    ] {
        let row = table_row(section(datasheet, "Electrical characteristics"), &format!("| {about} |"));
        println!("{row:?}");
        assert_eq!(row[2], "not measured");
        assert_eq!(row[5], "not measured");
        assert!(row[4].is_empty() && row[6].is_empty(), "no place and no run for a row not measured: {row:?}");
    }
    let fast = section(datasheet, "Fast ramp");
    assert!(fast.contains("The row fast_fall was not measured, because"), "{fast}");
    assert!(fast.contains("says \"there is no [[bench]] named fast yet\""), "{fast}");
    for line in fast.lines().filter(|line| line.starts_with("| On the fast ramp")) {
        let cells: Vec<&str> = line.split('|').map(str::trim).collect();
        assert_eq!(cells[4], "not measured", "{line}");
    }
    let drift = section(prediction, "Drift");
    assert!(drift.contains("The drift was not measured, because") && drift.contains("named temperature yet"), "{drift}");
    let row = table_row(drift, "| tt_3v3_27 |");
    assert_eq!(row[3], "not measured");
    assert!(row[5].is_empty(), "no error without a measured figure: {row:?}");
    assert!(section(datasheet, "Planted faults").contains("left out the fault check"));
}

#[test]
fn a_row_that_a_run_refuses_is_not_measured() {
    // The supply run refuses its bench: no values, no figure, and an error item with signoff's reason.
    let case = staged("refused_supply", false);
    edit(&values(&case.run), |text| without(text, "supply"));
    edit_json(&report_json(&case.run), |json| {
        json["figures"] = serde_json::json!({});
        let items = json["checks"]["spec"]["items"].as_array_mut().unwrap();
        for item in items.iter_mut().filter(|item| item["name"] == "supply/schematic") {
            item["status"] = "error".into();
            item["text"] = "ngspice failed at every corner".into();
        }
        let notes = json["checks"]["spec"]["notes"].as_array_mut().unwrap();
        notes.retain(|note| !note.as_str().unwrap().starts_with("stretch row supply_stretch"));
        notes.push("stretch row supply_stretch, not measured: ngspice failed at every corner".into());
    });
    let outcome = report(&case);
    let (prediction, datasheet) = written(&outcome);
    let row = table_row(section(prediction, "Supply current"), "| tt_3v3_27 |");
    assert_eq!(row[2..].to_vec(), ["3.827", "not measured", "not measured", "not measured"]);
    assert!(section(prediction, "Supply current").contains("says \"ngspice failed at every corner\""));
    let row = table_row(section(datasheet, "Supply current"), "| Supply current at 3.6 V and 125 C with ok high");
    assert_eq!(row[1..4].to_vec(), ["every corner", "", "not measured"]);
}

#[test]
fn a_corner_absent_from_a_measured_row_is_not_measured_there() {
    let case = staged("no_ff_supply", false);
    edit(&values(&case.run), |text| without(text, "supply,ff_3v6_125"));
    edit_json(&report_json(&case.run), |json| {
        for key in ["spec.supply.schematic", "spec.supply_stretch.schematic"] {
            json["figures"][key] = 3.87396.into();
        }
    });
    let outcome = report(&case);
    let (prediction, datasheet) = written(&outcome);
    let row = table_row(section(prediction, "Supply current"), "| ff_3v6_125 |");
    assert_eq!(row[3], "not measured");
    let supply = section(datasheet, "Supply current");
    let row = table_row(supply, "| Supply current at 3.6 V and 125 C with ok high, ibias and divider included | ff_3v6_125 |");
    assert_eq!(row[3], "not measured");
    assert!(supply.contains("has no value at ff_3v6_125"), "{supply}");
}

#[test]
fn missing_files_fail() {
    let files: [(&str, Locate); 6] = [
        ("prediction", |case| case.prediction.clone()),
        ("limits", |case| case.limits.clone()),
        ("run report", |case| report_json(&case.run)),
        ("run values", |case| values(&case.run)),
        ("ramps report", |case| report_json(&case.ramps)),
        ("ramps values", |case| values(&case.ramps)),
    ];
    for (what, path) in files {
        let case = staged(&format!("missing_{}", what.replace(' ', "_")), false);
        let path = path(&case);
        fs::remove_file(&path).unwrap();
        println!("without the {what} file {}", path.display());
        assert_refused(&report(&case), &path.display().to_string());
    }
}

#[test]
fn missing_sections_fail() {
    let cases: [(&str, &str, Locate, JsonEdit); 4] = [
        ("no_spec", "has no spec check", |case| report_json(&case.ramps), |json| {
            json["checks"].as_object_mut().unwrap().remove("spec");
        }),
        ("no_verdict", "\"verdict\"", |case| report_json(&case.run), |json| {
            json.as_object_mut().unwrap().remove("verdict");
        }),
        ("no_not_run", "\"not_run\"", |case| report_json(&case.run), |json| {
            json.as_object_mut().unwrap().remove("not_run");
        }),
        ("no_faults", "has no faults check", |case| report_json(&case.run), |json| {
            json["checks"].as_object_mut().unwrap().remove("faults");
        }),
    ];
    for (name, message, path, change) in cases {
        let case = staged(name, false);
        edit_json(&path(&case), change);
        let outcome = report(&case);
        assert_refused(&outcome, message);
    }

    // a values file without its header
    let case = staged("no_header", false);
    edit(&values(&case.ramps), |text| without(text, "row,where"));
    assert_refused(&report(&case), "expected the header");

    // a prediction without the hysteresis at ss
    let case = staged("no_hysteresis", false);
    edit(&case.prediction, |text| without(text, "hysteresis,ss_2v7_m40"));
    assert_refused(&report(&case), "has no hysteresis row at ss_2v7_m40");
}

#[test]
fn garbled_values_fail() {
    let edits: [(&str, &str, Locate, TextEdit); 6] = [
        ("garbled_value", "is not a finite number", |case| values(&case.ramps), |text| {
            text.replacen("2.871057498942393", "2.87x1057", 1)
        }),
        ("garbled_prediction", "is not a finite number", |case| case.prediction.clone(), |text| {
            text.replacen("99.61", "nan", 1)
        }),
        ("third_value", "as 3 values", |case| values(&case.ramps), |text| {
            format!("{text}falling_threshold,\"tt_3v3_27, 3sigma of 30 samples\",2.9,V,schematic\n")
        }),
        ("no_statistic", "not '3sigma of N samples'", |case| values(&case.ramps), |text| {
            text.replacen("\"tt_3v3_27, 3sigma of 30 samples\"", "tt_3v3_27", 1)
        }),
        ("bad_sample", "not 'sample N'", |case| values(&case.ramps), |text| text.replacen("tt_3v3_27 sample 7,", "tt_3v3_27 sample seven,", 1)),
        ("open_quote", "a quote is not closed", |case| values(&case.run), |text| text.replacen("supply,", "supply,\"", 1)),
    ];
    for (name, message, path, change) in edits {
        let case = staged(name, false);
        edit(&path(&case), change);
        assert_refused(&report(&case), message);
    }

    // a figure that is not a number
    let case = staged("figure_text", false);
    edit_json(&report_json(&case.ramps), |json| json["figures"]["spec.hysteresis.schematic"] = "108.793".into());
    assert_refused(&report(&case), "is not a number");

    // a caught fault whose figure cannot be read
    let case = staged("garbled_fault", true);
    edit_json(&report_json(&case.ramps), |json| {
        json["checks"]["faults"]["items"][0]["text"] = "caught by spec:hysteresis/schematic: twelve mV".into();
    });
    assert_refused(&report(&case), "cannot read a figure of the fault hysteresis_switch_off");
}

#[test]
fn inconsistent_runs_fail() {
    // report.json's worst figure is none of the values
    let case = staged("stale_figure", false);
    edit_json(&report_json(&case.ramps), |json| json["figures"]["spec.hysteresis.schematic"] = 110.5.into());
    assert_refused(&report(&case), "so the two files come from different runs");

    // a verdict of met without any value
    let case = staged("met_without_values", false);
    edit(&values(&case.run), |text| without(text, "supply,"));
    edit_json(&report_json(&case.run), |json| {
        json["figures"].as_object_mut().unwrap().remove("spec.supply.schematic");
    });
    assert_refused(&report(&case), "holds no value of it");

    // both runs measure the supply
    let case = staged("twice", false);
    let supply = fs::read_to_string(values(&case.run)).unwrap().lines().filter(|line| line.starts_with("supply,")).collect::<Vec<_>>().join("\n");
    edit(&values(&case.ramps), |text| format!("{text}{supply}\n"));
    assert_refused(&report(&case), "hold values of supply");

    // the runs read different netlists
    let case = staged("two_netlists", false);
    edit_json(&report_json(&case.ramps), |json| json["inputs"]["cells/monitor.spice"] = "0".repeat(64).into());
    assert_refused(&report(&case), "the two runs read different netlists");

    // the same run given twice
    let case = staged("same_run", false);
    fs::remove_dir_all(&case.ramps).unwrap();
    copy_tree(&case.run, &case.ramps);
    assert_refused(&report(&case), "runs of the same name");

    // a value on another netlist than the schematic
    let case = staged("extracted", false);
    edit(&values(&case.run), |text| text.replacen("uA,schematic", "uA,extracted", 1));
    assert_refused(&report(&case), "has only its schematic netlist");
}

#[test]
fn the_committed_prediction_reads() {
    // The committed prediction of the sizer must carry every row that the table compares.
    let mut case = staged("committed_prediction", false);
    case.prediction = PathBuf::from("design/monitor_prediction.csv");
    let outcome = report(&case);
    let (prediction, _) = written(&outcome);
    assert!(prediction.contains("(its first line reads \"Generated by `jolly-pair monitor size`"), "{prediction}");
}
