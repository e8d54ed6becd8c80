// Comparator sizer

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use crate::comparator::{Comparator, Group, Kind, Unit};
use crate::devices::mismatch::{Device, MismatchTable};
use crate::devices::table::{Point, Table};
use crate::layout;
use crate::limits;
use crate::comparator::theory;
use crate::Error;

// Expected largest |x| of 30 draws of a unit normal, for a worst-of-30 estimate.
pub const WORST_OF_30: f64 = 2.4;

// While o1 falls, M5 is taken to source twice the sink current on average into the load.
pub const RISING_DRIVE_OVER_SINK: f64 = 2.0;

pub const GAIN_MARGIN_DB: f64 = 3.0;
pub const CMRR_MARGIN_DB: f64 = 3.0;
pub const OFFSET_SHARE: f64 = 0.8;
// The predicted delay may use this share of the limit at every corner and crossing, the only delay margin.
pub const DELAY_SHARE: f64 = 0.9;
pub const WINDOW_SUM_MV: f64 = 50.0;
pub const WINDOW_EACH_MV: f64 = 25.0;

// One corner of the specification, or a crossing of the study.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp_c: i32,
    pub vcm: f64,
    pub ibias: f64,
    pub cload: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Limits {
    pub corners: Vec<Corner>,
    pub gain_min_db: f64,
    pub cmrr_min_db: f64,
    pub offset_max_mv: f64,
    pub supply_max_ua: f64,
    pub delay_max_us: f64,
    pub area_max_um2: f64,
    pub gain_vcm: Vec<f64>,
    pub offset_vcm: Vec<f64>,
    pub delay_vcm: Vec<f64>,
    pub delay_ibias: f64,
    pub supply_at: (f64, i32, f64),
}

impl Limits {
    pub fn read(path: &Path) -> Result<Limits, Error> {
        let specification = limits::read(path)?;
        let refuse = |what: &str| Error::file(path, what.to_string());

        // take the corners with their settings
        let mut corners = Vec::new();
        for corner in &specification.corners {
            let param = |key: &str| {
                corner.param(key).ok_or_else(|| refuse(&format!("corner {}'s params lack {key}", corner.name)))
            };
            if corner.temp.fract() != 0.0 {
                return Err(refuse(&format!("corner {}'s temp is not a whole number", corner.name)));
            }
            corners.push(Corner {
                name: corner.name.clone(),
                process: corner.process.clone(),
                vdd: corner.vdd,
                temp_c: corner.temp as i32,
                vcm: param("vcm")?,
                ibias: param("ibias")?,
                cload: param("cload")?,
            });
        }

        // take the binding rows
        let row = |name: &str| specification.row(name).ok_or_else(|| refuse(&format!("has no row {name}")));
        let min = |name: &str| row(name)?.min.ok_or_else(|| refuse(&format!("row {name} has no min")));
        let max = |name: &str| row(name)?.max.ok_or_else(|| refuse(&format!("row {name} has no max")));
        let at = |name: &str, key: &str| -> Result<Vec<f64>, Error> {
            row(name)?.values_at(key).map(<[f64]>::to_vec).ok_or_else(|| refuse(&format!("row {name} has no at.{key}")))
        };
        let supply = at("supply", "vdd")?;
        let supply_temp = at("supply", "temp")?;
        let supply_ibias = at("supply", "ibias")?;
        Ok(Limits {
            corners,
            gain_min_db: min("gain")?,
            cmrr_min_db: min("cmrr")?,
            offset_max_mv: max("offset")?.min(-min("offset")?),
            supply_max_ua: max("supply")?,
            delay_max_us: max("delay")?,
            area_max_um2: max("area")?,
            gain_vcm: at("gain", "vcm")?,
            offset_vcm: at("offset", "vcm")?,
            delay_vcm: at("delay", "vcm")?,
            delay_ibias: at("delay", "ibias")?[0],
            supply_at: (supply[0], supply_temp[0] as i32, supply_ibias[0]),
        })
    }

    // The crossings of the study: fast and hot at 2.7 V, and sf and fs at both supply and temperature ends.
    pub fn crossings(&self) -> Vec<Corner> {
        let template = &self.corners[0];
        let mut found = vec![Corner { name: "ff_2.7_125".into(), process: "ff".into(), vdd: 2.7, temp_c: 125, ..template.clone() }];
        for process in ["sf", "fs"] {
            for (vdd, temp_c) in [(2.7, -40), (3.6, 125), (2.7, 125), (3.6, -40)] {
                found.push(Corner {
                    name: format!("{process}_{}_{}", vdd, temp_c),
                    process: process.into(),
                    vdd,
                    temp_c,
                    ..template.clone()
                });
            }
        }
        found
    }
}

// Every gm/ID table the sizer reads, by device, process and temperature.
pub struct Devices {
    tables: BTreeMap<(bool, bool, String, i32), Table>,
    pub mismatch: MismatchTable,
    // The delay predictions fail until a calibration is set.
    pub calibration: Option<DelayCalibration>,
}

// First-stage delay calibration, measured on one extracted design at the CI corners.
#[derive(Debug, Clone, PartialEq)]
pub struct DelayCalibration {
    /// wiring capacitance on o1 in the extracted netlist, in F
    pub wiring_o1: f64,
    pub fall: Vec<EdgeLevels>,
    pub rise: Vec<EdgeLevels>,
}

// On the falling output o1 starts above the common source and ends below vdd. On the rising output it starts
// below vdd and ends below its balanced level, vdd - VSG5. The scale takes the balanced o1 capacitance to the
// one that the swing sees.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeLevels {
    pub vcm: f64,
    pub start: f64,
    pub end: f64,
    pub scale: f64,
}

impl DelayCalibration {
    pub fn read(path: &Path) -> Result<DelayCalibration, Error> {
        let text = std::fs::read_to_string(path).map_err(|error| Error::file(path, error))?;
        let refuse = |what: String| Error::file(path, what);
        let mut calibration = DelayCalibration { wiring_o1: f64::NAN, fall: Vec::new(), rise: Vec::new() };
        let mut header = false;
        for line in text.lines().map(str::trim).filter(|line| !line.is_empty() && !line.starts_with('#')) {
            if line == "quantity,edge,vcm,start_v,end_v,scale,value" {
                header = true;
                continue;
            }
            if !header {
                return Err(refuse(format!("line '{line}' comes before the header")));
            }
            let fields: Vec<&str> = line.split(',').collect();
            let number = |text: &str| -> Result<f64, Error> {
                text.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| refuse(format!("unreadable number '{text}' in '{line}'")))
            };
            match fields.as_slice() {
                ["wiring_o1_f", "", "", "", "", "", value] => calibration.wiring_o1 = number(value)?,
                ["levels", edge, vcm, start, end, scale, ""] => {
                    let entry = EdgeLevels { vcm: number(vcm)?, start: number(start)?, end: number(end)?, scale: number(scale)? };
                    if !(entry.scale > 0.0) {
                        return Err(refuse(format!("the scale in '{line}' must be positive")));
                    }
                    match *edge {
                        "fall" => calibration.fall.push(entry),
                        "rise" => calibration.rise.push(entry),
                        _ => return Err(refuse(format!("unknown edge in '{line}'"))),
                    }
                }
                _ => return Err(refuse(format!("unreadable line '{line}'"))),
            }
        }
        if !(calibration.wiring_o1 > 0.0) || calibration.fall.is_empty() || calibration.rise.is_empty() {
            return Err(refuse("needs wiring_o1_f and the levels of both edges".into()));
        }
        for levels in [&mut calibration.fall, &mut calibration.rise] {
            levels.sort_by(|a, b| a.vcm.total_cmp(&b.vcm));
        }
        Ok(calibration)
    }

    // Levels at a common mode, straight between the calibrated ones and held beyond them.
    pub fn levels(levels: &[EdgeLevels], vcm: f64) -> EdgeLevels {
        let (first, last) = (levels[0], levels[levels.len() - 1]);
        if vcm <= first.vcm {
            return EdgeLevels { vcm, ..first };
        }
        if vcm >= last.vcm {
            return EdgeLevels { vcm, ..last };
        }
        let upper = levels.iter().position(|level| level.vcm >= vcm).unwrap_or(levels.len() - 1);
        let (low, high) = (levels[upper - 1], levels[upper]);
        let share = (vcm - low.vcm) / (high.vcm - low.vcm);
        let between = |a: f64, b: f64| a + share * (b - a);
        EdgeLevels { vcm, start: between(low.start, high.start), end: between(low.end, high.end), scale: between(low.scale, high.scale) }
    }
}

