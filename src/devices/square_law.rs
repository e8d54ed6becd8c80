// Square-law fit and summary

use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use crate::comparator::Kind;
use crate::devices::table::{device_named, greatest_index, Table};
use crate::Error;

// VGS window of the VT and Kn fit at VDS 3.3 V, as overdrive above the steepest tangent's threshold
pub const FIT_VDS_V: f64 = 3.3;
pub const WINDOW_FROM_V: f64 = 0.3;
pub const WINDOW_TO_V: f64 = 0.8;

// The lambda window stops at 2.5 V because the hv nmos gains avalanche current above it, which
// would otherwise be read as channel-length modulation.
pub const LAMBDA_OVERDRIVE_V: f64 = 0.3;
pub const LAMBDA_VDS_FROM_V: f64 = 1.0;
pub const LAMBDA_VDS_TO_V: f64 = 2.5;

pub const SUMMARY_COLUMNS: [&str; 9] =
    ["device", "corner", "temp_c", "w_um", "l_um", "vt_v", "kn_wl1_ua_per_v2", "kn_table_wl_ua_per_v2", "lambda_per_v"];

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SquareLaw {
    /// threshold from the fitted line, in V
    pub vt: f64,
    /// current factor of the swept device (ID = kn / 2 (VGS - VT)^2), in A/V^2
    pub kn: f64,
    /// threshold of the tangent at the steepest point of sqrt(ID), which places the window
    pub vt_tangent: f64,
    pub window: (f64, f64),
    pub points: usize,
}

/// One row of the summary. PMOS values are magnitudes.
#[derive(Debug, Clone, PartialEq)]
pub struct SummaryRow {
    pub device: Kind,
    pub corner: String,
    pub temp_c: i32,
    pub w_um: f64,
    pub l_um: f64,
    pub vt_v: f64,
    /// Kn for W/L = 1, in uA/V^2
    pub kn_wl1_ua_per_v2: f64,
    /// Kn for the table's W/L (w_um over l_um), in uA/V^2
    pub kn_table_wl_ua_per_v2: f64,
    pub lambda_per_v: f64,
}

fn sorted(points: &[(f64, f64)]) -> Result<Vec<(f64, f64)>, Error> {
    if points.iter().any(|(x, y)| !x.is_finite() || !y.is_finite()) {
        return Err(Error("the fit was given a value that is not finite".into()));
    }
    let mut points = points.to_vec();
    points.sort_by(|a, b| a.0.total_cmp(&b.0));
    if points.windows(2).any(|pair| pair[1].0 - pair[0].0 < 1e-9) {
        return Err(Error("the fit was given one abscissa twice".into()));
    }
    Ok(points)
}

/// Least-squares line y = intercept + slope x.
pub fn line(points: &[(f64, f64)]) -> Option<(f64, f64)> {
    let count = points.len() as f64;
    let mean_x = points.iter().map(|point| point.0).sum::<f64>() / count;
    let mean_y = points.iter().map(|point| point.1).sum::<f64>() / count;
    let spread: f64 = points.iter().map(|point| (point.0 - mean_x).powi(2)).sum();
    let product: f64 = points.iter().map(|point| (point.0 - mean_x) * (point.1 - mean_y)).sum();
    (points.len() >= 2 && spread > 0.0).then(|| (mean_y - product / spread * mean_x, product / spread))
}

