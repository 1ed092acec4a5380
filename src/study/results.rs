//! The study's result tables: figures of each adder by corner, gathered
//! from the sign-off run and the cells' views

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use super::markdown::{Figure, Mark, Tables, render};
use super::signoff::{CONFIG, Config, Netlist, PENDING, PendingRow, Report, Spec, parse_config, parse_pending, parse_report, parse_spec, parse_values, pending_reason};
use super::views::{count_transistors, lef_area};
use crate::char::run::KIT;

/// Cells of the kit's standard-cell libraries start with this
const KIT_PREFIX: &str = "sky130_fd_sc_";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Source {
    /// Spec rows named by this prefix and the adder's tag
    Spec(&'static str),
    Area,
    Transistors,
}

/// A column of the tables: its heading, the unit of its spec rows and where its figures come from
pub struct Column {
    pub heading: &'static str,
    pub unit: &'static str,
    pub source: Source,
}

pub const COLUMNS: [Column; 8] = [
    Column { heading: "CIN to COUT (ns)", unit: "ns", source: Source::Spec("cin_cout_") },
    Column { heading: "CIN to S (ns)", unit: "ns", source: Source::Spec("cin_s_") },
    Column { heading: "energy per add (fJ)", unit: "fJ", source: Source::Spec("energy_") },
    Column { heading: "leakage (pW)", unit: "pW", source: Source::Spec("leak_") },
    Column { heading: "area (um2)", unit: "um2", source: Source::Area },
    Column { heading: "transistors", unit: "", source: Source::Transistors },
    Column { heading: "least supply at the clock (mV)", unit: "mV", source: Source::Spec("vmin_clk_") },
    Column { heading: "least supply (mV)", unit: "mV", source: Source::Spec("vmin_") },
];

/// What `osa tables` reads and writes
pub struct Options {
    pub report: PathBuf,
    pub out: PathBuf,
    /// How the sign-off run was made; None asks git for the commit
    pub run: Option<String>,
}

/// What the tables hold, for the command's last line
pub struct Summary {
    pub cells: usize,
    pub corners: usize,
    pub missing: usize,
}

/// A row of the tables: a cell and the spec row of each column
struct Adder {
    cell: String,
    /// The kit library of a kit cell
    library: Option<String>,
    rows: Vec<Option<String>>,
}


/// Read the sign-off run and the views, and write the tables
pub fn make(options: &Options) -> Result<Summary, String> {
    // Read the report and the values beside it
    let report = parse_report(&read(&options.report)?).map_err(|error| format!("{}: {error}", options.report.display()))?;
    let values_path = options.report.parent().unwrap_or(Path::new("")).join("spec/values.csv");
    let values_text = read(&values_path)?;

    // Read the configuration, the specification and the open items
    let config = parse_config(&read(Path::new(CONFIG))?).map_err(|error| format!("{CONFIG}: {error}"))?;
    if report.name != config.name {
        return Err(format!("{}: the report is of {}, not of {}", options.report.display(), report.name, config.name));
    }
    let spec = parse_spec(&read(&config.limits)?).map_err(|error| format!("{}: {error}", config.limits.display()))?;
    let values = parse_values(&values_text, &spec).map_err(|error| format!("{}: {error}", values_path.display()))?;
    let pending = parse_pending(&read(Path::new(PENDING))?).map_err(|error| format!("{PENDING}: {error}"))?;
    let adders = adders(&spec, &config.cells).map_err(|error| format!("{}: {error}", config.limits.display()))?;

    // Name the run before anything is written
    let run = match &options.run {
        Some(text) => text.clone(),
        None => describe_run()?,
    };

    // Take the area and transistor count of each cell, the same at every corner
    let kit = if adders.iter().any(|adder| adder.library.is_some()) { Some(kit_root()?) } else { None };
    let mut kit_files: BTreeMap<String, (PathBuf, String)> = BTreeMap::new();
    let mut views = Vec::new();
    for adder in &adders {
        match (&adder.library, &kit) {
            (Some(library), Some(root)) => {
                if !kit_files.contains_key(library) {
                    let lef = root.join(format!("{library}/lef/{library}.lef"));
                    let cdl = read(&root.join(format!("{library}/cdl/{library}.cdl")))?;
                    kit_files.insert(library.clone(), (lef, cdl));
                }
                let (lef, cdl) = &kit_files[library];
                let area = lef_area(lef, &adder.cell).map_err(|error| format!("the kit's LEF of {library}: {error}"))?;
                let count = count_transistors(cdl, &adder.cell).map_err(|error| format!("the kit's CDL of {library}: {error}"))?;
                views.push((Figure::Number(area, Mark::KitLef), Figure::Count(count, Mark::KitCdl)));
            }
            _ => {
                let area = area_figure(&report, &pending, &adder.cell).map_err(|error| format!("{}: {error}", options.report.display()))?;
                views.push((area, schematic_count(&config, &report, &pending, &adder.cell)?));
            }
        }
    }

    // Fill every corner's table
    let mut figures = Vec::new();
    for corner in &spec.corners {
        let mut table = Vec::new();
        for (adder, (area, count)) in adders.iter().zip(&views) {
            let mut row = Vec::new();
            for (column, spec_row) in COLUMNS.iter().zip(&adder.rows) {
                row.push(match (column.source, spec_row) {
                    (Source::Area, _) => area.clone(),
                    (Source::Transistors, _) => count.clone(),
                    (Source::Spec(prefix), None) => {
                        Figure::Missing(format!("the specification has no row {prefix}{} for {}", tag_of(adder), adder.cell))
                    }
                    (Source::Spec(_), Some(name)) => match values.get(&(name.clone(), corner.name.clone())) {
                        Some((value, Netlist::Layout)) => Figure::Number(*value, Mark::Run),
                        Some((value, Netlist::Schematic)) => Figure::Number(*value, Mark::RunSchematic),
                        None => Figure::Missing(spec_reason(&report, &pending, name, &corner.name)),
                    },
                });
            }
            table.push(row);
        }
        figures.push(table);
    }

    // Describe each source
    let report_path = options.report.display().to_string();
    let mut runs = BTreeMap::new();
    runs.insert(
        Mark::Run,
        format!("signoff {}, {run}, on netlists extracted from the layouts (report {report_path} and its spec/values.csv)", report.version),
    );
    runs.insert(
        Mark::RunSchematic,
        format!("signoff {}, {run}, on the schematic netlists (report {report_path} and its spec/values.csv)", report.version),
    );
    runs.insert(Mark::Schematic, format!("the schematic {}, its SKY130 fets counted by `osa tables`", config.schematic.replace("{cell}", "CELL")));
    let libraries: Vec<&String> = kit_files.keys().collect();
    let kit_paths = |kind: &str| {
        libraries.iter().map(|library| format!("$PDK_ROOT/{KIT}/libs.ref/{library}/{kind}/{library}.{kind}")).collect::<Vec<_>>().join(" and ")
    };
    runs.insert(Mark::KitLef, format!("the SIZE of the cell's MACRO in the kit's LEF, {}", kit_paths("lef")));
    runs.insert(Mark::KitCdl, format!("the cell's subcircuit in the kit's CDL, {}, its SKY130 fets counted by `osa tables`", kit_paths("cdl")));

    let tables = Tables {
        library: config.name.clone(),
        corners: spec.corners.clone(),
        cells: adders.iter().map(|adder| adder.cell.clone()).collect(),
        kit_cells: adders.iter().filter(|adder| adder.library.is_some()).map(|adder| adder.cell.clone()).collect(),
        figures,
        runs,
    };
    let text = render(&tables);
    write_replacing(&options.out, &text)?;
    let missing = tables.figures.iter().flatten().flatten().filter(|figure| matches!(figure, Figure::Missing(_))).count();
    Ok(Summary { cells: tables.cells.len(), corners: tables.corners.len(), missing })
}

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|error| format!("cannot read {}: {error}", path.display()))
}

