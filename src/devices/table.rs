// gm/ID tables

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::comparator::Kind;
use crate::Error;

pub const COLUMNS: [&str; 12] = [
    "l_um",
    "vsb_v",
    "vds_v",
    "vgs_v",
    "id_per_w_a_per_um",
    "gm_id_per_v",
    "gds_id_per_v",
    "gmb_id_per_v",
    "vdss_v",
    "cgg_per_w_f_per_um",
    "cgd_per_w_f_per_um",
    "cdd_per_w_f_per_um",
];

// Quantities held at every grid node, in the order of the columns after the bias.
pub const QUANTITIES: usize = 8;
const ID: usize = 0;
const GM: usize = 1;
const GDS: usize = 2;
const GMB: usize = 3;

pub type Sample = [f64; QUANTITIES];

// A request this close outside an axis is taken as on its edge, to absorb rounding in the caller.
const EDGE_TOLERANCE: f64 = 1e-9;

/// One bias point of a device. PMOS voltages and currents are magnitudes.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub l_um: f64,
    pub vgs: f64,
    pub vds: f64,
    pub vsb: f64,
    /// gm/ID in 1/V
    pub gm_id: f64,
    /// drain current a micron of width, in A/um
    pub id_per_w: f64,
    /// gds/ID in 1/V
    pub gds_id: f64,
    /// gmb/ID in 1/V
    pub gmb_id: f64,
    /// saturation voltage reported by the model (PSP vdss), in V
    pub vdss: f64,
    /// gate capacitance a micron of width, overlaps included, in F/um
    pub cgg_per_w: f64,
    /// gate-drain capacitance a micron of width, overlap included, in F/um
    pub cgd_per_w: f64,
    /// drain capacitance a micron of width, overlap and junction included, in F/um
    pub cdd_per_w: f64,
}

impl Point {
    fn from_sample(l_um: f64, vgs: f64, vds: f64, vsb: f64, sample: &Sample) -> Point {
        Point {
            l_um,
            vgs,
            vds,
            vsb,
            id_per_w: sample[ID],
            gm_id: sample[GM],
            gds_id: sample[GDS],
            gmb_id: sample[GMB],
            vdss: sample[4],
            cgg_per_w: sample[5],
            cgd_per_w: sample[6],
            cdd_per_w: sample[7],
        }
    }
}

#[derive(Debug, Clone)]
pub struct Table {
    pub path: PathBuf,
    pub device: Kind,
    pub corner: String,
    pub temp_c: i32,
    pub width_um: f64,
    pub lengths_um: Vec<f64>,
    pub vsb: Vec<f64>,
    pub vds: Vec<f64>,
    pub vgs: Vec<f64>,
    samples: Vec<Sample>,
    // The interpolation reads ln ID and asinh of gds, so both are taken once when the table is built.
    scaled_samples: Vec<Values>,
    log_lengths: Vec<f64>,
}

pub fn table_name(device: Kind, corner: &str, temp_c: i32) -> String {
    format!("{}_{}_{}c", device.model(), corner, temp_c)
}

pub fn device_named(model: &str) -> Option<Kind> {
    [Kind::Nmos, Kind::Pmos].into_iter().find(|kind| kind.model() == model)
}

fn format_point(l_um: f64, vgs: f64, vds: f64, vsb: f64) -> String {
    format!("L {l_um} um, VGS {vgs} V, VDS {vds} V, VSB {vsb} V")
}

// Sorted distinct values, with values within a microvolt taken as one.
fn distinct(values: impl Iterator<Item = f64>) -> Vec<f64> {
    let mut sorted: Vec<f64> = values.collect();
    sorted.sort_by(|a, b| a.total_cmp(b));
    sorted.dedup_by(|later, earlier| (*later - *earlier).abs() < 1e-6);
    sorted
}

fn position(axis: &[f64], value: f64) -> Option<usize> {
    let index = axis.partition_point(|node| *node < value - 1e-6);
    (index < axis.len() && (axis[index] - value).abs() < 1e-6).then_some(index)
}

