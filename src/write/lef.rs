//! LEF abstract view

use std::path::Path;

use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefSite, LefSiteClass,
    LefSymmetry, Unsupported,
};

use crate::geom::Rect;
use crate::layout::{CellLayout, Direction, PinUse};
use crate::tech::Nm;

/// Name and size of the double-height placement site
pub const SITE_NAME: &str = "osa_dbl";
const SITE_WIDTH: Nm = 460;
const SITE_HEIGHT: Nm = 5440;

/// Write the macro of one cell, in the form of the kit's LEF
pub fn write_lef(cell: &CellLayout, path: &Path) -> Result<(), String> {
    let fail = |message: String| format!("cell {}: {}: {}", cell.name, path.display(), message);

    // Describe the macro
    let mut cell_macro = LefMacro::new(cell.name.clone());
    cell_macro.class = Some(LefMacroClass::Core { tp: None });
    cell_macro.foreign = Some(LefForeign {
        cell_name: cell.name.clone(),
        pt: None,
        orient: Unsupported,
    });
    cell_macro.origin = Some(point(0, 0));
    cell_macro.size = Some((microns(cell.width), microns(cell.height)));
    cell_macro.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    cell_macro.site = Some(cell.site.clone());

    // Add the pins in port order
    for pin in &cell.pins {
        if pin.shapes.is_empty() {
            return Err(fail(format!("pin {} has no shapes", pin.name)));
        }
        let shapes = pin.shapes.iter().map(|shape| (shape.lef_layer, shape.rect));
        cell_macro.pins.push(LefPin {
            name: pin.name.clone(),
            direction: Some(match pin.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match pin.usage {
                PinUse::Signal => LefPinUse::Signal,
                PinUse::Power => LefPinUse::Power,
                PinUse::Ground => LefPinUse::Ground,
            }),
            ports: vec![LefPort {
                class: None,
                layers: by_layer(shapes),
            }],
            ..Default::default()
        });
    }

    // Add the obstructions
    cell_macro.obs = by_layer(cell.obstructions.iter().copied());

    let mut library = library();
    library.macros.push(cell_macro);
    save(&library, path).map_err(&fail)
}

/// Write the definition of the osa_dbl site
pub fn write_site_lef(path: &Path) -> Result<(), String> {
    let mut library = library();
    library.sites.push(LefSite {
        name: SITE_NAME.to_string(),
        class: LefSiteClass::Core,
        size: (
            microns(SITE_WIDTH).normalize(),
            microns(SITE_HEIGHT).normalize(),
        ),
        symmetry: Some(vec![LefSymmetry::X, LefSymmetry::Y]),
        row_pattern: Unsupported,
    });
    save(&library, path)
        .map_err(|message| format!("site {}: {}: {}", SITE_NAME, path.display(), message))
}

fn library() -> LefLibrary {
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(57, 1));
    library.divider_char = Some('/');
    library.bus_bit_chars = Some(('[', ']'));
    library
}

