// Monitor sizer

use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use crate::comparator::sizer::{self as comparator_sizer, Corner, Devices};
use crate::comparator::{Comparator, Kind, GRID_UM, MIN_FINGER_UM, MIN_LENGTH_UM};
use crate::devices::resistor::RhighFit;
use crate::devices::switch::SwitchFit;
use crate::devices::SummaryRow;
use crate::limits::{self, Specification};
use crate::monitor::{Divider, Inverter, Monitor, Mos, ResistorUnit, RHIGH_MIN_WIDTH_UM};
use crate::Error;

// Margin kept below a limit, as for the comparator
pub const MARGIN: f64 = 0.9;

// The switch may move the rising threshold by at most this much.
pub const SWITCH_SHIFT_MV: f64 = 1.0;

// An inverter output reaches vdd/2 in at most this share of its fast-ramp row.
pub const INVERTER_SHARE: f64 = 0.01;

// Widest segment count searched for exact ratios
const MOST_UNITS: u32 = 400;

// Unit widths searched, narrowest first
const UNIT_WIDTHS_UM: [f64; 8] = [0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0];

const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
const RESISTOR_CORNERS: [&str; 3] = ["typ", "bcs", "wcs"];
const TEMPS_C: [f64; 3] = [-40.0, 27.0, 125.0];

#[derive(Debug, Clone)]
pub struct MonitorCorner {
    pub name: String,
    pub process: String,
    pub res: String,
    pub vdd: f64,
    pub temp_c: f64,
    pub vref: f64,
    pub ibias: f64,
    pub cload: f64,
}

#[derive(Debug, Clone)]
pub struct MonitorLimits {
    pub corners: Vec<MonitorCorner>,
    pub falling: (f64, f64),
    pub rising: (f64, f64),
    pub hysteresis_mv: (f64, f64),
    pub falling_stretch: (f64, f64),
    pub supply_ua: f64,
    pub supply_stretch_ua: f64,
    pub supply_at: (f64, f64),
    pub fast_fall_us: f64,
    pub fast_rise_us: f64,
}

fn band(spec: &Specification, name: &str) -> Result<(f64, f64), Error> {
    let row = spec.row(name).ok_or_else(|| Error(format!("the monitor's limits have no row {name}")))?;
    match (row.min, row.max) {
        (Some(min), Some(max)) if min < max => Ok((min, max)),
        _ => Err(Error(format!("row {name} needs both a min and a greater max"))),
    }
}

fn ceiling(spec: &Specification, name: &str) -> Result<f64, Error> {
    spec.row(name)
        .and_then(|row| row.max)
        .ok_or_else(|| Error(format!("the monitor's limits have no row {name} with a max")))
}

impl MonitorLimits {
    pub fn read(path: &Path) -> Result<MonitorLimits, Error> {
        let spec = limits::read(path)?;
        let at = |spec: &Specification, key: &str| {
            spec.row("supply").and_then(|row| row.values_at(key)).and_then(|values| values.first().copied())
        };
        let supply_at = match (at(&spec, "vdd"), at(&spec, "temp")) {
            (Some(vdd), Some(temp)) => (vdd, temp),
            _ => return Err(Error::file(path, "row supply has no at.vdd and at.temp")),
        };

        // read the corners
        let mut corners = Vec::new();
        for corner in &spec.corners {
            let param = |key: &str| {
                corner.param(key).ok_or_else(|| Error::file(path, format!("corner {} has no param {key}", corner.name)))
            };
            let res = corner.res.clone().unwrap_or_else(|| "typ".to_string());
            if !RESISTOR_CORNERS.contains(&res.as_str()) {
                return Err(Error::file(path, format!("corner {} has the unknown resistor corner {res}", corner.name)));
            }
            corners.push(MonitorCorner {
                name: corner.name.clone(),
                process: corner.process.clone(),
                res,
                vdd: corner.vdd,
                temp_c: corner.temp,
                vref: param("vref")?,
                ibias: param("ibias")?,
                cload: param("cload")?,
            });
        }
        if corners.is_empty() {
            return Err(Error::file(path, "has no corners"));
        }
        Ok(MonitorLimits {
            corners,
            falling: band(&spec, "falling_threshold")?,
            rising: band(&spec, "rising_threshold")?,
            hysteresis_mv: band(&spec, "hysteresis")?,
            falling_stretch: band(&spec, "falling_threshold_stretch")?,
            supply_ua: ceiling(&spec, "supply")?,
            supply_stretch_ua: ceiling(&spec, "supply_stretch")?,
            supply_at,
            fast_fall_us: ceiling(&spec, "fast_fall")?,
            fast_rise_us: ceiling(&spec, "fast_rise")?,
        })
    }