impl Table {
    /// Build a table from bias-tagged samples; every grid node must appear exactly once.
    pub fn from_rows(
        path: &Path,
        device: Kind,
        corner: &str,
        temp_c: i32,
        width_um: f64,
        rows: &[([f64; 4], Sample)],
    ) -> Result<Table, Error> {
        let file = |message: String| Error::file(path, message);
        if rows.is_empty() {
            return Err(file("the table holds no rows".into()));
        }

        // collect the axes
        let lengths_um = distinct(rows.iter().map(|(bias, _)| bias[0]));
        let vsb = distinct(rows.iter().map(|(bias, _)| bias[1]));
        let vds = distinct(rows.iter().map(|(bias, _)| bias[2]));
        let vgs = distinct(rows.iter().map(|(bias, _)| bias[3]));
        if let Some(length) = lengths_um.iter().find(|length| **length <= 0.0) {
            return Err(file(format!("the length {length} um is not positive")));
        }
        let nodes = lengths_um.len() * vsb.len() * vds.len() * vgs.len();
        if rows.len() != nodes {
            return Err(file(format!(
                "{} rows do not fill the grid of {} lengths, {} VSB, {} VDS and {} VGS values ({nodes} nodes)",
                rows.len(),
                lengths_um.len(),
                vsb.len(),
                vds.len(),
                vgs.len()
            )));
        }

        // place every row on its node
        let mut table = Table {
            path: path.to_path_buf(),
            device,
            corner: corner.to_string(),
            temp_c,
            width_um,
            lengths_um,
            vsb,
            vds,
            vgs,
            samples: vec![[f64::NAN; QUANTITIES]; nodes],
            scaled_samples: Vec::new(),
            log_lengths: Vec::new(),
        };
        let mut filled = vec![false; nodes];
        for (bias, sample) in rows {
            let [l_um, vsb, vds, vgs] = *bias;
            let place = |axis: &[f64], value: f64| {
                position(axis, value).ok_or_else(|| {
                    file(format!("the node {} falls between the axis values", format_point(l_um, vgs, vds, vsb)))
                })
            };
            let index = table.index(
                place(&table.lengths_um, l_um)?,
                place(&table.vsb, vsb)?,
                place(&table.vds, vds)?,
                place(&table.vgs, vgs)?,
            );
            if filled[index] {
                return Err(file(format!("the node {} appears twice", format_point(l_um, vgs, vds, vsb))));
            }
            if sample.iter().any(|value| !value.is_finite()) {
                return Err(file(format!(
                    "the node {} holds a value that is not finite",
                    format_point(l_um, vgs, vds, vsb)
                )));
            }
            if sample[ID] <= 0.0 {
                return Err(file(format!(
                    "the node {} has no positive drain current",
                    format_point(l_um, vgs, vds, vsb)
                )));
            }
            filled[index] = true;
            table.samples[index] = *sample;
        }
        table.scaled_samples = table.samples.iter().map(scaled).collect();
        table.log_lengths = table.lengths_um.iter().map(|length| length.ln()).collect();
        Ok(table)
    }

    fn index(&self, length: usize, vsb: usize, vds: usize, vgs: usize) -> usize {
        ((length * self.vsb.len() + vsb) * self.vds.len() + vds) * self.vgs.len() + vgs
    }

    pub fn points(&self) -> usize {
        self.samples.len()
    }

    /// The stored node values, with no interpolation.
    pub fn node(&self, length: usize, vsb: usize, vds: usize, vgs: usize) -> Point {
        let sample = &self.samples[self.index(length, vsb, vds, vgs)];
        Point::from_sample(self.lengths_um[length], self.vgs[vgs], self.vds[vds], self.vsb[vsb], sample)
    }

    pub fn open(folder: &Path, device: Kind, corner: &str, temp_c: i32) -> Result<Table, Error> {
        let path = folder.join(format!("{}.csv", table_name(device, corner, temp_c)));
        let table = Table::load(&path).map_err(|error| {
            Error(format!("no usable gm/ID table for {} at {corner} and {temp_c} C: {error}", device.model()))
        })?;
        if table.device != device || table.corner != corner || table.temp_c != temp_c {
            return Err(Error::file(
                &path,
                format!(
                    "holds {} at {} and {} C, not the requested device and corner",
                    table.device.model(),
                    table.corner,
                    table.temp_c
                ),
            ));
        }
        Ok(table)
    }

    pub fn write(&self, path: &Path, source: &str) -> Result<(), Error> {
        let mut text = String::with_capacity(self.points() * 150);
        let _ = writeln!(
            text,
            "# gm/ID table generated by `jolly-pair fit` from {source}; PMOS voltages and currents are magnitudes"
        );
        let _ = writeln!(text, "# device {}", self.device.model());
        let _ = writeln!(text, "# corner {}", self.corner);
        let _ = writeln!(text, "# temp_c {}", self.temp_c);
        let _ = writeln!(text, "# w_um {}", self.width_um);
        text.push_str(&COLUMNS.join(","));
        text.push('\n');
        for (length, l_um) in self.lengths_um.iter().enumerate() {
            for (body, vsb) in self.vsb.iter().enumerate() {
                for (drain, vds) in self.vds.iter().enumerate() {
                    for (gate, vgs) in self.vgs.iter().enumerate() {
                        let _ = write!(text, "{l_um},{vsb},{vds},{vgs}");
                        for value in &self.samples[self.index(length, body, drain, gate)] {
                            let _ = write!(text, ",{value:.7e}");
                        }
                        text.push('\n');
                    }
                }
            }
        }
        fs::write(path, text).map_err(|error| Error::file(path, error))
    }