// Fingers between the narrow and the normal sweep width blend the two tables in 1/W, because the narrow-width
// shift of the threshold goes with the inverse of the width. A finger of 1 um read from the 0.5 um table alone
// put a weak-inversion diode 14 mV off.
pub const NARROW_SWEEP_UM: f64 = crate::devices::NARROW_WIDTH_UM;
pub const NORMAL_SWEEP_UM: f64 = 5.0;

impl Devices {
    pub fn load(folder: &Path, mismatch: &Path, corners: &[Corner]) -> Result<Devices, Error> {
        let mut tables = BTreeMap::new();
        let narrow_folder = crate::devices::narrow_tables(folder);
        for corner in corners {
            for kind in [Kind::Nmos, Kind::Pmos] {
                for narrow in [false, true] {
                    let key = (kind == Kind::Pmos, narrow, corner.process.clone(), corner.temp_c);
                    if !tables.contains_key(&key) {
                        let from = if narrow { &narrow_folder } else { folder };
                        tables.insert(key, Table::open(from, kind, &corner.process, corner.temp_c)?);
                    }
                }
            }
        }
        Ok(Devices { tables, mismatch: MismatchTable::read(mismatch)?, calibration: None })
    }

    fn table(&self, kind: Kind, narrow: bool, corner: &Corner) -> &Table {
        &self.tables[&(kind == Kind::Pmos, narrow, corner.process.clone(), corner.temp_c)]
    }
}

// The devices of one group, as one wide transistor.
#[derive(Debug, Clone, Copy)]
struct Wide {
    kind: Kind,
    width: f64,
    length: f64,
    finger: f64,
}

fn wide(design: &Comparator, name: &str) -> Result<Wide, Error> {
    let group = design.group(name).ok_or_else(|| Error(format!("the design has no group {name}")))?;
    let unit = design.unit_of(group);
    Ok(Wide { kind: unit.kind, width: unit.w_um * group.count as f64, length: unit.l_um, finger: unit.w_um / unit.ng as f64 })
}

const DS_FLOOR: f64 = 0.05;

const BIAS_TOP: f64 = 3.3;

fn clamp(value: f64, low: f64, high: f64) -> f64 {
    value.max(low).min(high)
}

impl Wide {
    fn point(&self, devices: &Devices, corner: &Corner, vgs: f64, vds: f64, vsb: f64) -> Result<Point, Error> {
        let read = |narrow: bool| {
            devices.table(self.kind, narrow, corner).at(self.length, clamp(vgs, 0.0, BIAS_TOP), clamp(vds, DS_FLOOR, BIAS_TOP), clamp(vsb, 0.0, 1.2))
        };
        if self.finger <= NARROW_SWEEP_UM {
            return read(true);
        }
        if self.finger >= NORMAL_SWEEP_UM {
            return read(false);
        }

        // blend in 1/W, the current through its logarithm
        let share = (1.0 / NARROW_SWEEP_UM - 1.0 / self.finger) / (1.0 / NARROW_SWEEP_UM - 1.0 / NORMAL_SWEEP_UM);
        let (narrow, normal) = (read(true)?, read(false)?);
        let between = |a: f64, b: f64| a + share * (b - a);
        Ok(Point {
            gm_id: between(narrow.gm_id, normal.gm_id),
            id_per_w: between(narrow.id_per_w.ln(), normal.id_per_w.ln()).exp(),
            gds_id: between(narrow.gds_id, normal.gds_id),
            gmb_id: between(narrow.gmb_id, normal.gmb_id),
            vdss: between(narrow.vdss, normal.vdss),
            cgg_per_w: between(narrow.cgg_per_w, normal.cgg_per_w),
            cgd_per_w: between(narrow.cgd_per_w, normal.cgd_per_w),
            cdd_per_w: between(narrow.cdd_per_w, normal.cdd_per_w),
            ..normal
        })
    }

    fn current(&self, devices: &Devices, corner: &Corner, vgs: f64, vds: f64, vsb: f64) -> Result<f64, Error> {
        Ok(self.point(devices, corner, vgs, vds, vsb)?.id_per_w * self.width)
    }

    // gate-source voltage that carries a current, with VDS given as a function of VGS
    fn gate_for(&self, devices: &Devices, corner: &Corner, current: f64, vds: impl Fn(f64) -> f64, vsb: f64) -> Result<f64, Error> {
        if self.current(devices, corner, BIAS_TOP, vds(BIAS_TOP), vsb)? < current {
            return Err(Error(format!("a {} of {:.2} um at L {} um cannot carry {current:.3e} A", self.kind, self.width, self.length)));
        }
        solve(0.0, BIAS_TOP, |vgs| {
            let point = self.point(devices, corner, vgs, vds(vgs), vsb)?;
            Ok(((point.id_per_w * self.width).ln() - current.ln(), point.gm_id))
        })
    }
}

// Steps of the root finder, far more than a converging search takes.
const SOLVER_STEPS: usize = 80;
const SOLVER_TOLERANCE_V: f64 = 1e-8;

// Root of a rising residual on [low, high], given with its slope, by Newton steps that fall back to
// bisection whenever a step would leave the bracket.
fn solve(mut low: f64, mut high: f64, residual: impl Fn(f64) -> Result<(f64, f64), Error>) -> Result<f64, Error> {
    let mut at = 0.5 * (low + high);
    for _ in 0..SOLVER_STEPS {
        let (value, slope) = residual(at)?;
        if value == 0.0 {
            return Ok(at);
        }
        if value < 0.0 {
            low = at;
        } else {
            high = at;
        }
        let newton = at - value / slope;
        let next = if slope > 0.0 && newton > low && newton < high { newton } else { 0.5 * (low + high) };
        if (next - at).abs() < SOLVER_TOLERANCE_V || high - low < SOLVER_TOLERANCE_V {
            return Ok(next);
        }
        at = next;
    }
    Ok(at)
}

// Node voltages and device points of the balanced comparator at one condition.
#[derive(Debug, Clone)]
pub struct OperatingPoint {
    pub bias_gate: f64,
    pub iss: f64,
    pub sink: f64,
    pub branch: f64,
    pub cascode_current: f64,
    pub vcasc: f64,
    pub tail: f64,
    pub tm: f64,
    pub d1: f64,
    pub o1: f64,
    pub mt_margin_mv: f64,
    pub mtc_margin_mv: f64,
    pair: Point,
    load: Point,
    output_load: Point,
    second: Point,
    sink_point: Point,
    mt: Point,
    mtc: Point,
}

