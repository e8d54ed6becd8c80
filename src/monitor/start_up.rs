// Bias start-up on the fast ramp

use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use crate::comparator::sizer::{operating_point, Corner, Devices};
use crate::comparator::{Comparator, Kind};
use crate::devices::gate_cap::GateCapFit;
use crate::devices::SummaryRow;
use crate::monitor::sizer::{MonitorCorner, MonitorLimits};
use crate::Error;

// The locked fast ramp climbs at 1 V/us to 3.6 V.
pub const RAMP_V_PER_US: f64 = 1.0;
pub const RAMP_TOP_V: f64 = 3.6;

// The benches' PMOS mirror, and their reference sink's knee at three times its 50 mV scale, where it draws 95 %
// of ibias.
pub const MIRROR_W_UM: f64 = 2.0;
pub const MIRROR_L_UM: f64 = 4.0;
pub const SINK_KNEE_V: f64 = 0.15;

pub const BIAS_NET: &str = "ibias";

/// Inputs of the start-up model at one corner.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StartUp {
    pub gate_area_um2: f64,
    /// mean gate capacitance per area from 0 V to the settled voltage, in fF/um2
    pub cap_ff_um2: f64,
    pub settled_v: f64,
    pub ibias_a: f64,
    pub ramp_v_per_us: f64,
    /// vdd at which the bench's mirror starts to deliver ibias
    pub turn_on_v: f64,
    /// vdd from which the rise is counted
    pub target_v: f64,
    pub decision_us: f64,
}

impl StartUp {
    pub fn check(&self) -> Result<(), Error> {
        let positive = [
            ("gate area", self.gate_area_um2),
            ("gate capacitance", self.cap_ff_um2),
            ("settled voltage", self.settled_v),
            ("ibias", self.ibias_a),
            ("ramp rate", self.ramp_v_per_us),
            ("rising target", self.target_v),
        ];
        if let Some((name, value)) = positive.iter().find(|(_, value)| !(*value > 0.0 && value.is_finite())) {
            return Err(Error(format!(
                "the start-up model needs a positive {name}, not {value}"
            )));
        }
        for (name, value) in [("turn-on voltage", self.turn_on_v), ("decision time", self.decision_us)] {
            if !(value >= 0.0 && value.is_finite()) {
                return Err(Error(format!(
                    "the start-up model needs a {name} of 0 or more, not {value}"
                )));
            }
        }
        Ok(())
    }

    /// Time for ibias to charge the gates to the settled voltage, in us.
    pub fn charge_us(&self) -> f64 {
        self.gate_area_um2 * self.cap_ff_um2 * 1e-15 * self.settled_v / self.ibias_a * 1e6
    }

    /// Time from the start of the ramp until the ibias node has settled, in us.
    pub fn settled_us(&self) -> f64 {
        self.turn_on_v / self.ramp_v_per_us + self.charge_us()
    }

    /// Time from the start of the ramp until vdd passes the rising target, in us.
    pub fn target_us(&self) -> f64 {
        self.target_v / self.ramp_v_per_us
    }
}

// The mirror feeds ibias once vdd clears its turn-on voltage. From then on all of ibias charges the gates on the
// ibias node, because the diode takes almost nothing until the node nears its settled voltage. The comparator
// then decides within its own rise delay. A bias that settles before vdd passes the target leaves the delay alone.
//
// The sum is no bound on the rise. The tail carries almost nothing until vcasc is up, and MPC charges vcasc at
// ibias/8, which can take longer than the ibias node. On the locked ramp the input pair can also pull o1 down on the
// charge of the floating tail long before the bias has settled, so the measured rise can be far shorter too.
pub fn fast_rise_us(start: &StartUp) -> Result<f64, Error> {
    start.check()?;
    Ok((start.settled_us() - start.target_us()).max(0.0) + start.decision_us)
}

/// Drawn gate area of every group whose gate is on ibias, the reference diode included, in um2.
pub fn ibias_gate_area_um2(design: &Comparator) -> Result<f64, Error> {
    let area: f64 = design
        .groups
        .iter()
        .filter(|group| group.gate == BIAS_NET)
        .map(|group| {
            let unit = design.unit_of(group);
            f64::from(group.count) * unit.w_um * unit.l_um
        })
        .sum();
    if !(area > 0.0) {
        return Err(Error(format!("the comparator has no gate on its {BIAS_NET} net")));
    }
    Ok(area)
}

