//! The osa command line

use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

use osadderstudy::cells::{self, CELLS};
use osadderstudy::char::{liberty, limits, run, verilog};
use osadderstudy::layout::cell::build;
use osadderstudy::study::results;
use osadderstudy::tech::Layer;
use osadderstudy::write::{gds, lef, mag};

const USAGE: &str = "usage: osa cells [--search] [--out DIR] [CELL ...]
       osa char [-j N] [--reuse] [--limits FILE] [--extracted DIR] [--lef DIR] [--out DIR] [CELL ...]
       osa verilog [--limits FILE] [--lib DIR] [--models DIR] [--out DIR] [CELL ...]
       osa tables [--report FILE] [--out FILE] [--run TEXT]

  cells    build the GDS, Magic and LEF views of the drawn cells into DIR
           (default build): DIR/gds, DIR/mag and DIR/lef, with DIR/lef/osa_site.lef,
           each from the floor plan committed beside its stick; --search tries
           the cell's floor-plan variants in order up to the first that passes
           every check and routes, and fails, writing no views for the cell,
           when that is not the committed one
  char     simulate the drawn cells (default: all) at every corner of the limits
           (default signoff/osa.limits.toml), one ngspice session a cell and corner
           and N at a time (default: the number of cores), from the netlists of
           signoff extract (default build/extracted) and the areas of the LEF
           (default build/lef); writes DIR/char/CELL/CORNER and DIR/lib/osa__CORNER.lib
           (default DIR: build); --reuse reads a finished session of the same deck
           and netlist instead of simulating it again
  verilog  write the specify block of each model in --models (default verilog)
           from the Liberty files in --lib (default build/lib), into DIR/verilog
  tables   write the study's result tables to FILE (default doc/results.md) from the
           report of the last sign-off run (default build/signoff/osa/report.json)
           and the spec/values.csv beside it; TEXT says how that run was made
           (default: signoff run signoff/osa.toml at git's HEAD)";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("cells") => run_cells(&args[1..]),
        Some("char") => run_char(&args[1..]),
        Some("verilog") => run_verilog(&args[1..]),
        Some("tables") => run_tables(&args[1..]),
        Some("-h") | Some("--help") | Some("help") => {
            println!("{USAGE}");
            Ok(())
        }
        Some(other) => Err(format!("unknown command '{other}'\n{USAGE}")),
        None => Err(USAGE.to_string()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("osa: {message}");
            ExitCode::FAILURE
        }
    }
}

