// Comparator sizer

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use crate::comparator::{Comparator, Group, Kind, Unit};
use crate::devices::mismatch::{Device, MismatchTable};
use crate::devices::table::{Point, Table};
use crate::layout;
use crate::limits;
use crate::theory;
use crate::Error;

// Expected largest |x| of 30 draws of a unit normal, for a worst-of-30 estimate.
pub const WORST_OF_30: f64 = 2.4;

// Wiring on the first-stage output, from the extraction of the first layout (33 fF on o1).
pub const WIRING_O1_F: f64 = 35e-15;

// While o1 falls, M5 is taken to source twice the sink current on average into the load.
pub const RISING_DRIVE_OVER_SINK: f64 = 2.0;

pub const GAIN_MARGIN_DB: f64 = 3.0;
pub const CMRR_MARGIN_DB: f64 = 3.0;
pub const OFFSET_SHARE: f64 = 0.8;
pub const DELAY_SHARE: f64 = 0.8;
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
}

// A unit whose fingers are under this width reads the tables swept at the narrow width.
pub const NARROW_FINGER_UM: f64 = 1.6;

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
        Ok(Devices { tables, mismatch: MismatchTable::read(mismatch)? })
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
    narrow: bool,
}

fn wide(design: &Comparator, name: &str) -> Result<Wide, Error> {
    let group = design.group(name).ok_or_else(|| Error(format!("the design has no group {name}")))?;
    let unit = design.unit_of(group);
    let narrow = unit.w_um / (unit.ng as f64) < NARROW_FINGER_UM;
    Ok(Wide { kind: unit.kind, width: unit.w_um * group.count as f64, length: unit.l_um, narrow })
}

const DS_FLOOR: f64 = 0.05;

// Bisection steps, which leave under 0.1 uV of a 3.3 V interval.
const BISECTIONS: usize = 26;
const BIAS_TOP: f64 = 3.3;

fn clamp(value: f64, low: f64, high: f64) -> f64 {
    value.max(low).min(high)
}

impl Wide {
    fn point(&self, devices: &Devices, corner: &Corner, vgs: f64, vds: f64, vsb: f64) -> Result<Point, Error> {
        devices.table(self.kind, self.narrow, corner).at(self.length, clamp(vgs, 0.0, BIAS_TOP), clamp(vds, DS_FLOOR, BIAS_TOP), clamp(vsb, 0.0, 1.2))
    }

    fn current(&self, devices: &Devices, corner: &Corner, vgs: f64, vds: f64, vsb: f64) -> Result<f64, Error> {
        Ok(self.point(devices, corner, vgs, vds, vsb)?.id_per_w * self.width)
    }

