// Monitor prediction table and datasheet

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use serde_json::Value;

use crate::limits::{self, CornerSpec, Row, Specification};
use crate::symbol::monitor_pins;
use crate::csv_rows::{parse_value, read_rows};
use crate::report_text::{commit_note, escaped, plain, significant};
use crate::Error;

const PREDICTION_HEADER: &str = "row,corner,condition,value,unit";
const VALUES_HEADER: &str = "row,where,value,unit,netlist";
const NETLIST: &str = "schematic";
const CELL_NETLIST: &str = "cells/monitor.spice";
const CONFIGURATION: &str = "monitor";
const THRESHOLDS: [(&str, &str); 2] = [("falling_threshold", "falling"), ("rising_threshold", "rising")];
const HYSTERESIS: &str = "hysteresis";
const SUPPLY: &str = "supply";
const DRIFT: &str = "drift";
const FAST_RISE: &str = "fast_rise";

// Rows with one predicted figure a corner: name, heading and the words for it
const SCALARS: [(&str, &str, &str); 2] = [(DRIFT, "Drift", "drift"), (FAST_RISE, "Fast rise", "fast rise")];
const FAST_ROWS: [&str; 3] = ["fast_fall", "fast_rise", "fast_edges"];
const NOMINAL: &str = "nominal";
const THREE_SIGMA: &str = "3sigma";
const NOT_MEASURED: &str = "not measured";
const NOT_PREDICTED: &str = "not predicted";
const CAUGHT_BY: &str = "caught by ";

// The monitor's benches run the comparator's schematic netlist, and the fast rise holds only there.
const FAST_RISE_NETLIST: &str = "with the comparator's schematic netlist. With the comparator's extracted netlist in \
    its place, the fast rise fails its limit at tt_3v3_27 and ss_2v7_m40";

pub struct Paths {
    pub prediction: PathBuf,
    pub run: PathBuf,
    pub limits: PathBuf,
    pub out: PathBuf,
    pub datasheet: PathBuf,
}

struct Figure {
    row: String,
    corner: String,
    condition: String,
    value: f64,
    unit: String,
}

struct Prediction {
    path: PathBuf,
    figures: Vec<Figure>,
    note: Option<String>,
}

/// signoff's verdict on one item of a check, or on a stretch row from its note.
struct Item {
    name: String,
    status: String,
    text: String,
}

enum Faults {
    LeftOut,
    Judged { items: Vec<Item>, notes: Vec<String> },
}

/// One signoff run: its report.json and its spec/values.csv.
struct Run {
    folder: PathBuf,
    report: PathBuf,
    values_path: PathBuf,
    version: String,
    name: String,
    verdict: String,
    not_run: Vec<String>,
    figures: Vec<(String, f64)>,
    items: Vec<Item>,
    stretch: Vec<Item>,
    faults: Faults,
    inputs: Vec<(String, String)>,
    values: Vec<Figure>,
}

impl Run {
    fn figure(&self, key: &str) -> Option<f64> {
        self.figures.iter().find(|(name, _)| name == key).map(|(_, value)| *value)
    }

    fn item(&self, name: &str) -> Option<&Item> {
        self.items.iter().find(|item| item.name == name)
    }

    /// signoff's verdict on a row: the schematic item, because the monitor has no layout, or the stretch note.
    fn verdict(&self, row: &Row) -> Option<&Item> {
        if row.stretch {
            self.stretch.iter().find(|item| item.name == row.name)
        } else {
            self.item(&format!("{}/schematic", row.name)).or_else(|| self.item(&row.name))
        }
    }

    fn measures(&self, row: &str) -> bool {
        self.values.iter().any(|figure| figure.row == row)
    }

    fn label(&self) -> String {
        format!("`{}` (run {}, verdict {})", self.folder.display(), self.name, self.verdict)
    }
}

/// Where a row's figures come from: the run, or why it measured none.
enum Source<'a> {
    Measured { run: &'a Run, verdict: &'a Item, worst: f64 },
    Missing { reason: String },
}

fn read_prediction(path: &Path) -> Result<Prediction, Error> {
    let (rows, note) = read_rows(path, PREDICTION_HEADER)?;
    if rows.is_empty() {
        return Err(Error::file(path, "holds a header but no rows"));
    }
    let mut figures = Vec::new();
    for (number, fields) in rows {
        let value = parse_value(&fields[3]).map_err(|cause| Error::file(path, format!("line {number}: {cause}")))?;
        if fields[0].trim().is_empty() || fields[1].trim().is_empty() || fields[4].trim().is_empty() {
            return Err(Error::file(path, format!("line {number}: row, corner or unit is empty")));
        }
        figures.push(Figure {
            row: fields[0].trim().to_string(),
            corner: fields[1].trim().to_string(),
            condition: fields[2].trim().to_string(),
            value,
            unit: fields[4].trim().to_string(),
        });
    }
    Ok(Prediction { path: path.to_path_buf(), figures, note })
}

// Read signoff's values, each place split into its corner and condition
fn read_values(path: &Path) -> Result<Vec<Figure>, Error> {
    let (rows, _) = read_rows(path, VALUES_HEADER)?;
    let mut figures = Vec::new();
    for (number, fields) in rows {
        let refuse = |cause: String| Error::file(path, format!("line {number}: {cause}"));
        let value = parse_value(&fields[2]).map_err(refuse)?;
        let place = fields[1].trim();
        let split = place.find([' ', ',']).unwrap_or(place.len());
        let (corner, condition) = place.split_at(split);
        let condition = condition.trim_start_matches(',').trim();
        if fields[0].trim().is_empty() || corner.is_empty() || fields[3].trim().is_empty() {
            return Err(refuse("row, place or unit is empty".into()));
        }
        if fields[4].trim() != NETLIST {
            return Err(refuse(format!(
                "gives {} on the '{}' netlist, but the monitor has only its schematic netlist in this release",
                fields[0].trim(),
                fields[4].trim()
            )));
        }
        figures.push(Figure {
            row: fields[0].trim().to_string(),
            corner: corner.to_string(),
            condition: condition.to_string(),
            value,
            unit: fields[3].trim().to_string(),
        });
    }
    Ok(figures)
}