fn run_cells(args: &[String]) -> Result<(), String> {
    let parsed = parse_with_flags(args, &["--out"], &["--search"])?;
    let out = parsed.path("--out", "build");
    let searching = parsed.flags.iter().any(|flag| flag == "--search");
    let names: Vec<String> = if parsed.cells.is_empty() { CELLS.iter().map(|name| name.to_string()).collect() } else { parsed.cells };

    for folder in ["gds", "mag", "lef"] {
        let path = out.join(folder);
        std::fs::create_dir_all(&path).map_err(|error| format!("cannot create {}: {error}", path.display()))?;
    }
    lef::write_site_lef(&out.join("lef/osa_site.lef"))?;

    // Build each drawn cell from its committed floor plan, or with --search
    // from the first variant that passes; a failure writes no views
    let start = Instant::now();
    let mut failures = Vec::new();
    let mut moved = Vec::new();
    for name in &names {
        let Some(plans) = cells::floor_plans(name) else {
            println!("{name}: not drawn yet");
            continue;
        };
        let (kept_place, kept) = plans.kept().map_err(|error| format!("{name}: {error}"))?;
        let trials = if searching {
            cells::search(&plans)
        } else {
            let began = Instant::now();
            let outcome = build(&kept.stick);
            vec![cells::Trial { place: kept_place, name: kept.name.clone(), outcome, millis: began.elapsed().as_millis() }]
        };
        let count = plans.variants.len();
        for trial in &trials {
            let variant = format!("variant {} of {count}, '{}'", trial.place, trial.name);
            match &trial.outcome {
                Ok(cell) => {
                    // Views come only from the committed floor plan, so that
                    // they always match the source
                    if trial.name != kept.name {
                        println!("{name}: {variant} passes, but is not the committed floor plan; its views are not written");
                        continue;
                    }
                    write_views(cell, &out)?;
                    let cuts = cell
                        .shapes
                        .iter()
                        .filter(|shape| shape.layer == Layer::Mcon && shape.net.as_deref() == Some("COUT"))
                        .count();
                    println!(
                        "{name}: {variant}, {:.2} x {:.2} um, COUT mcons {cuts}, built in {} ms",
                        cell.width as f64 / 1000.0,
                        cell.height as f64 / 1000.0,
                        trial.millis
                    );
                }
                Err(error) => {
                    eprintln!("osa: {name}: {variant} refused after {} ms: {error}", trial.millis);
                    if let Some(layout) = &error.last_round {
                        let path = out.join(format!("debug/{name}.gds"));
                        std::fs::create_dir_all(out.join("debug")).map_err(|error| format!("cannot create {}: {error}", out.join("debug").display()))?;
                        gds::write_gds(layout, &path)?;
                        eprintln!("osa: {name}: the last round of routing is in {}", path.display());
                    }
                }
            }
        }
        if !trials.last().is_some_and(|trial| trial.outcome.is_ok()) {
            failures.push(name.clone());
        } else if searching {
            if let Err(error) = cells::verdict(&plans, &trials) {
                moved.push(format!("{name}: {error}"));
            }
        }
    }
    println!("osa cells: {} cells in {} ms", names.len(), start.elapsed().as_millis());
    if !failures.is_empty() {
        let hint = if searching { "no variant passes" } else { "run osa cells --search to try the other floor plans" };
        return Err(format!("not built: {} ({hint})", failures.join(", ")));
    }
    if !moved.is_empty() {
        return Err(format!("{}; commit that variant beside the cell's stick", moved.join("; ")));
    }
    Ok(())
}

fn write_views(cell: &osadderstudy::layout::CellLayout, out: &Path) -> Result<(), String> {
    gds::write_gds(cell, &out.join(format!("gds/{}.gds", cell.name)))?;
    mag::write_mag(cell, &out.join(format!("mag/{}.mag", cell.name)))?;
    lef::write_lef(cell, &out.join(format!("lef/{}.lef", cell.name)))?;
    Ok(())
}

/// Options of the form --name VALUE, -j N, flags and a list of cells
struct Parsed {
    values: Vec<(String, String)>,
    flags: Vec<String>,
    cells: Vec<String>,
}

fn parse(args: &[String], known: &[&str]) -> Result<Parsed, String> {
    parse_with_flags(args, known, &[])
}

fn parse_with_flags(args: &[String], known: &[&str], flags: &[&str]) -> Result<Parsed, String> {
    let mut parsed = Parsed { values: Vec::new(), flags: Vec::new(), cells: Vec::new() };
    let mut index = 0;
    while index < args.len() {
        let arg = args[index].as_str();
        if flags.contains(&arg) {
            parsed.flags.push(arg.to_string());
        } else if arg.starts_with('-') {
            if !known.contains(&arg) {
                return Err(format!("unknown option '{arg}'"));
            }
            index += 1;
            let value = args.get(index).ok_or(format!("{arg} needs a value"))?;
            parsed.values.push((arg.to_string(), value.clone()));
        } else {
            if !CELLS.contains(&arg) {
                return Err(format!("unknown cell '{arg}'; the library has {}", CELLS.join(", ")));
            }
            parsed.cells.push(arg.to_string());
        }
        index += 1;
    }
    Ok(parsed)
}

impl Parsed {
    /// The last value given for an option
    fn value(&self, name: &str) -> Option<&str> {
        self.values.iter().rev().find(|(key, _)| key == name).map(|(_, value)| value.as_str())
    }

    fn path(&self, name: &str, default: &str) -> PathBuf {
        PathBuf::from(self.value(name).unwrap_or(default))
    }
}

