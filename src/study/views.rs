//! Readers of the cells' views: transistors from CDL subcircuits and
//! areas from LEF macros

use std::collections::BTreeMap;
use std::path::Path;

/// Transistors of a subcircuit: its SKY130 fets, each counted m times, and
/// those of the subcircuits that it calls from the same text
pub fn count_transistors(text: &str, cell: &str) -> Result<u64, String> {
    let circuits = subcircuits(text)?;
    count_in(&circuits, &cell.to_ascii_lowercase(), 0)
}

/// Each subcircuit's lines by lower-case name, continuations joined
fn subcircuits(text: &str) -> Result<BTreeMap<String, Vec<String>>, String> {
    // Join continuation lines
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match line.strip_prefix('+') {
            Some(rest) => {
                let (_, last) = lines.last_mut().ok_or(format!("line {}: a continuation with no line before it", index + 1))?;
                last.push(' ');
                last.push_str(rest.trim());
            }
            None => lines.push((index + 1, line.to_string())),
        }
    }

    // Gather the lines of each subcircuit
    let mut circuits = BTreeMap::new();
    let mut open: Option<(String, Vec<String>)> = None;
    for (number, line) in lines {
        let mut words = line.split_whitespace();
        let first = words.next().unwrap_or_default().to_ascii_lowercase();
        if first == ".subckt" {
            if let Some((name, _)) = &open {
                return Err(format!("line {number}: .SUBCKT inside {name}"));
            }
            let name = words.next().ok_or(format!("line {number}: .SUBCKT with no name"))?;
            open = Some((name.to_ascii_lowercase(), Vec::new()));
        } else if first == ".ends" {
            let (name, body) = open.take().ok_or(format!("line {number}: .ENDS with no .SUBCKT"))?;
            circuits.insert(name, body);
        } else if let Some((_, body)) = &mut open {
            body.push(line);
        }
    }
    if let Some((name, _)) = open {
        return Err(format!("subcircuit {name} has no .ENDS"));
    }
    Ok(circuits)
}