fn read_items(value: &Value, what: &str, refuse: &dyn Fn(String) -> Error) -> Result<Vec<Item>, Error> {
    let items = value.get("items").and_then(Value::as_array).ok_or_else(|| refuse(format!("the {what} check has no items")))?;
    let mut read = Vec::new();
    for item in items {
        let field = |key: &str| {
            item.get(key)
                .and_then(Value::as_str)
                .map(str::to_string)
                .ok_or_else(|| refuse(format!("an item of the {what} check has no \"{key}\" string")))
        };
        read.push(Item { name: field("name")?, status: field("status")?, text: field("text")? });
    }
    Ok(read)
}

fn read_notes(value: &Value, what: &str, refuse: &dyn Fn(String) -> Error) -> Result<Vec<String>, Error> {
    let notes = value.get("notes").and_then(Value::as_array).ok_or_else(|| refuse(format!("the {what} check has no notes")))?;
    notes
        .iter()
        .map(|note| note.as_str().map(str::to_string).ok_or_else(|| refuse(format!("a note of the {what} check is not a string"))))
        .collect()
}

// Read a run folder's report.json and spec/values.csv
fn read_run(folder: &Path) -> Result<Run, Error> {
    let report = folder.join("report.json");
    let values_path = folder.join("spec").join("values.csv");
    let text = fs::read_to_string(&report).map_err(|error| Error::file(&report, error))?;
    let json: Value = serde_json::from_str(&text).map_err(|cause| Error::file(&report, format!("is not JSON: {cause}")))?;
    let refuse = |what: String| Error::file(&report, what);
    let text_of = |key: &str| {
        json.get(key).and_then(Value::as_str).map(str::to_string).ok_or_else(|| refuse(format!("has no top-level \"{key}\" string")))
    };
    let object_of = |key: &str| json.get(key).and_then(Value::as_object).ok_or_else(|| refuse(format!("has no top-level \"{key}\" object")));

    // take the figures, the inputs and the checks left out
    let mut figures = Vec::new();
    for (key, value) in object_of("figures")? {
        match value.as_f64() {
            Some(number) if number.is_finite() => figures.push((key.clone(), number)),
            _ => return Err(refuse(format!("figure \"{key}\" is not a number"))),
        }
    }
    let mut inputs = Vec::new();
    for (file, hash) in object_of("inputs")? {
        let hash = hash.as_str().ok_or_else(|| refuse(format!("input \"{file}\" has no hash string")))?;
        inputs.push((file.clone(), hash.to_string()));
    }
    let not_run = json
        .get("not_run")
        .and_then(Value::as_array)
        .ok_or_else(|| refuse("has no top-level \"not_run\" list".into()))?
        .iter()
        .map(|item| item.as_str().map(str::to_string).ok_or_else(|| refuse("\"not_run\" holds a non-string".into())))
        .collect::<Result<Vec<_>, _>>()?;

    // take the spec check's items and its stretch notes
    let checks = object_of("checks")?;
    let spec = checks.get("spec").ok_or_else(|| refuse("has no spec check, so no row was judged".into()))?;
    let items = read_items(spec, "spec", &refuse)?;
    let mut stretch = Vec::new();
    for note in read_notes(spec, "spec", &refuse)? {
        let Some(rest) = note.strip_prefix("stretch row ") else {
            continue;
        };
        let (row, status, text) = rest
            .split_once(", ")
            .and_then(|(row, rest)| rest.split_once(": ").map(|(status, text)| (row, status, text)))
            .ok_or_else(|| refuse(format!("cannot read the spec note '{note}'")))?;
        stretch.push(Item { name: row.into(), status: status.into(), text: text.into() });
    }

    // take the fault check, unless the run left it out
    let faults = match checks.get("faults") {
        Some(body) => Faults::Judged { items: read_items(body, "faults", &refuse)?, notes: read_notes(body, "faults", &refuse)? },
        None if not_run.iter().any(|check| check == "faults") => Faults::LeftOut,
        None => return Err(refuse("has no faults check, and does not list it as not run".into())),
    };

    let values = read_values(&values_path)?;
    Ok(Run {
        folder: folder.to_path_buf(),
        report: report.clone(),
        values_path,
        version: text_of("version")?,
        name: text_of("name")?,
        verdict: text_of("verdict")?,
        not_run,
        figures,
        items,
        stretch,
        faults,
        inputs,
        values,
    })
}

// Check that the run is the monitor's and names the netlist it simulated
fn check_run(run: &Run) -> Result<(), Error> {
    if run.name != CONFIGURATION {
        return Err(Error::file(
            &run.report,
            format!("holds a run named {}, so it is not the run of the {CONFIGURATION} configuration", run.name),
        ));
    }
    if !run.inputs.iter().any(|(file, _)| file == CELL_NETLIST) {
        return Err(Error::file(&run.report, format!("does not list {CELL_NETLIST} among its inputs")));
    }
    Ok(())
}

fn same(one: f64, other: f64) -> bool {
    (one - other).abs() <= 1e-9 * one.abs().max(other.abs()).max(1e-12)
}

// Take a row's figures from the run, or gather why it has none
fn source<'a>(run: &'a Run, row: &Row, limits: &Specification) -> Result<Source<'a>, Error> {
    let key = format!("spec.{}.schematic", row.name);
    if !run.measures(&row.name) {
        if run.figure(&key).is_some() {
            return Err(Error::file(&run.report, format!("has the figure {key}, but {} holds no value of {}", run.values_path.display(), row.name)));
        }
        let Some(verdict) = run.verdict(row) else {
            return Ok(Source::Missing { reason: format!("`{}` gives no verdict on the row", run.folder.display()) });
        };
        if verdict.status == "pass" || verdict.status.starts_with("met") {
            return Err(Error::file(
                &run.report,
                format!("says {} is met ('{}'), but {} holds no value of it", row.name, verdict.text, run.values_path.display()),
            ));
        }
        return Ok(Source::Missing { reason: format!("`{}` says \"{}\"", run.folder.display(), verdict.text) });
    }

    // check the verdict and the worst figure against the values
    let verdict = run.verdict(row).ok_or_else(|| {
        Error::file(&run.report, format!("gives no verdict on {}, although {} holds its figures", row.name, run.values_path.display()))
    })?;
    let worst = run.figure(&key).ok_or_else(|| Error::file(&run.report, format!("has no figure {key}, although {} holds the row", run.values_path.display())))?;
    if !run.values.iter().any(|figure| figure.row == row.name && same(figure.value, worst)) {
        return Err(Error(format!(
            "{} gives {key} as {worst}, which is none of the values of {} in {}, so the two files come from different runs",
            run.report.display(),
            row.name,
            run.values_path.display()
        )));
    }

    // check each value's corner, and that a row without a spread gives one value a place
    let mut places: Vec<(&str, &str)> = Vec::new();
    for figure in run.values.iter().filter(|figure| figure.row == row.name) {
        if !limits.corners.iter().any(|corner| corner.name == figure.corner) {
            return Err(Error::file(
                &run.values_path,
                format!("gives {} at {}, a corner that the limits do not list", row.name, figure.corner),
            ));
        }
        if figure.condition.starts_with("3sigma of ") {
            continue;
        }
        let place = (figure.corner.as_str(), figure.condition.as_str());
        if places.contains(&place) {
            let at = [place.0, place.1].iter().filter(|part| !part.is_empty()).copied().collect::<Vec<_>>().join(" ");
            return Err(Error::file(&run.values_path, format!("gives {} at {at} twice", row.name)));
        }
        places.push(place);
    }
    Ok(Source::Measured { run, verdict, worst })
}