    /// The one reference voltage of every corner.
    pub fn vref(&self) -> Result<f64, Error> {
        let vref = self.corners[0].vref;
        match self.corners.iter().all(|corner| (corner.vref - vref).abs() < 1e-12) {
            true => Ok(vref),
            false => Err(Error("the corners hold different vref values; the divider has one ratio".into())),
        }
    }
}

/// The signed-off comparator's predicted figures at one corner.
#[derive(Debug, Clone)]
pub struct ComparatorCorner {
    pub corner: String,
    pub offset_mean_mv: f64,
    pub offset_sigma_mv: f64,
    pub supply_ua: f64,
    pub supply_ibias: f64,
}

/// Read the comparator's prediction table for the offset and the supply.
pub fn read_comparator(path: &Path) -> Result<Vec<ComparatorCorner>, Error> {
    let text = fs::read_to_string(path).map_err(|error| Error::file(path, error))?;
    let mut corners: Vec<ComparatorCorner> = Vec::new();
    let mut seen_header = false;
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        if !seen_header {
            if line != "row,corner,condition,value,unit" {
                return Err(Error::file(path, format!("line {}: expected the header row,corner,condition,value,unit", index + 1)));
            }
            seen_header = true;
            continue;
        }
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 5 {
            return Err(Error::file(path, format!("line {}: expected 5 fields", index + 1)));
        }
        let value: f64 = fields[3]
            .parse()
            .map_err(|_| Error::file(path, format!("line {}: '{}' is not a number", index + 1, fields[3])))?;
        let position = match corners.iter().position(|corner| corner.corner == fields[1]) {
            Some(position) => position,
            None => {
                corners.push(ComparatorCorner {
                    corner: fields[1].to_string(),
                    offset_mean_mv: f64::NAN,
                    offset_sigma_mv: f64::NAN,
                    supply_ua: f64::NAN,
                    supply_ibias: f64::NAN,
                });
                corners.len() - 1
            }
        };
        let entry = &mut corners[position];

        // keep the worst offset over the common modes
        match fields[0] {
            "offset" if fields[2].ends_with(" mean") => {
                entry.offset_mean_mv = if entry.offset_mean_mv.is_nan() || value.abs() > entry.offset_mean_mv.abs() {
                    value
                } else {
                    entry.offset_mean_mv
                };
            }
            "offset" if fields[2].ends_with(" 3sigma") => {
                entry.offset_sigma_mv = if entry.offset_sigma_mv.is_nan() { value / 3.0 } else { entry.offset_sigma_mv.max(value / 3.0) };
            }
            "supply" => {
                let ibias = fields[2]
                    .split_whitespace()
                    .find_map(|word| word.strip_prefix("ibias="))
                    .and_then(|text| text.parse::<f64>().ok())
                    .ok_or_else(|| Error::file(path, format!("line {}: the supply row names no ibias", index + 1)))?;
                entry.supply_ua = value;
                entry.supply_ibias = ibias;
            }
            _ => {}
        }
    }
    if corners.is_empty() {
        return Err(Error::file(path, "holds no predictions"));
    }
    Ok(corners)
}