/// VT and Kn from (VGS, ID) in saturation.
pub fn square_law(points: &[(f64, f64)]) -> Result<SquareLaw, Error> {
    let points = sorted(points)?;
    if points.len() < 3 {
        return Err(Error("the square-law fit needs at least three VGS points".into()));
    }
    let roots: Vec<(f64, f64)> = points.iter().map(|(vgs, id)| (*vgs, id.max(0.0).sqrt())).collect();

    // find the steepest point of sqrt(ID)
    let slopes: Vec<f64> = (1..roots.len() - 1)
        .map(|index| (roots[index + 1].1 - roots[index - 1].1) / (roots[index + 1].0 - roots[index - 1].0))
        .collect();
    let steepest = greatest_index(&slopes).filter(|&index| slopes[index] > 0.0);
    let steepest = steepest.ok_or_else(|| Error("sqrt(ID) never rises with VGS".into()))?;
    let (vgs, root) = roots[steepest + 1];
    let vt_tangent = vgs - root / slopes[steepest];

    // fit a line over the window
    let window = (vt_tangent + WINDOW_FROM_V, vt_tangent + WINDOW_TO_V);
    let inside: Vec<(f64, f64)> =
        roots.iter().copied().filter(|(vgs, _)| *vgs >= window.0 - 1e-9 && *vgs <= window.1 + 1e-9).collect();
    if inside.len() < 3 {
        return Err(Error(format!(
            "only {} VGS points lie in the window {:.3} to {:.3} V",
            inside.len(),
            window.0,
            window.1
        )));
    }
    let (intercept, slope) = line(&inside)
        .filter(|(_, slope)| *slope > 0.0)
        .ok_or_else(|| Error("sqrt(ID) does not rise over the window".into()))?;
    Ok(SquareLaw { vt: -intercept / slope, kn: 2.0 * slope * slope, vt_tangent, window, points: inside.len() })
}

/// lambda from (VDS, ID) at one VGS, over the saturation window.
pub fn lambda(points: &[(f64, f64)]) -> Result<f64, Error> {
    let points = sorted(points)?;
    let inside: Vec<(f64, f64)> = points
        .into_iter()
        .filter(|(vds, _)| *vds >= LAMBDA_VDS_FROM_V - 1e-9 && *vds <= LAMBDA_VDS_TO_V + 1e-9)
        .collect();
    if inside.len() < 2 {
        return Err(Error(format!("lambda needs two VDS points within {LAMBDA_VDS_FROM_V} to {LAMBDA_VDS_TO_V} V")));
    }
    let (intercept, slope) = line(&inside).ok_or_else(|| Error("lambda: the VDS points do not spread".into()))?;
    if !(intercept > 0.0) {
        return Err(Error("lambda: ID extrapolates to zero or below at VDS = 0".into()));
    }
    Ok(slope / intercept)
}

/// VT, Kn and lambda at every length of one table.
pub fn fit_table(table: &Table) -> Result<Vec<SummaryRow>, Error> {
    let failed = |l_um: f64, error: Error| Error(format!("{} at L {l_um} um: {error}", table.path.display()));
    if !table.vsb.iter().any(|vsb| vsb.abs() < 1e-9) {
        return Err(Error::file(&table.path, "holds no VSB = 0 sweep to fit"));
    }
    let mut rows = Vec::new();
    for &l_um in &table.lengths_um {
        let current = |vgs: f64, vds: f64| table.at(l_um, vgs, vds, 0.0).map(|point| point.id_per_w * table.width_um);

        // fit VT and Kn
        let points: Vec<(f64, f64)> =
            table.vgs.iter().map(|&vgs| current(vgs, FIT_VDS_V).map(|id| (vgs, id))).collect::<Result<_, _>>()?;
        let law = square_law(&points).map_err(|error| failed(l_um, error))?;

        // fit lambda at a fixed overdrive
        let vgs = law.vt + LAMBDA_OVERDRIVE_V;
        let points: Vec<(f64, f64)> =
            table.vds.iter().map(|&vds| current(vgs, vds).map(|id| (vds, id))).collect::<Result<_, _>>()?;
        let lambda = lambda(&points).map_err(|error| failed(l_um, error))?;

        rows.push(SummaryRow {
            device: table.device,
            corner: table.corner.clone(),
            temp_c: table.temp_c,
            w_um: table.width_um,
            l_um,
            vt_v: law.vt,
            kn_wl1_ua_per_v2: law.kn * 1e6 * l_um / table.width_um,
            kn_table_wl_ua_per_v2: law.kn * 1e6,
            lambda_per_v: lambda,
        });
    }
    Ok(rows)
}

