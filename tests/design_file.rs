// Design file errors

use std::fs;
use std::path::{Path, PathBuf};

mod common;

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn views(design: &Path, folder: &Path) -> (bool, String) {
    common::views_with_symbol(design, folder, &folder.join("comparator.sym"))
}


fn assert_refused(design: &Path, folder: &Path) {
    let (passed, message) = views(design, folder);
    println!("error printed: {message}");
    assert!(!passed, "a bad design file must fail");
    assert!(message.contains(&design.display().to_string()), "the error must name {}", design.display());
    let written: Vec<_> = fs::read_dir(folder).unwrap().collect();
    assert!(written.is_empty(), "nothing may be written, found {written:?}");
}

#[test]
fn missing_design_file_is_refused() {
    let folder = scratch("missing");
    fs::create_dir_all(folder.join("out")).unwrap();
    assert_refused(&folder.join("absent.toml"), &folder.join("out"));
}

#[test]
fn garbled_design_file_is_refused() {
    let folder = scratch("garbled");
    fs::create_dir_all(folder.join("out")).unwrap();
    assert_refused(Path::new("tests/cases/garbled_design.toml"), &folder.join("out"));
}

#[test]
fn unknown_unit_is_refused() {
    let folder = scratch("unknown_unit");
    fs::create_dir_all(folder.join("out")).unwrap();
    assert_refused(Path::new("tests/cases/unknown_unit_design.toml"), &folder.join("out"));
}

#[test]
fn committed_design_writes_every_view() {
    let folder = scratch("committed");
    let (passed, message) = views(Path::new("design/comparator.toml"), &folder);
    assert!(passed, "the committed design must build: {message}");
    for name in ["comparator.spice", "comparator.sym", "comparator.gds", "comparator.lef"] {
        assert!(folder.join(name).exists(), "{name} is missing");
    }
}

#[test]
fn symbol_not_named_after_the_cell_is_refused() {
    let folder = scratch("symbol_name");
    let symbol = folder.join("other.sym");
    let (passed, message) = common::views_with_symbol(Path::new("design/comparator.toml"), &folder, &symbol);
    println!("error printed: {message}");
    assert!(!passed, "xschem would call the subcircuit other, so the symbol must be named comparator.sym");
    assert!(message.contains("comparator.sym"), "the error must name the file the symbol needs");
    let written: Vec<_> = fs::read_dir(&folder).unwrap().collect();
    assert!(written.is_empty(), "nothing may be written, found {written:?}");
}