fn corners_of<'a>(row: &Row, limits: &'a Specification) -> Vec<&'a CornerSpec> {
    limits.corners.iter().filter(|corner| row.corners.as_ref().is_none_or(|names| names.contains(&corner.name))).collect()
}

fn common_unit(path: &Path, figures: &[&Figure]) -> Result<String, Error> {
    let unit = figures[0].unit.clone();
    if let Some(other) = figures.iter().find(|figure| figure.unit != unit) {
        return Err(Error::file(path, format!("{} at {} is given in both {} and {}", other.row, other.corner, unit, other.unit)));
    }
    Ok(unit)
}

fn least(values: &[f64]) -> f64 {
    values.iter().copied().fold(f64::INFINITY, f64::min)
}

fn greatest(values: &[f64]) -> f64 {
    values.iter().copied().fold(f64::NEG_INFINITY, f64::max)
}

/// Mean and 3 sigma of a row at one corner, from signoff's two values, mean - 3 sigma and mean + 3 sigma.
struct Spread {
    mean: f64,
    three_sigma: f64,
    low: f64,
    high: f64,
    samples: usize,
    unit: String,
}

fn spread(path: &Path, row: &str, corner: &str, figures: &[&Figure]) -> Result<Spread, Error> {
    if figures.len() != 2 {
        return Err(Error::file(path, format!("gives {row} at {corner} as {} values, not the two of mean - 3 sigma and mean + 3 sigma", figures.len())));
    }
    let mut samples = None;
    for figure in figures {
        let count = figure
            .condition
            .strip_prefix("3sigma of ")
            .and_then(|rest| rest.strip_suffix(" samples"))
            .and_then(|count| count.parse::<usize>().ok())
            .ok_or_else(|| Error::file(path, format!("gives {row} at {corner} as '{}', not '3sigma of N samples'", figure.condition)))?;
        if samples.is_some_and(|samples| samples != count) {
            return Err(Error::file(path, format!("gives {row} at {corner} over two sample counts")));
        }
        samples = Some(count);
    }
    let unit = common_unit(path, figures)?;
    let values: Vec<f64> = figures.iter().map(|figure| figure.value).collect();
    let (low, high) = (least(&values), greatest(&values));
    Ok(Spread { mean: (low + high) / 2.0, three_sigma: (high - low) / 2.0, low, high, samples: samples.unwrap_or(0), unit })
}

/// The least, mean and greatest of a row's samples at one corner.
struct Samples {
    least: f64,
    mean: f64,
    greatest: f64,
    count: usize,
    unit: String,
}

fn samples(path: &Path, row: &str, corner: &str, figures: &[&Figure]) -> Result<Samples, Error> {
    let mut numbers: Vec<usize> = Vec::new();
    for figure in figures {
        let number = figure
            .condition
            .strip_prefix("sample ")
            .and_then(|number| number.parse::<usize>().ok())
            .ok_or_else(|| Error::file(path, format!("gives {row} at {corner} as '{}', not 'sample N'", figure.condition)))?;
        if numbers.contains(&number) {
            return Err(Error::file(path, format!("gives {row} at {corner} sample {number} twice")));
        }
        numbers.push(number);
    }
    let unit = common_unit(path, figures)?;
    let values: Vec<f64> = figures.iter().map(|figure| figure.value).collect();
    Ok(Samples {
        least: least(&values),
        mean: values.iter().sum::<f64>() / values.len() as f64,
        greatest: greatest(&values),
        count: values.len(),
        unit,
    })
}

// Give the scale of a unit to its base unit
fn scale(unit: &str) -> Option<(&'static str, f64)> {
    let found = match unit {
        "V" => ("V", 1.0),
        "mV" => ("V", 1e-3),
        "uV" => ("V", 1e-6),
        "A" => ("A", 1.0),
        "mA" => ("A", 1e-3),
        "uA" => ("A", 1e-6),
        "nA" => ("A", 1e-9),
        "s" => ("s", 1.0),
        "ms" => ("s", 1e-3),
        "us" => ("s", 1e-6),
        "ns" => ("s", 1e-9),
        _ => return None,
    };
    Some(found)
}

fn convert(value: f64, from: &str, to: &str) -> Result<f64, String> {
    if from == to {
        return Ok(value);
    }
    match (scale(from), scale(to)) {
        (Some((base, factor)), Some((other, into))) if base == other => Ok(value * factor / into),
        _ => Err(format!("cannot convert {from} into {to}")),
    }
}

fn fixed(value: f64, decimals: usize) -> String {
    format!("{value:.decimals$}")
}

fn signed(value: f64, decimals: usize) -> String {
    format!("{value:+.decimals$}")
}

fn limit_text(row: &Row) -> String {
    match (row.min, row.max) {
        (Some(min), Some(max)) => format!("at least {}, at most {}", plain(min), plain(max)),
        (Some(min), None) => format!("at least {}", plain(min)),
        (None, Some(max)) => format!("at most {}", plain(max)),
        (None, None) => String::new(),
    }
}

