//! Corners and simulator settings from the locked limits

use std::path::Path;

/// Processes that the kit's combined model library has a section for
const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

/// Longest 20% to 80% input slew, as a share of the corner's half period
pub const SLEW_SHARE_OF_HALF_PERIOD: f64 = 0.3;

/// Largest output load in any table
pub const MAX_LOAD_PF: f64 = 0.1;

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub half_period_ns: f64,
}

impl Corner {
    /// Refuse table indices outside what the corner can simulate: a slew
    /// whose ramp takes a large part of the time between input edges, or a
    /// load that is zero or beyond the largest one
    pub fn check_indices(&self, slews_ns: &[f64], loads_pf: &[f64]) -> Result<(), String> {
        let longest = self.half_period_ns * SLEW_SHARE_OF_HALF_PERIOD;
        for &slew in slews_ns {
            if !(slew > 0.0 && slew <= longest) {
                return Err(format!(
                    "corner {}: slew index {slew} ns lies outside (0, {longest}] ns",
                    self.name
                ));
            }
        }
        for &load in loads_pf {
            if !(load > 0.0 && load <= MAX_LOAD_PF) {
                return Err(format!(
                    "corner {}: load index {load} pF lies outside (0, {MAX_LOAD_PF}] pF",
                    self.name
                ));
            }
        }
        for (name, axis) in [("slew", slews_ns), ("load", loads_pf)] {
            if axis.windows(2).any(|pair| pair[1] <= pair[0]) {
                return Err(format!("corner {}: {name} indices do not rise: {axis:?}", self.name));
            }
        }
        Ok(())
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Limits {
    pub corners: Vec<Corner>,
    /// The `.option` line's settings, as written
    pub options: String,
    /// Lines for ngspice's start-up file
    pub init: Vec<String>,
}

pub fn read(path: &Path) -> Result<Limits, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("cannot read {}: {error}", path.display()))?;
    parse(&text).map_err(|error| format!("{}: {error}", path.display()))
}

pub fn parse(text: &str) -> Result<Limits, String> {
    let value: toml::Value = text.parse().map_err(|error| format!("not TOML: {error}"))?;

    let spice = value.get("spice").ok_or("no [spice] table")?;
    let options = match spice.get("options") {
        Some(toml::Value::String(options)) => options.clone(),
        Some(_) => return Err("spice.options is not a string".into()),
        None => return Err("no spice.options".into()),
    };
    let init = match spice.get("init") {
        Some(toml::Value::Array(lines)) => lines
            .iter()
            .map(|line| line.as_str().map(str::to_string).ok_or("spice.init holds a line that is not a string"))
            .collect::<Result<Vec<_>, _>>()?,
        Some(_) => return Err("spice.init is not a list".into()),
        None => Vec::new(),
    };

    let Some(toml::Value::Array(entries)) = value.get("corner") else {
        return Err("no [[corner]] entries".into());
    };
    let mut corners = Vec::new();
    for entry in entries {
        let name = entry.get("name").and_then(toml::Value::as_str).ok_or("a [[corner]] has no name")?;
        let number = |key: &str, table: &toml::Value| -> Result<f64, String> {
            match table.get(key) {
                Some(toml::Value::Float(value)) => Ok(*value),
                Some(toml::Value::Integer(value)) => Ok(*value as f64),
                Some(_) => Err(format!("corner {name}: {key} is not a number")),
                None => Err(format!("corner {name}: no {key}")),
            }
        };
        let process = entry.get("process").and_then(toml::Value::as_str).ok_or(format!("corner {name}: no process"))?;
        if !PROCESSES.contains(&process) {
            return Err(format!("corner {name}: process '{process}' is none of {}", PROCESSES.join(", ")));
        }
        let params = entry.get("params").ok_or(format!("corner {name}: no params"))?;
        let corner = Corner {
            name: name.to_string(),
            process: process.to_string(),
            vdd: number("vdd", entry)?,
            temp: number("temp", entry)?,
            half_period_ns: number("half_period_ns", params)?,
        };
        if corner.vdd <= 0.0 || corner.half_period_ns <= 0.0 {
            return Err(format!("corner {name}: vdd and half_period_ns must be positive"));
        }
        corners.push(corner);
    }
    Ok(Limits { corners, options, init })
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = r#"
kind = "cells"
[spice]
options = "gmin=1e-18"
init = ["set num_threads=1"]
[[corner]]
name = "tt_025C_0v50"
process = "tt"
vdd = 0.5
temp = 25
params = { half_period_ns = 2000, settle_window_ns = 1000000 }
"#;

    fn corner() -> Corner {
        parse(LIMITS).unwrap().corners.remove(0)
    }

    #[test]
    fn reads_corners_and_settings() {
        let limits = parse(LIMITS).unwrap();
        assert_eq!(limits.options, "gmin=1e-18");
        assert_eq!(limits.init, vec!["set num_threads=1"]);
        assert_eq!(limits.corners[0].process, "tt");
        assert_eq!(limits.corners[0].temp, 25.0);
        assert_eq!(limits.corners[0].half_period_ns, 2000.0);
    }

    #[test]
    fn garbled_or_incomplete_limits_fail() {
        for (text, says) in [
            ("[spice\noptions = 1", "not TOML"),
            ("[[corner]]\nname = \"x\"", "no [spice]"),
            ("[spice]\noptions = \"gmin=1e-18\"", "no [[corner]]"),
            (&LIMITS.replace("process = \"tt\"", "process = \"nokit\""), "process 'nokit'"),
            (&LIMITS.replace("half_period_ns = 2000, ", ""), "no half_period_ns"),
            (&LIMITS.replace("vdd = 0.5", "vdd = \"low\""), "vdd is not a number"),
        ] {
            let error = parse(text).unwrap_err();
            assert!(error.contains(says), "{error}");
        }
    }

    #[test]
    fn slews_just_past_the_corner_are_refused() {
        let corner = corner();
        let longest = 2000.0 * SLEW_SHARE_OF_HALF_PERIOD;
        corner.check_indices(&[1.0, longest], &[0.001, MAX_LOAD_PF]).unwrap();
        let error = corner.check_indices(&[1.0, longest * 1.001], &[0.001]).unwrap_err();
        assert!(error.contains("slew index"), "{error}");
        let error = corner.check_indices(&[0.0, 1.0], &[0.001]).unwrap_err();
        assert!(error.contains("slew index 0"), "{error}");
        let error = corner.check_indices(&[1.0], &[0.001, MAX_LOAD_PF * 1.001]).unwrap_err();
        assert!(error.contains("load index"), "{error}");
        let error = corner.check_indices(&[2.0, 1.0], &[0.001]).unwrap_err();
        assert!(error.contains("do not rise"), "{error}");
    }
}