pub fn operating_point(design: &Comparator, devices: &Devices, corner: &Corner, vcm: f64, ibias: f64, out: f64) -> Result<OperatingPoint, Error> {
    let vdd = corner.vdd;
    let (mb, mt, mtc, m1, m3, m4, m5, m6) = (
        wide(design, "MB")?,
        wide(design, "MT")?,
        wide(design, "MTC")?,
        wide(design, "M1")?,
        wide(design, "M3")?,
        wide(design, "M4")?,
        wide(design, "M5")?,
        wide(design, "M6")?,
    );
    let (mbn, mpb, mpc, mbc) = (wide(design, "MBN")?, wide(design, "MPB")?, wide(design, "MPC")?, wide(design, "MBC")?);

    // reference diode
    let bias_gate = mb.gate_for(devices, corner, ibias, |vgs| vgs, 0.0)?;

    // cascode-bias branch
    let mut source_gate = 1.0;
    let mut vcasc = 1.0;
    let (mut branch, mut cascode_current) = (0.0, 0.0);
    for _ in 0..8 {
        let previous = vcasc;
        branch = mbn.current(devices, corner, bias_gate, vdd - source_gate, 0.0)?;
        source_gate = mpb.gate_for(devices, corner, branch, |vsg| vsg, 0.0)?;
        cascode_current = mpc.current(devices, corner, source_gate, vdd - vcasc, 0.0)?;
        vcasc = mbc.gate_for(devices, corner, cascode_current, |vgs| vgs, 0.0)?;
        if (vcasc - previous).abs() < SOLVER_TOLERANCE_V {
            break;
        }
    }

    // pair, load and tail, iterated on the cascode source voltage
    let mut tm = 0.15;
    let (mut iss, mut tail, mut d1) = (0.0, 0.0, 0.0);
    for _ in 0..12 {
        iss = mt.current(devices, corner, bias_gate, tm, 0.0)?;
        d1 = vdd - m3.gate_for(devices, corner, iss / 2.0, |vsg| vsg, 0.0)?;
        tail = solve(0.0, vcm - 0.05, |source| {
            let point = m1.point(devices, corner, vcm - source, d1 - source, source)?;
            Ok(((iss / 2.0).ln() - (point.id_per_w * m1.width).ln(), point.gm_id + point.gmb_id + point.gds_id))
        })?;
        let previous = tm;
        tm = solve(0.0, tail, |source| {
            let point = mtc.point(devices, corner, vcasc - source, tail - source, source)?;
            Ok((iss.ln() - (point.id_per_w * mtc.width).ln(), point.gm_id + point.gmb_id + point.gds_id))
        })?;
        if (tm - previous).abs() < SOLVER_TOLERANCE_V {
            break;
        }
    }

    // second stage
    let sink = m6.current(devices, corner, bias_gate, out, 0.0)?;
    let second_gate = m5.gate_for(devices, corner, sink, |_| vdd - out, 0.0)?;
    let o1 = vdd - second_gate;

    // device points
    let mt_point = mt.point(devices, corner, bias_gate, tm, 0.0)?;
    let mtc_point = mtc.point(devices, corner, vcasc - tm, tail - tm, tm)?;
    Ok(OperatingPoint {
        bias_gate,
        iss,
        sink,
        branch,
        cascode_current,
        vcasc,
        tail,
        tm,
        d1,
        o1,
        mt_margin_mv: (tm - mt_point.vdss) * 1e3,
        mtc_margin_mv: (tail - tm - mtc_point.vdss) * 1e3,
        pair: m1.point(devices, corner, vcm - tail, o1 - tail, tail)?,
        load: m3.point(devices, corner, vdd - d1, vdd - d1, 0.0)?,
        output_load: m4.point(devices, corner, vdd - d1, vdd - o1, 0.0)?,
        second: m5.point(devices, corner, second_gate, vdd - out, 0.0)?,
        sink_point: m6.point(devices, corner, bias_gate, out, 0.0)?,
        mt: mt_point,
        mtc: mtc_point,
    })
}

// Figures of one design at one corner.
#[derive(Debug, Clone, Default)]
pub struct CornerPrediction {
    pub corner: String,
    pub gain_db: Vec<(f64, f64)>,
    pub cmrr_db: f64,
    pub offset: Vec<(f64, f64, f64)>,
    pub supply_ua: f64,
    pub delay_us: Vec<(f64, f64, f64)>,
    pub window: Vec<(f64, f64, f64)>,
    pub delay_bias_halved_us: Vec<(f64, f64)>,
    pub cmrr_plain_tail_db: f64,
    pub offset_load_narrow: Vec<(f64, f64)>,
}

fn decibels(ratio: f64) -> Result<f64, Error> {
    theory::decibels(ratio).map_err(|error| Error(error.to_string()))
}

fn gain(op: &OperatingPoint) -> f64 {
    let first = op.pair.gm_id / (op.pair.gds_id + op.output_load.gds_id);
    let second = op.second.gm_id / (op.second.gds_id + op.sink_point.gds_id);
    first * second
}

// Input offset: the systematic part from VSG5 against VSG3, and one sigma of mismatch, in mV.
// The kit's hv MOS mismatch section draws these length and width deviations once an instance, one sigma.
pub const INSTANCE_LENGTH_SIGMA_UM: f64 = 0.003;
pub const INSTANCE_WIDTH_SIGMA_UM: f64 = 0.003;

// Gate voltage a micron of length at the same current, VDS and VSB, from the tables, in V/um.
fn length_sensitivity(device: &Wide, devices: &Devices, corner: &Corner, point: &Point) -> Result<f64, Error> {
    let step = 0.01;
    let longer = Wide { length: device.length + step, ..*device };
    let current = point.id_per_w * device.width;
    let gate = longer.gate_for(devices, corner, current, |_| point.vds, point.vsb)?;
    Ok((gate - point.vgs) / step)
}

// Offset sigma of the length and width draws of one matched group, with one instance a finger as extracted.
fn instance_terms(design: &Comparator, name: &str, device: &Wide, devices: &Devices, corner: &Corner, point: &Point) -> Result<[f64; 2], Error> {
    let group = design.group(name).ok_or_else(|| Error(format!("the design has no group {name}")))?;
    let unit = design.unit_of(group);
    let instances = (group.count * unit.ng) as f64;
    let finger = unit.w_um / unit.ng as f64;
    let length = length_sensitivity(device, devices, corner, point)?.abs() * INSTANCE_LENGTH_SIGMA_UM;
    let width = INSTANCE_WIDTH_SIGMA_UM / finger / point.gm_id;
    let per_pair = (2.0 / instances).sqrt() * 1e3;
    Ok([length * per_pair, width * per_pair])
}

// Input offset: the systematic part from VSG5 against VSG3, and one sigma of mismatch, in mV.
pub fn offset(design: &Comparator, devices: &Devices, corner: &Corner, op: &OperatingPoint) -> Result<(f64, f64), Error> {
    let pair = wide(design, "M1")?;
    let load = wide(design, "M3")?;
    let n = devices.mismatch.get(Device::HvNmos)?;
    let p = devices.mismatch.get(Device::HvPmos)?;
    let pair_area = (pair.width * pair.length).sqrt();
    let load_area = (load.width * load.length).sqrt();
    let ratio = op.load.gm_id / op.pair.gm_id;
    let [pair_length, pair_width] = instance_terms(design, "M1", &pair, devices, corner, &op.pair)?;
    let [load_length, load_width] = instance_terms(design, "M3", &load, devices, corner, &op.load)?;
    let terms = [
        n.a_vt_pair_mv_um / pair_area,
        p.a_vt_pair_mv_um / load_area * ratio,
        n.a_beta_pair_pct_um / 100.0 / pair_area / op.pair.gm_id * 1e3,
        p.a_beta_pair_pct_um / 100.0 / load_area / op.pair.gm_id * 1e3,
        pair_length,
        pair_width,
        load_length * ratio,
        load_width * ratio,
    ];
    let sigma = terms.iter().map(|term| term * term).sum::<f64>().sqrt();
    let mean = -(op.o1 - op.d1) * (op.pair.gds_id + op.output_load.gds_id) / op.pair.gm_id * 1e3;
    Ok((mean, sigma))
}

// Worst-of-30 offset change a volt of common mode from the pair's own mismatch. The kit draws its
// length mismatch once an instance and the extracted netlist holds one instance a finger, so the
// term falls with the root of the fingers a side and with the square of the length, not with area.
pub fn pair_common_mode(a_cm_pair_ppm_um2: f64, length_um: f64, fingers: u32, follow: f64) -> f64 {
    WORST_OF_30 * a_cm_pair_ppm_um2 * 1e-6 / (length_um * length_um) / (fingers as f64).sqrt() * follow
}