fn count_in(circuits: &BTreeMap<String, Vec<String>>, cell: &str, depth: usize) -> Result<u64, String> {
    if depth > 32 {
        return Err(format!("subcircuit {cell} calls itself"));
    }
    let body = circuits.get(cell).ok_or(format!("no subcircuit {cell}"))?;
    let mut total = 0;
    for line in body {
        // Close up spaced parameters (w = 1) so that a word holds one
        let mut line = line.clone();
        while line.contains(" =") || line.contains("= ") {
            line = line.replace(" =", "=").replace("= ", "=");
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let device = words[0];
        let nodes: Vec<&str> = words.iter().copied().filter(|word| !word.contains('=')).collect();
        let multiplier = match words.iter().find_map(|word| word.split_once('=').filter(|(key, _)| key.eq_ignore_ascii_case("m"))) {
            None => 1,
            Some((_, value)) => value.parse::<u64>().map_err(|_| format!("{device}: m={value} is not a whole number"))?,
        };
        match device.chars().next().map(|letter| letter.to_ascii_uppercase()) {
            Some('M') => {
                let model = nodes.get(5).ok_or(format!("{device}: no model"))?;
                if !is_fet(model) {
                    return Err(format!("{device}: model {model} is not a SKY130 fet"));
                }
                total += multiplier;
            }
            Some('X') => {
                let model = nodes.last().filter(|_| nodes.len() > 1).ok_or(format!("{device}: no subcircuit"))?;
                let lower = model.to_ascii_lowercase();
                if is_fet(model) {
                    total += multiplier;
                } else if circuits.contains_key(&lower) {
                    total += multiplier * count_in(circuits, &lower, depth + 1)?;
                } else if !lower.starts_with("sky130_fd_pr__") {
                    return Err(format!("{device}: {model} is neither a SKY130 fet nor a subcircuit of the file"));
                }
            }
            _ => {}
        }
    }
    Ok(total)
}

/// nfet_01v8, sky130_fd_pr__pfet_01v8_hvt, sky130_fd_pr__special_nfet_latch and the like
fn is_fet(model: &str) -> bool {
    let lower = model.to_ascii_lowercase();
    let name = lower.strip_prefix("sky130_fd_pr__").unwrap_or(&lower);
    let name = name.strip_prefix("special_").or_else(|| name.strip_prefix("esd_")).unwrap_or(name);
    name.starts_with("nfet_") || name.starts_with("pfet_")
}

/// Width times height of a LEF macro's SIZE in um2, read with lef21
pub fn lef_area(path: &Path, cell: &str) -> Result<f64, String> {
    let library = lef21::LefLibrary::open(path).map_err(|error| format!("cannot read {} as LEF: {error:?}", path.display()))?;
    let found = library.macros.iter().find(|found| found.name == cell).ok_or(format!("{} has no MACRO {cell}", path.display()))?;
    let (width, height) = found.size.as_ref().ok_or(format!("{}: MACRO {cell} has no SIZE", path.display()))?;
    let microns = |value: &lef21::LefDecimal| {
        value.to_string().parse::<f64>().ok().filter(|size| *size > 0.0).ok_or(format!("{}: MACRO {cell} has SIZE {width} BY {height}", path.display()))
    };
    Ok(microns(width)? * microns(height)?)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn transistors_are_counted_across_continuations() {
        let text = "\
* two cells
.SUBCKT inner A Y VGND VNB
XN1 Y A VGND VNB
+ sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
.subckt outer A Y VGND VPWR VNB VPB
* a comment between a line and its continuation
MP1 Y A VPWR VPB pfet_01v8_hvt m=2
+ w=1.0 l=0.15
+ mult=1
XMN2 Y A VGND VNB sky130_fd_pr__special_nfet_latch w = 0.42 l = 0.15
XR1 A Y sky130_fd_pr__res_generic_po w=0.33 l=1
C1 Y VGND 1f
Xsub A Y VGND VNB inner m=3
.ends outer
";
        assert_eq!(count_transistors(text, "inner").unwrap(), 1);
        assert_eq!(count_transistors(text, "outer").unwrap(), 2 + 1 + 3);
    }

    #[test]
    fn unknown_devices_and_cells_are_refused() {
        for (text, says) in [
            (".subckt c A\nM1 A A 0 0 nmos w=1\n.ends\n", "model nmos is not a SKY130 fet"),
            (".subckt c A\nX1 A nokit_inv\n.ends\n", "neither a SKY130 fet nor a subcircuit"),
            (".subckt c A\nX1 A A 0 0 nfet_01v8 m=two\n.ends\n", "m=two is not a whole number"),
            ("+ w=1\n.subckt c A\n.ends\n", "continuation with no line before it"),
            (".subckt c A\n", "has no .ENDS"),
            (".subckt d A\n.ends\n", "no subcircuit c"),
        ] {
            let error = count_transistors(text, "c").unwrap_err();
            assert!(error.contains(says), "{error}");
        }
    }

    #[test]
    fn the_mirror_schematic_has_28_transistors() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("cdl/osa_fa_mirror_1.cdl");
        let text = std::fs::read_to_string(&path).unwrap();
        assert_eq!(count_transistors(&text, "osa_fa_mirror_1").unwrap(), 28);
    }

    /// A LEF of one macro, written for a test
    fn lef_file(name: &str, text: &str) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("osa_views_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn lef_areas_of_the_mirror_and_the_kit_adder() {
        eprintln!("views: the SIZE of osa_fa_mirror_1 in lef/ and of sky130_fd_sc_hd__fa_1 in the kit's LEF");
        let mirror = Path::new(env!("CARGO_MANIFEST_DIR")).join("lef/osa_fa_mirror_1.lef");
        assert!((lef_area(&mirror, "osa_fa_mirror_1").unwrap() - 10.58 * 5.44).abs() < 1e-9);
        let root = std::env::var("PDK_ROOT").expect("the kit's LEF needs PDK_ROOT");
        let kit = Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
        assert!((lef_area(&kit, "sky130_fd_sc_hd__fa_1").unwrap() - 7.36 * 2.72).abs() < 1e-9);
    }

    #[test]
    fn a_lef_without_the_cell_or_its_size_fails() {
        eprintln!("views: a LEF without the cell, a macro without SIZE, a garbled and a missing LEF");
        let mirror = Path::new(env!("CARGO_MANIFEST_DIR")).join("lef/osa_fa_mirror_1.lef");
        let error = lef_area(&mirror, "osa_fa_tg_1").unwrap_err();
        assert!(error.contains("has no MACRO osa_fa_tg_1"), "{error}");
        let no_size = lef_file("no_size.lef", "VERSION 5.8 ;\nMACRO cell\n  CLASS CORE ;\nEND cell\nEND LIBRARY\n");
        let error = lef_area(&no_size, "cell").unwrap_err();
        assert!(error.contains("MACRO cell has no SIZE"), "{error}");
        let garbled = lef_file("garbled.lef", "VERSION 5.8 ;\nMACRO cell\n  SIZE 7.36 BY ;\nEND cell\nEND LIBRARY\n");
        let error = lef_area(&garbled, "cell").unwrap_err();
        assert!(error.contains("cannot read") && error.contains("garbled.lef"), "{error}");
        let flat = lef_file("flat.lef", "VERSION 5.8 ;\nMACRO cell\n  SIZE 7.36 BY 0 ;\nEND cell\nEND LIBRARY\n");
        let error = lef_area(&flat, "cell").unwrap_err();
        assert!(error.contains("MACRO cell has SIZE 7.36 BY 0"), "{error}");
        let error = lef_area(Path::new("nosuch/osa.lef"), "cell").unwrap_err();
        assert!(error.contains("cannot read nosuch/osa.lef"), "{error}");
    }
}
