//! ngspice sessions in parallel, and the libraries they make

use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::Mutex;
use std::time::Instant;

use super::deck::{self, Cell, LOAD_FACTORS, SLEW_FACTORS};
use super::liberty;
use super::limits::{self, Corner, Limits};
use super::measure::{self, Expected};
use super::cell_model::{self, CellModel};
use crate::study::views::lef_area;
use crate::cells;

/// The only kit whose models the decks name
pub const KIT: &str = "sky130A";

/// The kit's model library, under the kit's folder; signoff loads the same
/// file, and the kit's libs.tech/ngspice library gives other ss delays
pub const MODEL_LIBRARY: &str = "libs.tech/combined/sky130.lib.spice";

pub struct Options {
    pub limits: PathBuf,
    pub extracted: PathBuf,
    pub lef: PathBuf,
    pub out: PathBuf,
    pub jobs: usize,
    /// Read a finished session of the same deck instead of simulating it
    pub reuse: bool,
    /// Cells to simulate now; the others come from earlier runs
    pub cells: Vec<String>,
}

/// One cell at one corner
struct Session {
    cell: Cell,
    corner: Corner,
    folder: PathBuf,
}

pub struct Timing {
    pub cell: String,
    pub corner: String,
    pub seconds: f64,
}

pub struct Summary {
    pub sessions: Vec<Timing>,
    pub libraries: Vec<PathBuf>,
    pub seconds: f64,
}

/// FNV-1a over a file's bytes, to tell a run of another netlist
pub fn fnv64(bytes: &[u8]) -> u64 {
    let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
    for byte in bytes {
        hash ^= *byte as u64;
        hash = hash.wrapping_mul(0x0100_0000_01b3);
    }
    hash
}

/// The kit's combined model library, from PDK_ROOT and PDK
pub fn pdk_root() -> Result<String, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let kit = std::env::var("PDK").unwrap_or_else(|_| KIT.to_string());
    if kit != KIT {
        return Err(format!("unknown kit {kit}; the decks use the models of {KIT}"));
    }
    let models = Path::new(&root).join(KIT).join(MODEL_LIBRARY);
    if !models.is_file() {
        return Err(format!("no model library at {}", models.display()));
    }
    Ok(root)
}

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|error| format!("cannot read {}: {error}", path.display()))
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    std::fs::write(path, text).map_err(|error| format!("cannot write {}: {error}", path.display()))
}

fn absolute(path: &Path) -> Result<PathBuf, String> {
    std::path::absolute(path).map_err(|error| format!("{}: {error}", path.display()))
}

/// A drawn cell's port list and logic, from its extracted netlist
fn load_cell(name: &str, extracted: &Path) -> Result<(Cell, PathBuf, u64), String> {
    let logic = cells::logic(name).ok_or(format!("{name} is not drawn yet"))?;
    let path = absolute(&extracted.join(format!("{name}.spice")))?;
    if !path.is_file() {
        return Err(format!("{name}: no extracted netlist at {}; run signoff extract first", path.display()));
    }
    let text = read(&path)?;
    Ok((Cell::new(name, &logic, &text)?, path, fnv64(text.as_bytes())))
}

fn folder(out: &Path, cell: &str, corner: &Corner) -> PathBuf {
    out.join("char").join(cell).join(&corner.name)
}

fn expected(cell: &Cell) -> Expected<'static> {
    Expected {
        cases: cell.cases().iter().map(|case| (cell.inputs[case.pin].clone(), case.label.clone())).collect(),
        slew_factors: &SLEW_FACTORS,
        load_factors: &LOAD_FACTORS,
        inputs: cell.inputs.len(),
    }
}

/// Run one session in its folder, with its own start-up file; standard
/// error goes to a file of its own, since it is not buffered as the output is
fn simulate(session: &Session) -> Result<f64, String> {
    let started = Instant::now();
    let create = |name: &str| std::fs::File::create(session.folder.join(name)).map_err(|error| format!("{}: {error}", session.folder.display()));
    let (log, errors) = (create("run.log")?, create("run.err")?);
    let status = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(&session.folder)
        .env("HOME", &session.folder)
        .stdin(Stdio::null())
        .stdout(log)
        .stderr(errors)
        .status()
        .map_err(|error| format!("cannot start ngspice: {error}"))?;
    if !status.success() {
        return Err(format!(
            "{} at {}: ngspice exited with {status}; see run.log and run.err in {}",
            session.cell.name,
            session.corner.name,
            session.folder.display()
        ));
    }
    Ok(started.elapsed().as_secs_f64())
}

