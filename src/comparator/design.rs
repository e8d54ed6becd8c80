// Comparator design value

use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::fmt;
use std::fs;
use std::path::Path;

use crate::Error;

pub const GRID_UM: f64 = 0.005;
pub const MIN_LENGTH_UM: f64 = 0.45;
pub const MIN_FINGER_UM: f64 = 0.3;
pub const MAX_FINGER_UM: f64 = 10.0;
pub const PORTS: [&str; 6] = ["vdd", "vss", "inp", "inn", "ibias", "out"];

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Nmos,
    Pmos,
}

impl Kind {
    pub fn model(self) -> &'static str {
        match self {
            Kind::Nmos => "sg13_hv_nmos",
            Kind::Pmos => "sg13_hv_pmos",
        }
    }

    pub fn bulk(self) -> &'static str {
        match self {
            Kind::Nmos => "vss",
            Kind::Pmos => "vdd",
        }
    }
}

impl fmt::Display for Kind {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(match self {
            Kind::Nmos => "nmos",
            Kind::Pmos => "pmos",
        })
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Row {
    Pair,
    Load,
    Nbias,
    Pbias,
}

impl Row {
    pub fn matched(self) -> bool {
        matches!(self, Row::Pair | Row::Load)
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Unit {
    pub kind: Kind,
    pub w_um: f64,
    pub l_um: f64,
    pub ng: u32,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Group {
    pub name: String,
    pub role: String,
    pub unit: String,
    pub count: u32,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub row: Row,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Comparator {
    pub cell: String,
    pub ports: Vec<String>,
    pub units: BTreeMap<String, Unit>,
    pub groups: Vec<Group>,
}

fn on_grid(value: f64) -> bool {
    let steps = value / GRID_UM;
    (steps - steps.round()).abs() < 1e-6
}

impl Comparator {
    pub fn unit_of(&self, group: &Group) -> &Unit {
        &self.units[&group.unit]
    }

    pub fn group(&self, name: &str) -> Option<&Group> {
        self.groups.iter().find(|group| group.name == name)
    }

    pub fn nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = self.ports.clone();
        for group in &self.groups {
            for net in [&group.drain, &group.gate, &group.source] {
                if !nets.contains(net) {
                    nets.push(net.clone());
                }
            }
        }
        nets
    }

    pub fn check(&self) -> Result<(), String> {
        // check ports
        let expected: Vec<String> = PORTS.iter().map(|port| port.to_string()).collect();
        if self.ports != expected {
            return Err(format!("ports must be {:?}, found {:?}", PORTS, self.ports));
        }
        if self.cell.is_empty() {
            return Err("cell name is empty".into());
        }

        // check units
        for (name, unit) in &self.units {
            if !(unit.w_um > 0.0 && unit.l_um > 0.0) {
                return Err(format!("unit {name}: width and length must be positive"));
            }
            if !on_grid(unit.w_um) || !on_grid(unit.l_um) {
                return Err(format!("unit {name}: width and length must lie on the 5 nm grid"));
            }
            if unit.l_um < MIN_LENGTH_UM - 1e-9 {
                return Err(format!("unit {name}: length {} um is under {MIN_LENGTH_UM} um", unit.l_um));
            }
            if unit.ng == 0 {
                return Err(format!("unit {name}: ng must be at least 1"));
            }
            let finger = unit.w_um / unit.ng as f64;
            if !on_grid(finger) || finger < MIN_FINGER_UM - 1e-9 || finger > MAX_FINGER_UM + 1e-9 {
                return Err(format!(
                    "unit {name}: finger width {finger} um must lie on the grid, from {MIN_FINGER_UM} um to {MAX_FINGER_UM} um"
                ));
            }
        }

        // check groups
        let mut names = Vec::new();
        for group in &self.groups {
            if names.contains(&group.name) {
                return Err(format!("group {} is listed twice", group.name));
            }
            names.push(group.name.clone());
            let Some(unit) = self.units.get(&group.unit) else {
                return Err(format!("group {}: unit {} is not defined", group.name, group.unit));
            };
            if group.count == 0 {
                return Err(format!("group {}: count must be at least 1", group.name));
            }
            for net in [&group.drain, &group.gate, &group.source] {
                let valid = !net.is_empty()
                    && net.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_');
                if !valid {
                    return Err(format!("group {}: net name {net:?} is not a plain lowercase name", group.name));
                }
            }
            let row_kind = match group.row {
                Row::Pair | Row::Nbias => Kind::Nmos,
                Row::Load | Row::Pbias => Kind::Pmos,
            };
            if unit.kind != row_kind {
                return Err(format!("group {}: a {} unit cannot sit in the {:?} row", group.name, unit.kind, group.row));
            }
        }

        // check matched rows
        for row in [Row::Pair, Row::Load] {
            let members: Vec<&Group> = self.groups.iter().filter(|group| group.row == row).collect();
            if members.len() != 2 {
                return Err(format!("the {row:?} row must hold exactly two groups, found {}", members.len()));
            }
            if members[0].count != members[1].count || members[0].count % 2 != 0 {
                return Err(format!("the {row:?} row needs two groups of one even count"));
            }
        }
        Ok(())
    }

    pub fn load(path: &Path) -> Result<Comparator, Error> {
        let text = fs::read_to_string(path).map_err(|error| Error::file(path, error))?;
        let design: Comparator = toml::from_str(&text).map_err(|error| Error::file(path, error))?;
        design.check().map_err(|error| Error::file(path, error))?;
        Ok(design)
    }

    pub fn to_toml(&self, notice: &str) -> String {
        let body = toml::to_string(self).expect("a design value always serialises");
        format!("# {notice}\n\n{body}")
    }

    pub fn hand_sized() -> Comparator {
        let unit = |kind, w_um, l_um, ng| Unit { kind, w_um, l_um, ng };
        let mut units = BTreeMap::new();
        units.insert("pair".to_string(), unit(Kind::Nmos, 40.0, 0.85, 4));
        units.insert("load".to_string(), unit(Kind::Pmos, 0.5, 10.0, 1));
        units.insert("mirror".to_string(), unit(Kind::Nmos, 15.0, 4.0, 2));
        units.insert("cascode".to_string(), unit(Kind::Nmos, 8.0, 1.0, 1));
        units.insert("cascode_bias".to_string(), unit(Kind::Nmos, 0.5, 3.05, 1));
        units.insert("source".to_string(), unit(Kind::Pmos, 1.0, 4.0, 1));

        let group = |name: &str, role: &str, unit: &str, count, nets: [&str; 3], row| Group {
            name: name.into(),
            role: role.into(),
            unit: unit.into(),
            count,
            drain: nets[0].into(),
            gate: nets[1].into(),
            source: nets[2].into(),
            row,
        };
        let groups = vec![
            group("MB", "reference diode", "mirror", 2, ["ibias", "ibias", "vss"], Row::Nbias),
            group("MT", "tail mirror", "mirror", 16, ["tm", "ibias", "vss"], Row::Nbias),
            group("MTC", "tail cascode", "cascode", 8, ["tail", "vcasc", "tm"], Row::Nbias),
            group("MBN", "cascode-bias sink", "mirror", 1, ["pb", "ibias", "vss"], Row::Nbias),
            group("MBC", "cascode-bias diode", "cascode_bias", 1, ["vcasc", "vcasc", "vss"], Row::Nbias),
            group("M6", "second-stage sink", "mirror", 12, ["out", "ibias", "vss"], Row::Nbias),
            group("M1", "input, diode side", "pair", 4, ["d1", "inn", "tail"], Row::Pair),
            group("M2", "input, output side", "pair", 4, ["o1", "inp", "tail"], Row::Pair),
            group("M3", "load diode", "load", 2, ["d1", "d1", "vdd"], Row::Load),
            group("M4", "load output", "load", 2, ["o1", "d1", "vdd"], Row::Load),
            group("M5", "second stage", "load", 3, ["out", "o1", "vdd"], Row::Pbias),
            group("MPB", "cascode-bias PMOS diode", "source", 1, ["pb", "pb", "vdd"], Row::Pbias),
            group("MPC", "cascode-bias source", "source", 2, ["vcasc", "pb", "vdd"], Row::Pbias),
        ];
        Comparator {
            cell: "comparator".into(),
            ports: PORTS.iter().map(|port| port.to_string()).collect(),
            units,
            groups,
        }
    }
}