/// Group rectangles by layer, keeping the order in which each layer first appears
fn by_layer(shapes: impl Iterator<Item = (&'static str, Rect)>) -> Vec<LefLayerGeometries> {
    let mut groups: Vec<LefLayerGeometries> = Vec::new();
    for (layer, rect) in shapes {
        let shape = LefGeometry::Shape(LefShape::Rect(
            point(rect.x0, rect.y0),
            point(rect.x1, rect.y1),
        ));
        match groups.iter_mut().find(|group| group.layer_name == layer) {
            Some(group) => group.geometries.push(shape),
            None => groups.push(LefLayerGeometries {
                layer_name: layer.to_string(),
                geometries: vec![shape],
                ..Default::default()
            }),
        }
    }
    groups
}

/// Nanometres as microns with three decimals, as the kit's LEF prints them
fn microns(value: Nm) -> LefDecimal {
    LefDecimal::new(value, 3)
}

fn point(x: Nm, y: Nm) -> LefPoint {
    LefPoint::new(microns(x), microns(y))
}

/// Render with lef21 and save
///
/// lef21 0.2.0 ends the MACRO and SITE headers and the SITE end with " ;" and glues the
/// semicolon to the site CLASS. LEF allows neither and lef21's own reader rejects both, so
/// those lines are repaired here.
fn save(library: &LefLibrary, path: &Path) -> Result<(), String> {
    let text = library
        .to_string()
        .map_err(|error| format!("cannot render LEF: {:?}", error))?;
    let mut repaired = String::with_capacity(text.len());
    for line in text.lines() {
        let mut line = line.trim_end().replace("  ;", " ;");
        if line.ends_with(';') && !line.ends_with(" ;") {
            line.insert(line.len() - 1, ' ');
        }
        let words: Vec<&str> = line.split(' ').collect();
        if words.len() == 3 && words[2] == ";" && ["MACRO", "SITE", "END"].contains(&words[0]) {
            line = words[..2].join(" ");
        }
        repaired.push_str(&line);
        repaired.push('\n');
    }
    std::fs::write(path, repaired).map_err(|error| format!("cannot write LEF: {}", error))
}

#[cfg(test)]
mod tests {
    use lef21::{LefGeometry, LefLibrary, LefPinDirection, LefPinUse, LefShape};

    use super::{write_lef, write_site_lef};
    use crate::layout::{Direction, PinUse};
    use crate::write::fixture;

    /// Nanometres of a lef21 decimal
    fn nm(value: &lef21::LefDecimal) -> i64 {
        (value.to_string().parse::<f64>().unwrap() * 1000.0).round() as i64
    }

    fn rects(layers: &[lef21::LefLayerGeometries]) -> Vec<(String, [i64; 4])> {
        let mut found = Vec::new();
        for layer in layers {
            for geometry in &layer.geometries {
                match geometry {
                    LefGeometry::Shape(LefShape::Rect(p0, p1)) => found.push((
                        layer.layer_name.clone(),
                        [nm(&p0.x), nm(&p0.y), nm(&p1.x), nm(&p1.y)],
                    )),
                    other => panic!("unexpected geometry {:?}", other),
                }
            }
        }
        found
    }

    #[test]
    fn repeated_writes_are_identical() {
        let cell = fixture::inverter();
        let dir = fixture::scratch_dir("lef_repeat");
        let first = dir.join("first.lef");
        let second = dir.join("second.lef");
        write_lef(&cell, &first).unwrap();
        write_lef(&cell, &second).unwrap();
        let bytes = std::fs::read(&first).unwrap();
        assert_eq!(bytes, std::fs::read(&second).unwrap());
        write_site_lef(&first).unwrap();
        write_site_lef(&second).unwrap();
        assert_eq!(
            std::fs::read(&first).unwrap(),
            std::fs::read(&second).unwrap()
        );
        println!("LEF of {} repeats in {} bytes", cell.name, bytes.len());
        let _ = std::fs::remove_dir_all(&dir);
    }

    #[test]
    fn reads_back_with_pins_and_obstructions() {
        let cell = fixture::inverter();
        let dir = fixture::scratch_dir("lef_read");
        let path = dir.join("cell.lef");
        write_lef(&cell, &path).unwrap();
        let library = LefLibrary::open(&path).unwrap();

        // Check the macro header
        assert_eq!(library.macros.len(), 1);
        let read = &library.macros[0];
        assert_eq!(read.name, cell.name);
        assert_eq!(read.site.as_deref(), Some(cell.site.as_str()));
        assert_eq!(read.foreign.as_ref().unwrap().cell_name, cell.name);
        let size = read.size.as_ref().unwrap();
        assert_eq!((nm(&size.0), nm(&size.1)), (cell.width, cell.height));
        assert_eq!(format!("{:?}", read.symmetry), "Some([X, Y])");
        assert_eq!(format!("{:?}", read.class), "Some(Core { tp: None })");

        // Check the pins in port order
        let names: Vec<&str> = read.pins.iter().map(|pin| pin.name.as_str()).collect();
        let expected: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, expected);
        for (pin, source) in read.pins.iter().zip(&cell.pins) {
            let direction = match source.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::Inout => LefPinDirection::Inout,
            };
            let usage = match source.usage {
                PinUse::Signal => LefPinUse::Signal,
                PinUse::Power => LefPinUse::Power,
                PinUse::Ground => LefPinUse::Ground,
            };
            assert_eq!(pin.direction.as_ref(), Some(&direction));
            assert_eq!(pin.use_.as_ref(), Some(&usage));
            assert_eq!(pin.ports.len(), 1);
            let mut found = rects(&pin.ports[0].layers);
            let mut wanted: Vec<_> = source
                .shapes
                .iter()
                .map(|shape| {
                    (
                        shape.lef_layer.to_string(),
                        [shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y1],
                    )
                })
                .collect();
            found.sort();
            wanted.sort();
            assert_eq!(found, wanted, "pin {}", pin.name);
        }

        // Check the obstructions
        let mut found = rects(&read.obs);
        let mut wanted: Vec<_> = cell
            .obstructions
            .iter()
            .map(|(layer, rect)| (layer.to_string(), [rect.x0, rect.y0, rect.x1, rect.y1]))
            .collect();
        found.sort();
        wanted.sort();
        assert_eq!(found, wanted);
        println!(
            "LEF holds {} pins and {} obstructions",
            read.pins.len(),
            found.len()
        );
        let _ = std::fs::remove_dir_all(&dir);
    }

    #[test]
    fn site_reads_back() {
        let dir = fixture::scratch_dir("lef_site");
        let path = dir.join("site.lef");
        write_site_lef(&path).unwrap();
        let library = LefLibrary::open(&path).unwrap();
        assert_eq!(library.sites.len(), 1);
        let site = &library.sites[0];
        assert_eq!(site.name, "osa_dbl");
        assert_eq!((nm(&site.size.0), nm(&site.size.1)), (460, 5440));
        assert_eq!(
            format!("{:?} {:?}", site.class, site.symmetry),
            "Core Some([X, Y])"
        );
        println!("site {} reads back", site.name);
        let _ = std::fs::remove_dir_all(&dir);
    }
}
