// Hysteresis switch fitting

use std::fmt::Write as _;
use std::fs;
use std::path::Path;
use std::time::Instant;

use crate::devices::resistor::{temperature_name, NOTICE};
use crate::devices::vgs_grid::{self, GridRow};
use crate::devices::sweep::{CORNERS, TEMPERATURES_C};
use crate::devices::{between, bracket};
use crate::spice::runner::{Deck, Outcome, Runner};
use crate::Error;

pub const GENERATOR: &str = "src/devices/switch.rs";
pub const HEADER: &str = "corner,temp_c,vgs_v,ron_ohm_um";
pub const MODEL: &str = "sg13_hv_nmos";
pub const LENGTH_UM: f64 = 0.45;
pub const VDS_V: f64 = 0.01;
pub const VGS_V: [f64; 5] = [2.7, 2.9, 3.0, 3.3, 3.6];

// Fit one 5 um finger as the tables do, and check 4 um in two fingers, the narrower finger of a small switch.
pub const WIDTH_UM: f64 = 5.0;
pub const FINGERS: u32 = 1;
pub const CHECK_WIDTH_UM: f64 = 4.0;
pub const CHECK_FINGERS: u32 = 2;
pub const CHECK_CORNER: &str = "tt";
pub const CHECK_TEMP_C: i32 = 27;

// largest relative change of Ron W at the second width
pub const WIDTH_LIMIT: f64 = 0.05;

#[derive(Debug, Clone, PartialEq)]
pub struct SwitchRow {
    pub corner: String,
    pub temp_c: f64,
    pub vgs_v: f64,
    pub ron_ohm_um: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct SwitchFit {
    pub rows: Vec<SwitchRow>,
}

/// One switch at every VGS of the list in deep triode, printing ron1, ron2 and so on in ohms.
pub fn deck(name: &str, corner: &str, temp_c: f64, w_um: f64, fingers: u32, vgs: &[f64]) -> Deck {
    let mut text = format!("* {MODEL} switch, W {w_um} um in {fingers} fingers, on mos_{corner} at {temp_c} C\n");

    // models and temperature
    let _ = writeln!(text, ".lib cornerMOShv.lib mos_{corner}\n.temp {temp_c}\n");

    // switch with source and bulk at 0
    let _ = writeln!(text, "vg g 0 dc 0\nvd d 0 dc {VDS_V}");
    let _ = writeln!(text, "x1 d g 0 0 {MODEL} w={w_um}u l={LENGTH_UM}u ng={fingers}");

    // print Ron at every VGS
    let mut expect = Vec::new();
    text.push_str("\n.control\n");
    for (index, value) in vgs.iter().enumerate() {
        let number = index + 1;
        let _ = writeln!(text, "alter vg dc={value}\nop\nlet ron{number} = {VDS_V} / (-i(vd))\nprint ron{number}");
        expect.push(format!("ron{number}"));
    }
    text.push_str(".endc\n.end\n");
    let expect: Vec<&str> = expect.iter().map(String::as_str).collect();
    Deck::new(name, &text, &expect)
}

pub fn read_ron(outcome: &Outcome, count: usize) -> Result<Vec<f64>, Error> {
    (1..=count)
        .map(|number| {
            let ohm = outcome.value(&format!("ron{number}"))?;
            if !(ohm > 0.0) {
                return Err(Error(format!("{}: ron{number} is {ohm} ohm", outcome.folder.display())));
            }
            Ok(ohm)
        })
        .collect()
}

/// Compare Ron W of the check width with the fitted one at every VGS.
pub fn check_width(fitted_ohm_um: &[f64], check_ohm_um: &[f64]) -> Result<f64, Error> {
    if fitted_ohm_um.len() != check_ohm_um.len() || fitted_ohm_um.is_empty() {
        return Err(Error("the width check needs one Ron W a VGS at both widths".into()));
    }
    let mut largest: f64 = 0.0;
    for (index, (fitted, check)) in fitted_ohm_um.iter().zip(check_ohm_um).enumerate() {
        let change = check / fitted - 1.0;
        if !(change.abs() <= WIDTH_LIMIT) {
            return Err(Error(format!(
                "Ron W at {CHECK_WIDTH_UM} um in {CHECK_FINGERS} fingers is {check:.1} ohm um against {fitted:.1} at \
                 {WIDTH_UM} um (VGS point {}), {:+.2} % over the limit of {:.0} %",
                index + 1,
                100.0 * change,
                100.0 * WIDTH_LIMIT
            )));
        }
        largest = if change.abs() > largest.abs() { change } else { largest };
    }
    Ok(largest)
}

fn write(path: &Path, rows: &[SwitchRow], width_change: f64) -> Result<(), Error> {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "{NOTICE} ({GENERATOR}) from {MODEL} runs on the cornerMOShv sections mos_tt, mos_ss, mos_ff, mos_sf \
         and mos_fs; rerun `make fit` rather than editing this file."
    );
    let _ = writeln!(
        text,
        "# ron_ohm_um is VDS / ID times W for one {WIDTH_UM} um finger at L {LENGTH_UM} um, VDS {VDS_V} V, \
         source and bulk at 0. At {CHECK_WIDTH_UM} um in {CHECK_FINGERS} fingers ({CHECK_CORNER}, \
         {CHECK_TEMP_C} C) it differs by up to {:+.2} %.",
        100.0 * width_change
    );
    let _ = writeln!(text, "{HEADER}");
    for row in rows {
        let _ = writeln!(text, "{},{},{},{:.3}", row.corner, row.temp_c, row.vgs_v, row.ron_ohm_um);
    }
    if let Some(parent) = path.parent().filter(|parent| !parent.as_os_str().is_empty()) {
        fs::create_dir_all(parent).map_err(|error| Error::file(parent, error))?;
    }
    fs::write(path, text).map_err(|error| Error::file(path, error))
}

