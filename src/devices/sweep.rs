// Device sweep decks

use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use crate::comparator::Kind;
use crate::devices::table::{table_name, Sample, Table, QUANTITIES};
use crate::spice::format_um;
use crate::spice::runner::Deck;
use crate::Error;

pub const CORNERS: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
pub const TEMPERATURES_C: [i32; 3] = [-40, 27, 125];
pub const SUPPLY_V: f64 = 3.3;
pub const SWEEP_FILE: &str = "sweep.txt";

// Vectors written for each length, in the order of the table's quantities
const OUTPUTS: [&str; QUANTITIES] = ["id", "gm", "gds", "gmb", "vdss", "cgg", "cgd", "cdd"];

#[derive(Debug, Clone, PartialEq)]
pub struct SweepPlan {
    pub devices: Vec<Kind>,
    pub corners: Vec<String>,
    pub temps_c: Vec<i32>,
    pub width_um: f64,
    pub lengths_um: Vec<f64>,
    pub vgs_step: f64,
    pub vgs_max: f64,
    pub vds: Vec<f64>,
    pub vsb: Vec<f64>,
}

impl Default for SweepPlan {
    fn default() -> SweepPlan {
        SweepPlan {
            devices: vec![Kind::Nmos, Kind::Pmos],
            corners: CORNERS.iter().map(|corner| corner.to_string()).collect(),
            temps_c: TEMPERATURES_C.to_vec(),
            width_um: 5.0,
            lengths_um: vec![0.45, 0.6, 0.85, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0, 16.0],
            vgs_step: 0.05,
            vgs_max: SUPPLY_V,
            // VDS is dense below 0.5 V and near 1 V, because gds/ID is interpolated across it.
            vds: vec![0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.65, 0.8, 1.0, 1.2, 1.5, 1.8, 2.1, 2.5, 2.9, 3.3],
            // VSB reaches 1.2 V because the pair's common source sits near 0.95 V at vcm 1.5 V, ff and 125 C.
            vsb: vec![0.0, 0.4, 0.8, 1.2],
        }
    }
}

/// One sweep run and the table it makes.
#[derive(Debug, Clone, PartialEq)]
pub struct Case {
    pub device: Kind,
    pub corner: String,
    pub temp_c: i32,
}

impl Case {
    pub fn name(&self) -> String {
        table_name(self.device, &self.corner, self.temp_c)
    }

    pub fn deck_name(&self) -> String {
        format!("sweep_{}", self.name())
    }

    pub fn table_path(&self, folder: &Path) -> std::path::PathBuf {
        folder.join(format!("{}.csv", self.name()))
    }
}

impl SweepPlan {
    pub fn check(&self) -> Result<(), Error> {
        let refuse = |message: &str| Err(Error(format!("sweep plan: {message}")));
        if self.devices.is_empty() || self.corners.is_empty() || self.temps_c.is_empty() {
            return refuse("needs at least one device, corner and temperature");
        }
        if let Some(corner) = self.corners.iter().find(|corner| !CORNERS.contains(&corner.as_str())) {
            return refuse(&format!("{corner} is not a corner of cornerMOShv"));
        }
        if self.lengths_um.is_empty() || self.lengths_um.iter().any(|length| *length < 0.45 || !length.is_finite()) {
            return refuse("needs lengths of at least 0.45 um");
        }
        if !(self.width_um > 0.0) {
            return refuse("needs a positive width");
        }
        if !(self.vgs_step > 0.0) || !(self.vgs_max > self.vgs_step) {
            return refuse("needs a VGS step below a positive VGS limit");
        }
        let in_supply = |value: &f64| (0.0..=SUPPLY_V).contains(value);
        if self.vds.is_empty()
            || self.vsb.is_empty()
            || !self.vds.iter().all(in_supply)
            || !self.vsb.iter().all(in_supply)
        {
            return refuse("needs VDS and VSB values within 0 to 3.3 V");
        }
        Ok(())
    }

    pub fn cases(&self) -> Vec<Case> {
        let mut cases = Vec::new();
        for &device in &self.devices {
            for corner in &self.corners {
                for &temp_c in &self.temps_c {
                    cases.push(Case { device, corner: corner.clone(), temp_c });
                }
            }
        }
        cases
    }

