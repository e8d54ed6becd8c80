// Datasheet and behavioural Verilog model

use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use crate::comparator::PORTS;
use crate::limits::{Row, Specification};
use crate::report_text::{plain, significant};
use crate::Error;
use serde_json::Value;

const DELAY_ROW: &str = "delay";
const CELL_FIGURES: [&str; 3] = ["area_um2", "width_um", "height_um"];

pub struct RunRecord {
    pub version: String,
    pub name: String,
    pub verdict: String,
    figures: Vec<(String, f64)>,
    inputs: Vec<(String, String)>,
    unsettled: Vec<(String, String)>,
    not_run: Vec<String>,
    verdicts: Vec<Verdict>,
}

// signoff's verdict on one row, as its spec check wrote it
struct Verdict {
    row: String,
    stretch: bool,
    status: String,
    text: String,
}

impl RunRecord {
    fn figure(&self, key: &str) -> Option<f64> {
        self.figures.iter().find(|(name, _)| name == key).map(|(_, value)| *value)
    }

    fn verdict(&self, row: &Row) -> Option<&Verdict> {
        self.verdicts.iter().find(|verdict| verdict.row == row.name && verdict.stretch == row.stretch)
    }
}

// Read signoff's report.json
pub fn read_run(path: &Path) -> Result<RunRecord, Error> {
    let text = fs::read_to_string(path).map_err(|error| Error::file(path, error))?;
    let json: Value = serde_json::from_str(&text).map_err(|cause| Error::file(path, format!("is not JSON: {cause}")))?;
    let refuse = |what: String| Error::file(path, what);
    let text_of = |key: &str| {
        json.get(key)
            .and_then(Value::as_str)
            .map(str::to_string)
            .ok_or_else(|| refuse(format!("has no top-level \"{key}\" string")))
    };
    let object_of = |key: &str| {
        json.get(key).and_then(Value::as_object).ok_or_else(|| refuse(format!("has no top-level \"{key}\" object")))
    };

    // take the figures and the inputs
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

    // list the checks that did not pass
    let mut unsettled = Vec::new();
    for (check, body) in object_of("checks")? {
        let status = body
            .get("status")
            .and_then(Value::as_str)
            .ok_or_else(|| refuse(format!("check \"{check}\" has no status")))?;
        if status != "pass" && status != "n/a" {
            unsettled.push((check.clone(), status.to_string()));
        }
    }
    let not_run = match json.get("not_run").and_then(Value::as_array) {
        Some(items) => items
            .iter()
            .map(|item| item.as_str().map(str::to_string).ok_or_else(|| refuse("\"not_run\" holds a non-string".into())))
            .collect::<Result<Vec<_>, _>>()?,
        None => return Err(refuse("has no top-level \"not_run\" list".into())),
    };

    // take signoff's verdict on each row
    let spec = object_of("checks")?.get("spec").ok_or_else(|| refuse("has no spec check, so no row was judged".into()))?;
    let mut verdicts = Vec::new();
    let items = spec.get("items").and_then(Value::as_array).ok_or_else(|| refuse("the spec check has no items".into()))?;
    for item in items {
        let field = |key: &str| {
            item.get(key).and_then(Value::as_str).ok_or_else(|| refuse(format!("a spec item has no \"{key}\" string")))
        };
        verdicts.push(Verdict { row: field("name")?.into(), stretch: false, status: field("status")?.into(), text: field("text")?.into() });
    }

    // Read each stretch row from its note, because signoff judges a stretch row in a note and not as an item.
    let notes = spec.get("notes").and_then(Value::as_array).ok_or_else(|| refuse("the spec check has no notes".into()))?;
    for note in notes {
        let note = note.as_str().ok_or_else(|| refuse("a spec note is not a string".into()))?;
        let Some(rest) = note.strip_prefix("stretch row ") else {
            continue;
        };
        let (row, status, text) = rest
            .split_once(", ")
            .and_then(|(row, rest)| rest.split_once(": ").map(|(status, text)| (row, status, text)))
            .ok_or_else(|| refuse(format!("cannot read the spec note '{note}'")))?;
        verdicts.push(Verdict { row: row.into(), stretch: true, status: status.into(), text: text.into() });
    }

    // check that the name makes a module name
    let name = text_of("name")?;
    if !name.chars().next().is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
        || !name.chars().all(|character| character.is_ascii_alphanumeric() || character == '_')
    {
        return Err(refuse(format!("names the design '{name}', which is no Verilog module name")));
    }
    Ok(RunRecord {
        version: text_of("version")?,
        name,
        verdict: text_of("verdict")?,
        figures,
        inputs,
        unsettled,
        not_run,
        verdicts,
    })
}