impl SwitchFit {
    pub fn load(path: &Path) -> Result<SwitchFit, Error> {
        let describe = |value: f64| format!("Ron W {value} ohm um");
        let rows = vgs_grid::read(path, HEADER, "ron_ohm_um", &describe)?
            .into_iter()
            .map(|row| SwitchRow { corner: row.corner, temp_c: row.temp_c, vgs_v: row.vgs_v, ron_ohm_um: row.value })
            .collect();
        Ok(SwitchFit { rows })
    }

    fn grid(&self) -> Vec<GridRow> {
        self.rows
            .iter()
            .map(|row| GridRow { corner: row.corner.clone(), temp_c: row.temp_c, vgs_v: row.vgs_v, value: row.ron_ohm_um })
            .collect()
    }

    // Interpolate the conductance in VGS, because it is nearly straight in VGS in deep triode.
    fn at_temperature(&self, corner: &str, temp_c: f64, vgs_v: f64) -> Result<f64, Error> {
        let grid = self.grid();
        let axis = vgs_grid::vgs_axis(&grid, corner, temp_c);
        if axis.is_empty() {
            return Err(Error(format!("the switch fit holds no row for {corner} at {temp_c} C")));
        }
        let (low, high) = bracket(&axis, vgs_v).ok_or_else(|| {
            Error(format!(
                "the switch is fitted from VGS {} V to {} V, not at {vgs_v} V",
                axis[0],
                axis[axis.len() - 1]
            ))
        })?;
        let ends = [axis[low], axis[high]].map(|vgs| (vgs, vgs_grid::value(&grid, corner, temp_c, vgs)));
        if vgs_v == ends[0].0 || vgs_v == ends[1].0 {
            return Ok(if vgs_v == ends[0].0 { ends[0].1 } else { ends[1].1 });
        }
        Ok(1.0 / between(vgs_v, (ends[0].0, 1.0 / ends[0].1), (ends[1].0, 1.0 / ends[1].1)))
    }

    pub fn ron_ohm(&self, corner: &str, temp_c: f64, vgs_v: f64, w_um: f64) -> Result<f64, Error> {
        if !CORNERS.contains(&corner) {
            return Err(Error(format!("{corner:?} is not a MOS corner (tt, ss, ff, sf or fs)")));
        }
        if !(w_um > 0.0 && w_um.is_finite()) {
            return Err(Error(format!("the switch needs a positive width, not {w_um} um")));
        }
        let temps: Vec<f64> = TEMPERATURES_C.iter().map(|&temp| f64::from(temp)).collect();
        let (low, high) = bracket(&temps, temp_c).ok_or_else(|| {
            Error(format!(
                "the switch is fitted from {} C to {} C, not at {temp_c} C",
                temps[0],
                temps[temps.len() - 1]
            ))
        })?;

        // interpolate Ron W linearly in temperature
        let low_value = self.at_temperature(corner, temps[low], vgs_v)?;
        let high_value = self.at_temperature(corner, temps[high], vgs_v)?;
        let ron_w = between(temp_c, (temps[low], low_value), (temps[high], high_value));
        Ok(ron_w / w_um)
    }
}