    pub fn vgs_values(&self) -> Vec<f64> {
        // Round to a microvolt so that the axis ends exactly on its limit.
        let steps = (self.vgs_max / self.vgs_step + 1e-6).floor() as usize;
        (0..=steps).map(|step| (step as f64 * self.vgs_step * 1e6).round() / 1e6).collect()
    }

    pub fn points_per_run(&self) -> usize {
        self.lengths_um.len() * self.vsb.len() * self.vds.len() * self.vgs_values().len()
    }

    pub fn deck(&self, case: &Case) -> Deck {
        let model = case.device.model();
        let mut text = String::new();
        let _ = writeln!(text, "* {model} sweep at {} and {} C\n", case.corner, case.temp_c);

        // models and temperature
        let _ = writeln!(text, "* models and temperature");
        let _ = writeln!(text, ".lib cornerMOShv.lib mos_{}", case.corner);
        let _ = writeln!(text, ".temp {}\n", case.temp_c);

        // Each source is written so that its value is the magnitude, with the pmos source at the top.
        let _ = writeln!(text, "* bias sources");
        let (top, pairs) = match case.device {
            Kind::Nmos => (0.0, [("g", "top"), ("d", "top"), ("top", "b")]),
            Kind::Pmos => (SUPPLY_V, [("top", "g"), ("top", "d"), ("b", "top")]),
        };
        let _ = writeln!(text, "vtop top 0 dc {top}");
        for (name, (plus, minus)) in ["vgate", "vdrain", "vbody"].iter().zip(pairs) {
            let _ = writeln!(text, "{name} {plus} {minus} dc 0");
        }

        // one device a length, all on the same nodes
        let _ = writeln!(text, "\n* one device a length");
        for (index, length) in self.lengths_um.iter().enumerate() {
            let _ = writeln!(
                text,
                "x{} d g top b {model} w={} l={} ng=1",
                index + 1,
                format_um(self.width_um),
                format_um(*length)
            );
        }

        // save the operating-point outputs
        let _ = writeln!(text, "\n.control");
        let instance = |index: usize, output: &str| format!("@n.x{}.n{model}[{output}]", index + 1);
        let mut saved = vec!["v(g)".to_string(), "v(d)".into(), "v(b)".into(), "v(top)".into()];
        for index in 0..self.lengths_um.len() {
            for output in ["ids", "gm", "gds", "gmb", "vdss", "cgg", "cgd", "cdd", "cgsol", "cgdol", "cjd"] {
                saved.push(instance(index, output));
            }
        }
        let _ = writeln!(text, "save {}", saved.join(" "));
        let _ = writeln!(text, "set wr_singlescale\nset wr_vecnames\nset appendwrite");

        // sweep VGS at every VSB and VDS
        let (gate, drain, body) = match case.device {
            Kind::Nmos => ("v(g) - v(top)", "v(d) - v(top)", "v(top) - v(b)"),
            Kind::Pmos => ("v(top) - v(g)", "v(top) - v(d)", "v(b) - v(top)"),
        };
        let mut written = vec!["vgs".to_string(), "vds".into(), "vsb".into()];
        for index in 1..=self.lengths_um.len() {
            written.extend(OUTPUTS.iter().map(|output| format!("{output}{index}")));
        }
        for vsb in &self.vsb {
            for vds in &self.vds {
                let _ = writeln!(text, "\nalter vbody dc = {vsb}\nalter vdrain dc = {vds}");
                let _ = writeln!(text, "dc vgate 0 {} {}", self.vgs_max, self.vgs_step);
                let _ = writeln!(text, "let vgs = {gate}\nlet vds = {drain}\nlet vsb = {body}");
                for index in 0..self.lengths_um.len() {
                    let number = index + 1;
                    let output = |name: &str| instance(index, name);
                    let _ = writeln!(text, "let id{number} = abs({})", output("ids"));
                    let _ = writeln!(text, "let gm{number} = abs({})", output("gm"));
                    let _ = writeln!(text, "let gds{number} = {}", output("gds"));
                    let _ = writeln!(text, "let gmb{number} = {}", output("gmb"));
                    let _ = writeln!(text, "let vdss{number} = abs({})", output("vdss"));

                    // PSP gives cgg, cgd and cdd without overlaps and junctions, so those are added here.
                    let _ = writeln!(
                        text,
                        "let cgg{number} = {} + {} + {}",
                        output("cgg"),
                        output("cgsol"),
                        output("cgdol")
                    );
                    let _ = writeln!(text, "let cgd{number} = {} + {}", output("cgd"), output("cgdol"));
                    let _ =
                        writeln!(text, "let cdd{number} = {} + {} + {}", output("cdd"), output("cgdol"), output("cjd"));
                }
                let _ = writeln!(text, "wrdata {SWEEP_FILE} {}", written.join(" "));
                let _ = writeln!(text, "let points = length(vgs)\nprint points\ndestroy all");
            }
        }
        text.push_str(".endc\n.end\n");
        Deck::new(&case.deck_name(), &text, &["points"])
    }