/// Why an earlier session cannot stand for today's deck, if it cannot
fn stale(ran: Option<&str>, current: &str) -> Option<&'static str> {
    match ran {
        None => Some("there is no session"),
        Some(text) if text != current => Some("the last session ran another deck or netlist"),
        Some(_) => None,
    }
}

/// A session of this very deck that ran to its end
fn finished(folder: &Path, deck: &str) -> bool {
    let ran = std::fs::read_to_string(folder.join("deck.sp")).ok();
    let log = std::fs::read_to_string(folder.join("run.log")).unwrap_or_default();
    stale(ran.as_deref(), deck).is_none() && log.lines().any(|line| line.trim() == "done")
}

/// Read a session's log into the cell's model
fn model(cell: &Cell, corner: &Corner, folder: &Path) -> Result<CellModel, String> {
    let context = format!("{} at {}", cell.name, corner.name);
    let log = read(&folder.join("run.log"))?;
    let errors = read(&folder.join("run.err"))?;
    let session = measure::parse(&log, &errors, &context, &expected(cell))?;
    let logic = cells::logic(&cell.name).ok_or(format!("{} is not drawn yet", cell.name))?;
    cell_model::build(cell, &logic.outputs, corner, &session, &context)
}

/// The cell's area from its LEF
fn area(lef: &Path, name: &str) -> Result<f64, String> {
    lef_area(&lef.join(format!("{name}.lef")), name)
}