    pub fn load(path: &Path) -> Result<Table, Error> {
        let text = fs::read_to_string(path)
            .map_err(|error| Error::file(path, format!("cannot read the gm/ID table: {error}")))?;
        let file = |line: usize, message: String| Error::file(path, format!("line {line}: {message}"));

        // read the header comments and the column row
        let mut device = None;
        let mut corner = None;
        let mut temp_c = None;
        let mut width_um = None;
        let mut rows = Vec::new();
        let mut header = false;
        for (number, line) in text.lines().enumerate().map(|(index, line)| (index + 1, line.trim())) {
            if line.is_empty() {
                continue;
            }
            if let Some(comment) = line.strip_prefix('#') {
                let mut words = comment.split_whitespace();
                let (Some(key), Some(value), None) = (words.next(), words.next(), words.next()) else { continue };
                match key {
                    "device" => {
                        device =
                            Some(device_named(value).ok_or_else(|| file(number, format!("unknown device {value}")))?)
                    }
                    "corner" => corner = Some(value.to_string()),
                    "temp_c" => {
                        temp_c = Some(
                            value
                                .parse::<i32>()
                                .map_err(|_| file(number, format!("cannot read the temperature {value:?}")))?,
                        )
                    }
                    "w_um" => {
                        width_um = Some(
                            value
                                .parse::<f64>()
                                .ok()
                                .filter(|width| *width > 0.0)
                                .ok_or_else(|| file(number, format!("cannot read the width {value:?}")))?,
                        )
                    }
                    _ => {}
                }
                continue;
            }
            if !header {
                if line.split(',').map(str::trim).ne(COLUMNS) {
                    return Err(file(number, format!("expected the columns {}", COLUMNS.join(","))));
                }
                header = true;
                continue;
            }

            // read one node
            let fields: Vec<&str> = line.split(',').map(str::trim).collect();
            if fields.len() != COLUMNS.len() {
                return Err(file(number, format!("expected {} fields, found {}", COLUMNS.len(), fields.len())));
            }
            let mut values = [0.0; 12];
            for (slot, field) in values.iter_mut().zip(&fields) {
                *slot = field
                    .parse::<f64>()
                    .ok()
                    .filter(|value| value.is_finite())
                    .ok_or_else(|| file(number, format!("cannot read the number {field:?}")))?;
            }
            let bias = [values[0], values[1], values[2], values[3]];
            let mut sample = [0.0; QUANTITIES];
            sample.copy_from_slice(&values[4..]);
            rows.push((bias, sample));
        }

        // check what the header promised
        let missing = |what: &str| Error::file(path, format!("the header names no {what}"));
        let device = device.ok_or_else(|| missing("device"))?;
        let corner = corner.ok_or_else(|| missing("corner"))?;
        let temp_c = temp_c.ok_or_else(|| missing("temperature"))?;
        let width_um = width_um.ok_or_else(|| missing("width"))?;
        if !header {
            return Err(Error::file(path, "the column row is missing"));
        }
        Table::from_rows(path, device, &corner, temp_c, width_um, &rows)
    }

    fn check(&self, l_um: f64, vgs: f64, vds: f64, vsb: f64) -> Result<(), Error> {
        for (name, unit, value, axis) in [
            ("L", "um", l_um, &self.lengths_um),
            ("VGS", "V", vgs, &self.vgs),
            ("VDS", "V", vds, &self.vds),
            ("VSB", "V", vsb, &self.vsb),
        ] {
            let (least, greatest) = (axis[0], axis[axis.len() - 1]);
            if !value.is_finite() || value < least - EDGE_TOLERANCE || value > greatest + EDGE_TOLERANCE {
                return Err(Error(format!(
                    "the point ({}) lies outside {}: {name} must be within {least} to {greatest} {unit}",
                    format_point(l_um, vgs, vds, vsb),
                    self.path.display()
                )));
            }
        }
        Ok(())
    }