    /// Read one run's sweep file into a table.
    pub fn read_sweep(&self, case: &Case, sweep: &Path, table_path: &Path) -> Result<Table, Error> {
        let text =
            fs::read_to_string(sweep).map_err(|error| Error::file(sweep, format!("cannot read the sweep: {error}")))?;
        let file = |line: usize, message: String| Error::file(sweep, format!("line {line}: {message}"));
        let lengths = self.lengths_um.len();
        let vgs_values = self.vgs_values();

        // expected columns
        let mut columns = vec!["v-sweep".to_string(), "vgs".into(), "vds".into(), "vsb".into()];
        for index in 1..=lengths {
            columns.extend(OUTPUTS.iter().map(|output| format!("{output}{index}")));
        }

        let mut rows: Vec<([f64; 4], Sample)> = Vec::with_capacity(self.points_per_run());
        let mut blocks = 0;
        for (number, line) in text.lines().enumerate().map(|(index, line)| (index + 1, line.trim())) {
            if line.is_empty() {
                continue;
            }
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields[0] == "v-sweep" {
                if fields.iter().map(|field| field.to_string()).ne(columns.iter().cloned()) {
                    return Err(file(number, "the column names differ from the deck's".into()));
                }
                blocks += 1;
                continue;
            }
            if blocks == 0 {
                return Err(file(number, "data before the column names".into()));
            }
            if fields.len() != columns.len() {
                return Err(file(number, format!("expected {} fields, found {}", columns.len(), fields.len())));
            }
            let mut values = Vec::with_capacity(fields.len());
            for field in &fields {
                let value = field.parse::<f64>().ok().filter(|value| value.is_finite());
                values.push(value.ok_or_else(|| file(number, format!("cannot read the number {field:?}")))?);
            }

            // snap the bias to the plan's grid
            let snap = |name: &str, value: f64, grid: &[f64]| {
                grid.iter()
                    .copied()
                    .find(|node| (node - value).abs() < 1e-6)
                    .ok_or_else(|| file(number, format!("{name} {value} V is not on the plan's grid")))
            };
            let vgs = snap("VGS", values[1], &vgs_values)?;
            let vds = snap("VDS", values[2], &self.vds)?;
            let vsb = snap("VSB", values[3], &self.vsb)?;

            // one node a length
            for (index, length) in self.lengths_um.iter().enumerate() {
                let outputs = &values[4 + index * QUANTITIES..4 + (index + 1) * QUANTITIES];
                let current = outputs[0];
                if !(current > 0.0) {
                    return Err(file(number, format!("the drain current at L {length} um is not positive")));
                }
                let sample: Sample = [
                    current / self.width_um,
                    outputs[1] / current,
                    outputs[2] / current,
                    outputs[3] / current,
                    outputs[4],
                    outputs[5] / self.width_um,
                    outputs[6] / self.width_um,
                    outputs[7] / self.width_um,
                ];
                rows.push(([*length, vsb, vds, vgs], sample));
            }
        }
        let expected = self.vsb.len() * self.vds.len();
        if blocks != expected {
            return Err(Error::file(sweep, format!("holds {blocks} sweeps where the deck runs {expected}")));
        }
        Table::from_rows(table_path, case.device, &case.corner, case.temp_c, self.width_um, &rows)
            .map_err(|error| Error(format!("{} does not fill its table: {error}", sweep.display())))
    }
}