// Worst-of-30 CMRR from the tail impedance, the load's current mismatch and the pair's common-mode mismatch.
fn cmrr(design: &Comparator, devices: &Devices, op: &OperatingPoint, tail_resistance: f64) -> Result<f64, Error> {
    let pair = wide(design, "M1")?;
    let load = wide(design, "M3")?;
    let n = devices.mismatch.get(Device::HvNmos)?;
    let p = devices.mismatch.get(Device::HvPmos)?;
    let load_area = (load.width * load.length).sqrt();
    let load_beta = p.a_beta_pair_pct_um / 100.0 / load_area;
    let load_vt = p.a_vt_pair_mv_um * 1e-3 / load_area * op.load.gm_id;
    let current_mismatch = WORST_OF_30 * (load_beta * load_beta + load_vt * load_vt).sqrt();

    // The fit steps the shared source, and the common source follows the inputs by gm/(gm + gmb + gds).
    let group = design.group("M1").ok_or_else(|| Error("the design has no group M1".into()))?;
    let fingers = group.count * design.unit_of(group).ng;
    let follow = op.pair.gm_id / (op.pair.gm_id + op.pair.gmb_id + op.pair.gds_id);
    let pair_mismatch = pair_common_mode(n.a_cm_pair_ppm_um2, pair.length, fingers, follow);

    let early = op.iss * tail_resistance;
    let reciprocal = current_mismatch / (op.pair.gm_id * early) + pair_mismatch + 1.0 / (gain_first(op) * op.load.gm_id * early);
    decibels(1.0 / reciprocal)
}

fn gain_first(op: &OperatingPoint) -> f64 {
    op.pair.gm_id / (op.pair.gds_id + op.output_load.gds_id)
}

fn cascoded_tail(op: &OperatingPoint) -> Result<f64, Error> {
    let bottom = 1.0 / (op.mt.gds_id * op.iss);
    let top = 1.0 / (op.mtc.gds_id * op.iss);
    theory::cascode_output_resistance(bottom, top, op.mtc.gm_id * op.iss).map_err(|error| Error(error.to_string()))
}

// Drain area a micron of width relative to the tables' single finger, from the kit's default
// source and drain lengths (z1 = 0.34 um at an outer drain, z2 = 0.38 um between two gates).
pub fn drain_area_factor(fingers: u32) -> f64 {
    let (outer, inner) = (0.34, 0.38);
    let fingers = fingers.max(1) as f64;
    if fingers % 2.0 == 0.0 {
        inner / 2.0 / outer
    } else {
        (outer + (fingers - 1.0) / 2.0 * inner) / fingers / outer
    }
}

fn fingers(design: &Comparator, name: &str) -> u32 {
    design.group(name).map(|group| design.unit_of(group).ng).unwrap_or(1)
}

// One edge of the delay: the first stage slews o1, then the second stage slews the load.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DelayParts {
    pub capacitance: f64,
    pub drive: f64,
    pub swing: f64,
    pub first_us: f64,
    pub second_us: f64,
}

impl DelayParts {
    pub fn total_us(&self) -> f64 {
        self.first_us + self.second_us
    }
}

// Capacitance on o1 at the balanced point: M5's gate, the drains of M4 and M2, and the extracted wiring.
pub fn o1_capacitance(design: &Comparator, devices: &Devices, corner: &Corner, op: &OperatingPoint) -> Result<f64, Error> {
    let (m2, m4, m5) = (wide(design, "M2")?, wide(design, "M4")?, wide(design, "M5")?);
    let pair_drain = m2.point(devices, corner, op.pair.vgs, op.o1 - op.tail, op.tail)?.cdd_per_w;
    Ok(m5.width * op.second.cgg_per_w
        + m4.width * op.output_load.cdd_per_w * drain_area_factor(fingers(design, "M4"))
        + m2.width * pair_drain * drain_area_factor(fingers(design, "M2"))
        + calibration(devices)?.wiring_o1)
}

fn calibration(devices: &Devices) -> Result<&DelayCalibration, Error> {
    devices.calibration.as_ref().ok_or_else(|| Error("the delay model has no calibration loaded".into()))
}

// Rise and fall at 10 mV of overdrive. On the falling output o1 must climb until M5 is off before the sink
// can slew the load, and on the rising output M5 takes over once o1 has fallen a little past its balanced
// level, so the calibrated end levels differ between the edges.
pub fn delay_parts(design: &Comparator, devices: &Devices, corner: &Corner, op: &OperatingPoint, vcm: f64, cload: f64) -> Result<(DelayParts, DelayParts), Error> {
    let vdd = corner.vdd;
    let capacitance = o1_capacitance(design, devices, corner, op)?;
    let drive = op.iss * (0.01 * op.pair.gm_id / 2.0).tanh();
    let calibration = calibration(devices)?;

    // falling output: o1 climbs from the common source until M5 is off, then M6 discharges the load
    let level = DelayCalibration::levels(&calibration.fall, vcm);
    let swing = ((vdd - level.end) - (op.tail + level.start)).max(0.0);
    let first_us = level.scale * capacitance * swing / drive * 1e6;
    let fall = DelayParts { capacitance, drive, swing, first_us, second_us: cload * vdd / 2.0 / op.sink * 1e6 };

    // rising output: o1 falls from near vdd until M5 outruns the sink, then M5 charges the load
    let level = DelayCalibration::levels(&calibration.rise, vcm);
    let swing = ((vdd - level.start) - (op.o1 - level.end)).max(0.0);
    let first_us = level.scale * capacitance * swing / drive * 1e6;
    let second_us = cload * vdd / 2.0 / (RISING_DRIVE_OVER_SINK * op.sink) * 1e6;
    let rise = DelayParts { capacitance, drive, swing, first_us, second_us };
    Ok((rise, fall))
}

// Rise and fall delay in us at 10 mV of overdrive.
fn delay(design: &Comparator, devices: &Devices, corner: &Corner, op: &OperatingPoint, vcm: f64, cload: f64) -> Result<(f64, f64), Error> {
    let (rise, fall) = delay_parts(design, devices, corner, op, vcm, cload)?;
    Ok((rise.total_us(), fall.total_us()))
}

// The bias fault: an even sink keeps half its units, an odd one takes a unit of half the width.
pub fn halve_sink(design: &Comparator) -> Result<Comparator, Error> {
    let mut halved = design.clone();
    let group = halved.groups.iter_mut().find(|group| group.name == "M6").ok_or_else(|| Error("the design has no group M6".into()))?;
    if group.count % 2 == 0 {
        group.count /= 2;
        return Ok(halved);
    }
    let mut unit = design.units[&group.unit].clone();
    unit.w_um /= 2.0;
    let name = format!("{}_half", group.unit);
    group.unit = name.clone();
    halved.units.insert(name, unit);
    halved.check().map_err(|error| Error(format!("the halved sink cannot be drawn: {error}")))?;
    Ok(halved)
}

// The plain-tail fault: no cascode, and the shared mirror unit at the minimum length.
fn plain_tail(design: &Comparator) -> Comparator {
    let mut plain = design.clone();
    let unit = plain.group("MT").map(|group| group.unit.clone()).unwrap_or_default();
    if let Some(mirror) = plain.units.get_mut(&unit) {
        mirror.l_um = crate::comparator::MIN_LENGTH_UM;
    }
    plain
}

