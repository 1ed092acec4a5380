//! Magic view for the sky130A technology

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::ops::Range;
use std::path::Path;

use crate::geom::{Label, Rect};
use crate::layout::{CellLayout, Direction, PinUse};
use crate::tech::{Layer, MagicType as Tile, Nm, PWELL_LABEL, PWELL_PIN, Purpose};

/// Nanometres per Magic internal unit under "magscale 1 2"
const UNIT: Nm = 5;

/// Fixed "timestamp" line value (2000-01-01 00:00:00 UTC), so the bytes repeat
const TIMESTAMP: u64 = 946_684_800;

// Tiles are painted in the order of MagicType, which is the order of the
// sections in the file
impl Tile {
    /// The tile type that carries a pin or a text on the given GDS layer pair
    fn of_gds(gds: (i16, i16)) -> Option<Tile> {
        match gds {
            (67, 16) | (67, 5) => Some(Tile::Locali),
            (68, 16) | (68, 5) => Some(Tile::Metal1),
            (64, 16) | (64, 5) => Some(Tile::Nwell),
            _ if gds == PWELL_PIN || gds == PWELL_LABEL => Some(Tile::Pwell),
            _ => None,
        }
    }
}

/// Write the cell as a Magic layout with ports, mask hints and a fixed timestamp
pub fn write_mag(cell: &CellLayout, path: &Path) -> Result<(), String> {
    let fail = |message: String| format!("cell {}: {}: {}", cell.name, path.display(), message);
    let text = render(cell).map_err(&fail)?;
    std::fs::write(path, text).map_err(|error| fail(format!("cannot write Magic file: {}", error)))
}