pub fn fit(runner: &Runner, out: &Path) -> Result<SwitchFit, Error> {
    let started = Instant::now();

    // one deck a corner and temperature, and the width check
    let mut cases = Vec::new();
    for corner in CORNERS {
        for temp_c in TEMPERATURES_C {
            cases.push((corner, temp_c));
        }
    }
    let mut decks: Vec<Deck> = cases
        .iter()
        .map(|(corner, temp_c)| {
            let name = format!("switch_{corner}_{}", temperature_name(*temp_c));
            deck(&name, corner, f64::from(*temp_c), WIDTH_UM, FINGERS, &VGS_V)
        })
        .collect();
    let check_name = format!("switch_check_{CHECK_CORNER}_{}", temperature_name(CHECK_TEMP_C));
    decks.push(deck(&check_name, CHECK_CORNER, f64::from(CHECK_TEMP_C), CHECK_WIDTH_UM, CHECK_FINGERS, &VGS_V));
    println!(
        "switch: {} runs ({} corners, {} temperatures and one width check) of {} VGS points, on {} workers",
        decks.len(),
        CORNERS.len(),
        TEMPERATURES_C.len(),
        VGS_V.len(),
        runner.workers
    );

    // run every deck in one batch
    let outcomes = runner.run_all(&decks);
    let failures: Vec<String> =
        outcomes.iter().filter_map(|outcome| outcome.as_ref().err().map(|error| error.0.clone())).collect();
    if !failures.is_empty() {
        return Err(Error(format!(
            "{} of {} switch runs failed:\n  {}",
            failures.len(),
            decks.len(),
            failures.join("\n  ")
        )));
    }
    let outcomes: Vec<Outcome> =
        outcomes.into_iter().map(|outcome| outcome.expect("failures were refused above")).collect();
    println!("switch: {} runs done in {:.1} s", decks.len(), started.elapsed().as_secs_f64());

    // collect Ron W
    let mut rows = Vec::new();
    let mut fitted_check = Vec::new();
    for ((corner, temp_c), outcome) in cases.iter().zip(&outcomes) {
        let ron = read_ron(outcome, VGS_V.len())?;
        for (vgs_v, ohm) in VGS_V.iter().zip(ron) {
            rows.push(SwitchRow {
                corner: corner.to_string(),
                temp_c: f64::from(*temp_c),
                vgs_v: *vgs_v,
                ron_ohm_um: ohm * WIDTH_UM,
            });
            if *corner == CHECK_CORNER && *temp_c == CHECK_TEMP_C {
                fitted_check.push(ohm * WIDTH_UM);
            }
        }
        let at = |vgs: f64| {
            rows.iter().rev().find(|row: &&SwitchRow| row.vgs_v == vgs).map_or(f64::NAN, |row| row.ron_ohm_um)
        };
        println!(
            "switch {corner} {temp_c} C: Ron W {:.1} ohm um at 2.7 V, {:.1} at 3.0 V, {:.1} at 3.6 V",
            at(2.7),
            at(3.0),
            at(3.6)
        );
    }

    // check the second width
    let check = read_ron(&outcomes[outcomes.len() - 1], VGS_V.len())?;
    let check: Vec<f64> = check.iter().map(|ohm| ohm * CHECK_WIDTH_UM).collect();
    let change = check_width(&fitted_check, &check)?;
    println!(
        "switch: Ron W at {CHECK_WIDTH_UM} um in {CHECK_FINGERS} fingers differs by up to {:+.2} % from {WIDTH_UM} um \
         ({CHECK_CORNER}, {CHECK_TEMP_C} C), within {:.0} %",
        100.0 * change,
        100.0 * WIDTH_LIMIT
    );
    write(out, &rows, change)?;
    println!("switch: wrote {} ({} rows) after {:.1} s", out.display(), rows.len(), started.elapsed().as_secs_f64());
    SwitchFit::load(out)
}