pub fn predict(design: &Comparator, devices: &Devices, limits: &Limits, corner: &Corner) -> Result<CornerPrediction, Error> {
    let half = corner.vdd / 2.0;
    let mut prediction = CornerPrediction { corner: corner.name.clone(), ..Default::default() };

    // gain at every common mode of the gain row
    for &vcm in &limits.gain_vcm {
        let op = operating_point(design, devices, corner, vcm, corner.ibias, half)?;
        prediction.gain_db.push((vcm, decibels(gain(&op))?));
    }

    // offset, CMRR and tail window at the ends of the range
    let mut worst_cmrr = f64::INFINITY;
    let mut worst_plain = f64::INFINITY;
    for &vcm in &limits.offset_vcm {
        let op = operating_point(design, devices, corner, vcm, corner.ibias, half)?;
        let (mean, sigma) = offset(design, devices, corner, &op)?;
        prediction.offset.push((vcm, mean, sigma));

        // Narrowing M4 by 20% unbalances the mirror by ln 1.25 in weak inversion, which the pair answers with
        // ln(1.25)/(gm/ID) of input offset. The systematic mean is taken against it, the smaller reading.
        let shift = 1.25f64.ln() / op.pair.gm_id * 1e3;
        prediction.offset_load_narrow.push((vcm, shift - mean.abs() + 3.0 * sigma));
        prediction.window.push((vcm, op.mt_margin_mv, op.mtc_margin_mv));
        worst_cmrr = worst_cmrr.min(cmrr(design, devices, &op, cascoded_tail(&op)?)?);

        // plain tail: MT alone, at its own bias
        let plain = plain_tail(design);
        let mt = wide(&plain, "MT")?;
        let mb = wide(&plain, "MB")?;
        let gate = mb.gate_for(devices, corner, corner.ibias, |vgs| vgs, 0.0)?;
        let point = mt.point(devices, corner, gate, op.tail, 0.0)?;
        worst_plain = worst_plain.min(cmrr(design, devices, &op, 1.0 / (point.gds_id * op.iss))?);
    }
    prediction.cmrr_db = worst_cmrr;
    prediction.cmrr_plain_tail_db = worst_plain;

    // supply at the row's own conditions
    let (vdd, temp_c, ibias) = limits.supply_at;
    let hot = Corner { vdd, temp_c, ..corner.clone() };
    // The supply bench holds out high, so M6 sinks its current with the whole supply across it.
    let op = operating_point(design, devices, &hot, corner.vcm, ibias, vdd / 2.0)?;
    let sink = wide(design, "M6")?.current(devices, &hot, op.bias_gate, vdd, 0.0)?;
    prediction.supply_ua = (ibias + op.iss + sink + op.branch + op.cascode_current) * 1e6;

    // delay at the row's bias, and with the sink halved
    let halved = halve_sink(design)?;
    for &vcm in &limits.delay_vcm {
        let op = operating_point(design, devices, corner, vcm, limits.delay_ibias, half)?;
        let (rise, fall) = delay(design, devices, corner, &op, vcm, corner.cload)?;
        prediction.delay_us.push((vcm, rise, fall));
        let op = operating_point(&halved, devices, corner, vcm, limits.delay_ibias, half)?;
        let (_, fall) = delay(&halved, devices, corner, &op, vcm, corner.cload)?;
        prediction.delay_bias_halved_us.push((vcm, fall));
    }
    Ok(prediction)
}

// Tail margins of MT and MTC at a corner or crossing, at both ends of the range.
pub fn window(design: &Comparator, devices: &Devices, limits: &Limits, corner: &Corner) -> Result<Vec<(f64, f64, f64)>, Error> {
    let mut margins = Vec::new();
    for &vcm in &limits.offset_vcm {
        let op = operating_point(design, devices, corner, vcm, corner.ibias, corner.vdd / 2.0)?;
        margins.push((vcm, op.mt_margin_mv, op.mtc_margin_mv));
    }
    Ok(margins)
}

pub fn window_holds(margins: &[(f64, f64, f64)]) -> bool {
    margins.iter().all(|(_, mt, mtc)| *mt >= WINDOW_EACH_MV && *mtc >= WINDOW_EACH_MV && mt + mtc >= WINDOW_SUM_MV)
}

pub fn meets(prediction: &CornerPrediction, limits: &Limits) -> bool {
    missed_row(prediction, limits).is_none()
}

// The first row that a prediction misses with its margin.
pub fn missed_row(prediction: &CornerPrediction, limits: &Limits) -> Option<&'static str> {
    if !prediction.gain_db.iter().all(|(_, gain)| *gain >= limits.gain_min_db + GAIN_MARGIN_DB) {
        return Some("gain");
    }
    if prediction.cmrr_db < limits.cmrr_min_db + CMRR_MARGIN_DB {
        return Some("cmrr");
    }
    if !prediction.offset.iter().all(|(_, mean, sigma)| mean.abs() + 3.0 * sigma <= OFFSET_SHARE * limits.offset_max_mv) {
        return Some("offset");
    }
    if !prediction.delay_us.iter().all(|(_, rise, fall)| rise.max(*fall) <= DELAY_SHARE * limits.delay_max_us) {
        return Some("delay");
    }
    if prediction.supply_ua > limits.supply_max_ua {
        return Some("supply");
    }
    if !window_holds(&prediction.window) {
        return Some("window");
    }
    None
}

// Each circuit fault must fail its row by the row's own margin at one CI corner at least.
pub fn faults_caught(predictions: &[CornerPrediction], limits: &Limits) -> bool {
    let plain_tail = predictions.iter().map(|prediction| prediction.cmrr_plain_tail_db).fold(f64::INFINITY, f64::min);
    let load_narrow = predictions
        .iter()
        .flat_map(|prediction| prediction.offset_load_narrow.iter().map(|(_, offset)| *offset))
        .fold(f64::NEG_INFINITY, f64::max);
    let sink_halved = predictions
        .iter()
        .flat_map(|prediction| prediction.delay_bias_halved_us.iter().map(|(_, fall)| *fall))
        .fold(f64::NEG_INFINITY, f64::max);
    plain_tail <= limits.cmrr_min_db - CMRR_MARGIN_DB
        && load_narrow >= limits.offset_max_mv / OFFSET_SHARE
        && sink_halved >= limits.delay_max_us / DELAY_SHARE
}

// The mirror unit carries half of ibias, because the reference diode holds two of them.
pub const MIRROR_UNITS_PER_IBIAS: u32 = 2;
const MIRROR: (f64, u32) = (30.0, 4);
const LOAD_WIDTH_UM: f64 = 0.5;
// M5's units are at most this wide, one finger each.
const SECOND_UNIT_MAX_UM: f64 = 5.0;

// The mirror length and bias divider with which the search first screens the delay.
const DELAY_PROBE: (f64, u32) = (2.0, 8);

// One point of the search grid.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Choice {
    pub pair_width: f64,
    pub pair_length: f64,
    pub pair_count: u32,
    pub load_length: f64,
    pub second_length: f64,
    pub tail_units: u32,
    pub sink_units: u32,
    pub cascode_bias_length: f64,
    /// each cascode-bias branch carries ibias over this number
    pub bias_divider: u32,
    /// tail cascode units for every two tail mirror units
    pub cascode_per_two: u32,
    pub mirror_length: f64,
    pub cascode_bias_width: f64,
}

impl Choice {
    // Nominal supply in units of ibias: reference, tail, sink and the two bias branches.
    pub fn nominal_current(&self) -> f64 {
        let per_unit = 1.0 / MIRROR_UNITS_PER_IBIAS as f64;
        1.0 + (self.tail_units + self.sink_units) as f64 * per_unit + 2.0 / self.bias_divider as f64
    }

    // M5 at the load's current density, so that VSG5 matches VSG3 at the typical corner.
    pub fn design(&self, devices: &Devices, typical: &Corner) -> Option<Comparator> {
        let mut design = Comparator::hand_sized();
        let unit = |kind, w_um, l_um, ng| Unit { kind, w_um, l_um, ng };
        let grid = |value: f64| (value / crate::comparator::GRID_UM).round() * 5.0 / 1000.0;
        design.units.insert("pair".into(), unit(Kind::Nmos, self.pair_width, self.pair_length, 4));
        design.units.insert("load".into(), unit(Kind::Pmos, LOAD_WIDTH_UM, self.load_length, 1));
        design.units.insert("mirror".into(), unit(Kind::Nmos, MIRROR.0, self.mirror_length, MIRROR.1));
        design.units.insert("cascode_bias".into(), unit(Kind::Nmos, self.cascode_bias_width, self.cascode_bias_length, 1));

        // cascode-bias branches through long, narrow devices
        let reference_width = MIRROR.0 * MIRROR_UNITS_PER_IBIAS as f64;
        design.units.insert("bias_n".into(), unit(Kind::Nmos, grid(reference_width / self.bias_divider as f64), self.mirror_length, 1));
        design.units.insert("source".into(), unit(Kind::Pmos, 0.5, 8.0, 1));

        // second stage at the load's current density
        let load_current = self.tail_units as f64 / (2 * MIRROR_UNITS_PER_IBIAS) as f64 * typical.ibias;
        let sink_current = self.sink_units as f64 / MIRROR_UNITS_PER_IBIAS as f64 * typical.ibias;
        let load = Wide { kind: Kind::Pmos, width: 2.0 * LOAD_WIDTH_UM, length: self.load_length, finger: LOAD_WIDTH_UM };
        let vsg = load.gate_for(devices, typical, load_current, |vsg| vsg, 0.0).ok()?;
        let probe = Wide { kind: Kind::Pmos, width: 1.0, length: self.second_length, finger: LOAD_WIDTH_UM };
        let per_micron = probe.point(devices, typical, vsg, typical.vdd / 2.0, 0.0).ok()?.id_per_w;
        let width = sink_current / per_micron;
        let count = (width / SECOND_UNIT_MAX_UM).ceil().max(1.0) as u32;
        let unit_width = grid(width / count as f64);
        design.units.insert("second".into(), unit(Kind::Pmos, unit_width, self.second_length, 1));

        let set = |groups: &mut Vec<Group>, name: &str, count: u32, unit: &str| {
            if let Some(group) = groups.iter_mut().find(|group| group.name == name) {
                group.count = count;
                group.unit = unit.into();
            }
        };
        set(&mut design.groups, "M1", self.pair_count, "pair");
        set(&mut design.groups, "M2", self.pair_count, "pair");
        set(&mut design.groups, "MT", self.tail_units, "mirror");
        set(&mut design.groups, "MTC", (self.tail_units * self.cascode_per_two).div_ceil(2), "cascode");
        set(&mut design.groups, "M6", self.sink_units, "mirror");
        set(&mut design.groups, "M5", count, "second");
        set(&mut design.groups, "MBN", 1, "bias_n");
        set(&mut design.groups, "MPB", 1, "source");
        set(&mut design.groups, "MPC", 1, "source");
        design.check().ok()?;
        Some(design)
    }
}

