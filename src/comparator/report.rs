// Prediction tables and fault table

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::Error;
use serde_json::Value;

use crate::comparator::datasheet::{self, RunRecord};
use crate::csv_rows::{self, parse_value, Rows};
use crate::report_text::{commit_note, escaped};

const PREDICTION_HEADER: &str = "row,corner,condition,value,unit";
const VALUES_HEADER: &str = "row,where,value,unit,netlist";
const MEASURED_ROWS: [&str; 6] = ["gain", "cmrr", "offset", "supply", "delay", "psrr"];
const GAIN_TOLERANCE_DB: f64 = 3.0;
const DELAY_TOLERANCE_PERCENT: f64 = 5.0;
const PENDING_PREFIX: &str = "jolly-pair:prediction:";
const DELAY_PENDING: &str = "delay:";
const BUILD_FAILED: &str = "the fault's build failed";
const NOT_PREDICTED: &str = "not predicted";

// fault, its prediction row, and the measured row whose worst it follows
const FAULT_PREDICTIONS: [(&str, &str, &str); 3] = [
    ("tail_cascode_removed", "cmrr_plain_tail", "cmrr"),
    ("load_pmos_narrow", "offset_load_narrow", "offset"),
    ("second_stage_bias_halved", "delay_bias_halved", "delay"),
];

pub struct Paths {
    pub prediction: PathBuf,
    pub values: PathBuf,
    pub run: PathBuf,
    pub pending: PathBuf,
    pub out: PathBuf,
    pub limits: PathBuf,
    pub verilog: PathBuf,
    pub datasheet: PathBuf,
}

struct Figure {
    row: String,
    corner: String,
    condition: String,
    value: f64,
    unit: String,
}

struct Table {
    figures: Vec<Figure>,
    note: Option<String>,
}

struct Worst {
    value: f64,
    unit: String,
}

#[derive(Clone, Copy, PartialEq)]
enum Check {
    Gain,
    Delay,
}

impl Check {
    fn row(self) -> &'static str {
        match self {
            Check::Gain => "gain",
            Check::Delay => "delay",
        }
    }

    fn key(self) -> String {
        match self {
            Check::Gain => PENDING_PREFIX.to_string(),
            Check::Delay => format!("{PENDING_PREFIX}{DELAY_PENDING}"),
        }
    }

    // in dB for gain, in percent of the measured figure for delay
    fn limit(self) -> f64 {
        match self {
            Check::Gain => GAIN_TOLERANCE_DB,
            Check::Delay => DELAY_TOLERANCE_PERCENT,
        }
    }

    fn tolerance(self) -> String {
        match self {
            Check::Gain => format!("{} dB", self.limit()),
            Check::Delay => format!("{}%", self.limit()),
        }
    }
}

struct Comparison {
    check: Check,
    corner: String,
    predicted: f64,
    measured: f64,
    unit: String,
    listed: Option<String>,
}

impl Comparison {
    // in dB for gain, in percent of the measured figure for delay
    fn difference(&self) -> f64 {
        match self.check {
            Check::Gain => self.predicted - self.measured,
            Check::Delay => (self.predicted - self.measured) / self.measured * 100.0,
        }
    }

    fn misses(&self) -> bool {
        self.difference().abs() > self.check.limit()
    }

    fn verdict(&self) -> String {
        let within = format!("within {}", self.check.tolerance());
        match (self.misses(), self.listed.is_some()) {
            (false, false) => within,
            (false, true) => format!("{within}, stale pending row"),
            (true, true) => "miss, listed as pending".to_string(),
            (true, false) => "miss".to_string(),
        }
    }
}

struct Listed {
    check: Check,
    corner: String,
    reason: String,
}

struct FaultRow {
    name: String,
    target: String,
    predicted: String,
    measured: String,
    place: String,
    verdict: String,
}

// Read rows under a fixed header; a file with a header but no rows fails here.
fn read_rows(path: &Path, header: &str) -> Result<Rows, Error> {
    let rows = csv_rows::read_rows(path, header)?;
    if rows.0.is_empty() {
        return Err(Error::file(path, "holds a header but no rows"));
    }
    Ok(rows)
}

