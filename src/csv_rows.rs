// CSV files of the reports

use std::fs;
use std::path::Path;

use crate::Error;

/// Split one CSV line, honouring double quotes.
pub fn split_csv(line: &str) -> Result<Vec<String>, String> {
    let mut fields = Vec::new();
    let mut field = String::new();
    let mut quoted = false;
    let mut characters = line.chars().peekable();
    while let Some(character) = characters.next() {
        match character {
            '"' if quoted && characters.peek() == Some(&'"') => {
                field.push('"');
                characters.next();
            }
            '"' => quoted = !quoted,
            ',' if !quoted => fields.push(std::mem::take(&mut field)),
            _ => field.push(character),
        }
    }
    if quoted {
        return Err("a quote is not closed".to_string());
    }
    fields.push(field);
    Ok(fields)
}

pub fn parse_value(text: &str) -> Result<f64, String> {
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(format!("value '{text}' is not a finite number")),
    }
}

/// Numbered data rows and the first comment
pub type Rows = (Vec<(usize, Vec<String>)>, Option<String>);

/// Read the rows under a fixed header, skipping comments; a file with no header fails, one with no rows does not.
pub fn read_rows(path: &Path, header: &str) -> Result<Rows, Error> {
    let text = fs::read_to_string(path).map_err(|error| Error::file(path, error))?;
    let mut rows = Vec::new();
    let mut note = None;
    let mut header_seen = false;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let line = line.trim_end_matches('\r');
        if line.trim().is_empty() {
            continue;
        }
        if let Some(comment) = line.strip_prefix('#') {
            if note.is_none() && !header_seen {
                note = Some(comment.trim().to_string());
            }
            continue;
        }
        if !header_seen {
            if line.trim() != header {
                return Err(Error::file(path, format!("line {number}: expected the header '{header}'")));
            }
            header_seen = true;
            continue;
        }
        let fields = split_csv(line).map_err(|cause| Error::file(path, format!("line {number}: {cause}")))?;
        let expected = header.split(',').count();
        if fields.len() != expected {
            return Err(Error::file(path, format!("line {number} has {} fields, expected {expected}", fields.len())));
        }
        rows.push((number, fields));
    }
    if !header_seen {
        return Err(Error::file(path, format!("is empty or has no header '{header}'")));
    }
    Ok((rows, note))
}