/// Write beside the target and rename, so that a failed write leaves the old file
pub fn write_replacing(path: &Path, text: &str) -> Result<(), String> {
    // Refuse to rename over a device, a link or a folder, which would be lost
    if let Ok(meta) = std::fs::symlink_metadata(path) {
        if !meta.file_type().is_file() {
            return Err(format!("{} is not a plain file, so it is not replaced", path.display()));
        }
    }
    if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).map_err(|error| format!("cannot create {}: {error}", folder.display()))?;
    }
    let name = path.file_name().ok_or(format!("{} names no file", path.display()))?;
    let temporary = path.with_file_name(format!("{}.tmp", name.to_string_lossy()));
    let result = std::fs::write(&temporary, text)
        .map_err(|error| format!("cannot write {}: {error}", temporary.display()))
        .and_then(|()| std::fs::rename(&temporary, path).map_err(|error| format!("cannot replace {}: {error}", path.display())));
    if result.is_err() {
        let _ = std::fs::remove_file(&temporary);
    }
    result
}

fn column_of(name: &str) -> Option<(usize, &str)> {
    COLUMNS
        .iter()
        .enumerate()
        .filter_map(|(index, column)| match column.source {
            Source::Spec(prefix) => name.strip_prefix(prefix).filter(|tag| !tag.is_empty()).map(|tag| (index, prefix.len(), tag)),
            _ => None,
        })
        .max_by_key(|&(_, length, _)| length)
        .map(|(index, _, tag)| (index, tag))
}