fn read_prediction(path: &Path) -> Result<Table, Error> {
    let (rows, note) = read_rows(path, PREDICTION_HEADER)?;
    let mut figures = Vec::new();
    for (number, fields) in rows {
        let value = parse_value(&fields[3]).map_err(|cause| Error::file(path, format!("line {number}: {cause}")))?;
        if fields[0].trim().is_empty() || fields[1].trim().is_empty() {
            return Err(Error::file(path, format!("line {number}: row or corner is empty")));
        }
        figures.push(Figure {
            row: fields[0].trim().to_string(),
            corner: fields[1].trim().to_string(),
            condition: fields[2].trim().to_string(),
            value,
            unit: fields[4].trim().to_string(),
        });
    }
    Ok(Table { figures, note })
}

// Read signoff's values, each place split into its corner and condition
fn read_values(path: &Path) -> Result<Table, Error> {
    let (rows, _) = read_rows(path, VALUES_HEADER)?;
    let mut figures = Vec::new();
    for (number, fields) in rows {
        let value = parse_value(&fields[2]).map_err(|cause| Error::file(path, format!("line {number}: {cause}")))?;
        let place = fields[1].trim();
        let (corner, condition) = place.split_once(' ').unwrap_or((place, ""));
        if fields[0].trim().is_empty() || corner.is_empty() || fields[3].trim().is_empty() {
            return Err(Error::file(path, format!("line {number}: row, place or unit is empty")));
        }
        figures.push(Figure {
            row: fields[0].trim().to_string(),
            corner: corner.to_string(),
            condition: condition.trim().to_string(),
            value,
            unit: fields[3].trim().to_string(),
        });
    }
    Ok(Table { figures, note: None })
}

fn measured_kind(row: &str) -> bool {
    MEASURED_ROWS.contains(&row)
}

fn corners_of(table: &Table) -> Vec<String> {
    let mut corners: Vec<String> = Vec::new();
    for figure in table.figures.iter().filter(|figure| measured_kind(&figure.row)) {
        if !corners.contains(&figure.corner) {
            corners.push(figure.corner.clone());
        }
    }
    corners
}

fn select<'a>(table: &'a Table, row: &str, corner: &str) -> Vec<&'a Figure> {
    table.figures.iter().filter(|figure| figure.row == row && figure.corner == corner).collect()
}

fn common_unit(path: &Path, figures: &[&Figure]) -> Result<String, Error> {
    let unit = figures[0].unit.clone();
    if let Some(other) = figures.iter().find(|figure| figure.unit != unit) {
        return Err(Error::file(
            path,
            format!("{} at {} is given in both {} and {}", other.row, other.corner, unit, other.unit),
        ));
    }
    Ok(unit)
}

fn least(values: &[f64]) -> f64 {
    values.iter().copied().fold(f64::INFINITY, f64::min)
}

fn greatest(values: &[f64]) -> f64 {
    values.iter().copied().fold(f64::NEG_INFINITY, f64::max)
}

// Pick the worst figure of a row
fn worst_of(row: &str, values: &[f64]) -> f64 {
    match row {
        "gain" | "cmrr" | "psrr" => least(values),
        "offset" => greatest(&values.iter().map(|value| value.abs()).collect::<Vec<_>>()),
        _ => greatest(values),
    }
}

fn worst_measured(path: &Path, table: &Table, row: &str, corner: &str) -> Result<Option<Worst>, Error> {
    let figures = select(table, row, corner);
    if figures.is_empty() {
        return Ok(None);
    }
    let unit = common_unit(path, &figures)?;
    let values: Vec<f64> = figures.iter().map(|figure| figure.value).collect();
    Ok(Some(Worst { value: worst_of(row, &values), unit }))
}