fn run_char(args: &[String]) -> Result<(), String> {
    let parsed = parse_with_flags(args, &["-j", "--limits", "--extracted", "--lef", "--out"], &["--reuse"])?;
    let jobs = match parsed.value("-j") {
        Some(value) => match value.parse::<usize>() {
            Ok(jobs) if jobs > 0 => jobs,
            _ => return Err(format!("-j needs a positive count, not '{value}'")),
        },
        None => std::thread::available_parallelism().map_or(1, |count| count.get()),
    };
    let options = run::Options {
        limits: parsed.path("--limits", "signoff/osa.limits.toml"),
        extracted: parsed.path("--extracted", "build/extracted"),
        lef: parsed.path("--lef", "build/lef"),
        out: parsed.path("--out", "build"),
        jobs,
        reuse: parsed.flags.iter().any(|flag| flag == "--reuse"),
        cells: parsed.cells,
    };
    let summary = run::characterise(&options)?;
    for timing in &summary.sessions {
        println!("{} at {}: {:.1} s", timing.cell, timing.corner, timing.seconds);
    }
    for library in &summary.libraries {
        println!("wrote {}", library.display());
    }
    println!(
        "osa char: {} sessions, {} model loads, {} at a time, {:.1} s",
        summary.sessions.len(),
        summary.sessions.len(),
        jobs.min(summary.sessions.len().max(1)),
        summary.seconds
    );
    Ok(())
}

fn run_verilog(args: &[String]) -> Result<(), String> {
    let parsed = parse(args, &["--limits", "--lib", "--models", "--out"])?;
    let limits = limits::read(&parsed.path("--limits", "signoff/osa.limits.toml"))?;
    let lib = parsed.path("--lib", "build/lib");
    let models = parsed.path("--models", "verilog");
    let out = parsed.path("--out", "build").join("verilog");
    std::fs::create_dir_all(&out).map_err(|error| format!("cannot create {}: {error}", out.display()))?;

    // The tt corner gives typical delays, the ss corner the maximum
    let library = |process: &str| -> Result<liberty::Group, String> {
        let corner = limits.corners.iter().find(|corner| corner.process == process).ok_or(format!("the limits have no {process} corner"))?;
        let path = lib.join(format!("{}.lib", liberty::library_name(corner)));
        let text = std::fs::read_to_string(&path).map_err(|error| format!("cannot read {}: {error}", path.display()))?;
        liberty::parse(&text).map_err(|error| format!("{}: {error}", path.display()))
    };
    let typical = library("tt")?;
    let slow = library("ss")?;
    let names: Vec<String> = if parsed.cells.is_empty() { cells::drawn().into_iter().map(String::from).collect() } else { parsed.cells };
    for name in names {
        let source = models.join(format!("{name}.v"));
        let model = std::fs::read_to_string(&source).map_err(|error| format!("cannot read {}: {error}", source.display()))?;
        let block = verilog::specify(&verilog::middle_delays(&typical, &name)?, &verilog::middle_delays(&slow, &name)?)?;
        let text = verilog::splice(&model, &block).map_err(|error| format!("{}: {error}", source.display()))?;
        let path = out.join(format!("{name}.v"));
        std::fs::write(&path, text).map_err(|error| format!("cannot write {}: {error}", path.display()))?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn run_tables(args: &[String]) -> Result<(), String> {
    let parsed = parse(args, &["--report", "--out", "--run"])?;
    if !parsed.cells.is_empty() {
        return Err(format!("osa tables takes no cells, not {}", parsed.cells.join(", ")));
    }
    let run = parsed.value("--run").map(str::to_string);
    if run.as_deref().is_some_and(|text| text.trim().is_empty()) {
        return Err("--run needs a description of the run".to_string());
    }
    let options = results::Options {
        report: parsed.path("--report", "build/signoff/osa/report.json"),
        out: parsed.path("--out", "doc/results.md"),
        run,
    };
    println!("reading {}", options.report.display());
    let summary = results::make(&options)?;
    println!(
        "osa tables: {} cells at {} corners, {} figures missing; wrote {}",
        summary.cells,
        summary.corners,
        summary.missing,
        options.out.display()
    );
    Ok(())
}
