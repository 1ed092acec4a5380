//! Readers of the sign-off's files: its configuration, the limits'
//! specification, the run's report and values, and the open items

use std::collections::BTreeMap;
use std::path::PathBuf;

use serde_json::Value;

use crate::char::limits::{self, Corner};

/// The sign-off configuration and its open items, from the project's root
pub const CONFIG: &str = "signoff/osa.toml";
pub const PENDING: &str = "signoff/pending";

/// What the tables take from signoff/osa.toml
pub struct Config {
    pub name: String,
    pub cells: Vec<String>,
    pub schematic: String,
    pub limits: PathBuf,
}

/// A [[spec]] row of the limits
pub struct SpecRow {
    pub name: String,
    pub unit: Option<String>,
    pub about: Option<String>,
}

/// The corners and rows of the limits
pub struct Spec {
    pub corners: Vec<Corner>,
    pub rows: Vec<SpecRow>,
}

/// An item of a check in the report
pub struct Item {
    pub name: String,
    pub status: String,
    pub text: String,
}

/// What the tables take from the run's report.json
pub struct Report {
    pub version: String,
    pub name: String,
    pub figures: serde_json::Map<String, Value>,
    pub not_run: Vec<String>,
    pub spec_items: Vec<Item>,
    pub spec_notes: Vec<String>,
    pub lvs_items: Vec<Item>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
/// The netlist that a value was measured on
pub enum Netlist {
    Layout,
    Schematic,
}

/// Values of the report's spec/values.csv by row and corner
pub type Values = BTreeMap<(String, String), (f64, Netlist)>;

/// A row of signoff/pending: NAME:CHECK or NAME:CHECK:ITEM, then the reason
#[derive(Debug)]
pub struct PendingRow {
    pub name: String,
    pub check: String,
    pub item: Option<String>,
    pub reason: String,
}

pub fn parse_config(text: &str) -> Result<Config, String> {
    let value: toml::Value = text.parse().map_err(|error| format!("not TOML: {error}"))?;
    let name = value.get("name").and_then(toml::Value::as_str).ok_or("no name")?;
    let include = value.get("include").and_then(toml::Value::as_str).ok_or("no include of the limits")?;
    let library = value.get("library").ok_or("no [library] table")?;
    let cells = library
        .get("cells")
        .and_then(toml::Value::as_array)
        .ok_or("no library.cells list")?
        .iter()
        .map(|cell| cell.as_str().map(str::to_string).ok_or("library.cells holds a name that is not a string"))
        .collect::<Result<Vec<_>, _>>()?;
    let schematic = library.get("schematic").and_then(toml::Value::as_str).ok_or("no library.schematic")?;
    if !schematic.contains("{cell}") {
        return Err(format!("library.schematic '{schematic}' has no {{cell}}"));
    }
    Ok(Config { name: name.to_string(), cells, schematic: schematic.to_string(), limits: PathBuf::from(include) })
}

pub fn parse_spec(text: &str) -> Result<Spec, String> {
    let value: toml::Value = text.parse().map_err(|error| format!("not TOML: {error}"))?;

    // Read the corners as the characteriser does, in their written order
    let corners = limits::parse(text)?.corners;

    // Read the rows of the specification
    let mut rows = Vec::new();
    if let Some(entries) = value.get("spec") {
        let entries = entries.as_array().ok_or("spec is not a list of [[spec]] rows")?;
        for entry in entries {
            let text = |key: &str| entry.get(key).and_then(toml::Value::as_str).map(str::to_string);
            let name = text("name").ok_or("a [[spec]] row has no name")?;
            rows.push(SpecRow { name, unit: text("unit"), about: text("about") });
        }
    }
    Ok(Spec { corners, rows })
}

pub fn parse_report(text: &str) -> Result<Report, String> {
    let value: Value = serde_json::from_str(text).map_err(|error| format!("not JSON: {error}"))?;
    let string = |key: &str| value.get(key).and_then(Value::as_str).map(str::to_string).ok_or(format!("no {key}"));
    let figures = value.get("figures").and_then(Value::as_object).ok_or("no figures section")?.clone();
    let not_run = match value.get("not_run") {
        None => Vec::new(),
        Some(list) => strings(list).ok_or("not_run is not a list of names")?,
    };
    let spec = value.pointer("/checks/spec").ok_or("no checks.spec section")?;
    let spec_items = items(spec.get("items").ok_or("checks.spec has no items")?).map_err(|error| format!("checks.spec: {error}"))?;
    let spec_notes = match spec.get("notes") {
        None => Vec::new(),
        Some(list) => strings(list).ok_or("checks.spec.notes is not a list of strings")?,
    };
    let lvs_items = match value.pointer("/checks/lvs/items") {
        None => Vec::new(),
        Some(list) => items(list).map_err(|error| format!("checks.lvs: {error}"))?,
    };
    Ok(Report { version: string("version")?, name: string("name")?, figures, not_run, spec_items, spec_notes, lvs_items })
}

fn strings(list: &Value) -> Option<Vec<String>> {
    list.as_array()?.iter().map(|entry| entry.as_str().map(str::to_string)).collect()
}

fn items(list: &Value) -> Result<Vec<Item>, String> {
    let list = list.as_array().ok_or("items is not a list")?;
    let mut items = Vec::new();
    for entry in list {
        let field = |key: &str| entry.get(key).and_then(Value::as_str).map(str::to_string);
        let name = field("name").ok_or("an item has no name")?;
        let status = field("status").ok_or(format!("item {name} has no status"))?;
        let text = field("text").ok_or(format!("item {name} has no text"))?;
        items.push(Item { name, status, text });
    }
    Ok(items)
}

pub fn parse_values(text: &str, spec: &Spec) -> Result<Values, String> {
    const HEADER: &str = "row,where,value,unit,netlist";
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, header)) if header.trim() == HEADER => {}
        Some((_, header)) => return Err(format!("line 1 is '{header}', not '{HEADER}'")),
        None => return Err(format!("empty, with no '{HEADER}' line")),
    }

    let mut values = Values::new();
    for (index, line) in lines {
        let number = index + 1;
        if line.trim().is_empty() {
            continue;
        }
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        let [row, corner, value, unit, netlist] = fields[..] else {
            return Err(format!("line {number} has {} columns, not 5: '{line}'", fields.len()));
        };
        let spec_row = spec.rows.iter().find(|spec_row| spec_row.name == row).ok_or(format!("line {number}: unknown row '{row}'"))?;
        if !spec.corners.iter().any(|known| known.name == corner) {
            return Err(format!("line {number}: unknown corner '{corner}'"));
        }
        let value = value.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or(format!("line {number}: value '{value}' is not a number"))?;
        if let Some(expected) = &spec_row.unit
            && unit != expected
        {
            return Err(format!("line {number}: unit '{unit}' of row {row} is not the specification's {expected}"));
        }
        let netlist = match netlist {
            "layout" => Netlist::Layout,
            "schematic" => Netlist::Schematic,
            other => return Err(format!("line {number}: unknown netlist '{other}'")),
        };
        if values.insert((row.to_string(), corner.to_string()), (value, netlist)).is_some() {
            return Err(format!("line {number}: a second value of row {row} at {corner}"));
        }
    }
    Ok(values)
}