// Pair each predicted offset mean with its 3 sigma
fn predicted_offsets(path: &Path, figures: &[&Figure]) -> Result<Vec<f64>, Error> {
    let mut groups: Vec<(String, Option<f64>, Option<f64>)> = Vec::new();
    for figure in figures {
        let (prefix, last) = match figure.condition.rsplit_once(' ') {
            Some((prefix, last)) => (prefix.to_string(), last),
            None => (String::new(), figure.condition.as_str()),
        };
        let index = match groups.iter().position(|group| group.0 == prefix) {
            Some(index) => index,
            None => {
                groups.push((prefix, None, None));
                groups.len() - 1
            }
        };
        match last {
            "mean" => groups[index].1 = Some(figure.value),
            "3sigma" => groups[index].2 = Some(figure.value),
            _ => {
                return Err(Error::file(
                    path,
                    format!("offset at {} '{}' ends in neither 'mean' nor '3sigma'", figure.corner, figure.condition),
                ))
            }
        }
    }

    let corner = &figures[0].corner;
    let mut offsets = Vec::new();
    for (prefix, mean, sigma) in groups {
        match (mean, sigma) {
            (Some(mean), Some(sigma)) => offsets.push(mean.abs() + sigma.abs()),
            _ => {
                return Err(Error::file(
                    path,
                    format!("offset at {corner} '{prefix}' needs both a mean and a 3sigma row"),
                ))
            }
        }
    }
    Ok(offsets)
}

fn worst_predicted(path: &Path, table: &Table, row: &str, corner: &str) -> Result<Option<Worst>, Error> {
    let figures = select(table, row, corner);
    if figures.is_empty() {
        return Ok(None);
    }
    let unit = common_unit(path, &figures)?;
    let value = if row == "offset" {
        greatest(&predicted_offsets(path, &figures)?)
    } else {
        worst_of(row, &figures.iter().map(|figure| figure.value).collect::<Vec<_>>())
    };
    Ok(Some(Worst { value, unit }))
}

// Read the listed prediction misses
fn read_pending(path: &Path) -> Result<Vec<Listed>, Error> {
    let text = fs::read_to_string(path).map_err(|error| Error::file(path, error))?;
    let mut listed = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let Some(rest) = key.strip_prefix(PENDING_PREFIX) else {
            continue;
        };
        let (check, corner) = match rest.strip_prefix(DELAY_PENDING) {
            Some(corner) => (Check::Delay, corner),
            None => (Check::Gain, rest),
        };
        if corner.is_empty() || corner.contains(':') || reason.trim().is_empty() {
            return Err(Error::file(
                path,
                format!(
                    "line {}: row '{key}' needs one corner after {PENDING_PREFIX} or {PENDING_PREFIX}{DELAY_PENDING}, \
                     and a reason",
                    index + 1
                ),
            ));
        }
        listed.push(Listed { check, corner: corner.to_string(), reason: reason.trim().to_string() });
    }
    Ok(listed)
}

// Set the worst predicted figure of a row beside the measured one
fn compare(
    paths: &Paths,
    prediction: &Table,
    values: &Table,
    listed: &[Listed],
    check: Check,
    corner: &str,
) -> Result<Comparison, Error> {
    let row = check.row();
    let predicted = worst_predicted(&paths.prediction, prediction, row, corner)?
        .ok_or_else(|| Error::file(&paths.prediction, format!("has no {row} row at {corner}")))?;
    let measured = worst_measured(&paths.values, values, row, corner)?
        .ok_or_else(|| Error::file(&paths.values, format!("has no {row} row at {corner}")))?;
    if predicted.unit != measured.unit {
        return Err(Error::file(
            &paths.prediction,
            format!("{row} at {corner} is in {}, but signoff measured it in {}", predicted.unit, measured.unit),
        ));
    }
    if check == Check::Delay && measured.value <= 0.0 {
        return Err(Error::file(
            &paths.values,
            format!("gives the worst delay at {corner} as {} {}, not positive", measured.value, measured.unit),
        ));
    }
    let listed = listed
        .iter()
        .find(|entry| entry.check == check && entry.corner == corner)
        .map(|entry| entry.reason.clone());
    Ok(Comparison {
        check,
        corner: corner.to_string(),
        predicted: predicted.value,
        measured: measured.value,
        unit: measured.unit,
        listed,
    })
}

