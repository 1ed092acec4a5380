//! GDSII view

use std::path::Path;

use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsFloat64, GdsLibrary, GdsPoint, GdsStruct,
    GdsTextElem, GdsUnits,
};

use crate::geom::Rect;
use crate::layout::CellLayout;

/// GDSII stream version written in the HEADER record
const STREAM_VERSION: i16 = 600;

/// Write the cell as a one-structure library with fixed dates, so the bytes repeat
pub fn write_gds(cell: &CellLayout, path: &Path) -> Result<(), String> {
    let fail = |message: String| format!("cell {}: {}: {}", cell.name, path.display(), message);

    // Convert the drawn shapes
    let mut elements = Vec::new();
    for shape in &cell.shapes {
        let (layer, datatype) = shape.layer.gds_purpose(shape.purpose).ok_or_else(|| {
            fail(format!(
                "{} has no GDS {:?} layer",
                shape.layer.name(),
                shape.purpose
            ))
        })?;
        elements.push(boundary(layer, datatype, &shape.rect).map_err(&fail)?);
    }

    // Convert the pin shapes
    for pin in &cell.pins {
        for shape in &pin.shapes {
            let (layer, datatype) = shape.gds;
            elements.push(boundary(layer, datatype, &shape.rect).map_err(&fail)?);
        }
    }

    // Convert the labels
    for label in &cell.labels {
        let (layer, texttype) = label.gds;
        elements.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer,
            texttype,
            xy: point(label.x, label.y).map_err(&fail)?,
            ..Default::default()
        }));
    }

    // Assemble the library
    let dates = fixed_dates().map_err(&fail)?;
    let structure = GdsStruct {
        name: cell.name.clone(),
        dates: dates.clone(),
        elems: elements,
    };
    let mut library = GdsLibrary::new(cell.name.clone());
    library.version = STREAM_VERSION;
    library.dates = dates;
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);

    library
        .save(path)
        .map_err(|error| fail(format!("cannot write GDS: {}", error)))
}

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> Result<GdsElement, String> {
    let corners = [
        (rect.x0, rect.y0),
        (rect.x1, rect.y0),
        (rect.x1, rect.y1),
        (rect.x0, rect.y1),
        (rect.x0, rect.y0),
    ];
    let xy = corners
        .iter()
        .map(|&(x, y)| point(x, y))
        .collect::<Result<Vec<_>, _>>()?;
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy,
        ..Default::default()
    }))
}

fn point(x: i64, y: i64) -> Result<GdsPoint, String> {
    let convert = |value: i64| {
        i32::try_from(value).map_err(|_| format!("coordinate {} nm is out of GDS range", value))
    };
    Ok(GdsPoint::new(convert(x)?, convert(y)?))
}

/// Modification and access dates of 2000-01-01 00:00:00
///
/// gds21 stamps the current time by default and does not re-export its chrono types, so the
/// fixed date is read back from a five-record stream that carries it.
fn fixed_dates() -> Result<GdsDateTimes, String> {
    let mut stream = Vec::new();
    let mut record = |kind: u8, data_type: u8, body: &[u8]| {
        stream.extend_from_slice(&((body.len() + 4) as u16).to_be_bytes());
        stream.extend_from_slice(&[kind, data_type]);
        stream.extend_from_slice(body);
    };
    let date: Vec<u8> = [2000i16, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0]
        .iter()
        .flat_map(|value| value.to_be_bytes())
        .collect();
    let units: Vec<u8> = [1e-3, 1e-9]
        .iter()
        .flat_map(|&value| GdsFloat64::encode(value).to_be_bytes())
        .collect();

    // Build HEADER, BGNLIB, LIBNAME, UNITS and ENDLIB
    record(0x00, 0x02, &STREAM_VERSION.to_be_bytes());
    record(0x01, 0x02, &date);
    record(0x02, 0x06, b"date");
    record(0x03, 0x05, &units);
    record(0x04, 0x00, &[]);

    GdsLibrary::from_bytes(stream)
        .map(|library| library.dates)
        .map_err(|error| format!("cannot build the fixed GDS date: {}", error))
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeSet;

    use gds21::{GdsElement, GdsLibrary, GdsUnits};

    use super::write_gds;
    use crate::write::fixture;

    #[test]
    fn repeated_writes_are_identical() {
        let cell = fixture::inverter();
        let dir = fixture::scratch_dir("gds_repeat");
        let first = dir.join("first.gds");
        let second = dir.join("second.gds");
        write_gds(&cell, &first).unwrap();
        write_gds(&cell, &second).unwrap();
        let bytes = std::fs::read(&first).unwrap();
        assert!(!bytes.is_empty());
        assert_eq!(bytes, std::fs::read(&second).unwrap());
        println!("GDS of {} repeats in {} bytes", cell.name, bytes.len());
        let _ = std::fs::remove_dir_all(&dir);
    }

    #[test]
    fn reads_back_with_every_layer() {
        let cell = fixture::inverter();
        let dir = fixture::scratch_dir("gds_read");
        let path = dir.join("cell.gds");
        write_gds(&cell, &path).unwrap();
        let library = GdsLibrary::load(&path).unwrap();

        // Check the library frame
        assert_eq!(library.structs.len(), 1);
        let structure = &library.structs[0];
        assert_eq!(structure.name, cell.name);
        assert_eq!(library.units.db_unit(), 1e-9);
        assert_eq!(library.units, GdsUnits::new(1e-3, 1e-9));
        assert_eq!(library.dates.modified.to_string(), "2000-01-01 00:00:00");
        assert_eq!(structure.dates, library.dates);

        // Collect the written layer pairs
        let mut boundaries = BTreeSet::new();
        let mut texts = BTreeSet::new();
        for element in &structure.elems {
            match element {
                GdsElement::GdsBoundary(boundary) => {
                    assert_eq!(boundary.xy.len(), 5);
                    boundaries.insert((boundary.layer, boundary.datatype));
                }
                GdsElement::GdsTextElem(text) => {
                    texts.insert((
                        text.layer,
                        text.texttype,
                        text.string.clone(),
                        text.xy.x,
                        text.xy.y,
                    ));
                }
                other => panic!("unexpected element {:?}", other),
            }
        }

        // Compare with the cell
        let mut expected = BTreeSet::new();
        for shape in &cell.shapes {
            expected.insert(shape.layer.gds_purpose(shape.purpose).unwrap());
        }
        for pin in &cell.pins {
            for shape in &pin.shapes {
                expected.insert(shape.gds);
            }
        }
        assert_eq!(boundaries, expected);
        let expected_texts: BTreeSet<_> = cell
            .labels
            .iter()
            .map(|label| {
                (
                    label.gds.0,
                    label.gds.1,
                    label.text.clone(),
                    label.x as i32,
                    label.y as i32,
                )
            })
            .collect();
        assert_eq!(texts, expected_texts);
        let count = cell.shapes.len() + cell.pins.iter().map(|pin| pin.shapes.len()).sum::<usize>();
        assert_eq!(structure.elems.len(), count + cell.labels.len());
        println!(
            "GDS holds {} layer pairs and {} texts",
            boundaries.len(),
            texts.len()
        );
        let _ = std::fs::remove_dir_all(&dir);
    }
}