/// The smallest whole counts whose thresholds land on the two targets within the tolerance.
pub fn counts(falling_v: f64, rising_v: f64, vref: f64, tolerance_v: f64) -> Result<Divider, Error> {
    if !(falling_v > vref && rising_v > falling_v) {
        return Err(Error(format!(
            "no divider gives a falling threshold {falling_v} V above vref {vref} V and a rising one {rising_v} V above it"
        )));
    }
    let mut best: Option<Divider> = None;
    for mid in 1..=MOST_UNITS {
        let top = (f64::from(mid) * (rising_v / vref - 1.0)).round() as u32;
        if top == 0 {
            continue;
        }
        for low in 1..=MOST_UNITS {
            let divider = Divider { top, mid, low };
            let falling = vref * divider.falling_ratio();
            if falling < falling_v - tolerance_v {
                break;
            }
            let rising = vref * divider.rising_ratio();
            let fits = (falling - falling_v).abs() <= tolerance_v && (rising - rising_v).abs() <= tolerance_v;
            if fits && best.is_none_or(|best| divider.total() < best.total()) {
                best = Some(divider);
            }
        }
    }
    best.ok_or_else(|| Error(format!("no counts up to {MOST_UNITS} units give {falling_v} V and {rising_v} V within {tolerance_v} V")))
}

/// Thresholds of a divider with the switch's on-resistance, for a comparator offset.
pub fn thresholds(divider: &Divider, vref: f64, offset_v: f64, unit_ohm: f64, switch_ohm: f64) -> (f64, f64) {
    let top = f64::from(divider.top) * unit_ohm;
    let mid = f64::from(divider.mid) * unit_ohm;
    let low = f64::from(divider.low) * unit_ohm;
    let shorted = low * switch_ohm / (low + switch_ohm);
    let trip = vref + offset_v;
    (trip * (top + mid + low) / (mid + low), trip * (top + mid + shorted) / (mid + shorted))
}

/// One sigma of each threshold from the units' mismatch, in volts, by the segments' sensitivities.
pub fn divider_sigma(divider: &Divider, vref: f64, unit_sigma_rel: f64) -> (f64, f64) {
    let top = f64::from(divider.top);
    let mid = f64::from(divider.mid);
    let low = f64::from(divider.low);

    // Each segment's relative sigma falls with the square root of its unit count.
    let segment = |count: f64| unit_sigma_rel / count.sqrt();
    let falling_gain = vref * top / (mid + low);
    let falling = falling_gain
        * (segment(top).powi(2) + (mid * segment(mid) / (mid + low)).powi(2) + (low * segment(low) / (mid + low)).powi(2))
            .sqrt();
    let rising = vref * top / mid * (segment(top).powi(2) + segment(mid).powi(2)).sqrt();
    (falling, rising)
}

#[derive(Debug, Clone)]
pub struct Prediction {
    pub corner: String,
    pub falling_v: f64,
    pub rising_v: f64,
    pub hysteresis_mv: f64,
    pub falling_3sigma_mv: f64,
    pub rising_3sigma_mv: f64,
    pub supply_ua: f64,
    pub divider_ua: f64,
    pub switch_ratio: f64,
    pub drift_mv: f64,
    /// The ibias node's charging time on the fast ramp, not a bound on the fast rise, which the start-up of vcasc can exceed.
    pub fast_rise_bound_us: Option<f64>,
}

pub struct Sizing {
    pub design: Monitor,
    pub predictions: Vec<Prediction>,
    pub worst_switch_ratio: f64,
    pub worst_divider_ua: f64,
    pub spread_target_mv: f64,
    pub supply_target_ua: f64,
    pub notes: Vec<String>,
}

fn comparator_at<'a>(comparator: &'a [ComparatorCorner], corner: &str) -> Result<&'a ComparatorCorner, Error> {
    let entry = comparator
        .iter()
        .find(|entry| entry.corner == corner)
        .ok_or_else(|| Error(format!("the comparator's prediction has no corner {corner}")))?;
    if entry.offset_mean_mv.is_nan() || entry.offset_sigma_mv.is_nan() || entry.supply_ua.is_nan() {
        return Err(Error(format!("the comparator's prediction lacks the offset or the supply at {corner}")));
    }
    Ok(entry)
}