/// vdd at which the bench's mirror delivers ibias: its diode's VSG from the fitted square law plus the sink's knee.
pub fn mirror_turn_on_v(summary: &[SummaryRow], process: &str, temp_c: f64, ibias_a: f64) -> Result<f64, Error> {
    if !(ibias_a > 0.0 && ibias_a.is_finite()) {
        return Err(Error(format!("the mirror needs a positive ibias, not {ibias_a} A")));
    }
    let row = summary
        .iter()
        .find(|row| {
            row.device == Kind::Pmos
                && row.corner == process
                && f64::from(row.temp_c) == temp_c
                && (row.l_um - MIRROR_L_UM).abs() < 1e-6
        })
        .ok_or_else(|| {
            Error(format!(
                "the fit summary has no pmos row at {process}, {temp_c} C and L = {MIRROR_L_UM} um"
            ))
        })?;
    let gain = row.kn_wl1_ua_per_v2 * 1e-6 * MIRROR_W_UM / MIRROR_L_UM;
    if !(gain > 0.0 && row.vt_v.is_finite()) {
        return Err(Error(format!(
            "the fit summary's pmos at {process}, {temp_c} C has Kn {} uA/V2",
            row.kn_wl1_ua_per_v2
        )));
    }
    Ok(row.vt_v + (2.0 * ibias_a / gain).sqrt() + SINK_KNEE_V)
}

/// The comparator's predicted rise delay at each corner, the greater over its common modes, in us.
pub fn read_rise_delays(path: &Path) -> Result<BTreeMap<String, f64>, Error> {
    let text = fs::read_to_string(path).map_err(|error| Error::file(path, error))?;
    let mut delays: BTreeMap<String, f64> = BTreeMap::new();
    let mut header = false;
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        let refuse = |cause: String| Error::file(path, format!("line {}: {cause}", index + 1));
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        if !header {
            if line != "row,corner,condition,value,unit" {
                return Err(refuse("expected the header row,corner,condition,value,unit".into()));
            }
            header = true;
            continue;
        }
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 5 {
            return Err(refuse(format!("expected 5 fields, found {}", fields.len())));
        }
        if fields[0] != "delay" || !fields[2].ends_with(" rise") {
            continue;
        }
        let value = fields[3]
            .parse::<f64>()
            .ok()
            .filter(|value| *value > 0.0 && value.is_finite());
        let value = value.ok_or_else(|| refuse(format!("the rise delay {:?} is not a positive number", fields[3])))?;
        if fields[4] != "us" {
            return Err(refuse(format!("the rise delay is in {:?}, not us", fields[4])));
        }
        let entry = delays.entry(fields[1].to_string()).or_insert(value);
        *entry = entry.max(value);
    }
    if delays.is_empty() {
        return Err(Error::file(path, "holds no rise delay"));
    }
    Ok(delays)
}

/// Settled ibias-node voltage from the comparator's operating point at the top of the ramp.
pub fn settled_v(design: &Comparator, devices: &Devices, corner: &MonitorCorner) -> Result<f64, Error> {
    if corner.temp_c.fract() != 0.0 {
        return Err(Error(format!(
            "corner {}'s temperature {} C is not a whole number",
            corner.name, corner.temp_c
        )));
    }
    let comparator_corner = Corner {
        name: corner.name.clone(),
        process: corner.process.clone(),
        vdd: RAMP_TOP_V,
        temp_c: corner.temp_c as i32,
        vcm: corner.vref,
        ibias: corner.ibias,
        cload: corner.cload,
    };
    let op = operating_point(
        design,
        devices,
        &comparator_corner,
        corner.vref,
        corner.ibias,
        RAMP_TOP_V / 2.0,
    )?;
    Ok(op.bias_gate)
}

/// What the start-up model reads.
pub struct Sources<'a> {
    pub design: &'a Comparator,
    pub devices: &'a Devices,
    pub gate_cap: &'a GateCapFit,
    pub summary: &'a [SummaryRow],
    pub rise_delays: &'a BTreeMap<String, f64>,
    pub limits: &'a MonitorLimits,
}

pub fn start_up(sources: &Sources, corner: &MonitorCorner) -> Result<StartUp, Error> {
    let settled = settled_v(sources.design, sources.devices, corner)?;
    let decision_us = *sources.rise_delays.get(&corner.name).ok_or_else(|| {
        Error(format!(
            "the comparator's prediction has no rise delay at {}",
            corner.name
        ))
    })?;
    Ok(StartUp {
        gate_area_um2: ibias_gate_area_um2(sources.design)?,
        cap_ff_um2: sources
            .gate_cap
            .mean_cap_ff_um2(&corner.process, corner.temp_c, settled)?,
        settled_v: settled,
        ibias_a: corner.ibias,
        ramp_v_per_us: RAMP_V_PER_US,
        turn_on_v: mirror_turn_on_v(sources.summary, &corner.process, corner.temp_c, corner.ibias)?,
        target_v: (sources.limits.rising.0 + sources.limits.rising.1) / 2.0,
        decision_us,
    })
}

/// Predicted rising_us of the fast bench at one corner.
pub fn predict(sources: &Sources, corner: &MonitorCorner) -> Result<f64, Error> {
    fast_rise_us(&start_up(sources, corner)?)
}