    /// Interpolated values at one bias point.
    pub fn at(&self, l_um: f64, vgs: f64, vds: f64, vsb: f64) -> Result<Point, Error> {
        self.check(l_um, vgs, vds, vsb)?;
        let along_length = Stencil::new(&self.log_lengths, l_um.ln());
        let along_body = Stencil::new(&self.vsb, vsb);
        let along_drain = Stencil::new(&self.vds, vds);
        let along_gate = Stencil::new(&self.vgs, vgs);

        let mut by_length = Vec::with_capacity(4);
        for &length in &along_length.nodes {
            let mut by_body = Vec::with_capacity(4);
            for &body in &along_body.nodes {
                let mut by_drain = Vec::with_capacity(4);
                for &drain in &along_drain.nodes {
                    // interpolate along VGS, with gm/ID as the slope of ln ID
                    let nodes: Vec<Values> = along_gate
                        .nodes
                        .iter()
                        .map(|&gate| self.scaled_samples[self.index(length, body, drain, gate)])
                        .collect();
                    by_drain
                        .push(along_gate.interpolate(&nodes, |node, quantity| known(quantity == ID, nodes[node][GM])));
                }

                // interpolate along VDS, with gds/ID as the slope of ln ID
                let values: Vec<Values> = by_drain.iter().map(|partial| partial.0).collect();
                let slopes: Vec<Values> = by_drain.iter().map(|partial| partial.1).collect();
                let value = along_drain
                    .interpolate(&values, |node, quantity| known(quantity == ID, values[node][GDS].sinh() * GDS_SCALE))
                    .0;
                let slope = along_drain.interpolate(&slopes, |_, _| None).0;
                by_body.push((value, slope));
            }

            // VSB moves the threshold, so every quantity takes -(gmb/gm) d/dVGS as its slope along VSB.
            let values: Vec<Values> = by_body.iter().map(|partial| partial.0).collect();
            let value = along_body.interpolate(&values, |node, quantity| {
                let (value, along_gate) = &by_body[node];
                let shift = (value[GMB] / value[GM]).clamp(0.0, 2.0);
                known(shift.is_finite(), -shift * along_gate[quantity])
            });
            by_length.push(value.0);
        }
        let values = along_length.interpolate(&by_length, |_, _| None).0;
        Ok(Point::from_sample(l_um, vgs, vds, vsb, &unscaled(&values)))
    }

    /// The point on the strong-inversion side of the gm/ID peak where gm/ID equals the request.
    pub fn at_gm_id(&self, l_um: f64, gm_id: f64, vds: f64, vsb: f64) -> Result<Point, Error> {
        let curve: Vec<Point> = self.vgs.iter().map(|&vgs| self.at(l_um, vgs, vds, vsb)).collect::<Result<_, _>>()?;
        let values: Vec<f64> = curve.iter().map(|point| point.gm_id).collect();
        let peak = greatest_index(&values).ok_or_else(|| Error::file(&self.path, "holds no gm/ID values"))?;
        let at = format!("L {l_um} um, VDS {vds} V, VSB {vsb} V");
        if !gm_id.is_finite() || gm_id > values[peak] {
            return Err(Error(format!(
                "gm/ID {gm_id} /V at {at} is above the greatest in {}, {:.4} /V at VGS {} V",
                self.path.display(),
                values[peak],
                self.vgs[peak]
            )));
        }
        if gm_id == values[peak] {
            return Ok(curve[peak]);
        }

        // bracket the crossing above the peak
        let Some(upper) = (peak + 1..values.len()).find(|&index| values[index] <= gm_id) else {
            let last = values.len() - 1;
            return Err(Error(format!(
                "gm/ID {gm_id} /V at {at} is below the least above the peak in {}, {:.4} /V at VGS {} V",
                self.path.display(),
                values[last],
                self.vgs[last]
            )));
        };
        if values[upper] == gm_id {
            return Ok(curve[upper]);
        }

        // Bisect a fixed number of times, which leaves the interval far below a microvolt.
        let (mut low, mut high) = (self.vgs[upper - 1], self.vgs[upper]);
        for _ in 0..60 {
            let middle = 0.5 * (low + high);
            if self.at(l_um, middle, vds, vsb)?.gm_id > gm_id {
                low = middle;
            } else {
                high = middle;
            }
        }
        self.at(l_um, 0.5 * (low + high), vds, vsb)
    }
}

/// Index of the greatest finite value, the first one on a tie.
pub fn greatest_index(values: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, value) in values.iter().enumerate() {
        if value.is_finite() && best.is_none_or(|best| *value > values[best]) {
            best = Some(index);
        }
    }
    best
}

// Current density and gds/ID span decades along every axis, so both are interpolated on a log-like scale.
type Values = [f64; QUANTITIES];