// Read where a row's worst value fell from signoff's text, "VALUE UNIT (LIMIT) at PLACE; N values ..."
fn place_of(text: &str) -> Option<&str> {
    let (_, after) = text.split_once(") at ")?;
    Some(after.split_once("; ").map_or(after, |(place, _)| place))
}

fn status_of(verdict: &Verdict) -> String {
    let word = match verdict.status.as_str() {
        "pass" => "met",
        "fail" => "missed",
        other => other,
    };
    if verdict.stretch { format!("{word} (stretch)") } else { word.to_string() }
}

// Give a setting in its customary unit
fn setting(key: &str, values: &[f64]) -> String {
    let (scale, unit) = match key {
        "vdd" | "vcm" => (1.0, " V"),
        "temp" => (1.0, " C"),
        "ibias" => (1e9, " nA"),
        "cload" => (1e12, " pF"),
        _ => (1.0, ""),
    };
    let numbers: Vec<String> = values.iter().map(|value| plain(value * scale)).collect();
    let list = match numbers.split_last() {
        Some((last, rest)) if !rest.is_empty() => format!("{} and {last}", rest.join(", ")),
        _ => numbers.join(""),
    };
    format!("{key} {list}{unit}")
}

fn limit_text(row: &Row) -> String {
    match (row.min, row.max) {
        (Some(min), Some(max)) => format!("at least {}, at most {}", plain(min), plain(max)),
        (Some(min), None) => format!("at least {}", plain(min)),
        (None, Some(max)) => format!("at most {}", plain(max)),
        (None, None) => String::new(),
    }
}

fn condition_text(row: &Row, limits: &Specification) -> Result<String, String> {
    let mut parts: Vec<String> = row.at.iter().map(|(key, values)| setting(key, values)).collect();
    if let Some(samples) = row.samples {
        parts.push(match row.statistic.as_deref() {
            None => format!("every one of {samples} mismatch samples"),
            Some("3sigma") => format!("mean and 3 sigma of {samples} mismatch samples"),
            Some("sigma") => format!("sigma of {samples} mismatch samples"),
            Some("mean") => format!("mean of {samples} mismatch samples"),
            Some("sigma/mean") => format!("sigma over mean of {samples} mismatch samples"),
            Some(other) => return Err(format!("row {} has the unknown statistic '{other}'", row.name)),
        });
    }
    if let Some(corners) = &row.corners {
        if limits.corners.iter().any(|corner| !corners.contains(&corner.name)) {
            parts.push(format!("at {} only", corners.join(", ")));
        }
    }
    if parts.is_empty() {
        let cell_figure = row.figure.rsplit_once('.').is_some_and(|(_, figure)| CELL_FIGURES.contains(&figure));
        parts.push(if cell_figure { "the drawn layout" } else { "corner settings" }.to_string());
    }
    Ok(parts.join(", "))
}

struct Port {
    direction: &'static str,
    declaration: &'static str,
    function: &'static str,
    model: &'static str,
}

fn port_role(port: &str) -> Option<Port> {
    let (direction, declaration, function, model) = match port {
        "vdd" => ("supply", "input wire", "Positive supply", "logic, 1 when powered"),
        "vss" => ("supply", "input wire", "Ground, also the body of every NMOS device", "logic, 0 when powered"),
        "inp" => ("input", "input real", "Non-inverting input", "real, in volts"),
        "inn" => ("input", "input real", "Inverting input", "real, in volts"),
        "ibias" => (
            "input",
            "input wire",
            "Bias current, sunk by a diode-connected NMOS to vss and mirrored to every stage",
            "logic, 1 while the bias current flows",
        ),
        "out" => ("output", "output wire", "High when inp is above inn, low when it is below", "logic"),
        _ => return None,
    };
    Some(Port { direction, declaration, function, model })
}