fn render(cell: &CellLayout) -> Result<String, String> {
    let outline = Rect::new(0, 0, cell.width, cell.height);

    // Sort the drawn shapes by layer
    let mut drawn: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
    let mut hints: BTreeMap<&'static str, Vec<Rect>> = BTreeMap::new();
    let mut bounded = false;
    for shape in &cell.shapes {
        // Let pin-purpose shapes through only where the pin list repeats them
        if shape.purpose != Purpose::Drawing {
            let gds = shape.layer.gds_purpose(shape.purpose);
            let listed = cell
                .pins
                .iter()
                .flat_map(|pin| pin.shapes.iter())
                .any(|pin_shape| Some(pin_shape.gds) == gds && pin_shape.rect == shape.rect);
            if shape.purpose == Purpose::Pin && listed {
                continue;
            }
            return Err(format!(
                "{} {:?} shape {:?} has no Magic form outside the pin list",
                shape.layer.name(),
                shape.purpose,
                shape.rect
            ));
        }
        // Let Magic draw the boundary from FIXED_BBOX, which only knows the outline
        if shape.layer == Layer::Boundary {
            if shape.rect != outline {
                return Err(format!(
                    "boundary {:?} differs from the cell outline {:?}",
                    shape.rect, outline
                ));
            }
            bounded = true;
            continue;
        }
        match Layer::mask_hint(shape.layer) {
            Some(name) => hints.entry(name).or_default().push(shape.rect),
            None => drawn.entry(shape.layer).or_default().push(shape.rect),
        }
    }
    let layer = |layer: Layer| drawn.get(&layer).map(Vec::as_slice).unwrap_or(&[]);
    let pwell: Vec<Rect> = cell
        .pins
        .iter()
        .flat_map(|pin| pin.shapes.iter())
        .filter(|shape| shape.gds == PWELL_PIN)
        .map(|shape| shape.rect)
        .collect();

    // Cut the plane into the cells of every shape edge
    let grid = Grid::new(
        drawn
            .values()
            .flatten()
            .chain(pwell.iter())
            .chain(std::iter::once(&outline)),
    );
    let nwell = grid.cover(layer(Layer::Nwell));
    let diff = grid.cover(layer(Layer::Diff));
    let poly = grid.cover(layer(Layer::Poly));
    let licon = grid.cover(layer(Layer::Licon));
    let li = grid.cover(layer(Layer::Li1));
    let mcon = grid.cover(layer(Layer::Mcon));
    let metal = grid.cover(layer(Layer::Met1));
    let substrate = grid.cover(&pwell);

    // Classify every grid cell on the well, active, local interconnect and metal planes
    let mut planes: [Vec<Option<Tile>>; 4] = Default::default();
    for index in 0..grid.len() {
        let well = if nwell[index] {
            Some(Tile::Nwell)
        } else if substrate[index] {
            Some(Tile::Pwell)
        } else {
            None
        };
        let active = match (licon[index], diff[index], poly[index], nwell[index]) {
            (true, ..) => None,
            (false, true, true, false) => Some(Tile::NmosLvt),
            (false, true, true, true) => Some(Tile::Pmos),
            (false, true, false, false) => Some(Tile::Ndiff),
            (false, true, false, true) => Some(Tile::Pdiff),
            (false, false, true, _) => Some(Tile::Poly),
            (false, false, false, _) => None,
        };
        let local = (li[index] && !mcon[index]).then_some(Tile::Locali);
        let upper = (metal[index] && !mcon[index]).then_some(Tile::Metal1);
        for (plane, tile) in planes.iter_mut().zip([well, active, local, upper]) {
            plane.push(tile);
        }
    }
    let mut tiles: Vec<(Tile, Rect)> = planes.iter().flat_map(|plane| grid.merge(plane)).collect();

    // Keep every contact cut as its own tile, so Magic puts back exactly one square in each
    for rect in distinct(layer(Layer::Licon), "licon")? {
        let on_diff = grid.all(&diff, &rect);
        let on_poly = grid.all(&poly, &rect);
        let touches_diff = grid.any(&diff, &rect);
        let touches_poly = grid.any(&poly, &rect);
        let tile = if on_diff && !touches_poly {
            match (grid.all(&nwell, &rect), grid.any(&nwell, &rect)) {
                (true, _) => Tile::PdiffContact,
                (false, false) => Tile::NdiffContact,
                (false, true) => return Err(format!("licon {:?} straddles the nwell edge", rect)),
            }
        } else if on_poly && !touches_diff {
            Tile::PolyContact
        } else {
            return Err(format!(
                "licon {:?} is neither inside diff alone nor inside poly alone",
                rect
            ));
        };
        tiles.push((tile, rect));
    }
    for rect in distinct(layer(Layer::Mcon), "mcon")? {
        if !grid.all(&li, &rect) || !grid.all(&metal, &rect) {
            return Err(format!(
                "mcon {:?} is not covered by both li1 and met1",
                rect
            ));
        }
        tiles.push((Tile::Viali, rect));
    }
    tiles.sort_by_key(|(tile, rect)| (*tile, std::cmp::Reverse(rect.y1), rect.x0));

    // Write the header and the paint
    let mut text = String::new();
    let _ = writeln!(
        text,
        "magic\ntech sky130A\nmagscale 1 2\ntimestamp {}",
        TIMESTAMP
    );
    let mut section = None;
    for (tile, rect) in &tiles {
        if section != Some(*tile) {
            let _ = writeln!(text, "<< {} >>", tile.name());
            section = Some(*tile);
        }
        let _ = writeln!(text, "rect {}", units(rect)?);
    }

    // Write one port label per pin shape, and plain labels for texts elsewhere
    let mut texts: Vec<Option<&Label>> = cell.labels.iter().map(Some).collect();
    let mut labels = String::new();
    for (number, pin) in cell.pins.iter().enumerate() {
        let class = match pin.direction {
            Direction::Input => "input",
            Direction::Output => "output",
            Direction::Inout => "bidirectional",
        };
        let usage = match pin.usage {
            PinUse::Signal => "signal",
            PinUse::Power => "power",
            PinUse::Ground => "ground",
        };
        for shape in &pin.shapes {
            let tile = Tile::of_gds(shape.gds).ok_or_else(|| {
                format!(
                    "pin {} is on GDS {:?}, which has no Magic type",
                    pin.name, shape.gds
                )
            })?;
            let rect = shape.rect;
            let centre = ((rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2);
            let matching = texts.iter_mut().find(|slot| {
                slot.is_some_and(|label| {
                    label.text == pin.name
                        && (label.x, label.y) == centre
                        && Tile::of_gds(label.gds) == Some(tile)
                })
            });
            if let Some(slot) = matching {
                *slot = None;
            }
            let _ = writeln!(
                labels,
                "rlabel {} s {} 0 {}",
                tile.name(),
                units(&rect)?,
                pin.name
            );
            let _ = writeln!(labels, "port {} nsew {} {}", number + 1, usage, class);
        }
    }
    for label in texts.into_iter().flatten() {
        let tile = Tile::of_gds(label.gds).ok_or_else(|| {
            format!(
                "label {} is on GDS {:?}, which has no Magic type",
                label.text, label.gds
            )
        })?;
        let point = Rect::new(label.x, label.y, label.x, label.y);
        let _ = writeln!(
            labels,
            "rlabel {} s {} 0 {}",
            tile.name(),
            units(&point)?,
            label.text
        );
    }
    if !labels.is_empty() {
        text.push_str("<< labels >>\n");
        text.push_str(&labels);
    }

    // Write the properties in Magic's own sorted order
    let mut properties = BTreeMap::new();
    if bounded {
        properties.insert("FIXED_BBOX".to_string(), units(&outline)?);
    }
    properties.insert("LEFclass".to_string(), "CORE".to_string());
    properties.insert("LEFsite".to_string(), cell.site.clone());
    properties.insert("LEFsymmetry".to_string(), "X Y".to_string());
    for (name, rects) in &hints {
        let hint_grid = Grid::new(rects.iter());
        let merged = hint_grid.merge(
            &hint_grid
                .cover(rects)
                .into_iter()
                .map(|inside| inside.then_some(()))
                .collect::<Vec<_>>(),
        );
        let values = merged
            .iter()
            .map(|(_, rect)| units(rect))
            .collect::<Result<Vec<_>, _>>()?;
        properties.insert(format!("MASKHINTS_{}", name), values.join(" "));
    }
    text.push_str("<< properties >>\n");
    for (key, value) in &properties {
        let _ = writeln!(text, "string {} {}", key, value);
    }
    text.push_str("<< end >>\n");
    Ok(text)
}

/// Corners in Magic internal units; every coordinate must sit on the 5 nm grid
fn units(rect: &Rect) -> Result<String, String> {
    let coordinates = [rect.x0, rect.y0, rect.x1, rect.y1];
    if coordinates.iter().any(|value| value % UNIT != 0) {
        return Err(format!("{:?} is off the {} nm grid", rect, UNIT));
    }
    Ok(coordinates
        .map(|value| (value / UNIT).to_string())
        .join(" "))
}

/// Contact cuts without repeats; cuts that overlap one another are refused
fn distinct(rects: &[Rect], name: &str) -> Result<Vec<Rect>, String> {
    let mut cuts: Vec<Rect> = rects.to_vec();
    cuts.sort();
    cuts.dedup();
    for (index, cut) in cuts.iter().enumerate() {
        if let Some(other) = cuts[index + 1..].iter().find(|other| other.overlaps(cut)) {
            return Err(format!("{} cuts {:?} and {:?} overlap", name, cut, other));
        }
    }
    Ok(cuts)
}

/// A grid over the distinct x and y edges of a set of rectangles
struct Grid {
    xs: Vec<Nm>,
    ys: Vec<Nm>,
}

impl Grid {
    fn new<'a>(rects: impl Iterator<Item = &'a Rect>) -> Grid {
        let mut xs = Vec::new();
        let mut ys = Vec::new();
        for rect in rects {
            xs.extend([rect.x0, rect.x1]);
            ys.extend([rect.y0, rect.y1]);
        }
        for edges in [&mut xs, &mut ys] {
            edges.sort();
            edges.dedup();
        }
        Grid { xs, ys }
    }

    fn columns(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }

    fn len(&self) -> usize {
        self.columns() * self.ys.len().saturating_sub(1)
    }

    /// Column and row ranges of the cells inside a rectangle whose edges are on the grid
    fn span(&self, rect: &Rect) -> (Range<usize>, Range<usize>) {
        let find = |edges: &[Nm], value: Nm| edges.partition_point(|&edge| edge < value);
        (
            find(&self.xs, rect.x0)..find(&self.xs, rect.x1),
            find(&self.ys, rect.y0)..find(&self.ys, rect.y1),
        )
    }

    fn cover(&self, rects: &[Rect]) -> Vec<bool> {
        let mut inside = vec![false; self.len()];
        for rect in rects {
            let (columns, rows) = self.span(rect);
            for row in rows {
                for column in columns.clone() {
                    inside[row * self.columns() + column] = true;
                }
            }
        }
        inside
    }

    fn cells(&self, rect: &Rect) -> impl Iterator<Item = usize> + '_ {
        let (columns, rows) = self.span(rect);
        rows.flat_map(move |row| {
            columns
                .clone()
                .map(move |column| row * self.columns() + column)
        })
    }

    fn all(&self, mask: &[bool], rect: &Rect) -> bool {
        self.cells(rect).all(|index| mask[index])
    }

    fn any(&self, mask: &[bool], rect: &Rect) -> bool {
        self.cells(rect).any(|index| mask[index])
    }

    /// Merge labelled cells into rectangles: runs along each row, joined upward while the run
    /// keeps its span and type
    fn merge<T: Copy + Ord>(&self, cells: &[Option<T>]) -> Vec<(T, Rect)> {
        let mut merged = Vec::new();
        let mut open: BTreeMap<(usize, usize, T), usize> = BTreeMap::new();
        let rows = self.ys.len().saturating_sub(1);
        for row in 0..=rows {
            // Find the runs of this row
            let mut runs = Vec::new();
            if row < rows {
                let line = &cells[row * self.columns()..(row + 1) * self.columns()];
                let mut column = 0;
                while column < line.len() {
                    let Some(kind) = line[column] else {
                        column += 1;
                        continue;
                    };
                    let start = column;
                    while column < line.len() && line[column] == Some(kind) {
                        column += 1;
                    }
                    runs.push((start, column, kind));
                }
            }

            // Extend matching rectangles and close the others
            let mut next = BTreeMap::new();
            for run in runs {
                let bottom = open.remove(&run).unwrap_or(row);
                next.insert(run, bottom);
            }
            for ((start, end, kind), bottom) in std::mem::replace(&mut open, next) {
                merged.push((
                    kind,
                    Rect::new(self.xs[start], self.ys[bottom], self.xs[end], self.ys[row]),
                ));
            }
        }
        merged.sort_by_key(|(kind, rect)| (*kind, std::cmp::Reverse(rect.y1), rect.x0));
        merged
    }
}

