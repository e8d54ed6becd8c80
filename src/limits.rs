// Corners and rows of a limits file

use std::fs;
use std::path::Path;

use crate::Error;

pub struct Row {
    pub name: String,
    pub about: String,
    pub unit: String,
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub stretch: bool,
    pub at: Vec<(String, Vec<f64>)>,
    pub samples: Option<i64>,
    pub statistic: Option<String>,
    pub corners: Option<Vec<String>>,
}

pub struct CornerSpec {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    /// the kit's resistor corner (bcs or wcs), typical when absent
    pub res: Option<String>,
    pub params: Vec<(String, f64)>,
}

pub struct Specification {
    pub corners: Vec<CornerSpec>,
    pub rows: Vec<Row>,
}

fn toml_number(value: &toml::Value) -> Option<f64> {
    value.as_float().or_else(|| value.as_integer().map(|integer| integer as f64))
}

// Read the corners and rows of a limits file
pub fn read(path: &Path) -> Result<Specification, Error> {
    let text = fs::read_to_string(path).map_err(|error| Error::file(path, error))?;
    let value: toml::Value = text.parse().map_err(|error| Error::file(path, error))?;
    let refuse = |what: String| Error::file(path, what);

    // read the corners
    let mut corners = Vec::new();
    for corner in
        value.get("corner").and_then(|corners| corners.as_array()).ok_or_else(|| refuse("has no [[corner]]".into()))?
    {
        let name =
            corner.get("name").and_then(|name| name.as_str()).ok_or_else(|| refuse("a corner has no name".into()))?;
        let field = |key: &str| corner.get(key).ok_or_else(|| refuse(format!("corner {name} lacks {key}")));
        let number = |key: &str| {
            toml_number(field(key)?).ok_or_else(|| refuse(format!("corner {name}'s {key} is not a number")))
        };
        let mut params = Vec::new();
        if let Some(table) = corner.get("params") {
            let table = table.as_table().ok_or_else(|| refuse(format!("corner {name}'s params is not a table")))?;
            for (key, value) in table {
                let value =
                    toml_number(value).ok_or_else(|| refuse(format!("corner {name}'s {key} is not a number")))?;
                params.push((key.clone(), value));
            }
        }
        corners.push(CornerSpec {
            name: name.to_string(),
            process: field("process")?
                .as_str()
                .ok_or_else(|| refuse(format!("corner {name}'s process is not text")))?
                .to_string(),
            vdd: number("vdd")?,
            temp: number("temp")?,
            res: match corner.get("res") {
                Some(value) => Some(
                    value.as_str().ok_or_else(|| refuse(format!("corner {name}'s res is not text")))?.to_string(),
                ),
                None => None,
            },
            params,
        });
    }

    // read the rows
    let mut rows = Vec::new();
    for row in value.get("spec").and_then(|rows| rows.as_array()).ok_or_else(|| refuse("has no [[spec]]".into()))? {
        let name = row.get("name").and_then(|name| name.as_str()).ok_or_else(|| refuse("a row has no name".into()))?;
        let text = |key: &str| -> Result<String, Error> {
            row.get(key)
                .and_then(|value| value.as_str())
                .map(str::to_string)
                .ok_or_else(|| refuse(format!("row {name} has no {key} text")))
        };
        let bound = |key: &str| -> Result<Option<f64>, Error> {
            row.get(key)
                .map(|value| toml_number(value).ok_or_else(|| refuse(format!("row {name}'s {key} is not a number"))))
                .transpose()
        };
        let mut at = Vec::new();
        if let Some(table) = row.get("at") {
            let table = table.as_table().ok_or_else(|| refuse(format!("row {name}'s at is not a table")))?;
            for (key, value) in table {
                let values = match value {
                    toml::Value::Array(items) => items.iter().map(toml_number).collect::<Option<Vec<f64>>>(),
                    single => toml_number(single).map(|value| vec![value]),
                };
                at.push((
                    key.clone(),
                    values.ok_or_else(|| refuse(format!("row {name}'s at.{key} holds a non-number")))?,
                ));
            }
        }
        let corners = match row.get("corners") {
            Some(list) => Some(
                list.as_array()
                    .and_then(|items| {
                        items.iter().map(|item| item.as_str().map(str::to_string)).collect::<Option<Vec<_>>>()
                    })
                    .ok_or_else(|| refuse(format!("row {name}'s corners is not a list of names")))?,
            ),
            None => None,
        };
        let spec = Row {
            name: name.to_string(),
            about: text("about")?,
            unit: text("unit")?,
            figure: text("figure")?,
            min: bound("min")?,
            max: bound("max")?,
            stretch: row
                .get("stretch")
                .map(|value| {
                    value.as_bool().ok_or_else(|| refuse(format!("row {name}'s stretch is not true or false")))
                })
                .transpose()?
                .unwrap_or(false),
            at,
            samples: row
                .get("samples")
                .map(|value| value.as_integer().ok_or_else(|| refuse(format!("row {name}'s samples is not a count"))))
                .transpose()?,
            statistic: row.get("statistic").map(|_| text("statistic")).transpose()?,
            corners,
        };
        if spec.min.is_none() && spec.max.is_none() {
            return Err(refuse(format!("row {name} has neither min nor max")));
        }
        rows.push(spec);
    }
    Ok(Specification { corners, rows })
}

impl Specification {
    pub fn row(&self, name: &str) -> Option<&Row> {
        self.rows.iter().find(|row| row.name == name)
    }
}

impl Row {
    pub fn values_at(&self, key: &str) -> Option<&[f64]> {
        self.at.iter().find(|(name, _)| name == key).map(|(_, values)| values.as_slice())
    }
}

impl CornerSpec {
    pub fn param(&self, key: &str) -> Option<f64> {
        self.params.iter().find(|(name, _)| name == key).map(|(_, value)| *value)
    }
}