/// The rows of the tables: the library's cells that the specification
/// compares, in the library's order, then the kit's cells
fn adders(spec: &Spec, library: &[String]) -> Result<Vec<Adder>, String> {
    let mut tags: Vec<(String, String)> = Vec::new();
    let mut rows: BTreeMap<String, Vec<Option<String>>> = BTreeMap::new();
    let mut kit_cells: Vec<String> = Vec::new();
    for row in &spec.rows {
        let Some((column, tag)) = column_of(&row.name) else {
            continue;
        };

        // Find the cell that the row's words name
        let about = row.about.as_deref().ok_or(format!("spec row {} has no about that names its cell", row.name))?;
        let mut named: Vec<&str> = about
            .split(|letter: char| !(letter.is_ascii_alphanumeric() || letter == '_'))
            .filter(|word| library.iter().any(|cell| cell == word) || word.starts_with(KIT_PREFIX))
            .collect();
        named.dedup();
        let cell = match named[..] {
            [cell] => cell.to_string(),
            [] => return Err(format!("spec row {}: its about names no cell of the library or the kit", row.name)),
            _ => return Err(format!("spec row {}: its about names {}", row.name, named.join(" and "))),
        };
        if row.unit.as_deref() != Some(COLUMNS[column].unit) {
            return Err(format!("spec row {} is in {}, but its column is in {}", row.name, row.unit.as_deref().unwrap_or("no unit"), COLUMNS[column].unit));
        }

        // Hold one cell to one tag
        match tags.iter().find(|(known_tag, known_cell)| known_tag == tag || *known_cell == cell) {
            Some((known_tag, known_cell)) if known_tag != tag || *known_cell != cell => {
                return Err(format!("spec row {} ties {tag} to {cell}, but {known_tag} is {known_cell}", row.name));
            }
            Some(_) => {}
            None => tags.push((tag.to_string(), cell.clone())),
        }
        if cell.starts_with(KIT_PREFIX) && !kit_cells.contains(&cell) {
            kit_cells.push(cell.clone());
        }
        rows.entry(cell).or_insert_with(|| vec![None; COLUMNS.len()])[column] = Some(row.name.clone());
    }

    let mut adders = Vec::new();
    for cell in library.iter().chain(&kit_cells) {
        if let Some(rows) = rows.remove(cell) {
            let library = cell.starts_with(KIT_PREFIX).then(|| cell.split_once("__").map_or(cell.as_str(), |(library, _)| library).to_string());
            adders.push(Adder { cell: cell.clone(), library, rows });
        }
    }
    if adders.is_empty() {
        return Err("no spec row compares a cell".into());
    }
    Ok(adders)
}

/// The tag of an adder, from any of its spec rows
fn tag_of(adder: &Adder) -> String {
    adder
        .rows
        .iter()
        .flatten()
        .find_map(|name| column_of(name).map(|(_, tag)| tag.to_string()))
        .unwrap_or_default()
}

/// Why a spec row has no value at a corner: an open item, else the report's words
fn spec_reason(report: &Report, pending: &[PendingRow], row: &str, corner: &str) -> String {
    if let Some(reason) = pending_reason(pending, &[&report.name, "plan"], "spec", row) {
        return reason.to_string();
    }
    if let Some(item) = report.spec_items.iter().find(|item| item.name == row && item.status != "pass") {
        return item.text.clone();
    }
    let lead = format!("stretch row {row}, ");
    if let Some(note) = report.spec_notes.iter().find(|note| note.strip_prefix(&lead).is_some_and(|rest| !rest.starts_with("measured"))) {
        return note.clone();
    }
    format!("the report gives no value of {row} at {corner}, and no reason")
}

fn area_figure(report: &Report, pending: &[PendingRow], cell: &str) -> Result<Figure, String> {
    let key = format!("{cell}.area_um2");
    if let Some(value) = report.figures.get(&key) {
        let area = value.as_f64().filter(|area| area.is_finite()).ok_or(format!("figure {key} is not a number: {value}"))?;
        return Ok(Figure::Number(area, Mark::Run));
    }
    let reason = if let Some(reason) = pending_reason(pending, &[&report.name], "lvs", cell) {
        reason.to_string()
    } else if let Some(item) = report.lvs_items.iter().find(|item| item.name == cell && item.status != "pass") {
        item.text.clone()
    } else if report.not_run.iter().any(|check| check == "lvs") {
        "the sign-off run left out lvs, which gives the area".to_string()
    } else {
        format!("the report has no figure {key}")
    };
    Ok(Figure::Missing(reason))
}