#[cfg(test)]
mod tests {
    use super::{Grid, write_mag};
    use crate::geom::Rect;
    use crate::tech::Layer;
    use crate::write::fixture;

    #[test]
    fn repeated_writes_are_identical() {
        let cell = fixture::inverter();
        let dir = fixture::scratch_dir("mag_repeat");
        let first = dir.join("first.mag");
        let second = dir.join("second.mag");
        write_mag(&cell, &first).unwrap();
        write_mag(&cell, &second).unwrap();
        let bytes = std::fs::read(&first).unwrap();
        assert_eq!(bytes, std::fs::read(&second).unwrap());
        println!(
            "Magic view of {} repeats in {} bytes",
            cell.name,
            bytes.len()
        );
        let _ = std::fs::remove_dir_all(&dir);
    }

    #[test]
    fn fixture_has_devices_contacts_ports_and_hints() {
        let cell = fixture::inverter();
        let dir = fixture::scratch_dir("mag_content");
        let path = dir.join("cell.mag");
        write_mag(&cell, &path).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();

        // Check the device, contact and hint sections
        for section in [
            "nwell",
            "pwell",
            "nmoslvt",
            "pmos",
            "ndiff",
            "pdiff",
            "ndiffc",
            "pdiffc",
            "poly",
            "polycont",
            "locali",
            "viali",
            "metal1",
            "labels",
            "properties",
        ] {
            assert!(
                text.contains(&format!("<< {} >>\n", section)),
                "missing section {}",
                section
            );
        }
        let section = |name: &str| -> Vec<String> {
            let start = text.find(&format!("<< {} >>\n", name)).unwrap();
            text[start..]
                .lines()
                .skip(1)
                .take_while(|line| !line.starts_with("<<"))
                .map(str::to_string)
                .collect()
        };
        assert_eq!(section("nmoslvt"), ["rect 123 71 153 155"]);
        assert_eq!(section("pmos"), ["rect 123 297 153 497"]);
        assert_eq!(section("polycont"), ["rect 80 209 114 243"]);
        assert_eq!(section("ndiffc").len(), 2);
        assert_eq!(section("pdiffc").len(), 2);
        assert_eq!(section("viali").len(), 9);
        for hint in ["LVTN", "NPC", "NSDM", "PSDM", "STDCELL"] {
            assert!(
                text.contains(&format!("string MASKHINTS_{} ", hint)),
                "missing hint {}",
                hint
            );
        }
        assert!(text.contains("string FIXED_BBOX 0 0 276 1088\n"));

        // Check the ports in port order
        let ports: Vec<&str> = text
            .lines()
            .filter(|line| line.starts_with("port "))
            .collect();
        let shapes: usize = cell.pins.iter().map(|pin| pin.shapes.len()).sum();
        assert_eq!(ports.len(), shapes);
        assert_eq!(ports[0], "port 1 nsew signal input");
        assert_eq!(*ports.last().unwrap(), "port 6 nsew signal output");
        assert!(
            text.contains("rlabel pwell s 0 0 276 260 0 VNB\nport 3 nsew ground bidirectional\n")
        );
        println!(
            "Magic view of {} holds {} port labels",
            cell.name,
            ports.len()
        );
        let _ = std::fs::remove_dir_all(&dir);
    }