/// The comparator's supply scaled to another ibias; every branch mirrors ibias.
fn comparator_supply(entry: &ComparatorCorner, ibias: f64) -> f64 {
    entry.supply_ua * ibias / entry.supply_ibias
}

fn round_to_grid(value: f64) -> f64 {
    (value / GRID_UM).round() * GRID_UM
}

fn ceil_to_grid(value: f64) -> f64 {
    (value / GRID_UM - 1e-9).ceil() * GRID_UM
}

/// The saturation current of a device at VGS, in A, from the fitted square law at L = 0.45 um.
fn saturation_current(summary: &[SummaryRow], kind: Kind, corner: &str, temp_c: f64, w_um: f64, vgs: f64) -> Result<f64, Error> {
    let row = summary
        .iter()
        .filter(|row| row.device == kind && row.corner == corner && (row.l_um - MIN_LENGTH_UM).abs() < 1e-6)
        .min_by(|a, b| (f64::from(a.temp_c) - temp_c).abs().total_cmp(&(f64::from(b.temp_c) - temp_c).abs()))
        .ok_or_else(|| Error(format!("the fit summary has no {kind} at {corner} and L = {MIN_LENGTH_UM} um")))?;
    let overdrive = (vgs - row.vt_v).max(0.0);
    Ok(row.kn_wl1_ua_per_v2 * 1e-6 / 2.0 * w_um / MIN_LENGTH_UM * overdrive * overdrive)
}

/// The least width that drives `load` to vdd/2 within `seconds` at every corner and temperature.
fn drive_width(summary: &[SummaryRow], kind: Kind, vdd: f64, load_f: f64, seconds: f64) -> Result<f64, Error> {
    let needed = load_f * vdd / 2.0 / seconds;
    let mut width = MIN_FINGER_UM;
    for corner in PROCESSES {
        for temp_c in TEMPS_C {
            let per_um = saturation_current(summary, kind, corner, temp_c, 1.0, vdd)?;
            if per_um <= 0.0 {
                return Err(Error(format!("the fitted {kind} at {corner}, {temp_c} C conducts nothing at {vdd} V")));
            }
            width = width.max(ceil_to_grid(needed / per_um));
        }
    }
    Ok(width)
}

/// The comparator's design and fitted tables, for its offset at other temperatures.
pub struct ComparatorModel<'a> {
    pub design: &'a Comparator,
    pub devices: &'a Devices,
}

/// The comparator corners at which the drift is predicted: each temperature of the fitted tables.
pub fn drift_corners(limits: &MonitorLimits) -> Vec<Corner> {
    let falling = (limits.falling.0 + limits.falling.1) / 2.0;
    let mut corners = Vec::new();
    for corner in &limits.corners {
        for temp_c in TEMPS_C {
            corners.push(Corner {
                name: format!("{}_{temp_c}", corner.name),
                process: corner.process.clone(),
                vdd: falling,
                temp_c: temp_c as i32,
                vcm: corner.vref,
                ibias: corner.ibias,
                cload: corner.cload,
            });
        }
    }
    corners
}

/// The falling threshold's drift at one process, in mV: the tap ratio times the spread of the comparator's mean
/// offset (in mV) over temperature. The divider's ratio is the same at every temperature, because its units match.
pub fn drift(model: &ComparatorModel, corners: &[Corner], process: &str, ratio: f64) -> Result<f64, Error> {
    let mut offsets = Vec::new();
    for corner in corners.iter().filter(|corner| corner.process == process) {
        let op = comparator_sizer::operating_point(model.design, model.devices, corner, corner.vcm, corner.ibias, corner.vdd / 2.0)?;
        let (mean, _) = comparator_sizer::offset(model.design, model.devices, corner, &op)?;
        offsets.push(mean);
    }
    if offsets.len() < 2 {
        return Err(Error(format!("the drift at {process} needs the offset at two temperatures at least")));
    }
    let greatest = offsets.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let least = offsets.iter().copied().fold(f64::INFINITY, f64::min);
    Ok(ratio * (greatest - least))
}