// Give signoff's verdict on a row in words
fn status_text(row: &Row, verdict: &Item) -> String {
    let word = match verdict.status.as_str() {
        "pass" => "met on the schematic",
        "fail" => "missed on the schematic",
        other => other,
    };
    if row.stretch && !word.ends_with("(stretch)") {
        format!("{word} (stretch)")
    } else {
        word.to_string()
    }
}

// Read where a row's worst value fell from signoff's text, "VALUE UNIT (LIMIT) at PLACE; N values ..."
fn place_of(text: &str) -> Option<&str> {
    let (_, after) = text.split_once(") at ")?;
    Some(after.split_once("; ").map_or(after, |(place, _)| place).trim())
}

// Read "VALUE UNIT (LIMIT) at PLACE; N values ..." as signoff's spec check writes it
fn read_figure(text: &str) -> Option<(f64, String, String)> {
    let (head, _) = text.split_once(" (")?;
    let (value, unit) = head.trim().split_once(' ')?;
    let value = value.parse::<f64>().ok().filter(|value| value.is_finite())?;
    let place = place_of(text)?;
    if unit.trim().is_empty() || place.is_empty() {
        return None;
    }
    Some((value, unit.trim().to_string(), place.to_string()))
}

fn verdict_meaning(verdict: &str) -> &'static str {
    match verdict {
        "PASS" => "every check passed",
        "OPEN" => "every item that failed is listed as pending",
        "PARTIAL" => "some checks were left out",
        "FAIL" => "an item failed that is not listed as pending",
        _ => "its meaning is signoff's own",
    }
}

fn predicted<'a>(prediction: &'a Prediction, row: &str, corner: &str, condition: &str) -> Option<&'a Figure> {
    prediction.figures.iter().find(|figure| figure.row == row && figure.corner == corner && figure.condition == condition)
}

fn require<'a>(prediction: &'a Prediction, row: &str, corner: &str, condition: &str) -> Result<&'a Figure, Error> {
    predicted(prediction, row, corner, condition)
        .ok_or_else(|| Error::file(&prediction.path, format!("has no {row} row at {corner} with the condition '{condition}'")))
}

fn in_unit(path: &Path, value: f64, from: &str, to: &str) -> Result<f64, Error> {
    convert(value, from, to).map_err(|cause| Error::file(path, cause))
}

/// Everything both documents are written from.
struct Inputs<'a> {
    paths: &'a Paths,
    prediction: &'a Prediction,
    run: &'a Run,
    limits: &'a Specification,
    sources: Vec<(&'a Row, Source<'a>)>,
    written_on: String,
}

impl<'a> Inputs<'a> {
    fn source(&self, name: &str) -> Result<(&'a Row, &Source<'a>), Error> {
        self.sources
            .iter()
            .find(|(row, _)| row.name == name && !row.stretch)
            .map(|(row, source)| (*row, source))
            .ok_or_else(|| Error::file(&self.paths.limits, format!("has no row {name}")))
    }
}

fn missing_sentence(about: &str, reason: &str) -> String {
    format!("{about} was not measured, because {reason}.\n")
}

// Take a measured row's values at one corner, or say why the corner has none
fn corner_values<'a>(source: &Source<'a>, name: &str, corner: &str, notes: &mut String) -> Option<(&'a Run, Vec<&'a Figure>)> {
    let Source::Measured { run, verdict, .. } = source else {
        return None;
    };
    let run: &'a Run = run;
    let values: Vec<&'a Figure> = run.values.iter().filter(|figure| figure.row == name && figure.corner == corner).collect();
    if values.is_empty() {
        let _ = writeln!(
            notes,
            "The row {name} has no value at {corner} in `{}`, so it was not measured there. signoff's verdict on the row reads \"{}\".",
            run.values_path.display(),
            verdict.text
        );
        return None;
    }
    Some((run, values))
}

fn not_measured(count: usize) -> Vec<String> {
    vec![NOT_MEASURED.to_string(); count]
}

