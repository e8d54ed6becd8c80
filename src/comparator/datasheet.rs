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
const EDGE_ROWS: [&str; 2] = ["rise_delay", "fall_delay"];

// The narrowest pulse that the model gives, in ns
const LEAST_WIDTH_NS: &str = "1";
const NOT_MEASURED: &str = "not measured";

// The pulse bench's rows and what each counts
const PULSE_ROWS: [(&str, &str); 2] = [
    ("pulse_edges", "crossings of out through vdd/2 in the extracted circuit"),
    ("model_edges", "edges of out in the model, replayed in Icarus"),
];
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

// Read the limit from signoff's text, "VALUE UNIT (LIMIT) at PLACE"
fn limit_of(text: &str) -> Option<&str> {
    let (_, after) = text.split_once(" (")?;
    Some(after.split_once(") at ")?.0)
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

/// The worst delay of each edge of out, from the project's own rows beside the delay row.
pub struct EdgeDelays {
    pub rise: Delay,
    pub fall: Delay,
}

// Read "VALUE UNIT (LIMIT) at PLACE" from signoff's text on a row
fn unit_of(text: &str) -> Option<&str> {
    let (figure, _) = text.split_once(" (")?;
    let (_, unit) = figure.split_once(' ')?;
    Some(unit)
}

// Take each edge's worst delay, and check the worse of the two against the delay row
pub fn edge_delays(path: &Path, run: &RunRecord, limits: &Specification) -> Result<EdgeDelays, Error> {
    let row = limits.row(DELAY_ROW).ok_or_else(|| Error(format!("the limits have no {DELAY_ROW} row")))?;
    let scale = match row.unit.as_str() {
        "s" => 1e12,
        "ms" => 1e9,
        "us" => 1e6,
        "ns" => 1e3,
        "ps" => 1.0,
        other => return Err(Error(format!("the {DELAY_ROW} row is in '{other}', not a unit of time"))),
    };

    // Round up to the picosecond, so that the model is never faster than the run.
    let picoseconds_of = |value: f64| (value * scale - 1e-6).ceil() as i64;

    // read both edges
    let mut edges = Vec::new();
    for name in EDGE_ROWS {
        let value = run
            .figure(&format!("spec.{name}"))
            .ok_or_else(|| Error::file(path, format!("has no spec.{name} figure, so the Verilog model has no delay for that edge")))?;
        let verdict = run
            .verdicts
            .iter()
            .find(|verdict| verdict.row == name && !verdict.stretch)
            .ok_or_else(|| Error::file(path, format!("has no verdict on the row {name}")))?;
        let unit = unit_of(&verdict.text)
            .ok_or_else(|| Error::file(path, format!("cannot read the unit of {name} from '{}'", verdict.text)))?;
        if unit != row.unit {
            return Err(Error::file(
                path,
                format!("gives {name} in '{unit}', but the {DELAY_ROW} row is in '{}'", row.unit),
            ));
        }
        let place = place_of(&verdict.text)
            .ok_or_else(|| Error::file(path, format!("does not say where the worst {name} fell")))?;
        let picoseconds = picoseconds_of(value);
        if picoseconds <= 0 {
            return Err(Error::file(path, format!("gives {name} as {value} {}, not positive", row.unit)));
        }
        edges.push(Delay { picoseconds, place: place.to_string() });
    }
    let fall = edges.pop().expect("two edge rows");
    let rise = edges.pop().expect("two edge rows");

    // The worse edge must be the delay row's own figure, to avoid a model from stale or swapped rows.
    let worst = run
        .figure(&format!("spec.{DELAY_ROW}"))
        .ok_or_else(|| Error::file(path, format!("has no spec.{DELAY_ROW} figure")))?;
    let worse = rise.picoseconds.max(fall.picoseconds);
    if worse != picoseconds_of(worst) {
        return Err(Error::file(
            path,
            format!(
                "gives the worse edge as {} ns, but the {DELAY_ROW} row's worst as {worst} {}",
                if rise.picoseconds >= fall.picoseconds { rise.nanoseconds() } else { fall.nanoseconds() },
                row.unit
            ),
        ));
    }
    Ok(EdgeDelays { rise, fall })
}

fn run_folder(run: &Path) -> String {
    run.parent()
        .filter(|parent| !parent.as_os_str().is_empty())
        .map(|parent| parent.display().to_string())
        .unwrap_or_else(|| ".".into())
}

// Write the behavioural model
pub fn verilog(run: &RunRecord, run_path: &Path, delays: &EdgeDelays) -> Result<String, Error> {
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
    let lines = [
        String::new(),
        "    // worst measured delay of each edge".into(),
        format!("    // rise_delay is worst at {}, fall_delay at {}.", delays.rise.place, delays.fall.place),
        format!("    localparam real RISE_NS = {};", delays.rise.nanoseconds()),
        format!("    localparam real FALL_NS = {};", delays.fall.nanoseconds()),
        String::new(),
        "    // A pulse that the two delays would turn round comes out this wide, so that it is never lost.".into(),
        format!("    localparam real LEAST_WIDTH_NS = {LEAST_WIDTH_NS};"),
        String::new(),
        "    // judge supplies, bias and inputs".into(),
        "    // An unknown input voltage is carried as NaN, the only real that is unequal to itself.".into(),
        "    wire ready = vdd === 1'b1 && vss === 1'b0 && ibias === 1'b1 && inp == inp && inn == inn;".into(),
        "    wire decided = !ready ? 1'bx : inp > inn ? 1'b1 : inp < inn ? 1'b0 : 1'bx;".into(),
        "    reg delayed;".into(),
        "    realtime due;".into(),
        String::new(),
        "    // follow the sign of inp - inn".into(),
        "    // Each change reaches out after its own edge's delay and none is dropped (a transport delay). A change that".into(),
        "    // would overtake the one before it is held LEAST_WIDTH_NS after that one.".into(),
        "    always @(decided) begin : follow".into(),
        "        realtime at;".into(),
        "        if (!ready)".into(),
        "            at = $realtime;".into(),
        "        else if (decided === 1'b1)".into(),
        "            at = $realtime + RISE_NS;".into(),
        "        else if (decided === 1'b0)".into(),
        "            at = $realtime + FALL_NS;".into(),
        "        else".into(),
        "            at = $realtime + (RISE_NS < FALL_NS ? RISE_NS : FALL_NS);".into(),
        "        if (at < due + LEAST_WIDTH_NS)".into(),
        "            at = due + LEAST_WIDTH_NS;".into(),
        "        due = at;".into(),
        String::new(),
        "        // This delay varies and is zero on a power loss, so Verilator needs --sched-zero-delay.".into(),
        "        delayed <= #(at - $realtime) decided;".into(),
        "    end".into(),
        "    assign out = ready ? delayed : 1'bx;".into(),
        "endmodule".into(),
    ];
    for line in lines {
        let _ = writeln!(text, "{line}");
    }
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
    delays: &EdgeDelays,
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
         `iverilog -g2012` and lint it with `verilator --lint-only --timing --sched-zero-delay`, and drive the inputs from a \
         real-number model of the divider and the reference.\n",
        paths.verilog.display()
    );
    let (grown, shrunk, slower) = if delays.rise.picoseconds <= delays.fall.picoseconds {
        ("positive", "negative", "falling")
    } else {
        ("negative", "positive", "rising")
    };
    let _ = writeln!(
        text,
        "The output out follows the sign of inp - inn. Each change reaches out after the delay of the edge that it \
         makes, taken from the table below, and no change is dropped, however short the input pulse (a transport \
         delay). Out therefore passes every input pulse, and neither edge is faster than the worst delay that the \
         run measured for it. A {grown} pulse comes out longer than it went in by the difference of the two delays, \
         and a {shrunk} pulse comes out shorter by it. A {shrunk} pulse shorter than the difference would come out \
         after its own end, so its second edge is held {LEAST_WIDTH_NS} ns after its first, and out gives a pulse \
         {LEAST_WIDTH_NS} ns wide one {slower} delay after the pulse began. Out is x at once while vdd is not 1, vss \
         is not 0, ibias is not 1 or an input is NaN, and after such a loss it stays x until the delay of its new \
         level has passed with all four good again. It is x the shorter of the two delays after the inputs become \
         equal. Verilator needs --sched-zero-delay, because the model's one delay varies and is zero on a power \
         loss. Without it Verilator warns ZERODLY.\n"
    );
    let _ = writeln!(text, "| Edge of out | Delay (ns) | Taken from |");
    let _ = writeln!(text, "|---|---|---|");
    for (edge, row, delay) in [("rising", EDGE_ROWS[0], &delays.rise), ("falling", EDGE_ROWS[1], &delays.fall)] {
        let _ = writeln!(text, "| {edge} | {} | worst {row}, {} |", delay.nanoseconds(), delay.place);
    }
    let _ = writeln!(
        text,
        "\nThe rows rise_delay and fall_delay are the project's own. They judge each edge of the delay bench under \
         the delay row's conditions, and the worse of the two is the delay row's figure.\n"
    );

    // the model against the circuit
    let _ = writeln!(
        text,
        "The pulse bench of the same run feeds one input to the extracted circuit and replays it on the model in \
         Icarus. Its inp - inn steps from 10 mV below the circuit's trip point to 100 mV above it for 1 us, back, \
         to 10 mV above it, and to 100 mV below it for 2 us, with 10 ns edges.\n"
    );
    let _ = writeln!(text, "| Row | Figure | Limit | Value | Where | Status |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    for (row, figure) in PULSE_ROWS {
        let value = run.figure(&format!("spec.{row}"));
        let verdict = run.verdicts.iter().find(|verdict| verdict.row == row && !verdict.stretch);
        let (limit, value, place, status) = match (value, verdict) {
            (Some(value), Some(verdict)) => {
                let unreadable = || Error::file(paths.run, format!("cannot read the limit and place of {row} from '{}'", verdict.text));
                let place = place_of(&verdict.text).ok_or_else(unreadable)?;
                let limit = limit_of(&verdict.text).ok_or_else(unreadable)?;
                (limit.to_string(), plain(value), place.to_string(), status_of(verdict))
            }
            (None, None) => (String::new(), NOT_MEASURED.to_string(), String::new(), NOT_MEASURED.to_string()),
            _ => return Err(Error::file(paths.run, format!("gives the row {row} a figure or a verdict, but not both"))),
        };
        let _ = writeln!(text, "| {row} | {figure} | {limit} | {value} | {place} | {status} |");
    }
    let _ = writeln!(text);

    // inputs
    let _ = writeln!(text, "## Run inputs\n");
    let _ = writeln!(text, "| File | SHA-256 |");
    let _ = writeln!(text, "|---|---|");
    for (file, hash) in &run.inputs {
        let _ = writeln!(text, "| `{file}` | `{hash}` |");
    }
    Ok(text)
}