// List the unlisted misses and the stale pending rows of each check
fn problems(pending: &Path, comparisons: &[Comparison], listed: &[Listed]) -> Vec<String> {
    let mut problems = Vec::new();
    for check in [Check::Gain, Check::Delay] {
        let ours = || comparisons.iter().filter(move |comparison| comparison.check == check);
        let unlisted: Vec<&str> = ours()
            .filter(|comparison| comparison.misses() && comparison.listed.is_none())
            .map(|comparison| comparison.corner.as_str())
            .collect();
        if !unlisted.is_empty() {
            problems.push(format!(
                "{} misses by more than {} at {}, not listed",
                check.row(),
                check.tolerance(),
                unlisted.join(", ")
            ));
        }

        let mut stale: Vec<&str> = Vec::new();
        for entry in listed.iter().filter(|entry| entry.check == check) {
            let misses = ours().any(|comparison| comparison.corner == entry.corner && comparison.misses());
            if !misses && !stale.contains(&entry.corner.as_str()) {
                stale.push(&entry.corner);
            }
        }
        if !stale.is_empty() {
            problems.push(format!(
                "{} lists {} rows for {}, where {} does not miss",
                pending.display(),
                check.key(),
                stale.join(", "),
                check.row()
            ));
        }
    }
    problems
}

fn read_json(path: &Path) -> Result<Value, Error> {
    let text = fs::read_to_string(path).map_err(|error| Error::file(path, error))?;
    serde_json::from_str(&text).map_err(|cause| Error::file(path, format!("is not JSON: {cause}")))
}

fn json_text<'a>(value: &'a Value, key: &str) -> Option<&'a str> {
    value.get(key).and_then(Value::as_str)
}

// Read "VALUE UNIT (LIMIT) at PLACE; N values ..." as signoff's spec check writes it
fn read_figure(text: &str) -> Option<(f64, String, String)> {
    let (head, rest) = text.split_once(" (")?;
    let (value, unit) = head.trim().split_once(' ')?;
    let value = value.parse::<f64>().ok().filter(|value| value.is_finite())?;
    let (_, after) = rest.split_once(") at ")?;
    let place = after.split_once("; ").map_or(after, |(place, _)| place).trim();
    if unit.trim().is_empty() || place.is_empty() {
        return None;
    }
    Some((value, unit.trim().to_string(), place.to_string()))
}

// Take the sizer's worst figure for a fault, with its corner
fn predicted_fault(path: &Path, table: &Table, fault: &str) -> Result<String, Error> {
    let Some((_, row, kind)) = FAULT_PREDICTIONS.iter().find(|(name, _, _)| *name == fault) else {
        return Ok(NOT_PREDICTED.to_string());
    };
    let figures: Vec<&Figure> = table.figures.iter().filter(|figure| figure.row == *row).collect();
    if figures.is_empty() {
        println!("{} has no {row} row, so {fault} is not predicted", path.display());
        return Ok(NOT_PREDICTED.to_string());
    }
    let unit = common_unit(path, &figures)?;
    let worst = worst_of(kind, &figures.iter().map(|figure| figure.value).collect::<Vec<_>>());
    let magnitude = |value: f64| if *kind == "offset" { value.abs() } else { value };
    let corner = figures.iter().find(|figure| magnitude(figure.value) == worst).map_or("", |figure| &figure.corner);
    Ok(format!("{} {unit} at {corner}", number(worst)))
}

// Read the figure of a fault's row from the fault run's own report
fn measured_fault(path: &Path, name: &str, fails: &str, item: &Value, run: &Path) -> Result<(String, String), Error> {
    let json = read_json(path)
        .map_err(|error| Error(format!("the fault run of {name} cannot be read, so its figure is missing: {error}")))?;
    let signoff_text = json_text(item, "text").unwrap_or_default();
    let Some(row) = fails.strip_prefix("spec:") else {
        return Ok((signoff_text.to_string(), String::new()));
    };
    let entry = json
        .pointer("/checks/spec/items")
        .and_then(Value::as_array)
        .and_then(|items| items.iter().find(|entry| json_text(entry, "name") == Some(row)))
        .ok_or_else(|| Error::file(path, format!("has no spec item {row}, which the fault {name} must fail")))?;
    let text = json_text(entry, "text").ok_or_else(|| Error::file(path, format!("spec item {row} has no text")))?;
    if json_text(entry, "status") == Some("error") {
        return Ok((text.to_string(), String::new()));
    }
    let figure = read_figure(text).ok_or_else(|| Error::file(path, format!("cannot read a figure from '{text}'")))?;

    // Check a catch against the fault run, to avoid tabling a run folder left from an older run.
    if let Some(caught) = signoff_text.strip_prefix(&format!("caught by {fails}: ")) {
        if read_figure(caught).as_ref() != Some(&figure) {
            return Err(Error::file(
                path,
                format!("gives {row} as '{text}', but {} says {name} was caught at '{caught}'", run.display()),
            ));
        }
    }
    Ok((format!("{} {}", number(figure.0), figure.1), figure.2))
}