// Write the prediction table
fn prediction_text(inputs: &Inputs) -> Result<String, Error> {
    let paths = inputs.paths;
    let prediction = inputs.prediction;
    let limits = inputs.limits;
    let mut text = String::new();

    // notice and the run
    let _ = writeln!(
        text,
        "<!-- Generated by `jolly-pair monitor report` (src/monitor/report.rs) from {} and {}; rerun make monitor-report rather than editing this file. -->\n",
        paths.prediction.display(),
        paths.run.display()
    );
    let _ = writeln!(text, "# Predicted and measured figures of the monitor\n");
    let generator = match &prediction.note {
        Some(note) if !note.is_empty() => format!(" (its first line reads \"{note}\")"),
        _ => " (it does not name its generator)".to_string(),
    };
    let _ = writeln!(
        text,
        "You can read here how far each figure that the sizer predicted for the brown-out monitor lies from the figure \
         that signoff measured on the monitor's schematic netlist. The predictions were read from `{}`{generator}. The \
         measured figures were read from the sign-off run in {}. The tables were written on {}.\n",
        paths.prediction.display(),
        inputs.run.label(),
        inputs.written_on
    );
    let _ = writeln!(text, "Every error is the predicted figure minus the measured one, and a percentage is taken of the measured figure.\n");

    // thresholds
    let _ = writeln!(text, "## Thresholds\n");
    let _ = writeln!(
        text,
        "Signoff gives each threshold at a corner as two values, the mean of the samples minus 3 sigma and the mean plus \
         3 sigma, where sigma is the standard deviation of the samples with n - 1 in its denominator. The measured mean \
         is the middle of the two values and the measured 3 sigma is half their distance. The sizer's nominal threshold \
         is compared with the measured mean.\n"
    );
    let _ = writeln!(
        text,
        "| Threshold | Corner | Predicted (V) | Measured mean (V) | Error (mV) | Predicted 3 sigma (mV) | Measured 3 sigma (mV) | 3 sigma error (mV) | 3 sigma error (%) | Samples |"
    );
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|");
    let mut notes = String::new();
    for (name, word) in THRESHOLDS {
        let (row, source) = inputs.source(name)?;
        if let Source::Missing { reason } = source {
            notes.push_str(&missing_sentence(&format!("The {word} threshold"), reason));
        }
        for corner in corners_of(row, limits) {
            let nominal = require(prediction, name, &corner.name, NOMINAL)?;
            let sigma = require(prediction, name, &corner.name, THREE_SIGMA)?;
            let nominal_v = in_unit(&prediction.path, nominal.value, &nominal.unit, "V")?;
            let sigma_mv = in_unit(&prediction.path, sigma.value, &sigma.unit, "mV")?;
            let cells = match corner_values(source, name, &corner.name, &mut notes) {
                Some((run, figures)) => {
                    let found = spread(&run.values_path, name, &corner.name, &figures)?;
                    let mean_v = in_unit(&run.values_path, found.mean, &found.unit, "V")?;
                    let measured_mv = in_unit(&run.values_path, found.three_sigma, &found.unit, "mV")?;
                    vec![
                        fixed(mean_v, 4),
                        signed((nominal_v - mean_v) * 1e3, 2),
                        fixed(measured_mv, 2),
                        signed(sigma_mv - measured_mv, 2),
                        signed((sigma_mv - measured_mv) / measured_mv * 100.0, 1),
                        found.samples.to_string(),
                    ]
                }
                None => not_measured(6),
            };
            let _ = writeln!(
                text,
                "| {word} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
                corner.name,
                fixed(nominal_v, 4),
                cells[0],
                cells[1],
                fixed(sigma_mv, 2),
                cells[2],
                cells[3],
                cells[4],
                cells[5]
            );
        }
    }
    if !notes.is_empty() {
        let _ = write!(text, "\n{notes}");
    }

    // hysteresis
    let _ = writeln!(text, "\n## Hysteresis\n");
    let _ = writeln!(
        text,
        "Signoff gives the hysteresis of every sample. The sizer's nominal hysteresis is compared with the mean of the \
         samples and with their range.\n"
    );
    let _ = writeln!(
        text,
        "| Corner | Predicted (mV) | Least (mV) | Mean (mV) | Greatest (mV) | Samples | Error to the mean (mV) | Within the samples |"
    );
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
    let mut notes = String::new();
    let (row, source) = inputs.source(HYSTERESIS)?;
    if let Source::Missing { reason } = source {
        notes.push_str(&missing_sentence("The hysteresis", reason));
    }
    for corner in corners_of(row, limits) {
        let nominal = require(prediction, HYSTERESIS, &corner.name, NOMINAL)?;
        let predicted_mv = in_unit(&prediction.path, nominal.value, &nominal.unit, "mV")?;
        let cells = match corner_values(source, HYSTERESIS, &corner.name, &mut notes) {
            Some((run, figures)) => {
                let found = samples(&run.values_path, HYSTERESIS, &corner.name, &figures)?;
                let millivolts = |value: f64| in_unit(&run.values_path, value, &found.unit, "mV");
                let (least_mv, mean_mv, greatest_mv) = (millivolts(found.least)?, millivolts(found.mean)?, millivolts(found.greatest)?);
                let within = if (least_mv..=greatest_mv).contains(&predicted_mv) { "yes" } else { "no" };
                vec![
                    fixed(least_mv, 2),
                    fixed(mean_mv, 2),
                    fixed(greatest_mv, 2),
                    found.count.to_string(),
                    signed(predicted_mv - mean_mv, 2),
                    within.to_string(),
                ]
            }
            None => not_measured(6),
        };
        let _ = writeln!(text, "| {} | {} | {} |", corner.name, fixed(predicted_mv, 2), cells.join(" | "));
    }
    if !notes.is_empty() {
        let _ = write!(text, "\n{notes}");
    }

    // supply
    let _ = writeln!(text, "\n## Supply current\n");
    let (row, source) = inputs.source(SUPPLY)?;
    let _ = writeln!(text, "The sizer predicts the supply current with the divider, under the row's condition ({}).\n", row.about);
    let _ = writeln!(text, "| Corner | Condition | Predicted (uA) | Measured (uA) | Error (uA) | Error (%) |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    let mut notes = String::new();
    if let Source::Missing { reason } = source {
        notes.push_str(&missing_sentence("The supply current", reason));
    }
    for corner in corners_of(row, limits) {
        let figures: Vec<&Figure> = prediction.figures.iter().filter(|figure| figure.row == SUPPLY && figure.corner == corner.name).collect();
        let [figure] = figures.as_slice() else {
            return Err(Error::file(&prediction.path, format!("must hold exactly one {SUPPLY} row at {}, found {}", corner.name, figures.len())));
        };
        let predicted_ua = in_unit(&prediction.path, figure.value, &figure.unit, "uA")?;
        let Some((run, values)) = corner_values(source, SUPPLY, &corner.name, &mut notes) else {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {NOT_MEASURED} | {NOT_MEASURED} | {NOT_MEASURED} |",
                corner.name,
                figure.condition,
                fixed(predicted_ua, 3)
            );
            continue;
        };
        for value in values {
            let measured_ua = in_unit(&run.values_path, value.value, &value.unit, "uA")?;
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} |",
                corner.name,
                value.condition,
                fixed(predicted_ua, 3),
                fixed(measured_ua, 3),
                signed(predicted_ua - measured_ua, 3),
                signed((predicted_ua - measured_ua) / measured_ua * 100.0, 1)
            );
        }
    }
    if !notes.is_empty() {
        let _ = write!(text, "\n{notes}");
    }

    // drift and fast rise, one figure a corner
    for (name, heading, subject) in SCALARS {
        let _ = writeln!(text, "\n## {heading}\n");
        if name == FAST_RISE {
            let _ = writeln!(
                text,
                "The sizer gives the ibias node's charging time on the fast ramp. It is no bound on the fast rise, \
                 because the start-up of vcasc, which the tail needs, can exceed it. The measured figures are \
                 {FAST_RISE_NETLIST}.\n"
            );
        }
        let (row, source) = inputs.source(name)?;
        let drifts: Vec<&Figure> = prediction.figures.iter().filter(|figure| figure.row == name).collect();
        let mut notes = String::new();
        if let Source::Missing { reason } = source {
            notes.push_str(&missing_sentence(&format!("The {subject}"), reason));
        }
        let measured = matches!(source, Source::Measured { .. });
        if drifts.is_empty() {
            let _ = writeln!(text, "The sizer does not predict the {subject}.\n");
        }
        if !drifts.is_empty() || measured {
            let _ = writeln!(text, "| Corner | Condition | Predicted | Measured | Unit | Error |");
            let _ = writeln!(text, "|---|---|---|---|---|---|");
            for corner in corners_of(row, limits) {
                let at: Vec<&&Figure> = drifts.iter().filter(|figure| figure.corner == corner.name).collect();
                let predicted = match at.as_slice() {
                    [] => None,
                    [figure] => Some((in_unit(&prediction.path, figure.value, &figure.unit, &row.unit)?, figure.condition.as_str())),
                    _ => return Err(Error::file(&prediction.path, format!("holds {} {name} rows at {}, not one", at.len(), corner.name))),
                };
                let predicted_cell = predicted.map_or(NOT_PREDICTED.to_string(), |(value, _)| plain(value));
                let condition = predicted.map_or("", |(_, condition)| condition);
                let Some((run, values)) = corner_values(source, name, &corner.name, &mut notes) else {
                    let _ = writeln!(text, "| {} | {condition} | {predicted_cell} | {NOT_MEASURED} | {} |  |", corner.name, row.unit);
                    continue;
                };
                for value in values {
                    let measured = in_unit(&run.values_path, value.value, &value.unit, &row.unit)?;
                    let error = predicted.map_or(String::new(), |(predicted, _)| signed(predicted - measured, 2));
                    let shown = if value.condition.is_empty() { condition } else { value.condition.as_str() };
                    let _ = writeln!(
                        text,
                        "| {} | {shown} | {predicted_cell} | {} | {} | {error} |",
                        corner.name,
                        plain(measured),
                        row.unit
                    );
                }
            }
            let _ = writeln!(text);
        }
        if !notes.is_empty() {
            let _ = write!(text, "{notes}");
        }
    }

    // prediction-only rows
    let compared = |figure: &Figure| {
        let known = [THRESHOLDS[0].0, THRESHOLDS[1].0, HYSTERESIS, SUPPLY, DRIFT, FAST_RISE].contains(&figure.row.as_str());
        known && limits.corners.iter().any(|corner| corner.name == figure.corner)
    };
    let only: Vec<&Figure> = prediction.figures.iter().filter(|figure| !compared(figure)).collect();
    if !only.is_empty() {
        let _ = writeln!(text, "\n## Predictions only\n");
        let _ = writeln!(text, "Signoff measures none of these rows, so only the prediction is given.\n");
        let _ = writeln!(text, "| Row | Corner | Condition | Predicted | Unit |");
        let _ = writeln!(text, "|---|---|---|---|---|");
        for figure in only {
            let _ = writeln!(text, "| {} | {} | {} | {} | {} |", figure.row, figure.corner, figure.condition, plain(figure.value), figure.unit);
        }
    }
    Ok(text)
}