pub struct Inputs<'a> {
    pub limits: &'a MonitorLimits,
    pub rhigh: &'a RhighFit,
    pub switch: &'a SwitchFit,
    pub summary: &'a [SummaryRow],
    pub comparator: &'a [ComparatorCorner],
    pub model: &'a ComparatorModel<'a>,
}

pub fn size(inputs: &Inputs) -> Result<Sizing, Error> {
    let limits = inputs.limits;
    let vref = limits.vref()?;
    let mut notes = Vec::new();

    // pick the counts
    let falling_target = (limits.falling.0 + limits.falling.1) / 2.0;
    let rising_target = (limits.rising.0 + limits.rising.1) / 2.0;
    let divider = counts(falling_target, rising_target, vref, 1e-4)?;
    notes.push(format!(
        "counts {}/{}/{} give {:.4} V falling and {:.4} V rising at vref {vref} V",
        divider.top,
        divider.mid,
        divider.low,
        vref * divider.falling_ratio(),
        vref * divider.rising_ratio()
    ));

    // Budget the divider's current from the supply stretch when the comparator leaves room, else the limit.
    let (supply_vdd, supply_temp) = limits.supply_at;
    let mut comparator_worst: f64 = 0.0;
    for corner in &limits.corners {
        comparator_worst = comparator_worst.max(comparator_supply(comparator_at(inputs.comparator, &corner.name)?, corner.ibias));
    }
    let mut supply_target = MARGIN * limits.supply_stretch_ua;
    if supply_target - comparator_worst <= 0.0 {
        supply_target = MARGIN * limits.supply_ua;
        notes.push("the comparator leaves no room under the supply stretch; the divider is budgeted from the limit".into());
    }
    let divider_budget_ua = supply_target - comparator_worst;
    if divider_budget_ua <= 0.0 {
        return Err(Error(format!("the comparator alone takes {comparator_worst:.3} uA of the {supply_target:.3} uA budget")));
    }

    // The divider draws most at the low-resistance corner and the hottest end.
    let least_unit_ohm = supply_vdd / (f64::from(divider.total()) * divider_budget_ua * 1e-6);

    // spread budget from the stretch band if reachable, else the limit
    let mut worst_sigma_os: f64 = 0.0;
    let mut worst_mean_os: f64 = 0.0;
    for corner in &limits.corners {
        let entry = comparator_at(inputs.comparator, &corner.name)?;
        worst_sigma_os = worst_sigma_os.max(entry.offset_sigma_mv * 1e-3);
        worst_mean_os = worst_mean_os.max(entry.offset_mean_mv.abs() * 1e-3);
    }
    let ratio = divider.falling_ratio();
    let comparator_spread = 3.0 * ratio * worst_sigma_os;
    let stretch_half = (limits.falling_stretch.1 - limits.falling_stretch.0) / 2.0;
    let limit_half = (limits.falling.1 - limits.falling.0) / 2.0;
    let shift = ratio * worst_mean_os;
    let mut spread_target = MARGIN * stretch_half - shift;
    if spread_target <= comparator_spread {
        spread_target = MARGIN * limit_half - shift;
        notes.push("the comparator's offset alone fills the stretch band; the spread is sized to the limit".into());
    }

    // pick the narrowest unit that meets the spread
    let mut chosen: Option<ResistorUnit> = None;
    for width in UNIT_WIDTHS_UM {
        if width < RHIGH_MIN_WIDTH_UM {
            continue;
        }
        let per_um = inputs.rhigh.resistance_ohm("bcs", supply_temp, width, 2.0)? - inputs.rhigh.resistance_ohm("bcs", supply_temp, width, 1.0)?;
        let ends = inputs.rhigh.resistance_ohm("bcs", supply_temp, width, 1.0)? - per_um;
        let length = ceil_to_grid((least_unit_ohm - ends) / per_um);
        let unit = ResistorUnit { w_um: width, l_um: length };
        let (falling_sigma, _) = divider_sigma(&divider, vref, inputs.rhigh.sigma_rel(width, length));
        let spread = 3.0 * (falling_sigma.powi(2) + (ratio * worst_sigma_os).powi(2)).sqrt();
        if spread <= spread_target {
            chosen = Some(unit);
            break;
        }
    }
    let unit = chosen.ok_or_else(|| Error(format!("no unit width up to {} um meets a spread of {:.1} mV", UNIT_WIDTHS_UM[UNIT_WIDTHS_UM.len() - 1], spread_target * 1e3)))?;

    // Size the switch to move the rising threshold by at most SWITCH_SHIFT_MV anywhere.
    let rising_vdd = vref * divider.rising_ratio();
    let mut switch_width = MIN_FINGER_UM;
    loop {
        let mut worst_shift: f64 = 0.0;
        for res in RESISTOR_CORNERS {
            for process in PROCESSES {
                for temp_c in TEMPS_C {
                    let unit_ohm = inputs.rhigh.resistance_ohm(res, temp_c, unit.w_um, unit.l_um)?;
                    let ron = inputs.switch.ron_ohm(process, temp_c, rising_vdd, switch_width)?;
                    let (_, ideal) = thresholds(&divider, vref, 0.0, unit_ohm, 0.0);
                    let (_, real) = thresholds(&divider, vref, 0.0, unit_ohm, ron);
                    worst_shift = worst_shift.max((real - ideal).abs());
                }
            }
        }
        if worst_shift * 1e3 <= SWITCH_SHIFT_MV {
            break;
        }
        switch_width = round_to_grid(switch_width + 0.1);
        if switch_width > 100.0 {
            return Err(Error(format!("no switch up to 100 um wide keeps the rising threshold within {SWITCH_SHIFT_MV} mV")));
        }
    }
    let fingers = (switch_width / 5.0).ceil().max(1.0) as u32;
    let switch = Mos { kind: Kind::Nmos, w_um: ceil_to_grid(switch_width / f64::from(fingers)) * f64::from(fingers), l_um: MIN_LENGTH_UM, ng: fingers };

    // Size the output inverter to drive the load; the first inverter drives two gates only.
    let cload = limits.corners.iter().map(|corner| corner.cload).fold(0.0, f64::max);
    let low_vdd = limits.falling.0;
    let nmos_width = drive_width(inputs.summary, Kind::Nmos, low_vdd, cload, INVERTER_SHARE * limits.fast_fall_us * 1e-6)?;
    let pmos_width = drive_width(inputs.summary, Kind::Pmos, low_vdd, cload, INVERTER_SHARE * limits.fast_rise_us * 1e-6)?;
    let device = |kind, w_um| Mos { kind, w_um, l_um: MIN_LENGTH_UM, ng: 1 };
    let second_inverter = Inverter { nmos: device(Kind::Nmos, nmos_width), pmos: device(Kind::Pmos, pmos_width.max(nmos_width)) };
    let first_inverter = Inverter { nmos: device(Kind::Nmos, MIN_FINGER_UM), pmos: device(Kind::Pmos, 2.0 * MIN_FINGER_UM) };

    let design = Monitor { resistor: unit, divider, switch, first_inverter, second_inverter };
    design.check().map_err(Error)?;

    // predict each corner
    let drift_corners = drift_corners(limits);
    let mut predictions = Vec::new();
    let mut worst_switch_ratio: f64 = 0.0;
    let mut worst_divider_ua: f64 = 0.0;
    for corner in &limits.corners {
        let entry = comparator_at(inputs.comparator, &corner.name)?;
        let unit_ohm = inputs.rhigh.resistance_ohm(&corner.res, corner.temp_c, design.resistor.w_um, design.resistor.l_um)?;
        let ron = inputs.switch.ron_ohm(&corner.process, corner.temp_c, rising_vdd, design.switch.w_um)?;
        let (falling, rising) = thresholds(&design.divider, vref, entry.offset_mean_mv * 1e-3, unit_ohm, ron);
        let (falling_sigma, rising_sigma) = divider_sigma(&design.divider, vref, inputs.rhigh.sigma_rel(design.resistor.w_um, design.resistor.l_um));
        let comparator_sigma = entry.offset_sigma_mv * 1e-3;
        let supply_unit_ohm = inputs.rhigh.resistance_ohm(&corner.res, supply_temp, design.resistor.w_um, design.resistor.l_um)?;
        let divider_ua = supply_vdd / (f64::from(design.divider.total()) * supply_unit_ohm) * 1e6;
        let switch_ratio = ron / (f64::from(design.divider.low) * unit_ohm);
        worst_switch_ratio = worst_switch_ratio.max(switch_ratio);
        worst_divider_ua = worst_divider_ua.max(divider_ua);
        predictions.push(Prediction {
            corner: corner.name.clone(),
            falling_v: falling,
            rising_v: rising,
            hysteresis_mv: (rising - falling) * 1e3,
            falling_3sigma_mv: 3.0 * (falling_sigma.powi(2) + (design.divider.falling_ratio() * comparator_sigma).powi(2)).sqrt() * 1e3,
            rising_3sigma_mv: 3.0 * (rising_sigma.powi(2) + (design.divider.rising_ratio() * comparator_sigma).powi(2)).sqrt() * 1e3,
            supply_ua: comparator_supply(entry, corner.ibias) + divider_ua,
            divider_ua,
            switch_ratio,
            drift_mv: drift(inputs.model, &drift_corners, &corner.process, design.divider.falling_ratio())?,
            fast_rise_bound_us: None,
        });
    }

    // the worst divider current over every resistor corner
    for res in RESISTOR_CORNERS {
        let unit_ohm = inputs.rhigh.resistance_ohm(res, supply_temp, design.resistor.w_um, design.resistor.l_um)?;
        worst_divider_ua = worst_divider_ua.max(supply_vdd / (f64::from(design.divider.total()) * unit_ohm) * 1e6);
    }
    Ok(Sizing {
        design,
        predictions,
        worst_switch_ratio,
        worst_divider_ua,
        spread_target_mv: spread_target * 1e3,
        supply_target_ua: supply_target,
        notes,
    })
}