    // gate-source voltage that carries a current, with VDS given as a function of VGS
    fn gate_for(&self, devices: &Devices, corner: &Corner, current: f64, vds: impl Fn(f64) -> f64, vsb: f64) -> Result<f64, Error> {
        let (mut low, mut high) = (0.0, BIAS_TOP);
        if self.current(devices, corner, high, vds(high), vsb)? < current {
            return Err(Error(format!("a {} of {:.2} um at L {} um cannot carry {current:.3e} A", self.kind, self.width, self.length)));
        }
        for _ in 0..BISECTIONS {
            let middle = 0.5 * (low + high);
            if self.current(devices, corner, middle, vds(middle), vsb)? < current {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok(0.5 * (low + high))
    }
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
    for _ in 0..4 {
        branch = mbn.current(devices, corner, bias_gate, vdd - source_gate, 0.0)?;
        source_gate = mpb.gate_for(devices, corner, branch, |vsg| vsg, 0.0)?;
        cascode_current = mpc.current(devices, corner, source_gate, vdd - vcasc, 0.0)?;
        vcasc = mbc.gate_for(devices, corner, cascode_current, |vgs| vgs, 0.0)?;
    }

    // pair, load and tail, iterated on the cascode source voltage
    let mut tm = 0.15;
    let (mut iss, mut tail, mut d1) = (0.0, 0.0, 0.0);
    for _ in 0..6 {
        iss = mt.current(devices, corner, bias_gate, tm, 0.0)?;
        d1 = vdd - m3.gate_for(devices, corner, iss / 2.0, |vsg| vsg, 0.0)?;
        let (mut low, mut high) = (0.0, vcm - 0.05);
        for _ in 0..BISECTIONS {
            let middle = 0.5 * (low + high);
            if m1.current(devices, corner, vcm - middle, d1 - middle, middle)? > iss / 2.0 {
                low = middle;
            } else {
                high = middle;
            }
        }
        tail = 0.5 * (low + high);
        let (mut low, mut high) = (0.0, tail);
        for _ in 0..BISECTIONS {
            let middle = 0.5 * (low + high);
            if mtc.current(devices, corner, vcasc - middle, tail - middle, middle)? > iss {
                low = middle;
            } else {
                high = middle;
            }
        }
        tm = 0.5 * (low + high);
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
fn offset(design: &Comparator, devices: &Devices, op: &OperatingPoint) -> Result<(f64, f64), Error> {
    let pair = wide(design, "M1")?;
    let load = wide(design, "M3")?;
    let n = devices.mismatch.get(Device::HvNmos)?;
    let p = devices.mismatch.get(Device::HvPmos)?;
    let pair_area = (pair.width * pair.length).sqrt();
    let load_area = (load.width * load.length).sqrt();
    let ratio = op.load.gm_id / op.pair.gm_id;
    let terms = [
        n.a_vt_pair_mv_um / pair_area,
        p.a_vt_pair_mv_um / load_area * ratio,
        n.a_beta_pair_pct_um / 100.0 / pair_area / op.pair.gm_id * 1e3,
        p.a_beta_pair_pct_um / 100.0 / load_area / op.pair.gm_id * 1e3,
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

// Rise and fall delay in us at 10 mV of overdrive.
fn delay(design: &Comparator, devices: &Devices, corner: &Corner, op: &OperatingPoint, cload: f64) -> Result<(f64, f64), Error> {
    let (m2, m4, m5) = (wide(design, "M2")?, wide(design, "M4")?, wide(design, "M5")?);
    let vdd = corner.vdd;

    // capacitance at o1 and the drive at 10 mV
    let pair_drain = m2.point(devices, corner, op.pair.vgs, op.o1 - op.tail, op.tail)?.cdd_per_w;
    let capacitance = m5.width * op.second.cgg_per_w
        + m4.width * op.output_load.cdd_per_w * drain_area_factor(fingers(design, "M4"))
        + m2.width * pair_drain * drain_area_factor(fingers(design, "M2"))
        + WIRING_O1_F;
    let drive = op.iss * (0.01 * op.pair.gm_id / 2.0).tanh();
    let trip = op.o1;

    // falling output: o1 climbs from near the common source, then M6 discharges the load
    let low = op.tail + op.pair.vdss;
    let fall = capacitance * (trip - low) / drive + cload * vdd / 2.0 / op.sink;

    // rising output: o1 falls from near vdd, then M5 charges the load
    let high = vdd - op.output_load.vdss;
    let rise = capacitance * (high - trip) / drive + cload * vdd / 2.0 / (RISING_DRIVE_OVER_SINK * op.sink);
    Ok((rise * 1e6, fall * 1e6))
}

fn halve_sink(design: &Comparator) -> Comparator {
    let mut halved = design.clone();
    for group in halved.groups.iter_mut().filter(|group| group.name == "M6") {
        group.count = (group.count / 2).max(1);
    }
    halved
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
        let (mean, sigma) = offset(design, devices, &op)?;
        prediction.offset.push((vcm, mean, sigma));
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
    // Out is taken at vdd/2 here; the supply bench holds it high, which adds only M6's channel-length modulation.
    let op = operating_point(design, devices, &hot, corner.vcm, ibias, vdd / 2.0)?;
    prediction.supply_ua = (ibias + op.iss + op.sink + op.branch + op.cascode_current) * 1e6;

    // delay at the row's bias, and with the sink halved
    let halved = halve_sink(design);
    for &vcm in &limits.delay_vcm {
        let op = operating_point(design, devices, corner, vcm, limits.delay_ibias, half)?;
        let (rise, fall) = delay(design, devices, corner, &op, corner.cload)?;
        prediction.delay_us.push((vcm, rise, fall));
        let op = operating_point(&halved, devices, corner, vcm, limits.delay_ibias, half)?;
        let (_, fall) = delay(&halved, devices, corner, &op, corner.cload)?;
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
    let gain = prediction.gain_db.iter().all(|(_, gain)| *gain >= limits.gain_min_db + GAIN_MARGIN_DB);
    let cmrr = prediction.cmrr_db >= limits.cmrr_min_db + CMRR_MARGIN_DB;
    let offset = prediction.offset.iter().all(|(_, mean, sigma)| mean.abs() + 3.0 * sigma <= OFFSET_SHARE * limits.offset_max_mv);
    let delay = prediction.delay_us.iter().all(|(_, rise, fall)| rise.max(*fall) <= DELAY_SHARE * limits.delay_max_us);
    let supply = prediction.supply_ua <= limits.supply_max_ua;
    gain && cmrr && offset && delay && supply && window_holds(&prediction.window)
}

// One point of the search grid.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Choice {
    pub pair_width: f64,
    pub pair_length: f64,
    pub pair_count: u32,
    pub load_length: f64,
    pub tail_units: u32,
    pub sink_units: u32,
    pub cascode_bias_length: f64,
}

impl Choice {
    // Nominal supply in units of ibias: reference, tail, sink and the two bias branches.
    pub fn nominal_current(&self) -> f64 {
        1.0 + self.tail_units as f64 / 2.0 + self.sink_units as f64 / 2.0 + 0.5 + 1.0
    }

    pub fn second_stage_units(&self) -> Option<u32> {
        let units = 4 * self.sink_units;
        (units % self.tail_units == 0).then_some(units / self.tail_units)
    }

    pub fn design(&self) -> Option<Comparator> {
        let mut design = Comparator::hand_sized();
        let unit = |kind, w_um, l_um, ng| Unit { kind, w_um, l_um, ng };
        design.units.insert("pair".into(), unit(Kind::Nmos, self.pair_width, self.pair_length, 4));
        design.units.insert("load".into(), unit(Kind::Pmos, 0.5, self.load_length, 1));
        design.units.insert("cascode_bias".into(), unit(Kind::Nmos, 0.5, self.cascode_bias_length, 1));
        let second = self.second_stage_units()?;
        let set = |groups: &mut Vec<Group>, name: &str, count: u32| {
            if let Some(group) = groups.iter_mut().find(|group| group.name == name) {
                group.count = count;
            }
        };
        set(&mut design.groups, "M1", self.pair_count);
        set(&mut design.groups, "M2", self.pair_count);
        set(&mut design.groups, "MT", self.tail_units);
        set(&mut design.groups, "MTC", self.tail_units / 2);
        set(&mut design.groups, "M6", self.sink_units);
        set(&mut design.groups, "M5", second);
        design.check().ok()?;
        Some(design)
    }
}

pub fn grid() -> Vec<Choice> {
    let mut choices = Vec::new();
    for pair_length in [0.6, 0.85, 1.0] {
        for pair_width in [20.0, 30.0, 40.0] {
            for pair_count in [2, 4] {
                for load_length in [6.0, 8.0, 10.0, 16.0] {
                    for tail_units in [8, 10, 12, 14, 16] {
                        for sink_units in [6, 8, 10, 12, 14, 16] {
                            for cascode_bias_length in [2.0, 3.0, 4.0] {
                                let choice = Choice {
                                    pair_width,
                                    pair_length,
                                    pair_count,
                                    load_length,
                                    tail_units,
                                    sink_units,
                                    cascode_bias_length,
                                };
                                if choice.second_stage_units().is_some() {
                                    choices.push(choice);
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

// A kept design with what it is ranked by.
#[derive(Debug, Clone)]
pub struct Kept {
    pub choice: Choice,
    pub design: Comparator,
    pub supply_ua: f64,
    pub area_um2: f64,
    pub predictions: Vec<CornerPrediction>,
    pub crossings: Vec<(String, Vec<(f64, f64, f64)>)>,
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

pub fn evaluate(choice: &Choice, devices: &Devices, limits: &Limits) -> Result<Option<Kept>, Error> {
    let Some(design) = choice.design() else { return Ok(None) };

    // The delay row rejects most grid points, so it is tried first, at the slowest corner first.
    let mut corners: Vec<&Corner> = limits.corners.iter().collect();
    corners.sort_by(|a, b| b.temp_c.cmp(&a.temp_c));
    for corner in corners {
        for &vcm in &limits.delay_vcm {
            let Ok(op) = operating_point(&design, devices, corner, vcm, limits.delay_ibias, corner.vdd / 2.0) else {
                return Ok(None);
            };
            let Ok((rise, fall)) = delay(&design, devices, corner, &op, corner.cload) else { return Ok(None) };
            if rise.max(fall) > DELAY_SHARE * limits.delay_max_us {
                return Ok(None);
            }
        }
    }

    // every row at every corner
    let mut predictions = Vec::new();
    for corner in &limits.corners {
        let Ok(prediction) = predict(&design, devices, limits, corner) else { return Ok(None) };
        if !meets(&prediction, limits) {
            return Ok(None);
        }
        predictions.push(prediction);
    }

    // tail window at the crossings
    let mut crossings = Vec::new();
    for corner in limits.crossings() {
        let Ok(margins) = window(&design, devices, limits, &corner) else { return Ok(None) };
        if !window_holds(&margins) {
            return Ok(None);
        }
        crossings.push((corner.name.clone(), margins));
    }
    let drawn = layout::draw(&design)?;
    let area_um2 = drawn.width as f64 * drawn.height as f64 * 1e-6;
    if area_um2 > limits.area_max_um2 {
        return Ok(None);
    }
    let supply_ua = predictions.iter().map(|prediction| prediction.supply_ua).fold(0.0, f64::max);
    Ok(Some(Kept { choice: *choice, design, supply_ua, area_um2, predictions, crossings }))
}

fn evaluate_all(choices: &[Choice], devices: &Devices, limits: &Limits, workers: usize) -> Result<Vec<Option<Kept>>, Error> {
    crate::pool::map(choices, workers, |choice| evaluate(choice, devices, limits)).into_iter().collect()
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
    let _ = writeln!(text, "# Generated by `jolly-pair size` (src/sizer.rs) with design/comparator.toml; rerun `make size` rather than editing this file.");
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
        let _ = writeln!(text, "cmrr_plain_tail,{corner},worst of 30 samples,{:.3},dB", prediction.cmrr_plain_tail_db);
    }
    for (corner, margins) in &kept.crossings {
        for (vcm, mt, mtc) in margins {
            let _ = writeln!(text, "window,{corner},vcm={vcm} mt,{mt:.2},mV");
            let _ = writeln!(text, "window,{corner},vcm={vcm} mtc,{mtc:.2},mV");
        }
    }
    text
}

// Every figure of one given design value, and the reason for each rejection.
pub fn explain(design: &Comparator, devices: &Devices, limits: &Limits) -> Result<String, Error> {
    let mut text = String::new();
    for corner in &limits.corners {
        let prediction = predict(design, devices, limits, corner)?;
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
    for corner in limits.crossings() {
        let margins = window(design, devices, limits, &corner)?;
        let _ = writeln!(text, "{}: window {:?} holds: {}", corner.name, margins, window_holds(&margins));
    }
    Ok(text)
}