fn pin_function(pin: &str) -> Option<(&'static str, &'static str)> {
    let found = match pin {
        "vdd" => ("supply", "Positive supply, and the voltage that the monitor watches"),
        "vss" => ("supply", "Ground, also the body of every NMOS device and every rhigh unit"),
        "vref" => ("input", "Reference voltage, compared with the divider's tap"),
        "ibias" => ("input", "Bias current of the comparator, sunk to vss by a diode-connected NMOS inside it"),
        "ok" => ("output", "High while vdd is above the falling threshold, low from then until vdd rises above the rising threshold"),
        _ => return None,
    };
    Some(found)
}

fn setting(key: &str, value: f64) -> String {
    let (factor, unit) = match key {
        "vdd" | "vref" => (1.0, " V"),
        "ibias" => (1e9, " nA"),
        "cload" => (1e12, " pF"),
        _ => (1.0, ""),
    };
    format!("{key} {}{unit}", plain(value * factor))
}

// Table every value of rows that are neither sampled nor given as a spread, corner by corner
fn value_rows(text: &mut String, inputs: &Inputs, names: &[&str]) -> Result<(), Error> {
    let _ = writeln!(text, "| Parameter | Corner | Condition | Value | Unit | Limit |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    let mut notes = String::new();
    for name in names {
        let (row, source) = inputs.source(name)?;
        if let Source::Missing { reason } = source {
            let _ = writeln!(text, "| {} | every corner |  | {NOT_MEASURED} | {} | {} |", escaped(&row.about), row.unit, limit_text(row));
            notes.push_str(&missing_sentence(&format!("The row {name}"), reason));
            continue;
        }
        for corner in corners_of(row, inputs.limits) {
            let Some((_, values)) = corner_values(source, name, &corner.name, &mut notes) else {
                let _ = writeln!(text, "| {} | {} |  | {NOT_MEASURED} | {} | {} |", escaped(&row.about), corner.name, row.unit, limit_text(row));
                continue;
            };
            for value in values {
                let _ = writeln!(
                    text,
                    "| {} | {} | {} | {} | {} | {} |",
                    escaped(&row.about),
                    corner.name,
                    value.condition,
                    plain(value.value),
                    value.unit,
                    limit_text(row)
                );
            }
        }
    }
    if !notes.is_empty() {
        let _ = write!(text, "\n{notes}");
    }
    Ok(())
}

// Write the datasheet
fn datasheet_text(inputs: &Inputs) -> Result<String, Error> {
    let paths = inputs.paths;
    let limits = inputs.limits;
    let run = inputs.run;
    let mut text = String::new();

    // notice and design
    let _ = writeln!(
        text,
        "<!-- Generated by `jolly-pair monitor report` (src/monitor/report.rs) from {} and {}; rerun make monitor-report rather than editing this file. -->\n",
        paths.run.display(),
        paths.limits.display()
    );
    let _ = writeln!(text, "# monitor datasheet\n");
    let _ = writeln!(
        text,
        "The brown-out monitor on IHP SG13G2 watches vdd and drives ok low when vdd falls below its falling threshold, \
         and high again once vdd rises above its rising threshold. A divider of rhigh units from vdd to vss feeds its \
         tap to the comparator's inp, and vref drives the comparator's inn. Two inverters buffer the comparator's output \
         to ok. While ok is low, an hv NMOS switch shorts the lowest segment of the divider, which raises the tap and so \
         sets the hysteresis. The comparator takes its bias from the current that you feed into ibias.\n"
    );
    let _ = writeln!(
        text,
        "The monitor has no layout in this release. Every figure here was therefore simulated on the netlist written \
         from its schematic, and signoff judges each row's schematic item while the row's layout item stays pending.\n"
    );

    // pins
    let _ = writeln!(text, "## Pins\n");
    let _ = writeln!(text, "The pins are listed in the order of the netlist and of the xschem symbol `cells/monitor.sym`.\n");
    let _ = writeln!(text, "| Pin | Direction | Direction on the symbol | Function |");
    let _ = writeln!(text, "|---|---|---|---|");
    for pin in monitor_pins() {
        let (direction, function) =
            pin_function(&pin.name).ok_or_else(|| Error(format!("pin {} has no description for the datasheet", pin.name)))?;
        let _ = writeln!(text, "| {} | {direction} | {} | {function} |", pin.name, pin.direction);
    }

    // run
    let _ = writeln!(text, "\n## Sign-off run\n");
    let _ = writeln!(
        text,
        "The figures come from one run of signoff on the monitor's schematic netlist. The table gives its verdict, \
         the checks it left out and the rows it measured. The datasheet was written on {}.\n",
        inputs.written_on
    );
    let _ = writeln!(text, "| Run | Folder | signoff | Verdict | Checks left out | Rows measured |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    let measured: Vec<&str> = limits.rows.iter().filter(|row| run.measures(&row.name)).map(|row| row.name.as_str()).collect();
    let left_out = if run.not_run.is_empty() { "none".to_string() } else { run.not_run.join(", ") };
    let measured = if measured.is_empty() { "none".to_string() } else { measured.join(", ") };
    let _ = writeln!(
        text,
        "| {} | `{}` | {} | {}, so {} | {left_out} | {measured} |",
        run.name,
        run.folder.display(),
        run.version,
        run.verdict,
        verdict_meaning(&run.verdict)
    );

    // corners
    let _ = writeln!(text, "\n## Corners\n");
    let _ = writeln!(
        text,
        "The specification in `{}` must hold at each of these corners. The ramp benches drive vdd themselves, so a \
         corner's vdd sets only the benches that hold vdd.\n",
        paths.limits.display()
    );
    let _ = writeln!(text, "| Corner | Process | vdd (V) | Temperature (C) | Resistor corner | Settings |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    for corner in &limits.corners {
        let settings: Vec<String> = corner.params.iter().map(|(key, value)| setting(key, *value)).collect();
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} |",
            corner.name,
            corner.process,
            plain(corner.vdd),
            plain(corner.temp),
            corner.res.as_deref().unwrap_or("typical"),
            settings.join(", ")
        );
    }

    // summary
    let _ = writeln!(text, "\n## Electrical characteristics\n");
    let _ = writeln!(
        text,
        "Every figure and verdict in this table is signoff's own. The figure is the worst value of the row over every \
         corner and sample, and Where gives the place where it fell. A stretch row is a goal beyond the specification \
         and does not gate sign-off. The sections below give each row at each corner.\n"
    );
    let _ = writeln!(text, "| Parameter | Limit | Worst | Unit | Where | Status |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    let mut notes = String::new();
    for (row, source) in &inputs.sources {
        let (figure, place, status) = match source {
            Source::Measured { run, verdict, worst } => {
                let place = place_of(&verdict.text).ok_or_else(|| {
                    Error::file(&run.report, format!("cannot read where {} fell from '{}'", row.name, verdict.text))
                })?;
                let mut status = status_text(row, verdict);
                if row.name == FAST_RISE {
                    status = format!("{status}, {FAST_RISE_NETLIST}");
                }
                (significant(*worst, 5), place.to_string(), status)
            }
            Source::Missing { reason } => {
                notes.push_str(&missing_sentence(&format!("The row {}", row.name), reason));
                let stretch = if row.stretch { " (stretch)" } else { "" };
                (NOT_MEASURED.to_string(), String::new(), format!("{NOT_MEASURED}{stretch}"))
            }
        };
        let _ = writeln!(
            text,
            "| {} | {} | {figure} | {} | {} | {status} |",
            escaped(&row.about),
            limit_text(row),
            row.unit,
            escaped(&place)
        );
    }
    if !notes.is_empty() {
        let _ = write!(text, "\n{notes}");
    }

    // thresholds
    let _ = writeln!(text, "\n## Thresholds\n");
    let _ = writeln!(
        text,
        "The output ok falls at the falling threshold and rises at the rising threshold, both read on the slow ramp. Signoff gives \
         each threshold at a corner as the mean of the samples minus and plus 3 sigma, and the limit applies to both.\n"
    );
    let _ = writeln!(text, "| Threshold | Corner | Mean (V) | 3 sigma (mV) | Mean - 3 sigma (V) | Mean + 3 sigma (V) | Samples | Limit (V) |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
    let mut notes = String::new();
    for (name, word) in THRESHOLDS {
        let (row, source) = inputs.source(name)?;
        if let Source::Missing { reason } = source {
            let _ = writeln!(text, "| {word} | every corner | {NOT_MEASURED} |  |  |  |  | {} |", limit_text(row));
            notes.push_str(&missing_sentence(&format!("The {word} threshold"), reason));
            continue;
        }
        for corner in corners_of(row, limits) {
            let Some((run, figures)) = corner_values(source, name, &corner.name, &mut notes) else {
                let _ = writeln!(text, "| {word} | {} | {NOT_MEASURED} |  |  |  |  | {} |", corner.name, limit_text(row));
                continue;
            };
            let found = spread(&run.values_path, name, &corner.name, &figures)?;
            let volts = |value: f64| in_unit(&run.values_path, value, &found.unit, "V");
            let _ = writeln!(
                text,
                "| {word} | {} | {} | {} | {} | {} | {} | {} |",
                corner.name,
                fixed(volts(found.mean)?, 4),
                fixed(in_unit(&run.values_path, found.three_sigma, &found.unit, "mV")?, 2),
                fixed(volts(found.low)?, 4),
                fixed(volts(found.high)?, 4),
                found.samples,
                limit_text(row)
            );
        }
    }
    if !notes.is_empty() {
        let _ = write!(text, "\n{notes}");
    }

    // hysteresis
    let _ = writeln!(text, "\n## Hysteresis\n");
    let (row, source) = inputs.source(HYSTERESIS)?;
    let _ = writeln!(text, "The hysteresis is the rising minus the falling threshold of one sample, and every sample must lie within the limit.\n");
    let _ = writeln!(text, "| Corner | Least (mV) | Mean (mV) | Greatest (mV) | Samples | Limit (mV) |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    let mut notes = String::new();
    if let Source::Missing { reason } = source {
        let _ = writeln!(text, "| every corner | {NOT_MEASURED} |  |  |  | {} |", limit_text(row));
        notes.push_str(&missing_sentence("The hysteresis", reason));
    } else {
        for corner in corners_of(row, limits) {
            let Some((run, figures)) = corner_values(source, HYSTERESIS, &corner.name, &mut notes) else {
                let _ = writeln!(text, "| {} | {NOT_MEASURED} |  |  |  | {} |", corner.name, limit_text(row));
                continue;
            };
            let found = samples(&run.values_path, HYSTERESIS, &corner.name, &figures)?;
            let millivolts = |value: f64| in_unit(&run.values_path, value, &found.unit, "mV");
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} |",
                corner.name,
                fixed(millivolts(found.least)?, 2),
                fixed(millivolts(found.mean)?, 2),
                fixed(millivolts(found.greatest)?, 2),
                found.count,
                limit_text(row)
            );
        }
    }
    if !notes.is_empty() {
        let _ = write!(text, "\n{notes}");
    }

    // drift, fast ramp and supply
    let _ = writeln!(text, "\n## Drift\n");
    value_rows(&mut text, inputs, &[DRIFT])?;
    let _ = writeln!(text, "\n## Fast ramp\n");
    let _ = writeln!(text, "The fast ramp takes the slow ramp's steps at 1 V/us. Its figures are {FAST_RISE_NETLIST}.\n");
    value_rows(&mut text, inputs, &FAST_ROWS)?;
    let _ = writeln!(text, "\n## Supply current\n");
    value_rows(&mut text, inputs, &[SUPPLY])?;

    // faults
    let _ = writeln!(text, "\n## Planted faults\n");
    let _ = writeln!(
        text,
        "Signoff plants each fault of a configuration in a copy of the project and runs the row that must catch it. The \
         verdict and the figure are signoff's own, read from the run's report.json.\n"
    );
    let mut table = Vec::new();
    match &run.faults {
        Faults::LeftOut => {
            let _ = writeln!(text, "The run in `{}` left out the fault check, so it planted no fault.", run.folder.display());
        }
        Faults::Judged { items, notes } if items.is_empty() => {
            let why = if notes.is_empty() { String::new() } else { format!(" (signoff notes \"{}\")", notes.join("; ")) };
            let _ = writeln!(text, "The run in `{}` planted no fault{why}.", run.folder.display());
        }
        Faults::Judged { items, .. } => {
            for item in items {
                table.push((item, fault_figure(run, item)?));
            }
        }
    }
    if !table.is_empty() {
        let _ = writeln!(text, "| Fault | Verdict | Caught by | Figure | Where | Signoff's text |");
        let _ = writeln!(text, "|---|---|---|---|---|---|");
        for (item, figure) in table {
            let verdict = match item.status.as_str() {
                "pass" => "caught",
                "fail" => "not caught",
                other => other,
            };
            let (row, value, place) = match figure {
                Some((row, value, unit, place)) => (row, format!("{} {unit}", plain(value)), place),
                None => (String::new(), String::new(), String::new()),
            };
            let _ = writeln!(
                text,
                "| {} | {verdict} | {} | {value} | {} | {} |",
                item.name,
                escaped(&row),
                escaped(&place),
                escaped(&item.text)
            );
        }
    }

    // inputs
    let _ = writeln!(text, "\n## Run inputs\n");
    let _ = writeln!(text, "| File | SHA-256 |");
    let _ = writeln!(text, "|---|---|");
    for (file, hash) in &run.inputs {
        let _ = writeln!(text, "| `{file}` | `{hash}` |");
    }
    Ok(text)
}

// Read the row and figure of a caught fault from "caught by ROW: VALUE UNIT (LIMIT) at PLACE; ..."
fn fault_figure(run: &Run, item: &Item) -> Result<Option<(String, f64, String, String)>, Error> {
    let Some(rest) = item.text.strip_prefix(CAUGHT_BY) else {
        return Ok(None);
    };
    let (row, figure) = rest
        .split_once(": ")
        .ok_or_else(|| Error::file(&run.report, format!("cannot read the fault {} from '{}'", item.name, item.text)))?;
    let (value, unit, place) = read_figure(figure)
        .ok_or_else(|| Error::file(&run.report, format!("cannot read a figure of the fault {} from '{}'", item.name, item.text)))?;
    Ok(Some((row.to_string(), value, unit, place)))
}

pub fn run(paths: &Paths) -> Result<(), Error> {
    // read every input before writing
    let prediction = read_prediction(&paths.prediction)?;
    println!("read {} predicted figures from {}", prediction.figures.len(), paths.prediction.display());
    let run = read_run(&paths.run)?;
    println!(
        "read the run {} in {}: verdict {}, {} values, {} spec items",
        run.name,
        run.folder.display(),
        run.verdict,
        run.values.len(),
        run.items.len()
    );
    check_run(&run)?;
    let limits = limits::read(&paths.limits)?;

    // take each row's figures from the run
    let mut sources = Vec::new();
    for row in &limits.rows {
        let source = source(&run, row, &limits)?;
        match &source {
            Source::Measured { verdict, worst, .. } => {
                println!("{}: worst {} {}, {}", row.name, significant(*worst, 5), row.unit, status_text(row, verdict))
            }
            Source::Missing { reason } => println!("{}: not measured, because {reason}", row.name),
        }
        sources.push((row, source));
    }
    for figure in &run.values {
        if limits.rows.iter().all(|row| row.name != figure.row) {
            return Err(Error::file(&run.values_path, format!("holds the row {}, which {} does not list", figure.row, paths.limits.display())));
        }
    }

    // write both documents
    let inputs = Inputs { paths, prediction: &prediction, run: &run, limits: &limits, sources, written_on: commit_note() };
    let prediction_text = prediction_text(&inputs)?;
    let datasheet = datasheet_text(&inputs)?;
    for (path, text) in [(&paths.out, prediction_text), (&paths.datasheet, datasheet)] {
        if let Some(parent) = path.parent().filter(|parent| !parent.as_os_str().is_empty()) {
            fs::create_dir_all(parent).map_err(|error| Error::file(parent, error))?;
        }
        fs::write(path, text).map_err(|error| Error::file(path, error))?;
        println!("wrote {}", path.display());
    }
    Ok(())
}
