// Shared test helpers

// Each test crate uses only some of these helpers.
#![allow(dead_code)]

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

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

// Write the views of a design value into a folder with the symbol at the given path
pub fn views_with_symbol(design: &Path, folder: &Path, symbol: &Path) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_jolly-pair"))
        .arg("views")
        .arg("--design")
        .arg(design)
        .arg("--netlist")
        .arg(folder.join("comparator.spice"))
        .arg("--symbol")
        .arg(symbol)
        .arg("--gds")
        .arg(folder.join("comparator.gds"))
        .arg("--lef")
        .arg(folder.join("comparator.lef"))
        .output()
        .expect("the jolly-pair binary runs");
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned())
}
