// Text helpers of the reports

use std::process::Command;

/// A number with the given significant digits.
pub fn significant(value: f64, digits: i32) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let decimals = (digits - 1 - value.abs().log10().floor() as i32).max(0) as usize;
    format!("{value:.decimals$}")
}

/// A number with six significant digits and no trailing zeros.
pub fn plain(value: f64) -> String {
    let text = significant(value, 6);
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}

/// Name the commit and whether the tree has changes.
pub fn commit_note() -> String {
    let git = |arguments: &[&str]| {
        Command::new("git")
            .args(arguments)
            .output()
            .ok()
            .filter(|output| output.status.success())
            .map(|output| String::from_utf8_lossy(&output.stdout).trim().to_string())
    };
    match (git(&["rev-parse", "--short", "HEAD"]), git(&["status", "--porcelain"])) {
        (Some(commit), Some(changes)) if changes.is_empty() => format!("commit {commit} with a clean tree"),
        (Some(commit), Some(_)) => format!("commit {commit} with uncommitted changes in the tree"),
        _ => "a tree that git could not name".to_string(),
    }
}

/// Keep a table cell whole.
pub fn escaped(text: &str) -> String {
    text.replace('|', "\\|")
}