pub fn prediction_csv(sizing: &Sizing, notice: &str) -> String {
    let mut text = format!("# {notice}\nrow,corner,condition,value,unit\n");
    for prediction in &sizing.predictions {
        let corner = &prediction.corner;
        let _ = writeln!(text, "falling_threshold,{corner},nominal,{:.4},V", prediction.falling_v);
        let _ = writeln!(text, "falling_threshold,{corner},3sigma,{:.2},mV", prediction.falling_3sigma_mv);
        let _ = writeln!(text, "rising_threshold,{corner},nominal,{:.4},V", prediction.rising_v);
        let _ = writeln!(text, "rising_threshold,{corner},3sigma,{:.2},mV", prediction.rising_3sigma_mv);
        let _ = writeln!(text, "hysteresis,{corner},nominal,{:.2},mV", prediction.hysteresis_mv);
        let _ = writeln!(text, "supply,{corner},with the divider,{:.3},uA", prediction.supply_ua);
        let _ = writeln!(text, "divider,{corner},current,{:.3},uA", prediction.divider_ua);
        let _ = writeln!(text, "switch,{corner},ron over r_low,{:.5},ratio", prediction.switch_ratio);
        let _ = writeln!(text, "drift,{corner},-40 C to 125 C,{:.2},mV", prediction.drift_mv);
        if let Some(bound) = prediction.fast_rise_bound_us {
            let _ = writeln!(text, "fast_rise,{corner},ibias node charging time,{bound:.3},us");
        }
    }
    let _ = writeln!(text, "divider,every resistor corner,largest current,{:.3},uA", sizing.worst_divider_ua);
    text
}
