// Fits over corner, temperature and VGS

use std::path::Path;

use crate::devices::resistor::{finite, read_generated};
use crate::devices::sweep::{CORNERS, TEMPERATURES_C};
use crate::Error;

/// One fitted figure at a MOS corner, a fitted temperature and a VGS.
#[derive(Debug, Clone, PartialEq)]
pub struct GridRow {
    pub corner: String,
    pub temp_c: f64,
    pub vgs_v: f64,
    pub value: f64,
}

/// Read a generated fit file whose fourth column is a positive figure, and check that every corner and temperature
/// holds the same VGS axis of two values or more. `describe` words a figure for the refusal of a value under zero.
pub fn read(path: &Path, header: &str, column: &str, describe: &dyn Fn(f64) -> String) -> Result<Vec<GridRow>, Error> {
    let mut rows: Vec<GridRow> = Vec::new();
    for (line, fields) in read_generated(path, header)? {
        let refuse = |cause: String| Error::file(path, format!("line {line}: {cause}"));
        let corner = fields[0].as_str();
        if !CORNERS.contains(&corner) {
            return Err(refuse(format!("{corner:?} is not a cornerMOShv corner")));
        }
        let row = GridRow {
            corner: corner.to_string(),
            temp_c: finite(path, line, "temp_c", &fields[1])?,
            vgs_v: finite(path, line, "vgs_v", &fields[2])?,
            value: finite(path, line, column, &fields[3])?,
        };
        if !TEMPERATURES_C.iter().any(|&temp| f64::from(temp) == row.temp_c) {
            return Err(refuse(format!("{} C is not a fitted temperature", row.temp_c)));
        }
        if !(row.value > 0.0) {
            return Err(refuse(format!("{} is not positive", describe(row.value))));
        }
        if rows.iter().any(|other| other.corner == row.corner && other.temp_c == row.temp_c && other.vgs_v == row.vgs_v) {
            return Err(refuse(format!("{corner} at {} C and {} V is listed twice", row.temp_c, row.vgs_v)));
        }
        rows.push(row);
    }

    // every corner and temperature on one VGS axis
    for corner in CORNERS {
        for temp in TEMPERATURES_C {
            if vgs_axis(&rows, corner, f64::from(temp)).is_empty() {
                return Err(Error::file(path, format!("holds no row for {corner} at {temp} C")));
            }
        }
    }
    let axis = vgs_axis(&rows, CORNERS[0], f64::from(TEMPERATURES_C[0]));
    if axis.len() < 2 {
        return Err(Error::file(
            path,
            format!(
                "holds {} VGS values for {} at {} C where two or more are needed",
                axis.len(),
                CORNERS[0],
                TEMPERATURES_C[0]
            ),
        ));
    }
    for corner in CORNERS {
        for temp in TEMPERATURES_C {
            if vgs_axis(&rows, corner, f64::from(temp)) != axis {
                return Err(Error::file(
                    path,
                    format!(
                        "the VGS values for {corner} at {temp} C are not those for {} at {} C",
                        CORNERS[0], TEMPERATURES_C[0]
                    ),
                ));
            }
        }
    }
    Ok(rows)
}

/// The sorted VGS values at one corner and temperature.
pub fn vgs_axis(rows: &[GridRow], corner: &str, temp_c: f64) -> Vec<f64> {
    let mut axis: Vec<f64> =
        rows.iter().filter(|row| row.corner == corner && row.temp_c == temp_c).map(|row| row.vgs_v).collect();
    axis.sort_by(f64::total_cmp);
    axis
}

/// The figure at one grid point, which the loader has checked exists.
pub fn value(rows: &[GridRow], corner: &str, temp_c: f64, vgs_v: f64) -> f64 {
    rows.iter()
        .find(|row| row.corner == corner && row.temp_c == temp_c && row.vgs_v == vgs_v)
        .map(|row| row.value)
        .expect("the loader checked the grid")
}
