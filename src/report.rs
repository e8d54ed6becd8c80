// Prediction table and gain check

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use jolly_pair::Error;

use crate::datasheet::{self, RunRecord};

const PREDICTION_HEADER: &str = "row,corner,condition,value,unit";
const VALUES_HEADER: &str = "row,where,value,unit,netlist";
const MEASURED_ROWS: [&str; 6] = ["gain", "cmrr", "offset", "supply", "delay", "psrr"];
const GAIN_TOLERANCE_DB: f64 = 3.0;
const PENDING_PREFIX: &str = "jolly-pair:prediction:";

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

struct GainCorner {
    corner: String,
    predicted: f64,
    measured: f64,
    listed: Option<String>,
}

impl GainCorner {
    fn difference(&self) -> f64 {
        self.predicted - self.measured
    }

    fn misses(&self) -> bool {
        self.difference().abs() > GAIN_TOLERANCE_DB
    }

    fn verdict(&self) -> &'static str {
        match (self.misses(), self.listed.is_some()) {
            (false, false) => "within 3 dB",
            (false, true) => "within 3 dB, stale pending row",
            (true, true) => "miss, listed as pending",
            (true, false) => "miss",
        }
    }
}

// Split one CSV line, honouring double quotes
fn split_csv(line: &str) -> Result<Vec<String>, String> {
    let mut fields = Vec::new();
    let mut field = String::new();
    let mut quoted = false;
    let mut characters = line.chars().peekable();
    while let Some(character) = characters.next() {
        match character {
            '"' if quoted && characters.peek() == Some(&'"') => {
                field.push('"');
                characters.next();
            }
            '"' => quoted = !quoted,
            ',' if !quoted => fields.push(std::mem::take(&mut field)),
            _ => field.push(character),
        }
    }
    if quoted {
        return Err("a quote is not closed".to_string());
    }
    fields.push(field);
    Ok(fields)
}

fn parse_value(text: &str) -> Result<f64, String> {
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(format!("value '{text}' is not a finite number")),
    }
}

// numbered data rows and the first comment
type Rows = (Vec<(usize, Vec<String>)>, Option<String>);

// Read rows under a fixed header, skipping comments
fn read_rows(path: &Path, header: &str) -> Result<Rows, Error> {
    let text = fs::read_to_string(path).map_err(|error| Error::file(path, error))?;
    let mut rows = Vec::new();
    let mut note = None;
    let mut header_seen = false;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let line = line.trim_end_matches('\r');
        if line.trim().is_empty() {
            continue;
        }
        if let Some(comment) = line.strip_prefix('#') {
            if note.is_none() && !header_seen {
                note = Some(comment.trim().to_string());
            }
            continue;
        }
        if !header_seen {
            if line.trim() != header {
                return Err(Error::file(path, format!("line {number}: expected the header '{header}'")));
            }
            header_seen = true;
            continue;
        }
        let fields = split_csv(line).map_err(|cause| Error::file(path, format!("line {number}: {cause}")))?;
        let expected = header.split(',').count();
        if fields.len() != expected {
            return Err(Error::file(path, format!("line {number} has {} fields, expected {expected}", fields.len())));
        }
        rows.push((number, fields));
    }
    if !header_seen {
        return Err(Error::file(path, "is empty"));
    }
    if rows.is_empty() {
        return Err(Error::file(path, "holds a header but no rows"));
    }
    Ok((rows, note))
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
fn read_pending(path: &Path) -> Result<Vec<(String, String)>, Error> {
    let text = fs::read_to_string(path).map_err(|error| Error::file(path, error))?;
    let mut listed = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let Some(corner) = key.strip_prefix(PENDING_PREFIX) else {
            continue;
        };
        if corner.is_empty() || reason.trim().is_empty() {
            return Err(Error::file(path, format!("line {}: row '{key}' needs a corner and a reason", index + 1)));
        }
        listed.push((corner.to_string(), reason.trim().to_string()));
    }
    Ok(listed)
}

// Name the commit and whether the tree has changes
fn commit_note() -> String {
    let git = |arguments: &[&str]| {
        Command::new("git")
            .args(arguments)
            .output()
            .ok()
            .filter(|output| output.status.success())
            .map(|output| String::from_utf8_lossy(&output.stdout).trim().to_string())
    };
    match (git(&["rev-parse", "--short", "HEAD"]), git(&["status", "--porcelain"])) {
        (Some(commit), Some(changes)) if changes.is_empty() => format!("commit {commit} with a clean tree"),
        (Some(commit), Some(_)) => format!("commit {commit} with uncommitted changes in the tree"),
        _ => "a tree that git could not name".to_string(),
    }
}

fn number(value: f64) -> String {
    format!("{value:.2}")
}

fn cell(worst: &Option<Worst>, missing: &str) -> String {
    worst.as_ref().map(|worst| number(worst.value)).unwrap_or_else(|| missing.to_string())
}