pub fn parse_pending(text: &str) -> Result<Vec<PendingRow>, String> {
    let mut rows = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = line.split_once(char::is_whitespace).ok_or(format!("line {}: no reason after {line}", index + 1))?;
        let mut parts = key.splitn(3, ':');
        let (Some(name), Some(check)) = (parts.next(), parts.next()) else {
            return Err(format!("line {}: '{key}' is not NAME:CHECK or NAME:CHECK:ITEM", index + 1));
        };
        rows.push(PendingRow {
            name: name.to_string(),
            check: check.to_string(),
            item: parts.next().map(str::to_string),
            reason: reason.trim().to_string(),
        });
    }
    Ok(rows)
}

/// The reason of the first open item that covers an item of a check
pub fn pending_reason<'a>(rows: &'a [PendingRow], names: &[&str], check: &str, item: &str) -> Option<&'a str> {
    rows.iter()
        .find(|row| {
            row.check == check
                && names.iter().any(|name| glob(&row.name, name))
                && row.item.as_deref().is_none_or(|pattern| glob(pattern, item))
        })
        .map(|row| row.reason.as_str())
}

/// A match in which every * stands for any text
fn glob(pattern: &str, text: &str) -> bool {
    match pattern.split_once('*') {
        None => pattern == text,
        Some((head, tail)) => {
            let Some(rest) = text.strip_prefix(head) else {
                return false;
            };
            rest.char_indices().map(|(at, _)| at).chain([rest.len()]).any(|at| glob(tail, &rest[at..]))
        }
    }
}