pub fn characterise(options: &Options) -> Result<Summary, String> {
    let started = Instant::now();
    let limits: Limits = limits::read(&options.limits)?;
    let pdk_root = pdk_root()?;
    let drawn = cells::drawn();
    for name in &options.cells {
        if !cells::CELLS.contains(&name.as_str()) {
            return Err(format!("unknown cell '{name}'; the library has {}", cells::CELLS.join(", ")));
        }
        if !drawn.contains(&name.as_str()) {
            return Err(format!("{name} is not drawn yet"));
        }
    }
    let requested: Vec<&str> = if options.cells.is_empty() { drawn.clone() } else { options.cells.iter().map(String::as_str).collect() };

    // Decks for every requested cell and corner
    let mut sessions = Vec::new();
    for name in &requested {
        let (cell, netlist, hash) = load_cell(name, &options.extracted)?;
        for corner in &limits.corners {
            let folder = folder(&options.out, name, corner);
            let text = deck::write(&cell, corner, &limits, &pdk_root, &netlist.to_string_lossy(), hash);
            if options.reuse && finished(&folder, &text) {
                println!("osa char: {name} at {} reused from its last session", corner.name);
                continue;
            }
            let _ = std::fs::remove_dir_all(&folder);
            std::fs::create_dir_all(&folder).map_err(|error| format!("cannot create {}: {error}", folder.display()))?;
            write(&folder.join("deck.sp"), &text)?;
            let mut init = vec!["set ngbehavior=hsa".to_string(), "set ng_nomodcheck".to_string()];
            init.extend(limits.init.iter().cloned());
            write(&folder.join(".spiceinit"), &(init.join("\n") + "\n"))?;
            sessions.push(Session { cell: cell.clone(), corner: corner.clone(), folder });
        }
    }

    // Sessions in parallel, one thread each, the queue in a fixed order
    let queue = Mutex::new((0..sessions.len()).collect::<Vec<_>>());
    let results: Mutex<Vec<Option<Result<f64, String>>>> = Mutex::new(vec![None; sessions.len()]);
    std::thread::scope(|scope| {
        for _ in 0..options.jobs.max(1).min(sessions.len().max(1)) {
            scope.spawn(|| {
                loop {
                    let Some(index) = ({
                        let mut queue = queue.lock().unwrap();
                        if queue.is_empty() { None } else { Some(queue.remove(0)) }
                    }) else {
                        break;
                    };
                    let session = &sessions[index];
                    println!("osa char: {} at {} started", session.cell.name, session.corner.name);
                    let outcome = simulate(session);
                    if let Ok(seconds) = &outcome {
                        println!("osa char: {} at {} simulated in {seconds:.1} s", session.cell.name, session.corner.name);
                    }
                    results.lock().unwrap()[index] = Some(outcome);
                }
            });
        }
    });

    let mut errors = Vec::new();
    let mut timings = Vec::new();
    for (session, outcome) in sessions.iter().zip(results.into_inner().unwrap()) {
        match outcome.expect("every session ran") {
            Ok(seconds) => timings.push(Timing { cell: session.cell.name.clone(), corner: session.corner.name.clone(), seconds }),
            Err(error) => errors.push(error),
        }
    }
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }

    // A library for each corner from every drawn cell's session
    let lib_folder = options.out.join("lib");
    std::fs::create_dir_all(&lib_folder).map_err(|error| format!("cannot create {}: {error}", lib_folder.display()))?;
    let mut libraries = Vec::new();
    let mut texts = Vec::new();
    for corner in &limits.corners {
        let mut models = Vec::new();
        for name in &drawn {
            // A session counts only if today's deck, netlist hash included, is the one it ran
            let (cell, netlist, hash) = load_cell(name, &options.extracted)?;
            let folder = folder(&options.out, name, corner);
            let ran = std::fs::read_to_string(folder.join("deck.sp")).ok();
            let current = deck::write(&cell, corner, &limits, &pdk_root, &netlist.to_string_lossy(), hash);
            if let Some(reason) = stale(ran.as_deref(), &current) {
                return Err(format!("{name} at {}: {reason}; run osa char {name}", corner.name));
            }
            match model(&cell, corner, &folder) {
                Ok(model) => models.push((model, area(&options.lef, name)?)),
                Err(error) => errors.push(error),
            }
        }
        texts.push((lib_folder.join(format!("{}.lib", liberty::library_name(corner))), liberty::write(corner, &models)));
    }
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }
    for (path, text) in texts {
        write(&path, &text)?;
        libraries.push(path);
    }
    Ok(Summary { sessions: timings, libraries, seconds: started.elapsed().as_secs_f64() })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn only_the_same_deck_stands() {
        assert_eq!(stale(None, "deck"), Some("there is no session"));
        assert_eq!(stale(Some("deck with fnv64 0001"), "deck with fnv64 0002"), Some("the last session ran another deck or netlist"));
        assert_eq!(stale(Some("deck"), "deck"), None);
    }

    #[test]
    fn only_a_finished_session_of_the_same_deck_is_reused() {
        let folder = std::env::temp_dir().join(format!("osa_reuse_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("deck.sp"), "deck fnv64 0001\n").unwrap();
        std::fs::write(folder.join("run.log"), "values d1_s=1\ndone\n").unwrap();
        assert!(finished(&folder, "deck fnv64 0001\n"));
        assert!(!finished(&folder, "deck fnv64 0002\n"));
        std::fs::write(folder.join("run.log"), "values d1_s=1\n").unwrap();
        assert!(!finished(&folder, "deck fnv64 0001\n"));
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(!finished(&folder, "deck fnv64 0001\n"));
    }

    #[test]
    fn a_session_whose_fall_started_from_the_rise_is_not_reused() {
        let corner = Corner { name: "tt_025C_0v50".into(), process: "tt".into(), vdd: 0.5, temp: 25.0, half_period_ns: 2000.0 };
        let limits = Limits { corners: vec![corner.clone()], options: "gmin=1e-18".into(), init: Vec::new() };
        let logic = cells::logic("osa_fa_mirror_1").unwrap();
        let cell = Cell::new("osa_fa_mirror_1", &logic, ".subckt osa_fa_mirror_1 A B CIN VGND VNB VPB VPWR COUT S\n").unwrap();
        let current = deck::write(&cell, &corner, &limits, "/opt/pdk", "cell.spice", 1);

        // The old start: the input rises from its low operating point and
        // falls one span later, in the same run
        let old = current.replace("[ 5e-1 0 $&t0 $&ramp $&ramp $&hold $&period ]", "[ 0 5e-1 $&t0 $&ramp $&ramp $&span $&period ]");
        assert_ne!(old, current);
        let folder = std::env::temp_dir().join(format!("osa_old_start_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("deck.sp"), &old).unwrap();
        std::fs::write(folder.join("run.log"), "done\n").unwrap();
        assert!(!finished(&folder, &current));
        std::fs::write(folder.join("deck.sp"), &current).unwrap();
        assert!(finished(&folder, &current));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn fnv_tells_netlists_apart() {
        assert_eq!(fnv64(b""), 0xcbf2_9ce4_8422_2325);
        assert_ne!(fnv64(b"X0 a b c d nfet"), fnv64(b"X0 a b c d pfet"));
    }
}