pub fn write_summary(path: &Path, rows: &[SummaryRow], tables: &Path) -> Result<(), Error> {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "# Generated by `jolly-pair fit` (src/devices/square_law.rs) from the gm/ID tables in {}; \
         rerun `make fit` rather than editing this file.",
        tables.display()
    );
    let _ = writeln!(
        text,
        "# VT and Kn come from a line through sqrt(ID) at VDS {FIT_VDS_V} V and VSB 0 over VGS from \
         {WINDOW_FROM_V} V to {WINDOW_TO_V} V above the tangent threshold at the steepest point. \
         Kn therefore holds the factor (1 + lambda VDS) at that VDS."
    );
    let _ = writeln!(
        text,
        "# lambda comes from a line through ID over VDS {LAMBDA_VDS_FROM_V} V to {LAMBDA_VDS_TO_V} V \
         at VGS = VT + {LAMBDA_OVERDRIVE_V} V. PMOS values are magnitudes."
    );
    text.push_str(&SUMMARY_COLUMNS.join(","));
    text.push('\n');
    for row in rows {
        let _ = writeln!(
            text,
            "{},{},{},{},{},{:.4},{:.3},{:.3},{:.5}",
            row.device.model(),
            row.corner,
            row.temp_c,
            row.w_um,
            row.l_um,
            row.vt_v,
            row.kn_wl1_ua_per_v2,
            row.kn_table_wl_ua_per_v2,
            row.lambda_per_v
        );
    }
    if let Some(parent) = path.parent().filter(|parent| !parent.as_os_str().is_empty()) {
        fs::create_dir_all(parent).map_err(|error| Error::file(parent, error))?;
    }
    fs::write(path, text).map_err(|error| Error::file(path, error))
}

pub fn read_summary(path: &Path) -> Result<Vec<SummaryRow>, Error> {
    let text =
        fs::read_to_string(path).map_err(|error| Error::file(path, format!("cannot read the fit summary: {error}")))?;
    let file = |line: usize, message: String| Error::file(path, format!("line {line}: {message}"));
    let mut rows = Vec::new();
    let mut header = false;
    for (number, line) in text.lines().enumerate().map(|(index, line)| (index + 1, line.trim())) {
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        if !header {
            if fields != SUMMARY_COLUMNS {
                return Err(file(number, format!("expected the columns {}", SUMMARY_COLUMNS.join(","))));
            }
            header = true;
            continue;
        }
        if fields.len() != SUMMARY_COLUMNS.len() {
            return Err(file(number, format!("expected {} fields, found {}", SUMMARY_COLUMNS.len(), fields.len())));
        }
        let number_at = |index: usize| {
            fields[index]
                .parse::<f64>()
                .ok()
                .filter(|value| value.is_finite())
                .ok_or_else(|| file(number, format!("cannot read {} {:?}", SUMMARY_COLUMNS[index], fields[index])))
        };
        rows.push(SummaryRow {
            device: device_named(fields[0]).ok_or_else(|| file(number, format!("unknown device {}", fields[0])))?,
            corner: fields[1].to_string(),
            temp_c: fields[2].parse().map_err(|_| file(number, format!("cannot read temp_c {:?}", fields[2])))?,
            w_um: number_at(3)?,
            l_um: number_at(4)?,
            vt_v: number_at(5)?,
            kn_wl1_ua_per_v2: number_at(6)?,
            kn_table_wl_ua_per_v2: number_at(7)?,
            lambda_per_v: number_at(8)?,
        });
    }
    if rows.is_empty() {
        return Err(Error::file(path, "the fit summary holds no rows"));
    }
    Ok(rows)
}