#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) const LIMITS: &str = r#"
[spice]
options = "gmin=1e-18"

[[corner]]
name = "tt_025C_0v50"
process = "tt"
vdd = 0.5
temp = 25
params = { half_period_ns = 2000 }

[[corner]]
name = "ss_n40C_0v50"
process = "ss"
vdd = 0.5
temp = -40
params = { half_period_ns = 200000 }

[[spec]]
name = "cin_cout_mirror"
unit = "ns"
about = "osa_fa_mirror_1: CIN to COUT delay, mean of rise and fall"

[[spec]]
name = "vmin_clk_mirror"
unit = "mV"
about = "least supply at which the 4-bit osa_fa_mirror_1 chain settles within half_period_ns"

[[spec]]
name = "vmin_mirror"
unit = "mV"
about = "least supply at which the 4-bit osa_fa_mirror_1 chain settles within settle_window_ns"

[[spec]]
name = "leak_kit"
unit = "pW"
about = "sky130_fd_sc_hd__fa_1: leakage, mean over the eight input states"
"#;

    pub(crate) fn spec() -> Spec {
        parse_spec(LIMITS).unwrap()
    }


    #[test]
    fn values_land_by_row_and_corner() {
        let text = "row,where,value,unit,netlist\ncin_cout_mirror,tt_025C_0v50,1.5,ns,layout\ncin_cout_mirror,ss_n40C_0v50,25,ns,schematic\n";
        let values = parse_values(text, &spec()).unwrap();
        assert_eq!(values[&("cin_cout_mirror".to_string(), "tt_025C_0v50".to_string())], (1.5, Netlist::Layout));
        assert_eq!(values[&("cin_cout_mirror".to_string(), "ss_n40C_0v50".to_string())], (25.0, Netlist::Schematic));
    }

    #[test]
    fn garbled_values_are_refused() {
        let header = "row,where,value,unit,netlist\n";
        for (body, says) in [
            ("cin_cout_mirror,tt_025C_0v50,1.5,ns\n", "line 2 has 4 columns, not 5"),
            ("cin_cout_mirror,tt_025C_0v50,fast,ns,layout\n", "value 'fast' is not a number"),
            ("cin_cout_mirror,tt_025C_0v50,nan,ns,layout\n", "value 'nan' is not a number"),
            ("cin_cout_mirror,nocorner,1.5,ns,layout\n", "unknown corner 'nocorner'"),
            ("cin_cout_nokit,tt_025C_0v50,1.5,ns,layout\n", "unknown row 'cin_cout_nokit'"),
            ("cin_cout_mirror,tt_025C_0v50,1.5,ps,layout\n", "unit 'ps' of row cin_cout_mirror"),
            ("cin_cout_mirror,tt_025C_0v50,1.5,ns,drawn\n", "unknown netlist 'drawn'"),
            ("cin_cout_mirror,tt_025C_0v50,1.5,ns,layout\ncin_cout_mirror,tt_025C_0v50,1.6,ns,layout\n", "line 3: a second value"),
        ] {
            let error = parse_values(&format!("{header}{body}"), &spec()).unwrap_err();
            assert!(error.contains(says), "{body}: {error}");
        }
        assert!(parse_values("row,where,value\n", &spec()).unwrap_err().contains("line 1 is 'row,where,value'"));
    }


    #[test]
    fn pending_rows_match_with_wildcards() {
        let rows = parse_pending("# open items\nosa:spec:leak_*  not drawn yet\nplan:spec:vmin_kit  no bench\nosa:lvs  all of lvs\n").unwrap();
        assert_eq!(pending_reason(&rows, &["osa", "plan"], "spec", "leak_tg"), Some("not drawn yet"));
        assert_eq!(pending_reason(&rows, &["osa", "plan"], "spec", "vmin_kit"), Some("no bench"));
        assert_eq!(pending_reason(&rows, &["osa"], "spec", "vmin_kit"), None);
        assert_eq!(pending_reason(&rows, &["osa"], "lvs", "osa_fa_tg_1"), Some("all of lvs"));
        assert!(parse_pending("osa:spec:leak_tg\n").unwrap_err().contains("no reason"));
        assert!(parse_pending("osa  a reason\n").unwrap_err().contains("is not NAME:CHECK"));
    }

}
