// Monitor design value

use serde::{Deserialize, Serialize};
use std::fs;
use std::path::Path;

use crate::comparator::{Kind, GRID_UM, MIN_LENGTH_UM};
use crate::Error;

pub const PORTS: [&str; 5] = ["vdd", "vss", "vref", "ibias", "ok"];

// The kit's rhigh is drawn at least this wide and this long.
pub const RHIGH_MIN_WIDTH_UM: f64 = 0.5;
pub const RHIGH_MIN_LENGTH_UM: f64 = 0.5;

/// One rhigh unit; every divider segment is a series string of it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ResistorUnit {
    pub w_um: f64,
    pub l_um: f64,
}

/// Whole-unit counts of the three divider segments.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Divider {
    pub top: u32,
    pub mid: u32,
    pub low: u32,
}

impl Divider {
    pub fn total(&self) -> u32 {
        self.top + self.mid + self.low
    }

    /// vdd at which the tap equals vref with the switch open (ok high).
    pub fn falling_ratio(&self) -> f64 {
        f64::from(self.total()) / f64::from(self.mid + self.low)
    }

    /// vdd at which the tap equals vref with R_low shorted (ok low).
    pub fn rising_ratio(&self) -> f64 {
        f64::from(self.top + self.mid) / f64::from(self.mid)
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mos {
    pub kind: Kind,
    pub w_um: f64,
    pub l_um: f64,
    pub ng: u32,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Inverter {
    pub nmos: Mos,
    pub pmos: Mos,
}

/// The brown-out monitor: divider, comparator, hysteresis switch and two inverters.
///
/// Nets: the tap drives the comparator's inp and vref its inn; the comparator's out drives the first
/// inverter, whose output (okb) drives the switch and the second inverter, whose output is ok.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Monitor {
    pub resistor: ResistorUnit,
    pub divider: Divider,
    pub switch: Mos,
    pub first_inverter: Inverter,
    pub second_inverter: Inverter,
}

fn on_grid(value: f64) -> bool {
    ((value / GRID_UM).round() * GRID_UM - value).abs() < 1e-9
}

impl Monitor {
    pub fn check(&self) -> Result<(), String> {
        let unit = &self.resistor;
        if !(unit.w_um >= RHIGH_MIN_WIDTH_UM && unit.l_um >= RHIGH_MIN_LENGTH_UM) {
            return Err(format!("the rhigh unit {} x {} um is under the kit's least size", unit.w_um, unit.l_um));
        }
        if !on_grid(unit.w_um) || !on_grid(unit.l_um) {
            return Err(format!("the rhigh unit {} x {} um is off the {GRID_UM} um grid", unit.w_um, unit.l_um));
        }
        let divider = &self.divider;
        if divider.top == 0 || divider.mid == 0 || divider.low == 0 {
            return Err(format!("every divider segment needs at least one unit, found {divider:?}"));
        }

        // check the devices
        let devices = [
            ("switch", &self.switch, Kind::Nmos),
            ("first inverter nmos", &self.first_inverter.nmos, Kind::Nmos),
            ("first inverter pmos", &self.first_inverter.pmos, Kind::Pmos),
            ("second inverter nmos", &self.second_inverter.nmos, Kind::Nmos),
            ("second inverter pmos", &self.second_inverter.pmos, Kind::Pmos),
        ];
        for (name, device, kind) in devices {
            if device.kind != kind {
                return Err(format!("the {name} must be {kind}, found {}", device.kind));
            }
            if device.ng == 0 || device.l_um < MIN_LENGTH_UM - 1e-9 || device.w_um <= 0.0 {
                return Err(format!("the {name} has a size the kit cannot draw: {device:?}"));
            }
            if !on_grid(device.w_um / f64::from(device.ng)) || !on_grid(device.l_um) {
                return Err(format!("the {name}'s fingers are off the {GRID_UM} um grid: {device:?}"));
            }
        }
        Ok(())
    }

    pub fn load(path: &Path) -> Result<Monitor, Error> {
        let text = fs::read_to_string(path).map_err(|error| Error::file(path, error))?;
        let design: Monitor = toml::from_str(&text).map_err(|error| Error::file(path, error))?;
        design.check().map_err(|error| Error::file(path, error))?;
        Ok(design)
    }

    pub fn to_toml(&self, notice: &str) -> String {
        let body = toml::to_string(self).expect("a monitor design value always serialises");
        format!("# {notice}\n\n{body}")
    }
}