// The model can give a gds at or just below zero near the saturation edge, so gds/ID goes through
// asinh, which follows the logarithm above this scale and stays defined through zero.
const GDS_SCALE: f64 = 1e-4;

fn known(applies: bool, slope: f64) -> Option<f64> {
    applies.then_some(slope)
}

fn scaled(sample: &Sample) -> Values {
    let mut values = *sample;
    values[ID] = values[ID].ln();
    values[GDS] = (values[GDS] / GDS_SCALE).asinh();
    values
}

fn unscaled(values: &Values) -> Sample {
    let mut sample = *values;
    sample[ID] = sample[ID].exp();
    sample[GDS] = sample[GDS].sinh() * GDS_SCALE;
    sample
}

// Up to four nodes around the interval that holds the target, for cubic Hermite interpolation.
struct Stencil {
    coordinates: Vec<f64>,
    nodes: Vec<usize>,
    lower: usize,
    fraction: f64,
}

impl Stencil {
    fn new(axis: &[f64], target: f64) -> Stencil {
        if axis.len() == 1 {
            return Stencil { coordinates: axis.to_vec(), nodes: vec![0], lower: 0, fraction: 0.0 };
        }
        let target = target.clamp(axis[0], axis[axis.len() - 1]);
        let interval = axis.partition_point(|node| *node <= target).clamp(1, axis.len() - 1) - 1;
        let first = interval.saturating_sub(1);
        let last = (interval + 2).min(axis.len() - 1);
        let nodes: Vec<usize> = (first..=last).collect();
        let fraction = (target - axis[interval]) / (axis[interval + 1] - axis[interval]);
        Stencil {
            coordinates: nodes.iter().map(|&node| axis[node]).collect(),
            nodes,
            lower: interval - first,
            fraction,
        }
    }

    // Slope at one stencil node from the parabola through it and its neighbours.
    fn slope(&self, values: &[f64], at: usize) -> f64 {
        let x = &self.coordinates;
        let secant = |from: usize| (values[from + 1] - values[from]) / (x[from + 1] - x[from]);
        let last = values.len() - 1;
        if last == 1 {
            return secant(0);
        }
        if at == 0 {
            let (h1, h2) = (x[1] - x[0], x[2] - x[1]);
            return secant(0) * (2.0 * h1 + h2) / (h1 + h2) - secant(1) * h1 / (h1 + h2);
        }
        if at == last {
            let (h1, h2) = (x[last - 1] - x[last - 2], x[last] - x[last - 1]);
            return secant(last - 1) * (2.0 * h2 + h1) / (h1 + h2) - secant(last - 2) * h2 / (h1 + h2);
        }
        let (before, after) = (x[at] - x[at - 1], x[at + 1] - x[at]);
        (secant(at - 1) * after + secant(at) * before) / (before + after)
    }

    /// Values and their derivatives at the target. `known_slope` takes a stencil node and a quantity,
    /// and gives the slope there where it is known, or none where the neighbours must set it.
    fn interpolate(&self, nodes: &[Values], known_slope: impl Fn(usize, usize) -> Option<f64>) -> (Values, Values) {
        if nodes.len() == 1 {
            return (nodes[0], [0.0; QUANTITIES]);
        }
        let (low, high) = (self.lower, self.lower + 1);
        let step = self.coordinates[high] - self.coordinates[low];
        let t = self.fraction;
        let (t2, t3) = (t * t, t * t * t);
        let weights = [2.0 * t3 - 3.0 * t2 + 1.0, (t3 - 2.0 * t2 + t) * step, -2.0 * t3 + 3.0 * t2, (t3 - t2) * step];
        let derivative =
            [(6.0 * t2 - 6.0 * t) / step, 3.0 * t2 - 4.0 * t + 1.0, (6.0 * t - 6.0 * t2) / step, 3.0 * t2 - 2.0 * t];
        let mut values = [0.0; QUANTITIES];
        let mut slopes = [0.0; QUANTITIES];
        for quantity in 0..QUANTITIES {
            let mut stack = [0.0; 4];
            for (place, node) in stack.iter_mut().zip(nodes) {
                *place = node[quantity];
            }
            let column = &stack[..nodes.len().min(4)];
            let ends = [low, high].map(|node| match known_slope(node, quantity) {
                Some(slope) if slope.is_finite() => slope,
                _ => self.slope(column, node),
            });
            let terms = [column[low], ends[0], column[high], ends[1]];
            values[quantity] = weights.iter().zip(terms).map(|(weight, term)| weight * term).sum();
            slopes[quantity] = derivative.iter().zip(terms).map(|(weight, term)| weight * term).sum();
        }
        (values, slopes)
    }
}