fn ports() -> Result<Vec<(&'static str, Port)>, Error> {
    PORTS
        .iter()
        .map(|port| {
            port_role(port)
                .map(|role| (*port, role))
                .ok_or_else(|| Error(format!("port {port} has no description for the datasheet and the model")))
        })
        .collect()
}

pub struct Delay {
    picoseconds: i64,
    place: String,
}

impl Delay {
    pub fn nanoseconds(&self) -> String {
        let text = format!("{}.{:03}", self.picoseconds / 1000, self.picoseconds % 1000);
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    }
}

// Take signoff's worst delay, the worse edge of the row
pub fn worst_delay(path: &Path, run: &RunRecord, limits: &Specification) -> Result<Delay, Error> {
    let row = limits.row(DELAY_ROW).ok_or_else(|| Error(format!("the limits have no {DELAY_ROW} row")))?;
    let scale = match row.unit.as_str() {
        "s" => 1e12,
        "ms" => 1e9,
        "us" => 1e6,
        "ns" => 1e3,
        "ps" => 1.0,
        other => return Err(Error(format!("the {DELAY_ROW} row is in '{other}', not a unit of time"))),
    };
    let value = run
        .figure(&format!("spec.{DELAY_ROW}"))
        .ok_or_else(|| Error::file(path, "has no spec.delay figure, so the Verilog model has no delay to take"))?;
    let place = run
        .verdict(row)
        .and_then(|verdict| place_of(&verdict.text))
        .ok_or_else(|| Error::file(path, "does not say where the worst delay fell"))?;
    let picoseconds = (value * scale).round() as i64;
    if picoseconds <= 0 {
        return Err(Error::file(path, format!("gives the delay as {value} {}, not positive", row.unit)));
    }
    Ok(Delay { picoseconds, place: place.to_string() })
}

fn run_folder(run: &Path) -> String {
    run.parent()
        .filter(|parent| !parent.as_os_str().is_empty())
        .map(|parent| parent.display().to_string())
        .unwrap_or_else(|| ".".into())
}

// Write the behavioural model
pub fn verilog(run: &RunRecord, run_path: &Path, delay: &Delay) -> Result<String, Error> {
    let ports = ports()?;
    let mut text = String::new();
    let _ = writeln!(
        text,
        "// Generated by `jolly-pair report` (src/comparator/datasheet.rs) from {} of the signoff run in {} (verdict {}); rerun make report rather than editing this file.",
        run_path.display(),
        run_folder(run_path),
        run.verdict
    );
    let _ = writeln!(text, "// {} behavioural model", run.name);
    let _ = writeln!(text, "`timescale 1ns / 1ps\n");
    let names: Vec<&str> = ports.iter().map(|(name, _)| *name).collect();
    let _ = writeln!(text, "module {} ({});", run.name, names.join(", "));
    for (name, port) in &ports {
        let _ = writeln!(text, "    {} {name};", port.declaration);
    }

    // delays
    let _ = writeln!(text, "\n    // worst measured delays");
    let _ = writeln!(
        text,
        "    // Both edges take the worst delay of the run ({}), because signoff gives one figure for the worse edge.",
        delay.place
    );
    let _ = writeln!(text, "    localparam real RISE_NS = {};", delay.nanoseconds());
    let _ = writeln!(text, "    localparam real FALL_NS = {};", delay.nanoseconds());

    // behaviour
    let _ = writeln!(text, "\n    // judge supplies, bias and inputs");
    let _ =
        writeln!(text, "    // An unknown input voltage is carried as NaN, the only real that is unequal to itself.");
    let _ =
        writeln!(text, "    wire ready = vdd === 1'b1 && vss === 1'b0 && ibias === 1'b1 && inp == inp && inn == inn;");
    let _ = writeln!(text, "    wire decided;");
    let _ = writeln!(text, "\n    // follow the sign of inp - inn");
    let _ = writeln!(
        text,
        "    assign #(RISE_NS, FALL_NS) decided = !ready ? 1'bx : inp > inn ? 1'b1 : inp < inn ? 1'b0 : 1'bx;"
    );
    let _ = writeln!(text, "    assign out = ready ? decided : 1'bx;");
    let _ = writeln!(text, "endmodule");
    Ok(text)
}

