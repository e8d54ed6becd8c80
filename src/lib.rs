// jolly-pair library

pub mod comparator;
pub mod csv_rows;
pub mod devices;
pub mod layout;
pub mod limits;
pub mod monitor;
pub mod pool;
pub mod report_text;
pub mod spice;
pub mod symbol;

use std::fmt;
use std::path::Path;

#[derive(Debug)]
pub struct Error(pub String);

impl Error {
    pub fn file(path: &Path, cause: impl fmt::Display) -> Error {
        Error(format!("{}: {}", path.display(), cause))
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}
