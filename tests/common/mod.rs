// Shared helpers of the report tests

use std::fs;
use std::path::{Path, PathBuf};

// Copy a CSV with its data rows in reverse order
pub fn reversed(source: &str, folder: &Path) -> PathBuf {
    let text = fs::read_to_string(source).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let header = lines.iter().position(|line| line.starts_with("row,")).unwrap();
    let mut out: Vec<&str> = lines[..=header].to_vec();
    out.extend(lines[header + 1..].iter().rev());
    let path = folder.join(Path::new(source).file_name().unwrap());
    fs::write(&path, out.join("\n") + "\n").unwrap();
    path
}

pub fn table_row(text: &str, start: &str) -> Vec<String> {
    let line = text
        .lines()
        .find(|line| line.starts_with(start))
        .unwrap_or_else(|| panic!("no table row starts with '{start}'"));
    line.trim_matches('|').split('|').map(|cell| cell.trim().to_string()).collect()
}

// Copy a fixture project into a scratch folder
pub fn copy_tree(source: &Path, target: &Path) {
    fs::create_dir_all(target).unwrap();
    for entry in fs::read_dir(source).unwrap() {
        let entry = entry.unwrap();
        let to = target.join(entry.file_name());
        if entry.path().is_dir() {
            copy_tree(&entry.path(), &to);
        } else {
            fs::copy(entry.path(), &to).unwrap();
        }
    }
}