fn write_report(
    paths: &Paths,
    prediction: &Table,
    values: &Table,
    run: &RunRecord,
    gains: &[GainCorner],
    stale: &[String],
    corners: &[String],
) -> Result<String, Error> {
    let mut text = String::new();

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
    let _ = writeln!(
        text,
        "You can read here how far each figure that the sizer predicted lies from the figure that signoff measured \
         on the extracted netlist. The predictions were read from `{}`{generator}. The measured figures were read \
         from `{}`, written by `signoff run signoff/{}.toml` into `{}` with the verdict {}. The table was written \
         on {}.\n",
        paths.prediction.display(),
        paths.values.display(),
        run.name,
        paths.run.parent().map(|folder| folder.display().to_string()).unwrap_or_default(),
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
         than {GAIN_TOLERANCE_DB} dB is a miss, and a miss must be listed in `{}` as `{PENDING_PREFIX}CORNER`.\n",
        paths.pending.display()
    );
    let _ = writeln!(text, "| Corner | Predicted (dB) | Measured (dB) | Difference (dB) | Check |");
    let _ = writeln!(text, "|---|---|---|---|---|");
    for gain in gains {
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
    let unknown: Vec<&String> = stale.iter().filter(|corner| !corners.contains(corner)).collect();
    if !unknown.is_empty() {
        let names: Vec<&str> = unknown.iter().map(|corner| corner.as_str()).collect();
        let _ = writeln!(text, "\nThe pending file also lists corners that neither file has ({}).", names.join(", "));
    }

    // other measured rows
    let _ = writeln!(text, "\n## Other rows\n");
    let _ = writeln!(text, "| Row | Corner | Predicted | Measured | Unit |");
    let _ = writeln!(text, "|---|---|---|---|---|");
    for row in MEASURED_ROWS.iter().filter(|row| **row != "gain") {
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
                cell(&predicted, "not predicted"),
                cell(&measured, "not measured")
            );
        }
    }

    // prediction-only rows
    let only: Vec<&Figure> = prediction.figures.iter().filter(|figure| !measured_kind(&figure.row)).collect();
    if !only.is_empty() {
        let _ = writeln!(text, "\n## Predictions only\n");
        let _ = writeln!(text, "The rows below are not measured by signoff, so only the prediction is given.\n");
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
    let limits = jolly_pair::limits::read(&paths.limits)?;

    // gather corners, demanding gain at each
    let mut corners = corners_of(&values);
    for corner in corners_of(&prediction) {
        if !corners.contains(&corner) {
            corners.push(corner);
        }
    }
    let mut gains = Vec::new();
    for corner in &corners {
        let predicted = worst_predicted(&paths.prediction, &prediction, "gain", corner)?
            .ok_or_else(|| Error::file(&paths.prediction, format!("has no gain row at {corner}")))?;
        let measured = worst_measured(&paths.values, &values, "gain", corner)?
            .ok_or_else(|| Error::file(&paths.values, format!("has no gain row at {corner}")))?;
        if predicted.unit != measured.unit {
            return Err(Error::file(
                &paths.prediction,
                format!("gain at {corner} is in {}, but signoff measured it in {}", predicted.unit, measured.unit),
            ));
        }
        let reason = listed.iter().find(|(listed_corner, _)| listed_corner == corner).map(|(_, reason)| reason.clone());
        gains.push(GainCorner {
            corner: corner.clone(),
            predicted: predicted.value,
            measured: measured.value,
            listed: reason,
        });
    }

    // compare gain at each corner
    for gain in &gains {
        println!(
            "gain at {}: predicted {:.2} dB, measured {:.2} dB, difference {:+.2} dB, {}",
            gain.corner,
            gain.predicted,
            gain.measured,
            gain.difference(),
            gain.verdict()
        );
    }
    let unlisted: Vec<String> =
        gains.iter().filter(|gain| gain.misses() && gain.listed.is_none()).map(|gain| gain.corner.clone()).collect();
    let mut stale: Vec<String> = Vec::new();
    for (corner, _) in &listed {
        let misses = gains.iter().any(|gain| &gain.corner == corner && gain.misses());
        if !misses && !stale.contains(corner) {
            stale.push(corner.clone());
        }
    }

    // build the datasheet and the model
    let delay = datasheet::worst_delay(&paths.run, &run, &limits)?;
    let model = datasheet::verilog(&run, &paths.run, &delay)?;
    let inputs = datasheet::Inputs { run: &paths.run, limits: &paths.limits, verilog: &paths.verilog };
    let sheet = datasheet::datasheet(&inputs, &run, &limits, &delay, &commit_note())?;

    // write the table, the datasheet and the model
    let text = write_report(paths, &prediction, &values, &run, &gains, &stale, &corners)?;
    for (path, text) in [(&paths.out, text), (&paths.datasheet, sheet), (&paths.verilog, model)] {
        if let Some(parent) = path.parent().filter(|parent| !parent.as_os_str().is_empty()) {
            fs::create_dir_all(parent).map_err(|error| Error::file(parent, error))?;
        }
        fs::write(path, text).map_err(|error| Error::file(path, error))?;
        println!("wrote {}", path.display());
    }
    println!("model delay {} ns on both edges, signoff's worst delay in {}", delay.nanoseconds(), paths.run.display());

    // judge the gain check
    let mut problems = Vec::new();
    if !unlisted.is_empty() {
        problems
            .push(format!("gain misses by more than {GAIN_TOLERANCE_DB} dB at {}, not listed", unlisted.join(", ")));
    }
    if !stale.is_empty() {
        problems.push(format!(
            "{} lists {PENDING_PREFIX} rows for {}, where gain does not miss",
            paths.pending.display(),
            stale.join(", ")
        ));
    }
    if problems.is_empty() {
        println!("gain check passed at {} corners", gains.len());
        Ok(())
    } else {
        Err(Error(format!("gain check failed: {}", problems.join("; "))))
    }
}