// Give signoff's verdict on a fault in words
fn fault_verdict(item: &Value) -> String {
    let status = json_text(item, "status").unwrap_or_default();
    let text = json_text(item, "text").unwrap_or_default();
    match status {
        "pass" => "caught".to_string(),
        "fail" if item.get("pending").is_some() => "not caught, listed as pending".to_string(),
        "fail" => "not caught".to_string(),
        "error" if text.starts_with(BUILD_FAILED) => "build failed".to_string(),
        other => other.to_string(),
    }
}

// Table each planted fault from the configuration and the runs beside report.json
fn read_faults(paths: &Paths, design: &str, prediction: &Table) -> Result<(PathBuf, Vec<FaultRow>), Error> {
    // Find the project three folders above the run, because signoff writes its run into build/signoff/NAME.
    let folder = paths.run.parent().unwrap_or(Path::new(""));
    let project = folder.ancestors().nth(3).ok_or_else(|| {
        Error::file(&paths.run, "does not lie in build/signoff/NAME of a project, so its configuration cannot be found")
    })?;
    let config_path = project.join("signoff").join(format!("{design}.toml"));
    let config_text = fs::read_to_string(&config_path).map_err(|error| {
        let cause = format!("cannot be read ({error}), and it is looked for three folders above the run's folder");
        Error::file(&config_path, cause)
    })?;
    let config: toml::Table =
        config_text.parse().map_err(|cause| Error::file(&config_path, format!("is not TOML: {cause}")))?;
    let entries = match config.get("fault") {
        Some(toml::Value::Array(entries)) => entries.clone(),
        Some(_) => return Err(Error::file(&config_path, "holds a fault that is not a [[fault]] list")),
        None => Vec::new(),
    };

    // take signoff's verdicts
    let json = read_json(&paths.run)?;
    let release = json
        .get("release")
        .and_then(Value::as_bool)
        .ok_or_else(|| Error::file(&paths.run, "has no \"release\" flag"))?;
    let items: Vec<Value> = json.pointer("/checks/faults/items").and_then(Value::as_array).cloned().unwrap_or_default();
    for item in &items {
        if json_text(item, "name").is_none() || json_text(item, "status").is_none() || json_text(item, "text").is_none()
        {
            return Err(Error::file(&paths.run, "holds a faults item that lacks a name, a status or a text"));
        }
    }

    // match each configured fault to its verdict and run
    let mut rows = Vec::new();
    for entry in &entries {
        let text_of = |key: &str| entry.get(key).and_then(toml::Value::as_str).map(str::to_string);
        let stem = || {
            let patch = text_of("patch")?;
            Path::new(&patch).file_stem().map(|stem| stem.to_string_lossy().into_owned())
        };
        let name: String = text_of("name")
            .or_else(stem)
            .ok_or_else(|| Error::file(&config_path, "holds a fault with neither a name nor a patch"))?
            .chars()
            .map(|character| if character.is_alphanumeric() || "_.-".contains(character) { character } else { '_' })
            .collect();
        let fails = text_of("fails");
        let target = match (&fails, text_of("command")) {
            (Some(fails), _) => fails.clone(),
            (None, Some(command)) => format!("command `{command}`"),
            (None, None) => {
                return Err(Error::file(&config_path, format!("gives the fault {name} neither fails nor command")))
            }
        };
        let predicted = predicted_fault(&paths.prediction, prediction, &name)?;

        let Some(item) = items.iter().find(|item| json_text(item, "name") == Some(name.as_str())) else {
            let release_only = entry.get("release").and_then(toml::Value::as_bool).unwrap_or(false);
            if release_only && !release {
                let measured = "planted only at a release".to_string();
                let verdict = "not planted".to_string();
                rows.push(FaultRow { name, target, predicted, measured, place: String::new(), verdict });
                continue;
            }
            return Err(Error::file(
                &paths.run,
                format!("has no verdict on the fault {name} of {}, so signoff must run again", config_path.display()),
            ));
        };
        let signoff_text = json_text(item, "text").unwrap_or_default();
        let build_failed = json_text(item, "status") == Some("error") && signoff_text.starts_with(BUILD_FAILED);
        let (measured, place) = match &fails {
            Some(fails) if !build_failed => {
                let run_report = folder.join("faults").join(&name).join("run").join("report.json");
                measured_fault(&run_report, &name, fails, item, &paths.run)?
            }
            _ => (signoff_text.to_string(), String::new()),
        };
        rows.push(FaultRow { verdict: fault_verdict(item), name, target, predicted, measured, place });
    }

    // refuse a verdict on a fault that the configuration lost
    for item in &items {
        let name = json_text(item, "name").unwrap_or_default();
        if !rows.iter().any(|row| row.name == name) {
            return Err(Error::file(
                &paths.run,
                format!("holds a verdict on the fault {name}, which {} does not plant", config_path.display()),
            ));
        }
    }
    Ok((config_path, rows))
}