fn schematic_count(config: &Config, report: &Report, pending: &[PendingRow], cell: &str) -> Result<Figure, String> {
    let path = PathBuf::from(config.schematic.replace("{cell}", cell));
    if !path.exists() {
        let reason = pending_reason(pending, &[&report.name], "lvs", cell).map_or_else(|| format!("there is no schematic {}", path.display()), str::to_string);
        return Ok(Figure::Missing(reason));
    }
    let count = count_transistors(&read(&path)?, cell).map_err(|error| format!("{}: {error}", path.display()))?;
    Ok(Figure::Count(count, Mark::Schematic))
}

/// The kit's libs.ref folder, from PDK_ROOT and PDK
fn kit_root() -> Result<PathBuf, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let kit = std::env::var("PDK").unwrap_or_else(|_| KIT.to_string());
    if kit != KIT {
        return Err(format!("unknown kit {kit}; the tables compare with the cells of {KIT}"));
    }
    Ok(Path::new(&root).join(KIT).join("libs.ref"))
}

/// The sign-off command at git's HEAD, and whether the tree has changed since
fn describe_run() -> Result<String, String> {
    let git = |args: &[&str]| -> Result<String, String> {
        let command = format!("git {}", args.join(" "));
        let output = Command::new("git").args(args).output().map_err(|error| format!("cannot run {command}: {error}; name the run with --run"))?;
        if !output.status.success() {
            return Err(format!("{command} failed: {}; name the run with --run", String::from_utf8_lossy(&output.stderr).trim()));
        }
        Ok(String::from_utf8_lossy(&output.stdout).into_owned())
    };
    let commit = git(&["rev-parse", "--short", "HEAD"])?;
    let changed = !git(&["status", "--porcelain"])?.trim().is_empty();
    let mut run = format!("`signoff run {CONFIG}` at commit {}", commit.trim());
    if changed {
        run.push_str(" and uncommitted changes");
    }
    Ok(run)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::study::signoff::tests::{LIMITS, spec};

    #[test]
    fn adders_follow_the_library_then_the_kit() {
        let library = vec!["osa_fa_tg_1".to_string(), "osa_fa_mirror_1".to_string()];
        let adders = adders(&spec(), &library).unwrap();
        let cells: Vec<&str> = adders.iter().map(|adder| adder.cell.as_str()).collect();
        assert_eq!(cells, ["osa_fa_mirror_1", "sky130_fd_sc_hd__fa_1"]);
        assert_eq!(adders[0].rows[0].as_deref(), Some("cin_cout_mirror"));
        assert_eq!(adders[0].rows[6].as_deref(), Some("vmin_clk_mirror"));
        assert_eq!(adders[0].rows[7].as_deref(), Some("vmin_mirror"));
        assert_eq!(adders[1].library.as_deref(), Some("sky130_fd_sc_hd"));
        assert_eq!(adders[1].rows[3].as_deref(), Some("leak_kit"));

        // A row in the wrong unit, or a tag on two cells, is refused
        let wrong_unit = parse_spec(&LIMITS.replace("unit = \"pW\"", "unit = \"nW\"")).unwrap();
        assert!(adders_error(&wrong_unit, &library).contains("leak_kit is in nW"));
        let two_cells = parse_spec(&LIMITS.replace("4-bit osa_fa_mirror_1 chain settles within settle", "4-bit osa_fa_tg_1 chain settles within settle")).unwrap();
        assert!(adders_error(&two_cells, &library).contains("ties mirror to osa_fa_tg_1"));
    }

    fn adders_error(spec: &Spec, library: &[String]) -> String {
        match adders(spec, library) {
            Ok(_) => panic!("adders were accepted"),
            Err(error) => error,
        }
    }


    #[test]
    fn only_plain_files_are_replaced() {
        let folder = std::env::temp_dir().join(format!("osa_tables_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let error = write_replacing(&folder, "text").unwrap_err();
        assert!(error.contains("is not a plain file"), "{error}");
        assert!(folder.is_dir());
        let link = folder.join("link.md");
        std::os::unix::fs::symlink(folder.join("target.md"), &link).unwrap();
        assert!(write_replacing(&link, "text").unwrap_err().contains("is not a plain file"));
        let file = folder.join("results.md");
        write_replacing(&file, "first").unwrap();
        write_replacing(&file, "second").unwrap();
        assert_eq!(std::fs::read_to_string(&file).unwrap(), "second");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
