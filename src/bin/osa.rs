//! The osa command line

use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

use osadderstudy::cells::{self, CELLS};
use osadderstudy::layout::cell::build;
use osadderstudy::tech::Layer;
use osadderstudy::write::{gds, lef, mag};

const USAGE: &str = "usage: osa cells [--out DIR] [CELL ...]

  cells   build the GDS, Magic and LEF views of the drawn cells into DIR
          (default build): DIR/gds, DIR/mag and DIR/lef, with DIR/lef/osa_site.lef";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("cells") => run_cells(&args[1..]),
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
    let mut out = PathBuf::from("build");
    let mut names = Vec::new();
    let mut index = 0;
    while index < args.len() {
        match args[index].as_str() {
            "--out" => {
                index += 1;
                out = PathBuf::from(args.get(index).ok_or("--out needs a folder")?);
            }
            flag if flag.starts_with('-') => return Err(format!("unknown option '{flag}'")),
            name => {
                if !CELLS.contains(&name) {
                    return Err(format!("unknown cell '{name}'; the library has {}", CELLS.join(", ")));
                }
                names.push(name.to_string());
            }
        }
        index += 1;
    }
    if names.is_empty() {
        names = CELLS.iter().map(|name| name.to_string()).collect();
    }

    for folder in ["gds", "mag", "lef"] {
        let path = out.join(folder);
        std::fs::create_dir_all(&path).map_err(|error| format!("cannot create {}: {error}", path.display()))?;
    }
    lef::write_site_lef(&out.join("lef/osa_site.lef"))?;

    // Build each drawn cell; a failure writes nothing for that cell
    let start = Instant::now();
    let mut failures = Vec::new();
    for name in &names {
        let Some(stick) = cells::stick(name) else {
            println!("{name}: not drawn yet");
            continue;
        };
        let began = Instant::now();
        match build(&stick) {
            Ok(cell) => {
                write_views(&cell, &out)?;
                let cuts = cell
                    .shapes
                    .iter()
                    .filter(|shape| shape.layer == Layer::Mcon && shape.net.as_deref() == Some("COUT"))
                    .count();
                println!(
                    "{name}: {:.2} x {:.2} um, COUT mcons {cuts}, built in {} ms",
                    cell.width as f64 / 1000.0,
                    cell.height as f64 / 1000.0,
                    began.elapsed().as_millis()
                );
            }
            Err(error) => {
                eprintln!("osa: {error}");
                failures.push(name.clone());
            }
        }
    }
    println!("osa cells: {} cells in {} ms", names.len(), start.elapsed().as_millis());
    if failures.is_empty() {
        Ok(())
    } else {
        Err(format!("not built: {}", failures.join(", ")))
    }
}

fn write_views(cell: &osadderstudy::layout::CellLayout, out: &Path) -> Result<(), String> {
    gds::write_gds(cell, &out.join(format!("gds/{}.gds", cell.name)))?;
    mag::write_mag(cell, &out.join(format!("mag/{}.mag", cell.name)))?;
    lef::write_lef(cell, &out.join(format!("lef/{}.lef", cell.name)))?;
    Ok(())
}