fn number(value: f64) -> String {
    format!("{value:.2}")
}

fn cell(worst: &Option<Worst>, missing: &str) -> String {
    worst.as_ref().map(|worst| number(worst.value)).unwrap_or_else(|| missing.to_string())
}


struct Findings<'a> {
    comparisons: &'a [Comparison],
    listed: &'a [Listed],
    corners: &'a [String],
    config: &'a Path,
    faults: &'a [FaultRow],
}

fn write_report(
    paths: &Paths,
    prediction: &Table,
    values: &Table,
    run: &RunRecord,
    findings: &Findings,
) -> Result<String, Error> {
    let mut text = String::new();
    let corners = findings.corners;
    let of_check = |check: Check| findings.comparisons.iter().filter(move |comparison| comparison.check == check);

    // notice and the run
    let _ = writeln!(
        text,
        "<!-- Generated by jolly-pair report from {} and {}; rerun make report rather than editing this file. -->\n",
        paths.prediction.display(),
        paths.values.display()
    );
    let _ = writeln!(text, "# Predicted and measured figures\n");
    let generator = match &prediction.note {
        Some(note) if !note.is_empty() => format!(" (its first line reads \"{note}\")"),
        _ => " (it does not name its generator)".to_string(),
    };
    let run_folder = paths.run.parent().map(|folder| folder.display().to_string()).unwrap_or_default();
    let _ = writeln!(
        text,
        "You can read here how far each figure that the sizer predicted lies from the figure that signoff measured \
         on the extracted netlist. The predictions were read from `{}`{generator}. The measured figures were read \
         from `{}`, written by `signoff run signoff/{}.toml` into `{run_folder}` with the verdict {}. The table was \
         written on {}.\n",
        paths.prediction.display(),
        paths.values.display(),
        run.name,
        run.verdict,
        commit_note()
    );
    let _ = writeln!(
        text,
        "Each figure is the worst over the conditions of its row at that corner. That is the least gain, CMRR \
         and PSRR, the greatest supply current and delay, and the greatest offset magnitude (|mean| + 3 sigma).\n"
    );

    // gain table
    let _ = writeln!(text, "## Gain\n");
    let _ = writeln!(
        text,
        "The difference is the predicted gain minus the measured gain. A corner where the two differ by more \
         than {GAIN_TOLERANCE_DB} dB is a miss, and a miss must be listed in `{}` as `{}CORNER`.\n",
        paths.pending.display(),
        Check::Gain.key()
    );
    let _ = writeln!(text, "| Corner | Predicted (dB) | Measured (dB) | Difference (dB) | Check |");
    let _ = writeln!(text, "|---|---|---|---|---|");
    for gain in of_check(Check::Gain) {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {:+.2} | {} |",
            gain.corner,
            number(gain.predicted),
            number(gain.measured),
            gain.difference(),
            gain.verdict()
        );
    }

    // delay table
    let _ = writeln!(text, "\n## Delay\n");
    let _ = writeln!(
        text,
        "The delay at a corner is the greatest over both edges and both common-mode voltages. The difference is \
         the predicted delay minus the measured delay, in percent of the measured delay. A corner where the two \
         differ by more than {DELAY_TOLERANCE_PERCENT}% is a miss, and a miss must be listed in `{}` as `{}CORNER`. \
         The sizer also predicts the delay at crossings that signoff does not run, and those are given under \
         Predictions only.\n",
        paths.pending.display(),
        Check::Delay.key()
    );
    let _ = writeln!(text, "| Corner | Predicted | Measured | Unit | Difference (%) | Check |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    for delay in of_check(Check::Delay) {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {:+.2} | {} |",
            delay.corner,
            number(delay.predicted),
            number(delay.measured),
            delay.unit,
            delay.difference(),
            delay.verdict()
        );
    }
    let mut unknown: Vec<String> = Vec::new();
    for entry in findings.listed.iter().filter(|entry| !corners.contains(&entry.corner)) {
        let key = format!("{}{}", entry.check.key(), entry.corner);
        if !unknown.contains(&key) {
            unknown.push(key);
        }
    }
    if !unknown.is_empty() {
        let _ = writeln!(text, "\nThe pending file also lists corners that neither file has ({}).", unknown.join(", "));
    }

    // other measured rows
    let _ = writeln!(text, "\n## Other rows\n");
    let _ = writeln!(text, "| Row | Corner | Predicted | Measured | Unit |");
    let _ = writeln!(text, "|---|---|---|---|---|");
    for row in MEASURED_ROWS.iter().filter(|row| **row != "gain" && **row != "delay") {
        for corner in corners {
            let predicted = worst_predicted(&paths.prediction, prediction, row, corner)?;
            let measured = worst_measured(&paths.values, values, row, corner)?;
            let unit = match (&predicted, &measured) {
                (Some(predicted), Some(measured)) if predicted.unit != measured.unit => {
                    return Err(Error::file(
                        &paths.prediction,
                        format!(
                            "{row} at {corner} is in {}, but signoff measured it in {}",
                            predicted.unit, measured.unit
                        ),
                    ))
                }
                (Some(worst), _) | (None, Some(worst)) => worst.unit.clone(),
                (None, None) => continue,
            };
            let _ = writeln!(
                text,
                "| {row} | {corner} | {} | {} | {unit} |",
                cell(&predicted, NOT_PREDICTED),
                cell(&measured, "not measured")
            );
        }
    }

    // planted faults
    let _ = writeln!(text, "\n## Planted faults\n");
    if findings.faults.is_empty() {
        let _ = writeln!(text, "`{}` plants no fault.", findings.config.display());
    } else {
        let _ = writeln!(
            text,
            "Signoff plants each fault of `{}` in a copy of the project and runs the row that must catch it. The \
             verdict is signoff's own, read from `{}`, and the measured figure is the worst that the fault run \
             found, read from `{run_folder}/faults/NAME/run/report.json`. The predicted figure is the worst over the \
             corners of the prediction, which is the least CMRR with a plain tail, the greatest offset with the \
             narrowed load and the greatest delay with the sink bias halved. A fault that a command must catch has \
             no figure, so the text that signoff printed is given instead, as it is for a fault whose build failed.\n",
            findings.config.display(),
            paths.run.display()
        );
        let _ = writeln!(text, "| Fault | Must fail | Predicted | Measured | Where | Verdict |");
        let _ = writeln!(text, "|---|---|---|---|---|---|");
        for fault in findings.faults {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} |",
                fault.name,
                escaped(&fault.target),
                fault.predicted,
                escaped(&fault.measured),
                escaped(&fault.place),
                fault.verdict
            );
        }
    }

    // prediction-only rows
    let only: Vec<&Figure> = prediction
        .figures
        .iter()
        .filter(|figure| !measured_kind(&figure.row) || !corners.contains(&figure.corner))
        .collect();
    if !only.is_empty() {
        let _ = writeln!(text, "\n## Predictions only\n");
        let _ = writeln!(
            text,
            "The rows below are not measured by signoff, or lie at a crossing that signoff does not run, so only \
             the prediction is given.\n"
        );
        let _ = writeln!(text, "| Row | Corner | Condition | Predicted | Unit |");
        let _ = writeln!(text, "|---|---|---|---|---|");
        for figure in only {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} |",
                figure.row,
                figure.corner,
                figure.condition,
                number(figure.value),
                figure.unit
            );
        }
    }
    Ok(text)
}