    #[test]
    fn fixed_box_follows_the_boundary_shape() {
        let mut cell = fixture::inverter();
        cell.shapes.retain(|shape| shape.layer != Layer::Boundary);
        let dir = fixture::scratch_dir("mag_boundary");
        let path = dir.join("cell.mag");
        write_mag(&cell, &path).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(!text.contains("FIXED_BBOX"));
        println!("no boundary shape, so no FIXED_BBOX");
        let _ = std::fs::remove_dir_all(&dir);
    }

    #[test]
    fn tiles_on_a_plane_do_not_overlap() {
        let rects = [
            Rect::new(0, 0, 100, 50),
            Rect::new(50, 25, 150, 100),
            Rect::new(0, 0, 100, 50),
        ];
        let grid = Grid::new(rects.iter());
        let cells: Vec<Option<()>> = grid
            .cover(&rects)
            .into_iter()
            .map(|inside| inside.then_some(()))
            .collect();
        let merged = grid.merge(&cells);
        let area: i64 = merged.iter().map(|(_, rect)| rect.area()).sum();
        assert_eq!(area, 100 * 50 + 100 * 75 - 50 * 25);
        for (index, (_, rect)) in merged.iter().enumerate() {
            assert!(
                merged[index + 1..]
                    .iter()
                    .all(|(_, other)| !other.overlaps(rect))
            );
        }
        println!(
            "{} overlapping boxes merge into {} tiles",
            rects.len(),
            merged.len()
        );
    }
}