pub fn grid() -> Vec<Choice> {
    let mut choices = Vec::new();
    // The pair's mismatch figures were fitted from 0.6 um up, so the search stays there.
    for pair_length in [0.6, 0.85] {
        for pair_width in [10.0, 12.5, 15.0, 20.0, 25.0, 30.0] {
            for load_length in [6.0, 10.0, 16.0] {
                for second_length in [2.0, 4.0] {
                    for tail_units in 2..=12 {
                        for sink_units in 2..=12 {
                            for (mirror_length, cascode_per_two, bias_divider) in BIAS_CHOICES {
                                for cascode_bias_width in [0.75, 1.0, 1.5] {
                                    choices.push(Choice {
                                        pair_width,
                                        pair_length,
                                        pair_count: 4,
                                        load_length,
                                        second_length,
                                        tail_units,
                                        sink_units,
                                        cascode_bias_length: 16.0,
                                        bias_divider,
                                        cascode_per_two,
                                        mirror_length,
                                        cascode_bias_width,
                                    });
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    choices
}

// Mirror length, tail cascode units for every two tail units and the bias divider. A weak-inversion cascode
// bias moves the tail's drain with temperature, and a wide tail cascode moves it more at the hot end than at
// the cold one, which is what centres both tail devices over the corners.
const BIAS_CHOICES: [(f64, u32, u32); 10] =
    [(2.0, 4, 8), (2.0, 8, 8), (2.0, 12, 8), (4.0, 4, 8), (4.0, 8, 8), (4.0, 12, 8), (2.0, 8, 16), (2.0, 12, 16), (4.0, 8, 16), (4.0, 12, 16)];

// A kept design with what it is ranked by.
#[derive(Debug, Clone)]
pub struct Kept {
    pub choice: Choice,
    pub design: Comparator,
    pub supply_ua: f64,
    pub area_um2: f64,
    pub predictions: Vec<CornerPrediction>,
    pub crossings: Vec<Crossing>,
}

// Tail margins and delays at one crossing.
#[derive(Debug, Clone)]
pub struct Crossing {
    pub corner: String,
    pub window: Vec<(f64, f64, f64)>,
    pub delay_us: Vec<(f64, f64, f64)>,
}

// Currents in one step of this size rank as equal, because the model's supply error is about 2%.
pub const SUPPLY_STEP_UA: f64 = 0.05;

pub fn supply_step(supply_ua: f64) -> i64 {
    (supply_ua / SUPPLY_STEP_UA).round() as i64
}

// Lowest supply step first, then the smallest area; the earlier grid point wins a full tie.
pub fn better(candidate: &Kept, best: &Kept) -> bool {
    let (mine, theirs) = (supply_step(candidate.supply_ua), supply_step(best.supply_ua));
    if mine != theirs {
        return mine < theirs;
    }
    candidate.area_um2 < best.area_um2
}

// Rise and fall delay at the delay row's bias and every common mode of that row.
pub fn delays(design: &Comparator, devices: &Devices, limits: &Limits, corner: &Corner) -> Result<Vec<(f64, f64, f64)>, Error> {
    let mut found = Vec::new();
    for &vcm in &limits.delay_vcm {
        let op = operating_point(design, devices, corner, vcm, limits.delay_ibias, corner.vdd / 2.0)?;
        let (rise, fall) = delay(design, devices, corner, &op, vcm, corner.cload)?;
        found.push((vcm, rise, fall));
    }
    Ok(found)
}

fn delays_hold(delays: &[(f64, f64, f64)], limits: &Limits) -> bool {
    delays.iter().all(|(_, rise, fall)| rise.max(*fall) <= DELAY_SHARE * limits.delay_max_us)
}

// Why a grid point was not kept, counted for each level of the search.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Reject {
    Drawing,
    Delay,
    Rows(&'static str),
    Faults,
    Crossings,
    Area,
}

pub fn evaluate(choice: &Choice, devices: &Devices, limits: &Limits) -> Result<Option<Kept>, Error> {
    Ok(judge(choice, devices, limits)?.ok())
}

pub fn judge(choice: &Choice, devices: &Devices, limits: &Limits) -> Result<Result<Kept, Reject>, Error> {
    let Some(design) = choice.design(devices, &limits.corners[0]) else { return Ok(Err(Reject::Drawing)) };

    // The delay rejects most grid points, so it is tried first, at the hottest corner first.
    let mut corners: Vec<&Corner> = limits.corners.iter().collect();
    corners.sort_by(|a, b| b.temp_c.cmp(&a.temp_c));
    for corner in corners {
        match delays(&design, devices, limits, corner) {
            Ok(found) if delays_hold(&found, limits) => {}
            _ => return Ok(Err(Reject::Delay)),
        }
    }

    // tail window at the CI corners, which rejects most of the rest
    for corner in &limits.corners {
        match window(&design, devices, limits, corner) {
            Ok(margins) if window_holds(&margins) => {}
            _ => return Ok(Err(Reject::Rows("window"))),
        }
    }

    // every row at every corner, with each fault caught
    let mut predictions = Vec::new();
    for corner in &limits.corners {
        let Ok(prediction) = predict(&design, devices, limits, corner) else { return Ok(Err(Reject::Rows("model"))) };
        if let Some(row) = missed_row(&prediction, limits) {
            return Ok(Err(Reject::Rows(row)));
        }
        predictions.push(prediction);
    }
    if !faults_caught(&predictions, limits) {
        return Ok(Err(Reject::Faults));
    }

    // delay and tail window at the crossings
    let mut crossings = Vec::new();
    for corner in limits.crossings() {
        let Ok(margins) = window(&design, devices, limits, &corner) else { return Ok(Err(Reject::Crossings)) };
        let Ok(found) = delays(&design, devices, limits, &corner) else { return Ok(Err(Reject::Crossings)) };
        if !window_holds(&margins) || !delays_hold(&found, limits) {
            return Ok(Err(Reject::Crossings));
        }
        crossings.push(Crossing { corner: corner.name.clone(), window: margins, delay_us: found });
    }
    let drawn = layout::draw(&design)?;
    let area_um2 = drawn.width as f64 * drawn.height as f64 * 1e-6;
    if area_um2 > limits.area_max_um2 {
        return Ok(Err(Reject::Area));
    }
    let supply_ua = predictions.iter().map(|prediction| prediction.supply_ua).fold(0.0, f64::max);
    Ok(Ok(Kept { choice: *choice, design, supply_ua, area_um2, predictions, crossings }))
}

fn evaluate_all(choices: &[Choice], devices: &Devices, limits: &Limits, workers: usize) -> Result<Vec<Option<Kept>>, Error> {
    let judged: Vec<Result<Kept, Reject>> = crate::pool::map(choices, workers, |choice| judge(choice, devices, limits)).into_iter().collect::<Result<_, _>>()?;

    // count the rejections
    let mut counts: BTreeMap<Reject, usize> = BTreeMap::new();
    for reject in judged.iter().filter_map(|outcome| outcome.as_ref().err()) {
        *counts.entry(*reject).or_default() += 1;
    }
    if !counts.is_empty() {
        println!("size:   rejected {counts:?}");
    }
    Ok(judged.into_iter().map(Result::ok).collect())
}

// Pick the best kept design, scanning in grid order so that a full tie keeps the earlier one.
pub fn pick(kept: Vec<Option<Kept>>) -> Option<Kept> {
    let mut best: Option<Kept> = None;
    for candidate in kept.into_iter().flatten() {
        if best.as_ref().is_none_or(|best| better(&candidate, best)) {
            best = Some(candidate);
        }
    }
    best
}

// Search level by level of nominal current, and stop at the first level that holds a design.
pub fn search(devices: &Devices, limits: &Limits, workers: usize) -> Result<(Kept, usize), Error> {
    let mut choices = grid();

    // Screen every core once by its falling delay at the hottest corner and the lowest common mode, with one
    // choice of the cascode bias, which barely moves the delay. Each grid point is judged in full later.
    let hottest = limits.corners.iter().max_by_key(|corner| corner.temp_c).ok_or_else(|| Error("the limits hold no corner".into()))?;
    let vcm = limits.delay_vcm.iter().copied().fold(f64::INFINITY, f64::min);
    let cores: Vec<Choice> = choices
        .iter()
        .filter(|choice| choice.mirror_length == DELAY_PROBE.0 && choice.bias_divider == DELAY_PROBE.1 && choice.cascode_per_two == 8 && choice.cascode_bias_width == 1.0)
        .copied()
        .collect();
    let fast = crate::pool::map(&cores, workers, |choice| {
        let Some(design) = choice.design(devices, &limits.corners[0]) else { return false };
        let Ok(op) = operating_point(&design, devices, hottest, vcm, limits.delay_ibias, hottest.vdd / 2.0) else { return false };
        delay(&design, devices, hottest, &op, vcm, hottest.cload).is_ok_and(|(rise, fall)| rise.max(fall) <= DELAY_SHARE * limits.delay_max_us)
    });
    let fast: Vec<Choice> = cores.iter().zip(fast).filter(|(_, fast)| *fast).map(|(choice, _)| *choice).collect();
    println!("size: {} of {} cores meet the delay at {} and vcm {vcm}", fast.len(), cores.len(), hottest.name);
    choices.retain(|choice| {
        fast.iter().any(|core| {
            Choice { mirror_length: core.mirror_length, bias_divider: core.bias_divider, cascode_per_two: 8, cascode_bias_width: 1.0, ..*choice } == *core
        })
    });
    choices.sort_by(|a, b| a.nominal_current().total_cmp(&b.nominal_current()));
    let mut evaluated = 0;
    let mut start = 0;
    while start < choices.len() {
        let level = choices[start].nominal_current();
        let end = start + choices[start..].iter().take_while(|choice| choice.nominal_current() == level).count();
        println!("size: {:.1} ibias nominal, {} grid points ({evaluated} of {} tried before)", level, end - start, choices.len());
        let kept = evaluate_all(&choices[start..end], devices, limits, workers)?;
        evaluated += end - start;
        if let Some(best) = pick(kept) {
            return Ok((best, evaluated));
        }
        start = end;
    }
    Err(Error(format!("no design of the {} grid points meets every row with margin", choices.len())))
}

pub fn prediction_csv(kept: &Kept) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "# Generated by `jolly-pair size` (src/comparator/sizer.rs) with design/comparator.toml; rerun `make size` rather than editing this file.");
    let _ = writeln!(text, "row,corner,condition,value,unit");
    for prediction in &kept.predictions {
        let corner = &prediction.corner;
        for (vcm, gain) in &prediction.gain_db {
            let _ = writeln!(text, "gain,{corner},vcm={vcm},{gain:.3},dB");
        }
        let _ = writeln!(text, "cmrr,{corner},worst of 30 samples,{:.3},dB", prediction.cmrr_db);
        for (vcm, mean, sigma) in &prediction.offset {
            let _ = writeln!(text, "offset,{corner},vcm={vcm} mean,{mean:.4},mV");
            let _ = writeln!(text, "offset,{corner},vcm={vcm} 3sigma,{:.4},mV", 3.0 * sigma);
        }
        let _ = writeln!(text, "supply,{corner},ibias=2.5e-07 temp=125 vdd=3.6,{:.4},uA", prediction.supply_ua);
        for (vcm, rise, fall) in &prediction.delay_us {
            let _ = writeln!(text, "delay,{corner},vcm={vcm} rise,{rise:.3},us");
            let _ = writeln!(text, "delay,{corner},vcm={vcm} fall,{fall:.3},us");
        }
        for (vcm, mt, mtc) in &prediction.window {
            let _ = writeln!(text, "window,{corner},vcm={vcm} mt,{mt:.2},mV");
            let _ = writeln!(text, "window,{corner},vcm={vcm} mtc,{mtc:.2},mV");
        }
        for (vcm, fall) in &prediction.delay_bias_halved_us {
            let _ = writeln!(text, "delay_bias_halved,{corner},vcm={vcm} fall,{fall:.3},us");
        }
        for (vcm, offset) in &prediction.offset_load_narrow {
            let _ = writeln!(text, "offset_load_narrow,{corner},vcm={vcm} least mean plus 3sigma,{offset:.4},mV");
        }
        let _ = writeln!(text, "cmrr_plain_tail,{corner},worst of 30 samples,{:.3},dB", prediction.cmrr_plain_tail_db);
    }
    for crossing in &kept.crossings {
        let corner = &crossing.corner;
        for (vcm, mt, mtc) in &crossing.window {
            let _ = writeln!(text, "window,{corner},vcm={vcm} mt,{mt:.2},mV");
            let _ = writeln!(text, "window,{corner},vcm={vcm} mtc,{mtc:.2},mV");
        }
        for (vcm, rise, fall) in &crossing.delay_us {
            let _ = writeln!(text, "delay,{corner},vcm={vcm} rise,{rise:.3},us");
            let _ = writeln!(text, "delay,{corner},vcm={vcm} fall,{fall:.3},us");
        }
    }
    text
}

// Every figure of one given design value, and the reason for each rejection.
pub fn explain(design: &Comparator, devices: &Devices, limits: &Limits) -> Result<String, Error> {
    let mut text = String::new();
    let mut predictions = Vec::new();
    for corner in &limits.corners {
        let prediction = predict(design, devices, limits, corner)?;
        predictions.push(prediction.clone());
        let _ = writeln!(text, "  narrowed load, least mean plus 3 sigma (vcm, mV) {:?}", prediction.offset_load_narrow);
        let _ = writeln!(text, "{}: meets every row with margin: {}", corner.name, meets(&prediction, limits));
        let _ = writeln!(text, "  gain {:?}", prediction.gain_db);
        let _ = writeln!(text, "  cmrr {:.2} dB, plain tail {:.2} dB", prediction.cmrr_db, prediction.cmrr_plain_tail_db);
        let _ = writeln!(text, "  offset (vcm, mean, sigma) {:?}", prediction.offset);
        let _ = writeln!(text, "  supply {:.3} uA", prediction.supply_ua);
        let _ = writeln!(text, "  delay (vcm, rise, fall) {:?}, halved sink {:?}", prediction.delay_us, prediction.delay_bias_halved_us);
        let _ = writeln!(text, "  window (vcm, mt, mtc) {:?}", prediction.window);
        let op = operating_point(design, devices, corner, limits.offset_vcm[0], corner.ibias, corner.vdd / 2.0)?;
        let _ = writeln!(
            text,
            "  at vcm {}: vcasc {:.4} V, tail {:.4} V, tm {:.4} V, d1 {:.4} V, o1 {:.4} V, ISS {:.4e} A, sink {:.4e} A, branch {:.3e} A, cascode bias {:.3e} A",
            limits.offset_vcm[0], op.vcasc, op.tail, op.tm, op.d1, op.o1, op.iss, op.sink, op.branch, op.cascode_current
        );
    }
    let _ = writeln!(text, "every circuit fault caught with margin: {}", faults_caught(&predictions, limits));
    for corner in limits.crossings() {
        let margins = window(design, devices, limits, &corner)?;
        let found = delays(design, devices, limits, &corner)?;
        let _ = writeln!(text, "{}: window {:?} holds: {}", corner.name, margins, window_holds(&margins));
        let _ = writeln!(text, "{}: delay (vcm, rise, fall) {:?} holds: {}", corner.name, found, delays_hold(&found, limits));
    }
    Ok(text)
}

// Measured o1 levels of one edge, from sim/delay_calibration/run.py on an extracted netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct Levels {
    pub corner: String,
    pub vcm: f64,
    pub vdd: f64,
    pub edge: String,
    pub delay_us: f64,
    pub o1_start: f64,
    pub o1_end: f64,
}

pub fn read_levels(path: &Path) -> Result<(f64, Vec<Levels>), Error> {
    let text = std::fs::read_to_string(path).map_err(|error| Error::file(path, error))?;
    let refuse = |what: String| Error::file(path, what);
    let (mut wiring, mut header, mut levels) = (None, false, Vec::new());
    for line in text.lines().map(str::trim).filter(|line| !line.is_empty() && !line.starts_with('#')) {
        let fields: Vec<&str> = line.split(',').collect();
        let number = |text: &str| -> Result<f64, Error> {
            text.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| refuse(format!("unreadable number '{text}' in '{line}'")))
        };
        match fields.as_slice() {
            ["wiring_o1_f", value] => wiring = Some(number(value)?),
            ["corner", "vcm", "vdd", "edge", "delay_us", "o1_start", "o1_end", "tail"] => header = true,
            [corner, vcm, vdd, edge, delay_us, o1_start, o1_end, _] if header && (*edge == "rise" || *edge == "fall") => {
                levels.push(Levels {
                    corner: corner.to_string(),
                    vcm: number(vcm)?,
                    vdd: number(vdd)?,
                    edge: edge.to_string(),
                    delay_us: number(delay_us)?,
                    o1_start: number(o1_start)?,
                    o1_end: number(o1_end)?,
                });
            }
            _ => return Err(refuse(format!("unreadable line '{line}'"))),
        }
    }
    let wiring = wiring.filter(|value| *value > 0.0).ok_or_else(|| refuse("has no positive wiring_o1_f".into()))?;
    if levels.is_empty() {
        return Err(refuse("has no levels".into()));
    }
    Ok((wiring, levels))
}

// Each level as an offset from the model's own reference at the same corner, then the scale that brings the
// first-stage term to the measured delay less the second stage's, each averaged over the corners.
pub fn calibrate(design: &Comparator, devices: &mut Devices, limits: &Limits, wiring: f64, levels: &[Levels]) -> Result<DelayCalibration, Error> {
    let corner_of = |level: &Levels| -> Result<Corner, Error> {
        let corner = limits
            .corners
            .iter()
            .find(|corner| corner.name == level.corner)
            .ok_or_else(|| Error(format!("the levels name the unknown corner {}", level.corner)))?;
        if (corner.vdd - level.vdd).abs() > 1e-9 {
            return Err(Error(format!("the levels give {} V at {}, where the corner has {} V", level.vdd, corner.name, corner.vdd)));
        }
        Ok(corner.clone())
    };

    // average the swing ends
    let mut sums: BTreeMap<(String, String), (f64, f64, usize)> = BTreeMap::new();
    for level in levels {
        let corner = corner_of(level)?;
        let op = operating_point(design, &*devices, &corner, level.vcm, limits.delay_ibias, corner.vdd / 2.0)?;
        let (start, end) = match level.edge.as_str() {
            "fall" => (level.o1_start - op.tail, corner.vdd - level.o1_end),
            _ => (corner.vdd - level.o1_start, op.o1 - level.o1_end),
        };
        let entry = sums.entry((level.edge.clone(), format!("{}", level.vcm))).or_insert((0.0, 0.0, 0));
        *entry = (entry.0 + start, entry.1 + end, entry.2 + 1);
    }
    let mut calibration = DelayCalibration { wiring_o1: wiring, fall: Vec::new(), rise: Vec::new() };
    for ((edge, vcm), (start, end, count)) in &sums {
        let vcm: f64 = vcm.parse().map_err(|_| Error(format!("unreadable common mode {vcm}")))?;
        let entry = EdgeLevels { vcm, start: start / *count as f64, end: end / *count as f64, scale: 1.0 };
        if edge == "fall" { calibration.fall.push(entry) } else { calibration.rise.push(entry) }
    }
    if calibration.fall.is_empty() || calibration.rise.is_empty() {
        return Err(Error("the levels need both edges".into()));
    }

    // average the first-stage scale with those ends
    devices.calibration = Some(calibration.clone());
    let mut scales: BTreeMap<(String, String), (f64, usize)> = BTreeMap::new();
    for level in levels {
        let corner = corner_of(level)?;
        let op = operating_point(design, &*devices, &corner, level.vcm, limits.delay_ibias, corner.vdd / 2.0)?;
        let (rise, fall) = delay_parts(design, &*devices, &corner, &op, level.vcm, corner.cload)?;
        let parts = if level.edge == "fall" { fall } else { rise };
        if !(parts.first_us > 0.0) || level.delay_us <= parts.second_us {
            return Err(Error(format!("{} vcm {} {}: the measured delay leaves no first-stage time", level.corner, level.vcm, level.edge)));
        }
        let entry = scales.entry((level.edge.clone(), format!("{}", level.vcm))).or_insert((0.0, 0));
        *entry = (entry.0 + (level.delay_us - parts.second_us) / parts.first_us, entry.1 + 1);
    }
    for (edge, levels) in [("fall", &mut calibration.fall), ("rise", &mut calibration.rise)] {
        for entry in levels.iter_mut() {
            let (sum, count) = scales[&(edge.to_string(), format!("{}", entry.vcm))];
            entry.scale = sum / count as f64;
        }
    }
    devices.calibration = Some(calibration.clone());
    Ok(calibration)
}

pub fn calibration_csv(calibration: &DelayCalibration, source: &str) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "# Generated by `jolly-pair calibrate` (src/comparator/sizer.rs) from {source}; rerun it rather than editing this file.");
    let _ = writeln!(text, "quantity,edge,vcm,start_v,end_v,scale,value");
    let _ = writeln!(text, "wiring_o1_f,,,,,,{:.6e}", calibration.wiring_o1);
    for (edge, levels) in [("fall", &calibration.fall), ("rise", &calibration.rise)] {
        for level in levels {
            let _ = writeln!(text, "levels,{edge},{},{:.5},{:.5},{:.5},", level.vcm, level.start, level.end, level.scale);
        }
    }
    text
}

// Predicted against measured delay at every level, in percent of the measured figure.
pub fn delay_errors(design: &Comparator, devices: &Devices, limits: &Limits, levels: &[Levels]) -> Result<Vec<(Levels, DelayParts, f64)>, Error> {
    let mut errors = Vec::new();
    for level in levels {
        let corner = limits
            .corners
            .iter()
            .find(|corner| corner.name == level.corner)
            .ok_or_else(|| Error(format!("the levels name the unknown corner {}", level.corner)))?;
        let op = operating_point(design, devices, corner, level.vcm, limits.delay_ibias, corner.vdd / 2.0)?;
        let (rise, fall) = delay_parts(design, devices, corner, &op, level.vcm, corner.cload)?;
        let predicted = if level.edge == "fall" { fall } else { rise };
        errors.push((level.clone(), predicted, (predicted.total_us() / level.delay_us - 1.0) * 100.0));
    }
    Ok(errors)
}