fn verdict_meaning(verdict: &str) -> &'static str {
    match verdict {
        "PASS" => ", so every check passed and the block is signed off",
        "OPEN" => ", so every item that failed is listed as pending and the block is not signed off",
        "PARTIAL" => ", so some checks were left out and the block is not signed off",
        "FAIL" => ", so the block is not signed off",
        _ => "",
    }
}

pub struct Inputs<'a> {
    pub run: &'a Path,
    pub limits: &'a Path,
    pub verilog: &'a Path,
}

// Write the datasheet
pub fn datasheet(
    paths: &Inputs,
    run: &RunRecord,
    limits: &Specification,
    delay: &Delay,
    written_on: &str,
) -> Result<String, Error> {
    let ports = ports()?;
    let mut text = String::new();

    // notice and design
    let _ = writeln!(
        text,
        "<!-- Generated by `jolly-pair report` (src/comparator/datasheet.rs) from {} and {}; rerun make report rather than editing this file. -->\n",
        paths.run.display(),
        paths.limits.display()
    );
    let _ = writeln!(text, "# {} datasheet\n", run.name);
    let _ = writeln!(
        text,
        "The {} compares two voltages for the brown-out detector on IHP SG13G2. Its output is high when inp is above \
         inn and low when inp is below inn. It is a two-stage amplifier used open loop, built from the 3.3 V devices \
         sg13_hv_nmos and sg13_hv_pmos. An NMOS input pair with a cascoded tail current source drives a PMOS mirror \
         load, and a PMOS common-source stage with an NMOS current sink drives out. Every stage takes its current from \
         a mirror of the current that you feed into ibias.\n",
        run.name
    );

    // ports
    let _ = writeln!(text, "## Ports\n");
    let _ = writeln!(text, "The ports are listed in the order of the netlist and the Verilog model.\n");
    let _ = writeln!(text, "| Port | Direction | Function | In the Verilog model |");
    let _ = writeln!(text, "|---|---|---|---|");
    for (name, port) in &ports {
        let _ = writeln!(text, "| {name} | {} | {} | {} |", port.direction, port.function, port.model);
    }

    // the run
    let folder = run_folder(paths.run);
    let _ = writeln!(text, "\n## Sign-off run\n");
    let _ = write!(
        text,
        "Every figure in this datasheet comes from one run of `signoff run signoff/{}.toml` (signoff {}), whose \
         results are in `{folder}`. Its verdict is {}{}.",
        run.name,
        run.version,
        run.verdict,
        verdict_meaning(&run.verdict)
    );
    if !run.unsettled.is_empty() {
        let checks: Vec<String> = run.unsettled.iter().map(|(check, status)| format!("{check} ({status})")).collect();
        let verb = if checks.len() == 1 { "check that did not pass is" } else { "checks that did not pass are" };
        let _ = write!(text, " The {verb} {}.", checks.join(", "));
    }
    if !run.not_run.is_empty() {
        let _ = write!(text, " The run left out {}.", run.not_run.join(", "));
    }
    let netlist = format!("cells/{}.spice", run.name);
    match run.inputs.iter().find(|(file, _)| *file == netlist) {
        Some((_, hash)) => {
            let _ = write!(text, " It read the netlist `{netlist}` with the SHA-256 `{hash}`, and every input it read is listed under Run inputs.");
        }
        None => {
            let _ = write!(text, " Every input it read is listed under Run inputs.");
        }
    }
    let _ = write!(text, " The datasheet was written from that run on {written_on}.");
    let _ = writeln!(text, "\n");

    // corners
    let _ = writeln!(text, "## Corners\n");
    let _ = writeln!(
        text,
        "The specification in `{}` must hold at each of these corners. A bench runs at the corner's own settings \
         unless the condition of its row sets them.\n",
        paths.limits.display()
    );
    let _ = writeln!(text, "| Corner | Process | vdd (V) | Temperature (C) | Settings |");
    let _ = writeln!(text, "|---|---|---|---|---|");
    for corner in &limits.corners {
        let settings: Vec<String> = corner.params.iter().map(|(key, value)| setting(key, &[*value])).collect();
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} |",
            corner.name,
            corner.process,
            plain(corner.vdd),
            plain(corner.temp),
            settings.join(", ")
        );
    }

    // electrical characteristics
    let _ = writeln!(text, "\n## Electrical characteristics\n");
    let _ = writeln!(
        text,
        "Every figure and verdict in this table is signoff's own, from the run named above. Each figure is the \
         worst value of its row over every corner and condition, and Where gives the corner and condition at which \
         it fell. A stretch row is a goal beyond the specification and does not gate sign-off.\n"
    );
    let _ = writeln!(text, "| Parameter | Condition | Limit | Worst | Unit | Where | Status |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|");
    for row in &limits.rows {
        let condition = condition_text(row, limits).map_err(|cause| Error::file(paths.limits, cause))?;
        let value = run.figure(&format!("spec.{}", row.name));
        let (figure, place, status) = match (value, run.verdict(row)) {
            (Some(value), Some(verdict)) => {
                let place = place_of(&verdict.text).ok_or_else(|| {
                    Error::file(paths.run, format!("cannot read where {} fell from '{}'", row.name, verdict.text))
                })?;
                (significant(value, 5), place.to_string(), status_of(verdict))
            }
            (None, None) => {
                let stretch = if row.stretch { " (stretch)" } else { "" };
                ("not measured".to_string(), String::new(), format!("not measured{stretch}"))
            }
            _ => {
                return Err(Error::file(
                    paths.run,
                    format!("gives the row {} a figure or a verdict, but not both", row.name),
                ))
            }
        };
        let _ = writeln!(
            text,
            "| {} | {condition} | {} | {figure} | {} | {place} | {status} |",
            row.about,
            limit_text(row),
            row.unit
        );
    }

    // layout
    let _ = writeln!(text, "\n## Layout\n");
    let _ = writeln!(text, "These figures come from the same run.\n");
    let _ = writeln!(text, "| Figure | Value | Unit |");
    let _ = writeln!(text, "|---|---|---|");
    for (label, key, unit) in [
        ("Area of the bounding box", "area_um2", "um2"),
        ("Wiring capacitance in the extracted netlist", "wiring_fF", "fF"),
    ] {
        let figure = run.figure(&format!("{}.{key}", run.name)).map(|value| significant(value, 5));
        let _ = writeln!(text, "| {label} | {} | {unit} |", figure.unwrap_or_else(|| "not measured".into()));
    }

    // behavioural model
    let _ = writeln!(text, "\n## Behavioural model\n");
    let _ = writeln!(
        text,
        "`{}` is a behavioural model for digital simulation, written from the same run. It has the ports of the \
         netlist in the same order. The inputs inp and inn are input ports of type real that carry volts. They are \
         variables rather than nets, because a wire cannot carry a real in SystemVerilog (IEEE Std 1800, \
         section 6.7.1), and a variable port can be driven from one place only. You can compile the model with \
         `iverilog -g2012` and lint it with `verilator --lint-only --timing`, and drive the inputs from a \
         real-number model of the divider and the reference. Verilator warns that it uses one delay for both edges \
         (RISEFALLDLY), which changes nothing here because both edges have the same delay. The output out follows \
         the sign of inp - inn after the delay below. It is x at once while vdd is not 1, vss is not 0, ibias is \
         not 1 or an input is NaN, and it is x one delay after the inputs become equal. Because the delay is \
         inertial, an input pulse shorter than the delay never reaches out, and after a power loss longer than the \
         delay out stays x for one delay once power returns.\n",
        paths.verilog.display()
    );
    let _ = writeln!(text, "| Edge of out | Delay (ns) | Taken from |");
    let _ = writeln!(text, "|---|---|---|");
    for edge in ["rising", "falling"] {
        let _ = writeln!(text, "| {edge} | {} | worst delay, {} |", delay.nanoseconds(), delay.place);
    }
    let _ = writeln!(
        text,
        "\nBoth edges take the worst delay of the run, because signoff gives one figure for the worse edge. \
         Neither edge of the model is therefore faster than any delay that the run measured.\n"
    );

    // inputs
    let _ = writeln!(text, "## Run inputs\n");
    let _ = writeln!(text, "| File | SHA-256 |");
    let _ = writeln!(text, "|---|---|");
    for (file, hash) in &run.inputs {
        let _ = writeln!(text, "| `{file}` | `{hash}` |");
    }
    Ok(text)
}