pub fn run(paths: &Paths) -> Result<(), Error> {
    // read every input before writing
    let prediction = read_prediction(&paths.prediction)?;
    println!("read {} predicted figures from {}", prediction.figures.len(), paths.prediction.display());
    let values = read_values(&paths.values)?;
    println!("read {} measured values from {}", values.figures.len(), paths.values.display());
    let run = datasheet::read_run(&paths.run)?;
    let listed = read_pending(&paths.pending)?;
    let limits = crate::limits::read(&paths.limits)?;

    // build the datasheet and the model
    let delays = datasheet::edge_delays(&paths.run, &run, &limits)?;
    let model = datasheet::verilog(&run, &paths.run, &delays)?;
    let inputs = datasheet::Inputs { run: &paths.run, limits: &paths.limits, verilog: &paths.verilog };
    let sheet = datasheet::datasheet(&inputs, &run, &limits, &delays, &commit_note())?;

    // gather the corners that signoff ran, demanding gain and delay at each
    let mut corners = corners_of(&values);
    for figure in prediction.figures.iter().filter(|figure| figure.row == Check::Gain.row()) {
        if !corners.contains(&figure.corner) {
            corners.push(figure.corner.clone());
        }
    }
    let mut comparisons = Vec::new();
    for check in [Check::Gain, Check::Delay] {
        for corner in &corners {
            comparisons.push(compare(paths, &prediction, &values, &listed, check, corner)?);
        }
    }

    // read the planted faults and their runs
    let (config, faults) = read_faults(paths, &run.name, &prediction)?;
    println!("read {} planted faults of {} and their runs", faults.len(), config.display());

    // report each comparison and fault
    for comparison in &comparisons {
        let unit = if comparison.check == Check::Gain { " dB" } else { "%" };
        println!(
            "{} at {}: predicted {:.2} {}, measured {:.2} {}, difference {:+.2}{unit}, {}",
            comparison.check.row(),
            comparison.corner,
            comparison.predicted,
            comparison.unit,
            comparison.measured,
            comparison.unit,
            comparison.difference(),
            comparison.verdict()
        );
    }
    for fault in &faults {
        let place = if fault.place.is_empty() { String::new() } else { format!(" at {}", fault.place) };
        println!(
            "fault {} ({}): predicted {}, measured {}{place}, {}",
            fault.name, fault.target, fault.predicted, fault.measured, fault.verdict
        );
    }
    let problems = problems(&paths.pending, &comparisons, &listed);

    // write the table, the datasheet and the model
    let findings =
        Findings { comparisons: &comparisons, listed: &listed, corners: &corners, config: &config, faults: &faults };
    let text = write_report(paths, &prediction, &values, &run, &findings)?;
    for (path, text) in [(&paths.out, text), (&paths.datasheet, sheet), (&paths.verilog, model)] {
        if let Some(parent) = path.parent().filter(|parent| !parent.as_os_str().is_empty()) {
            fs::create_dir_all(parent).map_err(|error| Error::file(parent, error))?;
        }
        fs::write(path, text).map_err(|error| Error::file(path, error))?;
        println!("wrote {}", path.display());
    }
    println!(
        "model delays {} ns rising and {} ns falling, signoff's worst of each edge in {}",
        delays.rise.nanoseconds(),
        delays.fall.nanoseconds(),
        paths.run.display()
    );

    // judge the gain and delay checks
    if problems.is_empty() {
        println!("gain and delay checks passed at {} corners", corners.len());
        Ok(())
    } else {
        Err(Error(format!("prediction check failed: {}", problems.join("; "))))
    }
}
